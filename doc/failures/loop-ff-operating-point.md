# loop: the transient operating point fails at ff for one CT code

The short run of bench loop at ff (`make loop_corners`, CC=37, CF=34 in
band 1, schematic) probed CT = 10 and 22 without trouble, but the probe at
CT = 26 stopped before its transient began. ngspice reported that the
transient operating point failed on a time-step stop, and the transient that
followed stopped at its first point on node VREFIN. The rerun at the 0.7 ns
maximum step stopped in the same way, because the maximum step does not
reach the operating point, and the bench ended with no flip code.

The deck was rerun by hand in a copy of the run folder, 300 ns after the
operating point, with four settings of `optran`:

| optran | operating point | transient |
|---|---|---|
| 10 ns steps, rails at full value (as before) | failed | stopped at 0 s |
| 1 ns steps | finished, after about 5 CPU minutes | ran to the end |
| 10 ns steps, rails ramped over 2 us | finished | ran to the end |
| 10 ns steps, gmin and source stepping on | finished | ran to the end |

Which node stops Newton inside the operating point is not printed. VREFIN
(50 kOhm and the 50 fF reference route) is the node named when the
transient starts from the failed point.

Fix: the ramp is the physical start of a part and the cheapest of the
three, so a run whose operating
point fails is repeated once with the rails ramped over 2 us of the 10 us
operating point (`.csparam ramp`). A stop inside the transient is still
repeated once at 0.7 ns, and a run can take both reruns. Runs whose
operating point passes are unchanged, so the tt runs keep their start. At
ss the regulator settles 6.4 us after its rails are up (bench ldo), which
leaves 1.6 us of margin within the 10 us when the ramp is used.

The two-run form at ff (band 1, CC 122, CF 34, logic driving CT, CF and CC)
met the same stop at the probe of CT = 21, and this time the rerun with the
rails ramped failed in its operating point as well. A copy of that probe
folder with 1 ns steps in the operating point and the rails at full value
finished its operating point and started its transient. A run whose
operating point fails twice is therefore repeated once more in that way
(`.csparam opstep`). The rerun has not yet been through a whole bench run at
ff.

A one-REF-cycle copy of the lock deck at ff (band 1, CC 37, CF 34, CT 22,
logic in reset) failed its transient operating point with 10 ns steps and
the rails at full value in every form tried: REF low or high at t = 0, and
the shared options as well as the tight ones (reltol = 1e-5, chgtol =
1e-19). With the rails ramped over 2 us the operating point of the shared
options passed, and that of the tight options failed again. The CT 22 probe
of the earlier run had passed, so the failure turns on small differences of
the deck.

## Cause and 1 ns rerun first

The trial deck meets the same stop at ff on the same top level (trial:
the transient operating point of the trial deck fails at ff). There it was
traced to about 1 us into the 10 ns form, and it comes and goes with small
changes of the netlist or the solver, so no single node or device was found
to cause it. The ramp failed there as it did at CT = 21, while 1 ns steps
reached the operating point in every failing case tried.

A probe deck at ff was therefore built by hand from a probe folder of the
CI run of commit 4bb60e1 (band 1, CC 122, CF 34, CT = 21, logic held in
reset, igcmod = 0 cards, schematic, loop.sp of commit 4bb60e1), with the
run cut to 3.1 us. The table gives both forms of its operating point.

| Operating point | Result | CPU |
|---|---|---|
| 10 ns steps, rails at full value | failed, then stopped at its first point on VREFIN | 12 s |
| 1 ns steps, rails at full value | finished, and the transient ran to 3.1 us | 220 s for the operating point, 357 s for the transient |

The same deck at CT = 26 passed its 10 ns operating point at this CC. The
1 ns run at CT = 21 starts at VREG = 0.45079 V and X = 0.1 mV, the same point as
the trial deck's, and its five periods after the first REF edge read 315.3,
312.5, 312.5, 312.5 and 312.5 ns. X stayed within -0.6 mV and 163 mV and
VREG within 0.4463 and 0.4512 V. The transient took 8082 accepted and
2106 rejected steps, about 70 CPU s an oscillator cycle.

Fix: a run whose operating point fails is now repeated first with 1 ns steps
in it and the rails at full value, and only if that fails too with the rails
ramped over 2 us as well. A run whose operating point passes is unchanged,
so the tt and ss runs keep their start. The reordered reruns have not been
through a whole bench run at ff.

In the two single-bench runs of bench loop at ff on the circuits of commit
2595c51 (band 1, CC 122, CF 34, probes at CT 21 and 22, schematic run from
CT 25) every operating point passed with 10 ns steps, so the reruns were not
needed there.
