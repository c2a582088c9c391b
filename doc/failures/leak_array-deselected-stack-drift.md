# leak_array: the oscillator period drifts while deselected coarse stacks settle

The free-running dclo deck of bench osc (osc_tran.sp on its regulator, tt, CC 325, CF 32,
CT 17, shared transient settings) starts from its 10 us transient operating point and runs
14.6 cycles. Its period rises by 0.67 ns from cycle 2 to cycle 14 and still rises by 20 ps a
cycle at the end. Over the four judged cycles (10 to 14) that is 6.6 finer units per REF
cycle, against the 0.05 that every transient bench must meet. At ss the same deck drifts by
51 units per REF cycle (one unit is about 2 ps there), and at ff by -0.2.

The waveform of every node was written and compared at the same phase of cycles 3, 8 and 14.
The nodes that move most are the middle nodes of the deselected coarse 2-stacks (c1m1 and c3m1
to c12m1). They sit near 0.20 V, above the whole swing of X, and fall by about 0.6 mV a cycle.
Each change is 0.98 of the one before, a time constant near 50 cycles (15 us). Such a node is
held only by the fA currents of its two off devices and its junctions, and the reverse leakage
of about 7900 deselected LSB fins follows it. The only other node that moves is the
regulator's sense node, which settles within ten cycles (each change 0.64 of the one before)
because the oscillator draws no load while X is held.

A transient operating point of 300 us in 100 ns steps, still with X held at ground, leaves
0.5 units per REF cycle at tt and 10.8 at ss over the same judged cycles, and lengthens the
judged period by 3070 ppm at tt and 1000 ppm at ss. The rest of the drift at tt is the
regulator's sense node. At ss a unit is so small that the cycle-to-cycle ringing of the
regulator alone exceeds 0.05 units per REF cycle. At ff the same operating point costs 300 CPU
seconds, leaves the drift at -0.22 units and lengthens the period by 3500 ppm, so the settled
period is not known and the benches keep the 10 us operating point.

The cause belongs to the array and is not fixed yet. A deselected coarse unit whose middle
node is tied to a driven level, or coarse units steered at the drain with the source held at
VREG as in the finer array, would remove it. Until then the benches print their drift, and the
rows that rest on a transient period carry it.
