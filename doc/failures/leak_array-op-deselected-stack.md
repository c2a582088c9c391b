# leak_array: operating point does not converge with deselected units

The operating point of the oscillator deck failed at tt (code CC=380, CF=32, CT=16)
after gmin stepping, source stepping and the transient operating point, with "trouble
with node xdut.xarray.rail" and nan on every array node. The array alone fails the same
way, and a single 2-stack unit with its source at ground and its drain at 0.1 V settles
its middle node at -2e16 V.

The middle node of a deselected stack is held only by two off devices and gate
leakage, a few fA. A DC sweep of one pmos_slvt shows its drain current moving in steps
of 2e-15 A (the OSDI model's resolution at these levels), so Newton has no usable
slope at that node. rshunt=1e12 made the single unit converge but shunts 0.45 pA from a
selected middle node, more than a finer unit carries at ss, so it cannot stay in.

Every 2-stack is now one pmos_slvt of twice the length with the same fins (coarse
l=42n, fine l=600n, finer l=4200n). The single l=42n device carries 1.02, 1.04 and 1.00
times the current of the l=21n 2-stack at tt, ss and ff (bench unit). With it, and with
the igcmod = 0 cards of benches/models.py, the operating points of the osc bench's
current and transient decks converge without a logical start state, and "trouble with
node xdut.xarray.rail" did not appear again (`signoff sim signoff/daplo.toml osc
--corner tt`). Stacks come back when their averaging of mismatch is needed.
