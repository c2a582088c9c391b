# trial: a trial reads slower than injection

Bench trial at tt (whole analog top on the regulator, CC=339, CF=42, CT=20 and
24, array of before the l=21n stacks, schematic) put the Nth trip of a trial
3.20 ns later against its judging REF edge than the Nth trip of an injected
group at the same codes (margins -3.22 and -0.02 ns). One finer unit moved the
Nth trip by 92 ps, so the trial bias was +34.9 finer units against the
project's limit of 16 (half the finer range).

The cause is the one given in the design review (FC-4). A reset dumps the
charge of X into VREG, and while the regulator restores it during the next ramp
X rises with VREG, so every cycle that follows a reset ends early. An injected
group starts with such a recovery and a trial from park does not.

## 1. Stacked array and settled start

On the array of l=21n stacks the first runs failed, because the groups lay
inside the drift of the stack nodes after the `uic` start. The bench now
starts from a transient operating point with DC rails (as bench osc does),
runs three injected groups, and then follows the logic's trial cycle: the
third group runs in trial mode and parks on its judging edge, ARM rises
after the next edge and falls after the one after it, that edge restarts the
oscillator and the following edge judges the trial. This is the sequencer's
timing when it leaves injection for a SAR (a launch waits one REF edge for
the park). The third injected group is the reference.

The time of one finer unit over a group now comes from two short free runs
on the regulator and oscillator deck, CT and CT + 16 from the same start,
compared period by period. A run with a second trial from park at CT - 16
(CC=325, CF=32, CT=17, made by bench model with this deck before the change)
gave 319 ps a unit, and the free runs gave 314 ps at tt. The free runs cost
about 200 CPU s against about 500 for the second trial.

## 2. Results

The table lists the tt runs (schematic, 1 ns maximum step, no time-step
stop). The second column is `signoff sim signoff/daplo.toml trial --corner
tt` (CC=333, CF=2, CT=16, 3.208 MHz injected), the third the bench model run
of the earlier deck.

| Figure | trial bench | earlier deck |
|---|---|---|
| bias_finer | 17.83 | 16.4 |
| finer unit over a group (ps) | 314 | 319 |
| margin of injected groups 1 and 2 (ns) | 9.46, 8.04 | -1.18, -2.54 |
| margin of the trial (ns) | 2.43 | -7.79 |
| settling_finer (group 2 less group 1) | -4.53 | -4.25 |
| free_settling_ppm | 453 | 453 |
| CPU s | 1445 | about 1700 for the run |

In the earlier run the first cycle of the trial lasted 317.28 ns against
312.84 ns in the injected group, 1.4 % longer, as FC-4 predicts, and VREG
stood at 448.15 mV at the trial's restart against 448.96 mV at an injected
one. That cycle alone is about 14 finer units. Cycles 2 to N-1 of the trial
(312.86 ns) were 0.09 ns longer than those of the reference group, which is
the drift of the stack nodes over the three REF periods between the two
groups.

## 3. The slow corner

At ss (CC=4489, CF=5, CT=16, 3.214 MHz injected, 1529 CPU s) the margins
were 13.68 and 13.18 ns for injected groups 1 and 2 and 8.80 ns for the
trial, so the trial again ends about 4.4 ns late. The free runs with CT at
16 and 32 differed by 5 ppm, below their numerical noise of some tens of
ppm, so the time of a finer unit came from its share of the charging
current, 0.15 ppm of the period or 0.48 ps over a group, and the bias read
9157 units. The free runs put the unit within a factor of two of that. At
ss the whole finer range is a few ppm of the period, while the trial bias
is 0.14 % of a group, so the row is out of reach there until the bias
itself comes down in the circuit. The bench now skips the stepped free run
when the current share predicts a step below 50 ppm.

## 4. The fast corner

At ff (CC=27, CF=2, CT=16, 3.207 MHz injected, 1361 CPU s) the first run
failed to count the groups. The reset fired by a REF edge fell before REF
itself reached half the 0.735 V rail, so the judging edge's reset was
counted inside the group. Groups are now taken between edges of REFL, the
VREG-side copy of REF that clocks the phase detector and fires the reset.
This shifts every margin by the same delay and leaves the bias as it was.

The second run gave margins of 4.50 and 6.31 ns for injected groups 1 and
2 and -10.82 ns for the trial. The trial again ends late, by 17.1 ns, but
one finer unit is 5.62 ns over a group at ff (the stepped free run moved
the period by 2.9 %), so the bias is 3.0 units and the row is met. The
injected groups had settled to 0.3 units.

| Corner | bias_finer | settling_finer | finer unit over a group (ps) | source of the unit | CPU s |
|---|---|---|---|---|---|
| tt | 17.8 | -4.5 | 314 | free runs | 1445 |
| ss | 9157 | -1040 | 0.48 | current share | 1529 |
| ff | 3.0 | 0.3 | 5622 | free runs | 1361 |

## 5. Status

Met at ff, not decided at tt, failed at ss. At tt the injected margin still moves by
about 4.5 finer units a group after three groups, and the free-running
period by 453 ppm. The group-to-group changes fall by a ratio of about
0.45, so about 3.7 more units are still to come, and the settled bias lies
near 14 units, within the limit but close to it. The row reads the raw
figure, 17.8, which fails. Two more injected groups would bring the change
under one unit, but each costs about 270 CPU s at tt, and the bench already
needs 1445 s of its 30 minutes.

The circuit fix is the one in the design review: less charge returned to
VREG at a reset, or a regulator that recovers within the reset, so that the
first cycle of an injected group is not shortened.
