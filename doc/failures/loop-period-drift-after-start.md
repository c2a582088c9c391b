# loop: the oscillator drifts for tens of microseconds, so the flip code is stale

The full lock run of bench loop at tt (`make loop`, CC=325, CF=32, flip code
26 from probes of three REF cycles, schematic, deck of commit ece4d21) did
not lock from 4 below. The tracker stepped CT up once every two REF cycles
from 22 to the top of the finer range (32), every decision read late, and CT
stayed at 32 to the end of the 26 REF cycles. Every REF cycle held the
right count (nine comparator trips and the REF-fired reset).

The median oscillator period of each REF cycle shows why. One finer unit is
worth 32 ps of period (the probes at fixed CT: 312.722, 312.468, 312.212,
312.148 and 312.117 ns in the first judged cycle at CT = 8, 16, 24, 26 and
27). The table corrects the lock run's periods back to CT = 22 at that
slope.

| REF cycle from | CT | period (ns) | period at CT = 22 (ns) |
|---|---|---|---|
| 1.50 us | 22 | 312.277 | 312.277 |
| 4.53 us | 22 | 312.515 | 312.515 |
| 7.66 us | 22 | 312.648 | 312.648 |
| 13.91 us | 23 | 312.811 | 312.843 |
| 20.16 us | 24 | 312.879 | 312.943 |
| 29.53 us | 26 | 312.925 | 313.053 |
| 42.03 us | 28 | 312.937 | 313.129 |
| 54.53 us | 30 | 312.920 | 313.176 |
| 67.03 us | 32 | 312.890 | 313.210 |
| 79.53 us | 32 | 312.866 | 313.186 |

Two effects add up. First, the period lengthens by about 0.65 ns (0.2 %, 20
finer units) after the transient operating point, most of it within 20 us.
The operating point is solved with X held low, and the inner nodes of the
stacked units then settle to the oscillating X through leakage alone. The
probes of three REF cycles judge the third group, at about 10 us, while the
period is still rising by about 0.1 ns a REF cycle, so the flip code that
they give is about 20 finer units too low for the settled oscillator.
Second, a finer unit that is switched on reaches its current slowly. At CT
= 32 the period fell by only 0.024 ns in the 12 us after the last step,
against 0.064 ns expected for the last two units. The inner node of a
newly selected 2-stack charges through the unit's own current of a few pA,
and an estimate of 0.25 fF and 0.2 V at 10 pA gives about 5 us, near the
tracker's update interval of two REF cycles (6.25 us).

Not fixed. The bench needs a settled start for its probes and lock runs
(node voltages preset from a settled run, or a settling time before the
judged groups), and the settled flip code at CF = 32 is probably above the
finer range, so CF moves. The slow response of a switched unit is a design
finding. It delays every tracker step by about one update, which widens
the bang-bang limit cycle, and it needs a step-response run on the loop
deck (CT stepped on a settled oscillator) before the finer unit or its
driver is changed. The run from 4 above is given in the datasheet's lock
section.
