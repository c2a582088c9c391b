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

Not fixed yet. The band capacitor stays at 500 fF*cscale with its 4-fin
switch, and the row holds. A wider reset pulse or a stronger reset device in
the pulse generator would restore the full swing and the intended margin.
