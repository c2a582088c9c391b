# level_up: internal nodes dip below ground at every input edge

In the lock deck every node was checked against its rails over one REF
cycle after the start. Node lo of the clock level shifter (xup_clock, PGB
to CKL) falls below ground at every fall of PGB, 0.1 ns after it: to
-72.6 mV in each of the twelve resets at ss (0.7 ns maximum step, shared
options), to -82.6 mV at tt (tight reference options, 0.5 ns) and to
-93.6 mV at ff (band 1, CC 37). The other level shifters do the same at
their own input edges, which come once a REF cycle: lo of xup_nth,
xup_early and xup_seld reached -69 to -96 mV, and hi of xup_seld and
xup_clock -60 to -65 mV. Outside the level shifters no node leaves its
rails by more than 25 mV, except the delay node d1n1 of the pulse generator
at ff (-51 mV, "Run cost of the transient benches", section 3). The outputs
(CKL, EARLY, NTH, SELD) stay within -5 mV and the rail.

The dip is the gate-drain coupling of the 3-fin pull-downs. When the input
falls, Ndl turns off and its gate pulls lo down through its overlap
capacitance, while the only device that can raise lo is the 4-stack of
sram pull-ups, which is still off (and Ndr does the same to hi when the
input rises). It repeats with the same depth in every
cycle, so it is a property of the circuit, not a false root of Newton.

The benches check X, the reset and VREG against their rails, not this node,
so no bench has failed on it. It exceeds the 50 mV margin of the project's
rail check. The circuit is not changed here. A fix must keep the pull-down's
margin at ss (three fins against the 4-stack) and is left to the level
shifter's own bench.
