# comparator: a starved first stage slows the trip and adds iterations

X rises at about 0.5 mV/ns, so the first stage (one slvt nmos against one
rvt pmos) spends much of each cycle in its high-gain region and draws
crowbar current all along the ramp. In the free-running run at tt the stage
drew 73.7 nA on average (33 nW at 0.449 V), the other three stages 10.8 nA,
and the whole dclo 276 nA from VREG. Stacking both sides of the first stage
cut that current and the comparator's noise, but it moved the period by up
to 2 % at the same code and did not cut the time points. The 3-stack was
kept for its power, and its costs are listed here.

## 1. DC transfer

Each first stage below was swept with the three unchanged stages after it
(X from 0 to 0.26 V, VREG at 0.45 V, igcmod = 0 cards, schematic). The trip
is X where CMP crosses VREG/2, and the current is the first stage's supply
current averaged over X from 0 to the trip, which is what it draws over a
linear ramp.

| First stage (nmos, pmos) | Trip tt (V) | Trip ss (V) | Trip ff (V) | Current tt (nA) | Current ss (nA) | Current ff (nA) |
|---|---|---|---|---|---|---|
| slvt, rvt (as drawn) | 0.1624 | 0.1636 | 0.1621 | 68.7 | 16.3 | 253 |
| slvt 2-stack, rvt 2-stack | 0.1626 | 0.1639 | 0.1621 | 30.5 | 7.1 | 114 |
| slvt 3-stack, rvt 3-stack | 0.1626 | 0.1639 | 0.1624 | 19.5 | 4.6 | 74 |
| slvt 2-stack, rvt 3-stack | 0.1556 | 0.1584 | 0.1529 | 24.9 | 5.8 | 93 |
| slvt, rvt 2-stack | 0.1501 | 0.1541 | 0.1451 | 48.2 | 11.5 | 176 |
| lvt, sram | 0.1779 | 0.1781 | 0.1784 | 11.6 | 1.9 | 62 |
| lvt, rvt 2-stack | 0.1844 | 0.1866 | 0.1814 | 14.3 | 2.6 | 67 |
| lvt 2-stack, sram 2-stack | 0.1781 | 0.1781 | 0.1789 | 5.1 | 0.8 | 28 |

Equal stacks on both sides keep the trip within 0.3 mV of the single pair at
every corner. Unequal stacks move it by 5 to 17 mV, and the lvt pull-downs
move it to 0.178 to 0.187 V, which would take the unit results of bench osc
from their 0.18 V point instead of 0.15 V. Only the equal stacks were run as
transients.

A hysteresis stage was also swept: a feedback nmos_sram from x1 to ground,
gated by x2, on the 3-stack stage. The DC sweep failed gmin and source
stepping at most points and fell back to a transient operating point at each,
so it was stopped and gave no usable trip. Its operating point at X = 0 had
x1 at 0.075 V with one feedback fin, so that stage may not release after a
reset. Hysteresis was not run as a transient.

## 2. Transient results

The runs are 15-cycle runs of bench osc's free-running deck, with the codes,
settings and judging of the failure note on the pulse generator's reset edge
points (run folders /work/scratch/reset/runs/CANDIDATE_CORNER, schematic).
The first-stage and other-stage currents were measured through zero-volt
sources in the comparator's supply in the scratch netlist. The kept
combination has the single-stage width delay of that note as well. The table
below gives the figures against the unchanged circuit (base).

