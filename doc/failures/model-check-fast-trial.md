# model: decision check fired on very fast trials

Bench model at ff (commit 2fbd112) stopped in benches/model_loop_tb.sv with
"EARLY = 0 against a margin of 1431.69 ns (trial group)". The trials of the
cold start at CC = 4096 run about 170 ns a cycle, so the (N-1)th trip comes
before REF falls. SEL then rises while REFL is high, the injection mux gives P
a rising edge, and the last cycle fires at once, in the model as in the
circuit (logic-fast-trial-reads-slow.md). The phase detector later finds CMP
low, so EARLY = 0, while the check expected the sign of T_REF - N T.

The check in daplo_model now leaves out a group whose (N-1)th trip is due
before the falling REF edge (within six sigma of its jitter), counts it in
groups_cut and warns once. The same run of model_loop_tb at the ff fit then
ended with no error. Such trials still read slow, and the logic takes a
trial that is parked at its judging edge as fast.
