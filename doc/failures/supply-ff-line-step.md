# supply: a 5 % rail step moves the frequency by 0.55 % at ff

Bench supply at ff (`signoff sim signoff/daplo.toml supply --corner ff`,
schematic, regulator and oscillator core, CC=28, CF=1, CT=16, 3.279 MHz)
gave f_shift_pct = 0.548 against the specification's 0.5 %. The step run
is compared period by period with a held run from the same start, so the
figure is the rail's alone (the held run drifted by 0.002 % over the
windows).

| Figure | tt | ss | ff |
|---|---|---|---|
| f_shift_pct (row) | 0.437 | 0.068 | 0.548 |
| up_settled_pct | 0.415 | 0.063 | 0.545 |
| down_transient_pct | 0.249 | 0.048 | 0.505 |
| vreg_settled_shift_mv (cycle mean against the held run) | -1.97 | -0.38 | -2.82 |
| f_before_mhz | 3.208 | 3.592 | 3.279 |

The shift is a settled one. At ff the cycle mean of VREG fell by 2.82 mV
within two cycles of the end of the rising edge and stayed there, and the
frequency rose by 0.544 % in every cycle after that. When the rail came
back both returned to the held run within 0.007 %.

The cause is the regulator's line shift under the oscillator's load,
together with the oscillator's gain from VREG, and the three corners rank by
the fall of VREG. At tt the fall of 1.97 mV for a 35 mV step is 0.056 V/V,
against the DC line sensitivity of 0.003 that bench ldo reports at tt with a
steady load. At ff it is 0.077 V/V. The frequency moves by -0.74 (ss) to
-0.95 (tt) times the relative change of VREG, most likely because the trip
level of the comparator scales with VREG while the unit currents, with their
gates and sources at VREG, hardly do. A frequency row of 0.5 % therefore
needs the loaded line shift within about 0.06 V/V at ff, with margin for the
transient.

## Cause found

Two free runs at ff (band 0, CC=28, CF=1, CT=16, schematic, scratch decks
of the bench osc deck) started with VDD at 1.05 times its corner value
separate the two explanations. With EN, EN_OSC and the code inputs raised
with VDD, the frequency moved by -0.05 % and VREG by +0.25 mV (mean of the
saved points after 2 us).
With only VDD raised and EN held at the corner's 0.735 V, as in the supply
deck, the frequency moved by +0.54 % and VREG by -2.74 mV. The pulsed load
is therefore not the cause.

The regulator's enable pull-up on the pass gate was a 1-fin slvt PMOS. With
EN 37 mV below VDD its gate-source voltage turns slightly on, and at 85 C
its leakage into the gate is tens of nA, comparable with the OTA's output
current, so VREG fell until the OTA could sink it.

## Fix

The pull-up was first made a 1-fin sram PMOS, which leaks about 1000 times
less. The same pair of free runs with only VDD raised then gave -0.04 % and
+0.19 mV, and at the nominal rail VREG rose by 1.5 mV (0.4490 to 0.4505 V),
which the leakage had been pulling down. Bench supply at ff with that
pull-up gave f_shift_pct = 0.026 (band 1, CC=146, CF=0, CT=16, 3.506 MHz).
The sram device left the regulator's disabled operating point at ss without
a solution (failure note ldo-sram-pullup-ss-operating-point), so the
pull-up is now a 1-fin rvt PMOS, which leaks about 60 times less than slvt.

Bench ldo now also prints line_sensitivity_pulsed, the cycle-mean shift of
VREG for rail steps of +-5 % under a 3.2 MHz pulse-train load with EN held
at the nominal rail, so that this case is covered by the regulator's own
bench.
