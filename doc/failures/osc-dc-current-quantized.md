# osc: DC current into X resolved only to 0.9 pA

The osc bench measures the current into X with X held by a voltage source, for every
bit alone and for all bits off. At tt the current of a finer unit alone (about 5.5 pA)
read between 4.5 and 9 pA from one X voltage to the next, and every value of i(vx) lay
on a grid of 2^-40 A (0.91 pA). The grid does not move with reltol (1e-3 to 1e-6),
abstol (1e-16) or an m factor on the array, so it is taken to come from the solution
itself rather than from convergence. It is larger than a finer unit at ss.

The bench therefore takes the fine and finer bits as their drawn fin weights times one
unit current, fitted by least squares to every bit measured alone, and checks each bit
against its weight. Coarse bits are used as measured, because bits 10 to 12 alone draw
enough current to drop the shared driver rail and read up to 2.5 % low per fin at tt.

The same sweep with reltol=1e-5 or tighter stalled at the pulse generator's nodes
("trouble with node vhold#branch" and transient operating points, over 300 s at tt),
while the default reltol gave the same currents in 40 s, so the deck sets only
abstol=1e-16.

The whole-array DC sweep has since been dropped (osc-dc-sweep-stacked-array).
The fine and finer ratios now come from the unit stacks alone at 10^6 fins,
where the grid is far below the currents.
