# loop: time step collapsed in the first nanoseconds of a schematic run

The ten-cycle schematic run of the two-run form at tt (band 0, CC 343, CF 33,
CT 21, logic driving CT, CF and CC) stopped 2.46 ns after its transient
operating point with "Timestep too small" and VREFIN named as the trouble
node. It had accepted 23 time points and rejected 308. The two flip probes at
CT 17 and 18, which differ from it only in the start code and in a logic that
stays in reset, started cleanly on the same commit. The stop lies inside the
10 ns rise of the REF source at the start, where no block switches, so it is
taken to be a marginal operating point rather than a circuit fault. A stop at
2.38 ns of the same kind had been seen before on the earlier deck.

The bench reruns such a run once at a 0.7 ns maximum step, and the tt run
went through at that step. Should it stop again, the bench now reruns it a
third time with the rails ramped over 2 us of the transient operating point,
which is the rerun that a failed operating point already gets. Every rerun is
printed with the run's figures.
