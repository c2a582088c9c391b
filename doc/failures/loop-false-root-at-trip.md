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
from CT = 10 stopped again at 12.975 us with that step, and no lock run
has finished.

## Where Newton fails at the trip

One failing case was taken apart node by node: the loop deck at tt (igcmod
= 0 cards, BAND = 0, CC = 324, CF = 34, CT = 10 held, three REF cycles,
shared settings, 1 ns maximum step, stack nodes given `.ic` values that
did not hold), with every node saved from 1.6 us. It stopped at 5.2473 us.
The same deck stopping at 5.8 us stopped at the same time (337 CPU s), so
the case is repeatable.

At each of the eleven trips that passed, the step fell to about 5 ps while
the second stage of the comparator (x2) crossed mid-rail. At the failing
trip the step stayed between 0.21 and 0.27 ns over the same edge. The last
accepted points are listed below. X and VREG stayed inside their rails.

| Time (us) | X (V) | x1 (V) | x2 (V) | x3 (V) | CMP (V) | VREG (V) |
|---|---|---|---|---|---|---|
| 5.24595 | 0.16180 | 0.2437 | 0.0151 | 0.4490 | 0.0000 | 0.44900 |
| 5.24637 | 0.16200 | 0.2360 | 0.0265 | 0.4490 | 0.0000 | 0.44899 |
| 5.24664 | 0.16212 | 0.2313 | 0.0402 | 0.4490 | 0.0000 | 0.44899 |
| 5.24684 | 0.16222 | 0.2280 | 0.0582 | 0.4489 | 0.0000 | 0.44898 |
| 5.24708 | 0.16233 | 0.2247 | 0.0908 | 0.4486 | 0.0000 | 0.44897 |
| 5.24731 | 0.16243 | 0.2221 | 0.1367 | 0.4463 | 0.0000 | 0.44897 |

The largest changes over each of the last three accepted steps were, in
order, x2 (+18, +33 and +46 mV, with the internal nodes of Nn2 and Np2),
x1 (about -3 mV) and x3. The stack nodes and VREG moved by 0.1 mV or less.
Newton therefore fails on the comparator's second and third stages, once
the step control has let a step about 45 times the usual one into the
fast part of the edge. The step then falls to 1.25e-21 s without a
converged point.

## Options tried on the failing case

Each run changed one option of the deck above, with the stop time at 5.8 us.

| Change | Result | CPU (s) |
|---|---|---|
| none | stop at 5.2473 us | 337 |
| rshunt=1e13 | ran to 5.8 us, every trip at a 5 ps step, periods within 0.01 ns | 366 |
| `.option klu` | ran to 5.8 us, every trip at a 5 ps step, periods within 0.002 ns | 377 |
| xtrtol=1 (ngspice's own trtol with XSPICE devices) | ran to 5.8 us, every trip at a 3.3 ps step, periods within 0.002 ns, 1.6 times the accepted points | 575 |
| gmin=1e-15 | stop at 5.2473 us, as without it | 313 |
| 1 fF more on the comparator's x2 (circuit change, not kept) | stop at the first trip, 1.811 us, with the step at 0.28 to 0.35 ns over the edge of x2 | 73 |

Both stops examined here look alike. The step is still some tenths of a
nanosecond when x2 swings and x3 starts to fall, and Newton then finds no
point at any step. The truncation-error control normally cuts the step
to a few ps before that edge, and the stop comes on the trips where it does
not. The node shunt, the solver and the integration tolerance each moved
this case past its stop, and gmin did not. One case cannot show that any of
them holds over a lock run, because any change moves every time point. The
tighter trtol addresses the mechanism (a step too large for the edge of
x2) at about 1.6 times the accepted points, so it is the one to try on a
whole lock run next. A second case agrees. The same deck without the
`.ic` values and with its first REF edge at 6.5 us stopped at 7.1289 us
(175 CPU s, also with the stop time at 8 us), and with xtrtol=1 it ran to
8 us (299 CPU s). The larger shunt draws 45 fA a node at 0.45 V, a
sizeable part of a finer unit, so it is not a candidate for the bench.

## Settings tried on whole runs

Each run below is the loop deck at tt (CC = 324, CF = 34, BAND = 0, igcmod = 0
cards, uic start with X held until 6.5 us, then six REF cycles, 1 ns maximum
step unless given), with one change to the shared options of the time. The
runs with the logic tracking started at CT = 12 with the 30 % phase step.

| Change | Logic | Result | CPU (s) |
|---|---|---|---|
| none (trtol 7) | held at CT = 12 | stop at 21.51 us | 1109 |
| none (trtol 7) | tracking | stop at 9.004 us | 296 |
| xtrtol=1 | held at CT = 12 | ran to 25.3 us | 2215 |
| KLU | tracking | ran to 25.2 us | 1368 |
| KLU and xtrtol=1 | tracking | ran to 25.2 us | 2154 |
| xtrtol=3 | tracking | ran to 25.2 us | 1663 |
| xtrtol=1, 2 ns maximum step | tracking | ran to 25.2 us | 1971 |
| KLU, 2 ns maximum step | tracking | stop at 7.13 us | 90 |
| KLU, tracking from CT = 4 | tracking | stop at 14.88 us | 593 |
| KLU, reltol=3e-4 | tracking | stop at 0.50 us | 26 |
| itl4=100 | tracking | stop at 9.004 us, as without it | 342 |
| gear, maxord=2 | tracking | ran past 9.004 us to its 12 us stop | 722 |

KLU moved the time points of one case past its stops and failed on two
others, so it is not a cure. A tighter truncation bound (ngspice's trtol,
which becomes xtrtol when XSPICE devices are present) passed every case it
ran, at 1.6 times the CPU time for 1 and 1.2 times for 3. A looser reltol
stopped sooner, and more Newton iterations did not help: at the failing
point Newton finds no solution at any step. The shared options now carry
trtol=3 and xtrtol=3. The periods of the passing runs agree within 5 ps.
