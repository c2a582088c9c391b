# leak_array: a steered finer unit loads X only when selected

A current-steering finer unit (the lvt 5-stack held at VREG, its drain node d switched
to X or to ground) puts d on X only while it is selected. In the unit deck at tt, 0.18 V
(`signoff sim signoff/daplo.toml unit --corner tt` with the twin devices removed from a
scratch copy of the cell), a selected cell loaded X with 152 aF of device capacitance
and a deselected one with 37 aF. With the 150 aF wire load of d, each selected unit
adds about 266 aF to C_X, or 0.08 % of the period at 330 fF. One finer unit of current
is 0.013 % of the frequency at tt (bench osc) and far less at ss, so every added unit
would have lengthened the period, against the sign that the tracker assumes.

Each unit now has a twin of d on its own node e: a 1-fin pmos_lvt switch from X (gate
on the unit's steering gate, so it conducts exactly when the unit is deselected), one
1-fin pmos_lvt with source tied to drain (the diffusions of the stack's bottom device
and the ground switch, with no leakage path) and its own wire load. X then carries one
such node at every code. The same deck with the twin gives a capacitance step of 1.16
aF at tt, 0.006 aF at ss and 2.5 aF at ff per selected unit (figure finer_cdelta_af of
bench unit), below 3 % of a finer step at tt.
