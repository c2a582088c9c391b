# loop: oscillator period drifts for many REF cycles after the start

The lock run at tt on the leakage array built from l=21n stacks (CC = 324,
CF = 34, BAND = 0, igcmod = 0 cards, started at CT = 10 with injection on)
never reached a steady period. The mean period of cycles 2 to N-1 of each
injected group grew while VREG stayed put and CT rose by two units, which
alone would make the oscillator faster.

| Group after the start edge | CT | Mean period (ns) | Mean VREG (V) | Nth trip against REFL (ns) |
|---|---|---|---|---|
| 1 | 10 | 312.69 | 0.44791 | -5.10 |
| 2 | 10 | 312.99 | 0.44786 | -8.77 |
| 3 | 11 | 313.39 | 0.44787 | -11.09 |
| 4 | 11 | 313.64 | 0.44787 | -12.40 |
| 5 | 12 | 313.78 | 0.44787 | -13.36 |
| 6 | 12 | 313.88 | 0.44787 | |

A finer unit moves the Nth trip by about 51 ps, so the drift of the sixth
group alone (1 ns) is some twenty finer units. The flip-code runs of two
REF cycles see only the first injected group and judged CT = 8 early,
while the loop, a few groups on, judged CT = 8 to 12 late.

The likely cause is the inner nodes of the stacked units. The deck starts
with uic and every node at 0 V, the array is parked (unit sources grounded)
until the first REF edge, and the inner nodes then charge through leakage
alone, so the unit currents fall for many microseconds. It has not been
isolated by a run of its own. The loop deck must start with the stacks
settled (an operating point with the array unparked, or initial conditions
from a DC solution near the mean ramp voltage), and the flip search must
only read groups whose period is flat to well within one finer unit.
