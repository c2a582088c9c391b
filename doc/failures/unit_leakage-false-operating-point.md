# unit_leakage: false operating points of off stacks

The unit testbench first solved each stack with a plain `op` and reported a
6-stack of pmos_lvt (l=42n, tt) at 0.225 V with stack nodes near -28 kV, and a
single pmos_slvt (l=21n, tt, one unit to a deck) at 5.6e12 A a fin. ngspice
accepted both points as converged and logged no error. The BSIM-CMG devices
of ASAP7 have no voltage limiting, so Newton can land on a false root where
clamped exponentials balance. Ten gmin steps, source stepping and the
transient operating point all produced such roots in some decks, with 1 fin
and with 10^4 fins. The bench now solves every point twice, with `noopiter`
and 100 gmin steps and at the end of a VREG ramp from 0 V, requires the two
to agree within 1 %, and rejects stack nodes outside the rails and per-fin
currents above 0.1 uA. It simulates 10^6 fins per unit, because at 10^4 fins
the smallest reverse currents differed by 1 % between the two solutions
(abstol). The checked runs are `signoff sim signoff/daplo.toml unit` at tt,
ss and ff. Any deck that puts off stacks on a floating node should check its
operating point the same way.
