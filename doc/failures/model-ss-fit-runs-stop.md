# model: no fit at ss while the oscillator's fit runs stop

`signoff sim signoff/daplo.toml model --corner ss` (commit 3ec4d51, run from
a clean copy of the tree) stopped after 4 minutes with "osc_tran_retry:
ngspice exited with 1". The bench takes Q and t_d from bench osc's two fit
runs on the regulator (CC 4685, CF 38, CT 17 and CC 7031, CF 34, CT 16), and
both stopped with "timestep too small" at node vrefin, at 2.98 us and
1.42 us after their retry at 0.5 ns. This is the regulator's period-two
swing at ss described in osc-ss-regulator-period-two.md.

Not fixed in the model. The ss fit in model/fits/ss stays the provisional one
made by model/fit.py from the tt figures scaled by the unit bench's ss
current ratio and cscale, and its banner says so. The bench will fit ss once
the oscillator runs there on its regulator.
