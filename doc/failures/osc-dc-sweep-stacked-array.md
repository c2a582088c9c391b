# osc: no DC solution of the array once its units are stacks

With the units rebuilt as series stacks of l=21n devices, the current deck of
the osc bench (X held by a source, every bit alone and all bits off) found no
operating point at tt. Newton, dynamic and true gmin stepping and source
stepping all failed at the first sweep point, with "singular matrix" at the
middle nodes of deselected finer stacks (xarray.t16m3, xarray.t10m2 and
others), and each point then took a transient operating point of about 20 s.
The same happened on the kit cards and on the igcmod = 0 copies, with
rshunt=1e15, with pivtol=1e-21, with KLU and with vntol=1e-3 and reltol=1e-2.
rshunt=1e13 removed the singular matrix but the sweep stopped at X = 0.01 V on
a false point of 0.9 uA.

A deselected lvt 5-stack has four middle nodes held only by off devices, a
conductance of 1e-14 S or less, and the device currents there move in steps
of a few fA. Newton therefore never meets its voltage test at those nodes,
and a shunt large enough to give them a slope (1 pS) draws more than a finer
unit carries at ss.

The bench no longer sweeps the whole array in DC. It solves the three drawn
unit stacks alone at the corner (the deck of bench unit, 10^6 fins, two
solutions that must agree), takes the coarse bits as binary by their drawn
fins, and fits Q and t_d of each band to transient runs on the regulator,
which start from a transient operating point (`optran 0 0 0 10n 10u 0`). A
finer step at ss is 6e-6 of the frequency, far below what a transient period
resolves, so the ratios cannot come from transient runs instead.
