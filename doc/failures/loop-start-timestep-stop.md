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

## Where the stop lies

The stop was reproduced outside the bench on copies of the lock deck at tt
(CC 343, CF 33, CT 21, 1 ns maximum step). Run to 200 ns it stopped at
exactly 2.46361 ns, as in CI. The same deck without the logic and its
bridges, run to 30 ns, stopped at 2.380 ns, and again at 2.368 ns with the
1 kOhm REF source resistor shorted. Every node was within a few mV of its
operating point at the last accepted point. Each stop comes as REF passes
about 0.17 V on its first rise, when the REF input starts to switch and the
divider's input latches close from an operating point in which their
clocked keepers were off and several keeper and stack nodes sat near
0.25 V, held by leakage alone. Later REF rises in the same runs never stop.

A REF rise moved to 200 ns, with REF low in the operating point, stopped in
the same way at 202.37 ns. With REF high from t = 0, so that the latches are
closed and their keepers on in the operating point, the whole one-REF-cycle
run went through at 1 ns at tt and at ss. It moved the REF-cycle period by
-15 ppm at tt and -50 ppm at ss against the 0.7 ns run. At tt the changed
start alone shortened the first free period by 197 ppm and left a settling
of about 2 us, and the 1 ns step alone lengthened every period by about
18 ppm. The change was therefore not taken ("Run cost of the transient
benches", section 9). The bench keeps its first attempt at 1 ns and its
rerun at 0.7 ns.
