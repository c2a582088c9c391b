# loop: at ss the injected flip lies ten fine LSBs above bench osc's code

The two-run form of bench loop at ss (single-bench run of commit 9ab505a,
schematic) started its flip search at bench osc's 3.2 MHz code (band 0,
CC 4671, CF 33, CT 18). The probes at CT 18 and 19 were both late by
0.97 ns. The search then moved CF by one LSB at a time, each move restarting
the CT search about six finer units away, and gave up after three moves
with no flip code.

## 1. Where the flip lies

One finer unit at ss is 0.00061 % of the frequency in bench osc and
4.79e-6 in the ss fit. Over a group of N = 10 cycles it should move the Nth
trip by 15 to 19 ps, so a margin of -0.97 ns needs 51 to 65 finer units
more. At R = 6.19 that is 8 to 10.5 fine LSBs, CF 41 to 44 at CC 4671,
which three moves of one LSB cannot reach.

The other figures of the corner do not place the flip. The start drift of
bench osc (20 finer units a REF cycle) is shared by every probe, because
each starts from its own operating point and is judged on the same group.
The trial bias (614 finer units, bench model) belongs to a group started
from park, and the probes judge the second group, which follows an
injected reset as in lock.

The probes below are of bench loop's deck at ss (circuits of commit
4bb60e1, two REF cycles, second group judged, schematic).

| CC | CF | CT | Margin (ns) | Answer | Run |
|---|---|---|---|---|---|
| 4671 | 33 | 18 | -0.970 | late | bench loop, commit 9ab505a |
| 4671 | 43 | 16 | +0.005 | late | probe function of bench loop, commit 63640a5 |
| 4671 | 63 | 16 | +1.985 | early | probe function of bench loop, commit 63640a5 |
| 4682 | 33 | 18 | +6.239 | early | probe function of bench loop, commit 63640a5 |
| 4671 | 43 | 24 | -0.022 | late | bench loop, commit 84087d0 |
| 4671 | 43 | 25 | -0.026 | late | bench loop, commit 84087d0 |
| 4671 | 43 | 0 | +0.009 | late | probe function of bench loop, commit 4c61a10 |

Across CF and CC the margin moves as the fit says: 16.3 ps a finer unit's
worth from CF 33 to 43, 16.0 from CF 43 to 63 and 15.3 over the 11 coarse
LSBs. Zero margin lies near CF 43.

## 2. Decision point of the phase detector

At CF 43 and CT 16 the trip led REFL by 5 ps and the answer was late. The
bbpd alone at ss (VREG held at 0.45 V, EARLY loaded by its level_up, CMP and
REFL edges copied from that probe and the trip moved against REFL) answered
early only when the trip led REFL by more than 140 to 145 ps, as the table
below gives. The flip therefore lies about 0.14 ns of margin above zero,
near CF 44.

| Trip ahead of REFL (ps) | -30 | 5 | 20 | 50 | 100 | 140 | 145 | 150 | 300 |
|---|---|---|---|---|---|---|---|---|---|
| EARLY | late | late | late | late | late | late | early | early | early |

## 3. The finer array in the probes

CT does not move the margin in these runs. At CF 43 the margin was
+0.009 ns at CT 0, +0.005 ns at CT 16 and -0.022 ns at CT 24, where the fit
expects a rise of 15 ps a code (360 ps from CT 0 to 24). CT 25 read 4 ps
below CT 24, and CT 18 and 19 at CF 33 differed by 2 ps. The CT read back
from the array's CTB inputs held 0, 16 and 24 through those runs. The
fine and coarse steps, at 99 ps a fine LSB, are seen in full. With the
finer array moving the group by about nothing within the six microseconds
of a probe, no CT of CF 43 reaches the decision margin, and CF 44 (about
+0.10 ns) is expected still to read late while CF 45 reads early at every
CT. The flip is then a hole between fine steps for the probes, and the
schematic run, whose tracker steps CT, would meet the same.

The cause is not found. The fine and coarse steps are resolved to a few
percent, so the deck's relative tolerance (1e-4, against 4.8 ppm of the
period a finer unit) does not explain a step that is missing over 24
codes. The cost of a probe rises with the number of selected finer units,
as the table below gives, which points at a node of each selected finer
path that Newton finds hard to hold. The steering switches of the finer
array at ss and -20 C, and the drain node between them, are the next
places to look, with those nodes written in a probe.

| CF | CT | Newton iterations a step | CPU s an oscillator cycle |
|---|---|---|---|
| 43 | 0 | 2.8 | 43 |
| 43 | 16 | 5.4 | 72 |
| 63 | 16 | 5.1 | 70 |
| 43 | 24 | 9.0 | 162 |
| 43 | 25 | 9.9 | 186 |

## 4. Search

The flip search places the flip in code space. Each probe is a code in
finer units (CT + R CF + R Q CC, with the fit's unrounded R and Q), and the
decision margin is taken one finer unit past the answers on the side of
zero, or at zero. The code where the margin reaches it comes from the two
probes nearest it that lie at least four finer units apart, or, where the
probes are closer, from the nearest one at the fit's margin per finer unit
(T_REF times the finer step: 15 ps at ss, 310 ps at tt). When that code
lies outside the finer range of the present CF, CF moves straight to it
(and CC where CF cannot reach), counted against the three moves, and the
schematic run is restarted from the new guess. Inside the range the CT
search widens as before until the answers close on the decision within four
finer units, and then probes the pair at the estimate. At tt the first pair
of probes brackets the flip, so the probes and codes there are unchanged.

## 5. Status

Not fixed. From the probes at CF 33 the search moves to CF 44, CT 15 in
one move (at the fit's 15 ps a finer unit), but at ss the finer array
gives no CT at which the answer flips. The ten-cycle
schematic run at ss was started from CT 28 at CF 43 beside the probes and
stopped after 44 minutes, because at the probes' cost of 70 to 180 CPU s an
oscillator cycle its 100 cycles need two to five hours.

## Cause found later

Runs of the osc deck at ss with every node of the finer stacks written show
m1 to m3 near 0.13 V after the 10 us transient operating point, against
0.41 to 0.445 V in DC, so a selected finer unit delivers almost nothing and
CT cannot move the margin. Held at their DC values through the operating
point, the stacks give a step of 130 % of the DC figure at the 3.2 MHz code
(doc/failures/leak_array-finer-twin-capacitance.md). The loop deck starts
from the same operating point, so its ss probes need the same start.

## Probes with the held stacks

Single-bench runs of bench loop at ss on the circuits of commit 2595c51,
with the stacks held, moved from bench osc's code (CF 36, margin -0.94 ns)
to CF 47 in one move, and there CT moves the margin by about 12 ps a code:
+0.039 ns at CT 16, +0.119 at CT 21, +0.150 at CT 24, +0.153 at CT 25
(late) and +0.178 at CT 26 (early). The flip is CT 25 at CF 47, eleven fine
LSBs above bench osc's code, and the phase detector answers early from a
lead between 0.153 and 0.178 ns, as the bbpd alone gave above.
