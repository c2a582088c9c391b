# osc: reset leaves 30 mV on X with the band capacitor at ff

At ff every code is searched with BAND high. In `signoff sim
signoff/daplo.toml osc --corner ff` the band-1 runs ended each reset with X
at 30.3 to 30.6 mV, against 1.0 mV with BAND low. The 2.56 MHz code came out
at CC = 28, CF = 32, CT = 17 (about 39 coarse LSBs), not near 55, and the
finer step there at 0.141 % against 0.15 %. The fitted charge to the trip
point rose from 45.2 fC to 82.4 fC with the band capacitor, where 110 fC was
expected from the 400 fF that it adds at ff.

A free run at the 2.56 MHz code with a 16-fin band switch in place of 4 fins
left the same 31 mV on X (34 mV on the capacitor), and 800 fF*cscale left
52 mV. The switch is therefore not the limit. The reset pulse (2.05 ns at ff)
and the reset device of the pulse generator cannot empty the extra charge,
so each ramp starts from about 30 mV and the band capacitor adds only about
57 % of its value.

## Fix

The reset device and the band switch were resized together with a larger
band capacitor (1.4 pF*cscale, chosen for the coarse code at ff). Free runs
of the oscillator on its regulator at ff, band 1, CC=113, CF=34, CT=22
(schematic, scratch decks of the bench osc deck) gave the values below at the
trailing edge of the reset.

| Reset device | Band switch | X (mV) | Band capacitor (mV) |
|---|---|---|---|
| sram, 16 fins (before), 500 fF band | rvt, 4 fins | 30.4 | 49.1 |
| sram, 64 fins | sram, 64 fins | 4.57 | 5.08 |
| sram, 96 fins | sram, 64 fins | 0.56 | 0.94 |
| sram, 128 fins | sram, 48 fins | -0.13 | 0.34 |

The 128-fin reset device with the 48-fin switch was kept, because the
residual falls steeply with the reset device's width and the 96-fin version
sits close to that slope. sram was chosen for both devices since it leaks
least for a given on-resistance (at ff 9 pA a fin at 0.16 V, against 1.1 nA
for lvt, at 17 kOhm against 7 kOhm a fin).

With the band off the 128-fin device leaves X about 1.2 mV below ground at
the trailing edge at ff, by coupling through its gate-drain capacitance.
That offset is the same in every cycle. Bench osc prints the largest
residual of either sign as reset_residual_pct.
