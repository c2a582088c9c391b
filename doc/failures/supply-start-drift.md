# supply: the free-running period drifts for 7 us after the start

Bench supply at tt on the stacked array (circuits at bf263fa, CC=325, CF=3,
CT=16, band 0, schematic) gave f_shift_pct = 0.899, against the specification's
0.5 %. The figure is not the rail's. At constant VDD and VREG the period rose
from 312.9 ns just after the start to 318.1 ns about 7 us later and then held,
while the mean of VREG over each cycle stayed at 0.4488 +-0.0001 V, the peak of
X at 0.1628 V and the reset width at 4.17 ns. The same deck with the rail held
(step_frac = 0, run by hand) read -1.27 % over the window of the rising step,
more than the -0.90 % read with the step, so the drift hides a rail effect of
the order of +0.4 %. The array of single devices before the stacks showed no
such drift (periods within 312.3 to 312.7 ns), and there the rail step gave
0.416 % (transient) and 0.405 % (settled).

The decks start with `uic`, so every node starts at 0 V. The slow part is in
the charging current, most likely internal nodes of the stacked units that
settle through leakage. A start from an operating point was tried: gmin
stepping, source stepping and the transient operating point all failed on the
whole analog top at tt.

The drift does not need the oscillator. With X held until 6 us and the same
codes (run by hand at a 0.6 ns step, 0.8 ns stopped at the first trip), the
periods were 317.4 to 318.5 ns from the second cycle on. A held start of about
6 us is therefore enough, and it is cheaper than oscillating, because a held
microsecond costs about 20 CPU seconds against about 60 oscillating. The trial
bench needs the same, because its groups lie inside the drift.

The rail-step run now lets the oscillator run 24 periods before the reference
window. That version has not been run yet, and neither bench has the held
start yet. Two further effects were seen in the
+5 % state at tt and are still open: the cycle mean of VREG fell by about
1.7 mV, and the periods alternated by +-3.3 ns from one cycle to the next (the
regulator recovers from each reset in about one period).
