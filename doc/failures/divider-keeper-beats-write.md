# Divider count stalls when a keeper outdrives its write path

In the first netlist with weak-keeper flops, the keeper of each master was an rvt inverter of l=168n
and the pass gates were rvt. The trial deck of benches/blocks.py at tt (N = 10) loaded the count
correctly but bit 1 never changed: its next value reaches the master through three pass gates in
series (xor, load mux, master gate), and the master node settled near 0.34 V against the keeper
within the 3 ns reset pulse, so SEL never rose and the trial did not park (14 errors in 94 checks).

A DC run at tt gives 8.4 uA for rvt l=21n, 1.8 uA for rvt l=168n, 0.61 uA for rvt l=500n and
15 uA for lvt l=21n (1 fin, 0.45 V on gate and drain). The keepers are now rvt l=500n and every pass
gate is lvt, about 25 to 1 for a single gate. The same trial deck then ran with no error.
