# supply: a rail-step run stops on "timestep too small" at a trip

The first rail-step runs at tt (whole analog top, CC=339, CF=42, CT=20, 1 ns
maximum step) stopped with "Timestep too small ... trouble with node band" at a
comparator trip, once at 5.07 us (during the rising rail edge) and once at
1.63 us (second trip after the start). The named node is a bystander, as in the
lock run. The same deck ran to the end (9.44 us) at a 0.8 ns maximum step, in
about 17 CPU seconds a cycle.

The benches now run at 0.8 ns, under spice.MAX_STEP. A run that still stops is
repeated once at 0.6 ns, and the log of the stopped run is kept beside the
repeated one. In the failing runs every code input and BAND was also driven
through 5 kOhm and 0.5 fF, which adds 56 nodes with time constants of a few ps.
Static code inputs, BAND and N are now driven straight from their levels, as in
the lock run, and only inputs that change during a run (REF, the mode inputs
and the finer units that the trial bench steps) keep a source impedance.

At ss (circuits with every device at l=21n, CC=5368, CF=3, CT=16, about
3.8 MHz) the free-running probe of the code search stopped at the second trip
after the start (1.524 us, "trouble with node vrefin") at both 0.8 and 0.6 ns,
at the same time to 0.1 ns, so a smaller step does not help there. The same
deck run by hand to 1.7 us gave the results below.

| Options (method=trap reltol=1e-4 xtrtol=7 in each) | Result |
|---|---|
| chgtol=1e-18 rshunt=1e15 (spice.TRANSIENT_OPTIONS) | stopped at 1.524 us |
| the same with itl4=100 | stopped at 1.524 us |
| chgtol=1e-18, no shunt | stopped at 1.264 us (first trip) |
| chgtol=1e-19, no shunt (the lock deck's own setting) | ran to 1.7 us |

Without the shunt, the tighter chgtol is what let this deck through. The shunt
was not tried together with chgtol=1e-19. Not fixed: the benches keep the
shared settings, so both fail at ss until spice.TRANSIENT_OPTIONS changes.
