# osc: a transient run stops on "timestep too small" at a trip

The free-running run of the 2.88 MHz code (CC=310, CF=33, CT=22, band 0) stopped at
the third comparator trip, 1.034 us into the run, with "Timestep too small ... trouble
with node en" and ngspice exit status 1 (`signoff sim signoff/daplo.toml osc --corner
tt`, trap, reltol=1e-4, chgtol=1e-19, 5 ns maximum step). The same deck run alone
stopped at the same time, so the failure is reproducible. The deck ran to the end with
a 4 ns and with a 3 ns maximum step, and the two runs gave 2.879816 and 2.879824 MHz
(3 ppm apart). The cause matches the earlier stops at logic edges: a Newton step
overshoots on a node of a few fF at one particular sequence of time points.

The osc bench now repeats a run that stops on "timestep too small" once with a 4 ns
maximum step, keeps the failed log beside the repeated one, and records the step of
each run in transients.csv. Any other error, or a second stop, still fails the bench.
With this the tt run completed, and the 2.88 MHz code measured 2.879816 MHz.
