# loop: false root at a comparator trip with the regulator in the loop

The lock run at tt, with a 5 ns maximum step, stopped at the first or second
comparator trip after the start (2.11 to 2.42 us) with "Timestep too small".
The step before the failure was accepted on a false root: every node jumped
by volts at once (VREG 30 V, X -130 V). The same deck with an ideal 0.45 V
source in place of the regulator ran 5 us cleanly, so the regulator's VREG as
a Newton unknown is what lets the solution run away.

These did not help: gear (order 1 and 2), trap with xmu = 0.3, a 2 ns step
(reached 3.96 us), a 1 pF filter on VREFIN, ten times the wire load on the
regulator's inner nodes, and the regulator without its adaptive bias path.
A 1 ns maximum step ran the same deck for 5 us cleanly, and the lock run
uses it.

The 1 ns step is not a full cure. The short lock run of CI (tt, codes
corrected to 3.19990 MHz on the whole top) stopped at 4.63 us with
"Timestep too small" at the trip of cycle N, the first one whose trip does
not reset X because SEL is high and the late REF edge is still 0.93 us away.
A longer run of the same deck with the logic leaving reset earlier passed the
same point. Still open: the lock run has no retry, and no setting found so
far runs every trip cleanly at an affordable step.

The stop at 4.63 us is repeatable. The same deck with the phase detector
replaced by a 1 MOhm load on its output ran past it to 5.2 us, so the switch
of the phase detector's master latch (transparent while REFL is low, written
through a transmission gate against an always-on keeper) when CMP rises in
cycle N is what sets Newton off there. The phase detector's latches now hold
through clocked inverters that are off while the latch is written, and the
same deck then ran to 6.5 us with EARLY right at the late REF edge; bench
blocks at tt still gave bbpd_errors = 0.

A 24-cycle lock run started before that change (logic leaving reset at
100 ns) ran to 34.3 us and then stopped the same way, so the new latches have
not yet been through a whole lock run.

With the new latches the short CI lock run passed 4.63 us and stopped later,
at 9.94 us, again on "timestep too small" (trouble reported at the BAND
source's branch). That stop is not understood yet.

With the shared transient settings (benches/spice.py) the same kind of stop
came back on the leakage array built from l=21n stacks. Three two-cycle
flip-code runs of the loop deck at tt stopped at a comparator trip of the
ramp, with X at the trip level and the last accepted points inside the
rails. The step fell from 1 ns to about 0.2 ns over the trip and then to
1.25e-21 s.

| Cards | CC | CF | CT | Stop |
|---|---|---|---|---|
| kit (gate tunnelling on) | 345 | 38 | 8 | 3.039 us |
| igcmod = 0 copy | 324 | 34 | 8 | 6.811 us |
| igcmod = 0 copy | 324 | 32 | 8 | 4.937 us (reported at the CF5 source's branch) |
| igcmod = 0 copy, lock run from CT = 12 | 324 | 34 | 12 | 5.470 us |
| igcmod = 0 copy, lock run from CT = 8 | 324 | 34 | 8 to 10 | 21.726 us |
| igcmod = 0 copy, lock run from CT = 10 | 324 | 34 | 10 to 13 | 23.910 us |
| the same at a 0.7 ns maximum step | 324 | 34 | 10 to 12 | 12.975 us |
| igcmod = 0 copy, four-cycle run | 324 | 34 | 10 | 5.873 us |
| igcmod = 0 copy, four-cycle run | 324 | 34 | 14 | 11.502 us |

Runs of the same deck at other CT codes passed some of these points, so
the stop depends on where the time points fall. On the present circuits a
run stops about once every 15 to 70 oscillator cycles, which no lock run
of about 260 cycles survives. The loop bench repeats a run that stops this
way once at a 0.7 ns maximum step and prints that it did, but the lock run
from CT = 10 stopped again at 12.975 us with that step. The cause inside
the comparator has not been isolated, and no lock run has finished.