| Candidate | Corner | Accepted a cycle | Rejected a cycle | Iterations a point | Period change | X at CMP rise (mV) | VREG current (nA) | First stage (nA) | Other stages (nA) |
|---|---|---|---|---|---|---|---|---|---|
| base | tt | 789 | 195 | 3.18 | 0 | 162.9 | 276 | 73.7 | 10.8 |
| base | ss | 806 | 203 | 4.15 | 0 | 165.0 | 216 | 18.0 | 3.9 |
| base | ff | 740 | 160 | 2.87 | 0 | 162.2 | 1128 | 264 | 62.9 |
| 2-stack | tt | 797 | 189 | 3.33 | +0.63 % | 163.9 | 235 | 33.2 | 9.6 |
| 2-stack | ss | 813 | 201 | 3.82 | +1.13 % | 166.8 | 206 | 8.3 | 3.7 |
| 2-stack | ff | 748 | 167 | 2.77 | +0.45 % | 163.0 | 980 | 121 | 58.1 |
| 3-stack | tt | 798 | 193 | 3.50 | +1.16 % | 164.7 | 223 | 21.7 | 9.4 |
| 3-stack | ss | 818 | 207 | 4.42 | +1.95 % | 168.0 | 203 | 5.6 | 3.7 |
| 3-stack | ff | 752 | 167 | 2.79 | +0.81 % | 163.6 | 936 | 78.6 | 56.9 |
| 2-stack with delay | tt | 745 | 171 | 3.28 | +0.84 % | 163.9 | 233 | 33.1 | 9.6 |
| 2-stack with delay | ss | 788 | 189 | 4.71 | +1.96 % | 166.8 | 204 | 8.3 | 3.7 |
| 2-stack with delay | ff | 709 | 164 | 2.82 | +0.48 % | 163.0 | 979 | 121 | 58.1 |
| kept (3-stack with delay) | tt | 750 | 178 | 3.48 | +1.36 % | 164.7 | 221 | 21.7 | 9.4 |
| kept (3-stack with delay) | ss | 792 | 189 | 4.77 | +2.79 % | 168.0 | 201 | 5.5 | 3.7 |
| kept (3-stack with delay) | ff | 712 | 162 | 2.78 | +0.84 % | 163.6 | 935 | 78.6 | 56.8 |

The kept circuit draws 20 %, 7 % and 17 % less mean VREG current than the
base at tt, ss and ff. V_trip from the DC transfer of the trip deck moved
from 0.1623 to 0.1628 V at tt and from 0.1622 to 0.1623 V at ff, and it
stayed at 0.1638 V at ss. The slower x1 lets X run 1.4 to 3.0 mV further
past the DC trip before CMP rises, which accounts for the period change of
the 3-stack alone at the same code. On its own the 3-stack added 1.1 to
1.6 % of accepted points and 10 % more iterations a point at tt, so the drop in
points of the kept combination comes from the width delay alone. Iterations
at ss scatter widely. The kept circuit took 4.77 a point, and the same
circuit with a 3-stack pull-up in the width delay took 3.78 on nearly the
same points, so neither figure measures the stage. The 2-stack saves 55 % of
the first stage's current where the 3-stack saves 70 %, with about half the
period change.

CMP still rises in 38 ps at tt, 44 ps at ss and 39 ps at ff (10 to 90 %,
42, 47 and 43 ps before) and falls in 13 to 14 ps, because the output
stages are unchanged. Within the judged periods no saved node of the kept
circuit left its rails by more than 30 mV, and the stack nodes of the first
stage stayed within 5 mV.

## 3. Noise

Bench model's comparator noise decks (the second-stage output noise from 1
kHz to 10 GHz over its low-frequency gain, at the trip from a 10 uV DC
sweep, with the mux load) were run on the igcmod = 0 cards. The table below
gives the input noise v_n.

| First stage | tt (mV rms) | ss (mV rms) | ff (mV rms) |
|---|---|---|---|
| slvt, rvt (as drawn) | 0.174 | 0.139 | 0.241 |
| 2-stacks | 0.151 | 0.112 | 0.217 |
| 3-stacks | 0.128 | 0.094 | 0.191 |

The stacks raise the stage's gain and narrow its bandwidth, so the white
noise integrated over the band falls, and the longer stacked gate lowers the
flicker noise (the first stage's input density at 1 kHz is down about 37 %
at tt). The
comparator's part of the period jitter (v_n times ramp over V_trip) should
fall in the same ratio, by 26 %, 32 % and 21 % at tt, ss and ff. That is an
estimate from small-signal noise, and bench model was not rerun.

## 4. Effect on the code space

At the same code the kept circuit runs 1.4 %, 2.8 % and 0.8 % slow at tt, ss
and ff, because the dead time of each period grows. From the ss periods
(ramp plus a fixed dead time, about 11 ns in the base), the coarse code at
3.84 MHz at ss moves from about 5650 to about 5850, inside 8191. That is
arithmetic on two runs, and bench osc's code search was not run.
