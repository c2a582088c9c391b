# pulse_gen: a slower reset edge and a smaller reset device do not cut the time points

The reset edges of the free-running oscillator were expected to cost most of
a cycle's time points, through the 0.07 ns gate edge of the 128-fin reset
device and the 39 ps discharge of X. Slowing the gate edge and shrinking the
device were tried one at a time and together. Neither cut the points by more
than 1.5 %, and both took margin from the reset residual at ff. The points
come from the logic edges of the pulse generator, and a width delay of one
stage in place of two was kept instead.

## 1. Runs

Every figure comes from a 15-cycle run of bench osc's free-running deck
(osc_tran.sp on its regulator, igcmod = 0 cards, the shared transient
settings, 1 ns maximum step) at the 3.2 MHz codes of bench osc's last CI run
(band, CC, CF, CT of 0, 343, 33, 17 at tt, 0, 4671, 33, 18 at ss and 1, 122,
34, 20 at ff). The circuits are those of commit bc7074a with one change
each, simulated as a schematic, and the run folders are
/work/scratch/reset/runs/CANDIDATE_CORNER. The last six periods are judged.
Accepted points are counted in those periods, while rejected points and
iterations are the whole run's totals over its cycles. The residual is X at
the trailing edge of each reset (rst at VREG/2) in % of V_trip, and the band
figure is the band capacitor's bottom plate at the same instant.

The candidates are listed below.

| Candidate | Change |
|---|---|
| edge | Nr1 is a 1-fin pmos_rvt in place of a 2-fin pmos_lvt, so the rst rise (10 to 90 %) goes from 81 to 245 ps at tt and from 71 to 200 ps at ff |
| fins96 | Nrst has 96 fins in place of 128 |
| edgefins | both of the above |
| delay | one sram inverter from fire into 13 fF (3-stacks on both sides) in place of the two 3-stack inverters from arm into 4.8 fF each |

## 2. Results

The table below gives each candidate against the unchanged circuit (base).

| Candidate | Corner | Accepted a cycle | Rejected a cycle | Iterations a point | Period change | Residual X (%) | Residual band (%) | Width (ns) |
|---|---|---|---|---|---|---|---|---|
| base | tt | 789 | 195 | 3.18 | 0 | 0.627 | off | 4.21 |
| base | ss | 806 | 203 | 4.15 | 0 | 0.529 | off | 8.48 |
| base | ff | 740 | 160 | 2.87 | 0 | 0.045 | 0.250 | 2.09 |
| edge | tt | 801 | 199 | 3.23 | -0.03 % | 0.626 | off | 4.11 |
| edge | ss | 817 | 213 | 4.00 | -0.03 % | 0.529 | off | 8.34 |
| edge | ff | 750 | 175 | 2.88 | -0.23 % | 0.157 | 0.481 | 2.02 |
| fins96 | tt | 778 | 194 | 3.20 | -0.64 % | 0.475 | off | 4.20 |
| fins96 | ss | 800 | 215 | 4.17 | -0.62 % | 0.382 | off | 8.47 |
| fins96 | ff | 731 | 180 | 2.89 | -0.75 % | 0.561 | 0.888 | 2.08 |
| edgefins | tt | 789 | 202 | 3.27 | -0.66 % | 0.474 | off | 4.11 |
| edgefins | ss | 810 | 224 | 3.99 | -0.64 % | 0.382 | off | 8.35 |
| edgefins | ff | 740 | 186 | 2.89 | -1.16 % | 0.947 | 1.325 | 2.02 |
| delay | tt | 736 | 172 | 3.25 | +0.21 % | 0.601 | off | 4.65 |
| delay | ss | 777 | 187 | 3.88 | +0.84 % | 0.498 | off | 10.62 |
| delay | ff | 698 | 152 | 2.87 | +0.03 % | 0.057 | 0.233 | 2.11 |

The slower edge added 1.4 to 1.5 % of points at every corner, and at ff it
left 3.5 times the residual on X and twice that on the band capacitor. The
96-fin device cut 0.7 to 1.4 % of points and moved the period by the share
of C_X that its drain carries, but it left 0.89 % of V_trip on the band
capacitor at ff. The pair saved no points, and at ff it left 0.95 % of
V_trip on X and 1.3 % on the band capacitor, so the pulse no longer cleared
the band capacitor to 1 % of V_trip. All three were
rejected. The mean VREG current and V_trip did not move with any of them.

## 3. Cause

In the base run at tt, 297 of the 789 points a cycle are 1 ns steps on the
ramp. Each other step was charged to the node that moved most in it. The
pulse generator took about 320 points a cycle (d1 65, rst 62, late 46, rstp
40, fire 37, arm 35, PGB 34), the comparator and the mux about 145, and X
itself 10. The steps on a fast logic edge are about 1 ps long, and the
truncation test scales them with the edge's own time, so every edge costs 25
to 40 points whatever its speed. A slower rst edge only stretches its own
points over a longer time, and the two slow edges of each delay node cost as
many points as a fast edge. The ss and ff runs split the same way.

## 4. What was kept

The width is now set by one sram inverter from fire, whose nmos 3-stack
discharges late into 13 fF. This removes the node d1 and its two slow edges,
and it cut the accepted points by 6.7 %, 3.6 % and 5.7 % and the rejected
points by 12 %, 8 % and 5 % at tt, ss and ff. The single stage tracks the
corners a little differently from the old pair, so the width grew from 4.21
to 4.65 ns at tt and from 8.48 to 10.62 ns at ss. The capacitor was chosen
for ff, where the width (2.11 ns against 2.09 ns) bounds the residual on the
band capacitor. The longer pulse at ss stays inside the code space and only
adds dead time to each period.

In the kept version the pull-up of the delay inverter is a single pmos_sram
fin. The 3-stack pull-up left its inner nodes floating, and the rising fire
lifted them 62 mV above VREG at ff (52 mV at tt), beyond the 50 mV margin of
the benches' rail check. The two old delay stacks did the same, by 51.6 mV
above VREG and 51 mV below ground at ff. With the single fin the worst
excursion of any saved node in the pulse generator is the inner node dn2 at
29 mV below ground at ff. The node late is back above VREG/2 0.26, 0.51 and
0.14 ns after PGB rises at tt, ss and ff (3.5, 7.5 and 1.6 ns before). The kept
pulse generator was run only together with the kept comparator, and those
figures are in the failure note on the comparator's stacked first stage.

## 5. Function

The old and the kept pulse generator were also run side by side on their own
(ideal 0.45 V rail, P and EN_OSC through 10 kOhm, 330 fF and 0.17 nA on X,
schematic). P carried a 1 ns pulse, a 1.5 us pulse as from REFL, a 1 ns
pulse while HOLD was high, a 1 ns pulse while EN_OSC was low and a 0.3 ns
pulse. Both versions gave one PGB pulse for every rising edge of P, and rst
followed HOLD and EN_OSC at the same times. The PGB low times are given
below.

| Corner | Old (ns) | Kept (ns) |
|---|---|---|
| tt | 3.93 to 4.01 | 4.25 to 4.26 |
| ss | 7.93 to 7.95 | 9.71 to 9.77 |
| ff | 1.95 to 1.96 | 1.92 to 1.93 |

The divider and the phase detector were not run with the longer pulse at ss.
