Run cost of the transient benches
=================================

1. Cost figures
---------------

Every transient deck ends its control block with ``rusage all`` after its
last ``tran``, and its bench reads the figures of that analysis with
benches/run_cost.py. The transient operating point (``optran``) is not
counted, so the figures describe the judged run alone. A bench with an
oscillator prints the figures below over all of its transient runs. A bench
with no oscillator (blocks) prints its accepted and rejected steps and
iterations a step.

=======================  ==================================================
Figure                   Meaning
=======================  ==================================================
accepted_per_cycle       accepted time points an oscillator cycle
rejected_per_cycle       rejected time points an oscillator cycle
iterations_per_step      Newton iterations a time point, accepted or not
cpu_per_cycle_s          CPU seconds of ngspice an oscillator cycle
drift_finer_per_ref      period drift over the judged window, finer units
                         a REF cycle, the worst run with its sign
=======================  ==================================================

The finer unit of the drift is the period step of one CT code. Bench osc
and bench model take it from the fitted period model at each run's code,
which rests on the unit ratios measured in DC. Bench supply takes the
unit's share of the charging current at its code. Bench loop takes the
margin per CT code of its flip search over the N cycles of a group, and
moves every period back to CT = 0 before the drift is fitted, because the
tracker changes CT during the run. In the trial run of bench model the
drift is the change of the injected margin from one group to the next.

Note that CPU seconds depend on the load of the machine. Two runs of the
same ss deck took 164 s and 214 s with equal step and iteration counts, so
settings are compared by their counts first.

2. Where the steps go
---------------------

The dclo on its regulator (osc_tran.sp as bench osc runs it, 14.6 cycles
after a 10 us operating point) was run at the 3.2 MHz code of each corner
with every node written. The counts per oscillator cycle are given below.

======  ===================  ========  ========  ==========  =========
Corner  Code (band, CC,      Accepted  Rejected  Iterations  CPU s a
        CF, CT)                                  a step      cycle
======  ===================  ========  ========  ==========  =========
tt      0, 325, 32, 17       734       199       2.79        9.8
ss      0, 4463, 38, 20      753       200       3.18        11.2
ff      1, 37, 34, 22        689       162       2.71        10.7
======  ===================  ========  ========  ==========  =========

At tt the accepted points of a cycle fall as follows.

=====================================  ===============
Interval                               Points a cycle
=====================================  ===============
Ramp of X, more than 30 ns from trip   254
10 to 30 ns before or after the trip   45
3 to 10 ns before the trip             7
1 ns either side of the trip           240
3 to 10 ns after the trip (reset)      163
=====================================  ===============

The ramp is set by the 1 ns maximum step. The trip and the reset pulse take
two thirds of the points. The comparator is a plain inverter chain, so its
first stage passes slowly through its high-gain region while X crawls
through V_trip at about 0.5 mV/ns. The reset edge then clears X and the
array drains within a few ps, with steps down to 0.07 ps.

Bench model ran its trial deck (the whole analog top with injection, three
injected groups and a trial) at tt. Over all its transient runs it gave 800
accepted and 212 rejected points a cycle at 2.9 iterations a step, and
18.7 CPU seconds a cycle. The trial deck alone took 1566 s of its 2349 s,
which is 859 accepted and 220 rejected points and 26 CPU seconds for each
oscillator period of its 18.8 us (two REF periods of it are parked), so
the whole analog top costs about twice the 15 s a cycle that the loop
needs at tt.

Bench blocks was run at tt (``signoff sim signoff/daplo.toml blocks
--corner tt``, 1098 CPU seconds, 18 minutes of wall time). Its decks cost
as follows, and the four divider decks take 95 % of it.

=====================  ========  ========  ==========
Deck                   Accepted  Rejected  ngspice s
=====================  ========  ========  ==========
divider, N = 8         22071     2739      238
divider, N = 10        24027     3264      277
divider, N = 12        25933     3846      311
divider, trial         19015     1850      213
bbpd                   12617     1739      41
interface              5254      515       4
static                 20066     1         15
=====================  ========  ========  ==========

Each divider deck runs about 13 us of the divider with its loads at the
shared 1 ns maximum step, although its stimuli are PWL sources whose
corners ngspice takes as breakpoints. The divider decks now run at a 10 ns
maximum step (section 3).

The run of bench osc on the ideal rail costs three times as much as a run
on the regulator. In the CI run of commit 6ff8576 at tt it took 135755
Newton iterations for 12804 accepted and 3370 rejected points (8.4 a step)
and 832 CPU s, against 39639 iterations for 11370 and 2904 points (2.8 a
step) and 279 s for the same code on the regulator. At ss the two runs took
846 s and 308 s. The steps are as many, so the cost lies in the iterations.
A rail of 1 Ohm into 20 pF in place of the ideal source (4.6 cycles at tt)
still took 8.0 iterations a step, and the cause has not been found
(doc/failures/osc-ideal-rail-iterations.md).

The figures below put the decks of the project side by side, from the
runs named in each row, at tt. They are not yet a breakdown of one deck by
block, because no deck with the oscillator and only some of the other
blocks has been run.

===========================================  ========  ========  ==========  ========
Deck (run)                                   Accepted  Rejected  Iterations  CPU s a
                                             a cycle   a cycle   a step      cycle
===========================================  ========  ========  ==========  ========
dclo on its regulator (osc, CI)              779       199       2.8         19
dclo on an ideal rail (osc, CI)              890       234       8.4         58
divider alone, trial deck (blocks)           --        --        --          2.2
whole analog top, trial deck (model)         859       220       --          26
lock deck with the logic (earlier circuits)  1200      360       6 to 7      10 to 15
===========================================  ========  ========  ==========  ========

The trial deck figures are from the earlier run of bench model given above,
and the lock deck figures from the designer notes (section 2).

The divider figure is divider_cpu_ms_per_cycle of bench blocks at the
10 ns maximum step (3.2 s at 1 ns in CI). The CI figures of bench osc were
taken with six other benches on the machine, and its regulated runs cost
about 10 s a cycle on a quieter machine (section 3).

3. Settings
-----------

Each setting was changed alone on osc_tran.sp and compared with a reference
run (reltol = 1e-5, chgtol = 1e-19, 0.5 ns maximum step) of the same deck
and corner. The same reference at a 1 ns maximum step gave periods within
2.8 ppm of it at tt. The period figure is the sum of the last ten periods
(one REF cycle) against the reference. Every node of the tt runs whose
whole waveform was written (all but the first two rows) stayed between
-0.043 V and 0.704 V, inside its rails, and no run stopped on a time step.
The results at tt are given below.

==============================  ========  ========  ==========  =====  ========
Setting                         Accepted  Rejected  Iterations  CPU s  Period
                                a cycle   a cycle   a run              (ppm)
==============================  ========  ========  ==========  =====  ========
Shared settings                 734       199       37967       144    -24.2
Reference at a 1 ns step        1441      290       74140       363    -2.8
Reference                       1739      285       84115       422    0
2 ns maximum step               585       199       33280       156    -42.2
chgtol = 1e-17                  572       141       30057       141    -24.8
==============================  ========  ========  ==========  =====  ========

The shared settings are 24 ppm short of the reference at tt, which is
about a quarter of a finer unit. Most of it comes from reltol, because the
reference at a 1 ns step is within 2.8 ppm, and it is common to every code
of the corner. At ff the
shared settings are 84 ppm short (about 0.08 finer units there), and at ss
the reference was not run.

The same comparison at ss and ff is given below, against the shared
settings of the same corner (ss) or against the reference (ff).

======  ==============  ========  ========  ==========  =====  ========
Corner  Setting         Accepted  Rejected  Iterations  CPU s  Period
                        a cycle   a cycle   a run              (ppm)
======  ==============  ========  ========  ==========  =====  ========
ss      Shared          753       200       44185       164    0
ss      chgtol = 1e-17  591       158       36094       148    -4.0
ff      Reference       1649      235       77635       298    0
ff      Shared          689       162       33667       156    -84
ff      chgtol = 1e-17  545       120       27179       145    -131
======  ==============  ========  ========  ==========  =====  ========

A 2 ns maximum step saves a fifth of the accepted points and 12 % of the
iterations, but it moves the period by another 18 ppm. It is rejected.

chgtol = 1e-17 removes 22 % of the accepted points, 29 % of the rejected
points and 21 % of the iterations at tt, and moves the period by 0.6 ppm
against the shared settings. At ss it removes 22 % of the accepted points
and 18 % of the iterations and moves the last ten periods by 4 ppm. At ff
it shortens every period by 24 to 58 ppm against the shared settings, 47 ppm
over the last nine, and so fails the 10 ppm check. It is rejected, and the
shared settings stay as they were.

The divider decks of bench blocks take their stimuli from PWL sources only,
so their maximum step was raised from 1 ns to 10 ns. The whole bench was run
at tt on commit 29ec951 (``signoff sim signoff/daplo.toml blocks --corner
tt``, beside five to seven other ngspice runs on the machine), and its decks
compare with the CI run of commit 6ff8576 as follows.

=====================  ==============  ==============  ============
Deck                   Accepted, CI    Accepted, 10    ngspice s,
                       (1 ns)          ns step         CI / 10 ns
=====================  ==============  ==============  ============
divider, N = 8         22071           10437           168 / 143
divider, N = 10        24027           12473           194 / 168
divider, N = 12        25933           14404           206 / 179
divider, trial         19015           7201            125 / 83
=====================  ==============  ==============  ============

The rejected points stay as they were (13954 against 13889 over the bench),
because they fall at the edges. The bench took 96341 points at 3.23
iterations a step against 142937 at 3.52, which is 38 % fewer iterations,
and 664 CPU s against 784 s. Every divider and phase detector sample was
right (divider_errors = 0, bbpd_errors = 0), the divider power moved from
4.532 nW to 4.524 nW, and the level shifter delay stayed at 0.1277 ns. At
ss (same commit and command) the bench took 100512 points at 3.25
iterations a step against 147316 at 3.50 in CI, and 460 CPU s (8 min
wall) against 836 s. Every sample was right there as well, the divider
power moved from 3.740 nW to 3.730 nW, and both delays stayed as they were.
The setting is kept. It was not run at ff.

Note that at ff a delay node of the pulse generator (xpulse.d1n1) falls to
-0.050 V in every run with its waveform written, on the shared settings as
well, which is at the edge of the 50 mV margin of the rail check. The
benches check X, the reset and VREG only.

4. Settled start
----------------

Every deck starts from a transient operating point with X held at ground.
The length of that operating point was changed alone on osc_tran.sp, and
the results are given below.

======  ==================  ============  ======  ===================
Corner  Operating point     Drift (units  CPU s   Judged period
                            a REF cycle)          against 10 us (ppm)
======  ==================  ============  ======  ===================
tt      10 us in 10 ns      6.6           144     0
tt      100 us in 100 ns    0.60          173     +2816
tt      300 us in 100 ns    0.50          221     +3070
tt      1 ms in 1 us        none          510     none
ss      10 us in 10 ns      51            214     0
ss      300 us in 100 ns    10.8          262     +1000
ff      10 us in 10 ns      -0.19         156     0
ff      300 us in 100 ns    -0.22         458     +3497
======  ==================  ============  ======  ===================

The trial deck of bench model (the whole analog top, three injected groups
and a trial at CC 325, CF 32, CT 17) was run at tt with both operating
points, and its results are given below.

================  =================  ================  ============
Operating point   Injected margin    Trial bias        CPU of the
                  change a group     (finer units)     run (s)
================  =================  ================  ============
10 us in 10 ns    -4.17              16.07             1566
300 us in 100 ns  +0.25              7.58              about 2000
================  =================  ================  ============

The trial deck then started from the 300 us operating point. Since the
deselected coarse stacks tie their middle nodes (section 5), the 10 us form
settles the array as well, and the deck is back on it. At ff its operating
point fails in 10 ns steps in both forms, and the bench repeats it once in
1 ns steps, which pass (doc/failures/trial-ff-operating-point.md).

The run with 1 ms in 1 us steps was stopped after 510 CPU seconds, still in
its operating point. The slow nodes are the middle nodes of the deselected
coarse stacks (doc/failures/leak_array-deselected-stack-drift.md). What is
left at tt after 300 us is the regulator's sense node, which settles within
ten cycles of the start. At ff the longer operating point costs 300 CPU
seconds of its own and leaves the drift as it was, and at every corner it
moves the judged period by 0.1 to 0.35 %, more than the reach limit. The
settled period itself is therefore not known from these runs, and the
free-running decks keep the 10 us operating point until a run long enough
to settle the coarse stacks gives it.

Since the coarse-stack tie, the settling after EN_OSC follows the
regulator's SENSE node, whose cycle mean rises from 86.1 mV to 95.2 mV at
tt with each change about 0.64 of the last, and VREG follows it by 0.17 mV.
Two holds were tried on osc_tran.sp at tt (code 0, 343, 33, 17, 16.6
cycles, scratch decks beside the bench). The periods below are given
against the mean of the last four.

=========================================  ========  ========  ========  =========
Start                                      Period 2  Period 5  Period 8  Period 10
=========================================  ========  ========  ========  =========
Operating point, as the bench              -650 ppm  -169 ppm  -42 ppm   -17 ppm
SENSE held at 95.22 mV by a switch         -314 ppm  -53 ppm   -17 ppm   -8 ppm
60 nA drawn from VREG (PWL current)        -334 ppm  -72 ppm   -17 ppm   -9 ppm
=========================================  ========  ========  ========  =========

Both holds end when EN_OSC rises.

Neither hold reaches 10 ppm more than two cycles earlier, because the state
of the pulsed load is not that of a DC one (doc/failures/ldo-sense-settles-
after-enable.md). Bench osc therefore keeps its ten settling cycles on the
regulator.

The drift that a bench prints is also limited by its own window. A line
through n periods with a random error sigma each has a slope error of sigma
times sqrt(12 / (n (n^2 - 1))) a cycle. Bench osc judges four periods, so
the figure carries about 4.5 sigma a REF cycle. The period spread of its tt
runs (7 to 13 ppm over four periods, part of it the settling trend) gives
sigma up to about 1.8 ps, which is about 0.2 finer units a REF cycle at tt
(39 ps a unit). At ss, where one unit is about 1.9 ps and the spread 16 to
27 ppm, the window resolves no better than about 6 to 9 units, and at ff
it resolves better than 0.01. The limit of 0.05 can
therefore be shown in bench osc at ff only, and at tt and ss it needs a
longer judged window as well as a settled start. At tt the judged periods
of the runs above still rise by about 4 ppm a cycle (about 0.3 units a REF
cycle), so the settling itself is not yet within the limit either.

5. Circuit causes
-----------------

The causes below lie in the circuits. They are recorded with their figures
and are not changed here.

=========================  ==============================================
Cause                      Figures
=========================  ==============================================
Comparator input stage     240 accepted points a cycle within 1 ns of the
without hysteresis         trip at tt, a third of the cycle. X crosses
                           V_trip at about 0.5 mV/ns.
Deselected coarse stack    Middle nodes near 0.20 V held by fA, each change
middle nodes (leak_array)  0.98 of the last (about 15 us at tt). Drift of
                           6.6 units a REF cycle at tt and 51 at ss after
                           a 10 us operating point.
Regulator sense node       Settles with each change 0.64 of the last after
(ldo)                      the start, because X is held and draws no load
                           during the operating point.
Reset edge                 163 points a cycle in the 3 to 10 ns after the
                           trip, steps down to 0.07 ps.
ldo_enable_rest.sp         398005 accepted points at a 1 ns step for a
                           398 us settling tail. It took 199 s in bench
                           model at tt and runs again in bench ldo.
=========================  ==============================================

6. Duplicate work
-----------------

The trial bias was measured twice, by bench trial and again inside bench
model. Bench model now makes the only measurement, and the trial_bias row
reads its figure (model.trial_bias_finer). Its finer unit is the model's
period step at the lock code times N, from the unit ratios that bench osc
measures in DC, so the two free runs and the unit-current deck of bench
trial are no longer run. At ss the old free-run step was taken while the
finer stacks still carried tens of fA, which made the bias about 35 times
too large.

Bench step and bench supply each pair a judged run with a held run of the
same deck, and the two were identical up to the step (bench supply printed
pair_ppm = 0). Both benches now make that part once. A start run goes up to
20 ns before the step and writes every node voltage with ``wrnodev``. The
held and stepped runs then each solve a plain operating point with every
node held at its stored voltage (``.ic``) and go on from there, and the
bench joins each of them to the start run. The step and held runs still
differ only in the stepped input, so the pairing is unchanged.

A restart with ``uic`` was tried first and is rejected. It starts the
device charges from zero, and in the held run at tt X fell from 147 mV to
4 mV within 10 ps of the restart. On a ring of three kit inverters the
edges after a ``uic`` restart were 0.6 ps away from those of the unbroken
run (1 % of its 61 ps period), while the edges after a restart from the
held operating point were within 4 fs. At tt the X waveform of the held
run goes on from 146.772 mV at the join, and the periods across the join
show no step above their 0.5 ps noise.

Bench step was run at tt on commit da1e747 (``signoff sim
signoff/daplo.toml step --corner tt -D step_parallel=1``, beside five to
seven other ngspice runs). The comparison with the CI run of commit 6ff8576
is given below.

==============================  ===================  ===================
Figure                          CI run (two whole    Start run and two
                                runs)                later runs
==============================  ===================  ===================
Oscillator cycles simulated     84                   63.5
Accepted points                 68578                52873
Rejected points                 17316                13383
Newton iterations               243008               195578
CPU s of the bench              1309                 1143
ref_cycles_to_90pct             0.1451               0.2405
Period change a unit (ps)       -27.94               -28.47
Spread of one change (ps)       0.430                0.748
drift_finer_per_ref             0.1713               0.1681
==============================  ===================  ===================

The points fall by 23 % and the iterations by 20 %. The CPU time fell by
13 % only, because the machine carried more load than in CI. The code, the
frequency (3.3552 MHz) and the first period after the edge (242 ps) are as
before. The arrival moved from the second to the third period after the
edge. The mean of the second to fourth periods is -25.5 ps against 90 % of
the final -28.47 ps (-25.6 ps), where the CI run had -26.2 ps against
-25.1 ps, so the figure turns on 0.1 ps, below the 0.75 ps spread of one
period's change. The row stays met at tt.

At ff (commit da1e747, same command) the bench gave the CI figures again:
90 % arrived after 0.1852 REF cycles, the change was -127.82 ps a unit
against -127.92 ps, and the first period after the edge -60.67 ps against
-60.74 ps. Its points fell from 61559 to 47166 and its iterations from
204920 to 157181 (23 % each), and its CPU time from 832 s to 615 s (10 min
wall, one run at a time). Bench step was not run at ss on this commit,
where the row stays unresolved (doc/failures/step-ss-unit-unresolved.md).
The start run makes a longer final window at ss cheaper, because only the
two later runs grow with it.

Bench supply was run at tt on commit 79690e9 (``signoff sim
signoff/daplo.toml supply --corner tt``, one run at a time, beside other
runs). The comparison with the CI run of commit 6ff8576 is given below.

==============================  ===================  ===================
Figure                          CI run (two whole    Start run and two
                                runs)                later runs
==============================  ===================  ===================
Accepted points                 65326                48022
Rejected points                 15406                11285
Newton iterations               225268               165395
CPU s of the bench              1580                 1007
f_shift_pct                     0.01335              0.01306
down_transient_pct              -0.00721             -0.00735
settling_ppm                    143.6                143.6
vreg_settled_shift_mv           0.0680               0.0680
drift_finer_per_ref             0.0019               -0.0162
==============================  ===================  ===================

The points and iterations fall by 27 %. The figures before the step
(f_before_mhz 3.04675, settling_ppm, pair_ppm = 0) are those of the CI run,
because the start run is the same deck up to the step. The frequency shift
moved by 2.9 ppm of frequency, within the few ppm of numerical noise of a
four-period window, and the row stays met. The drift is taken over the held
run's window across the step time, so it now includes the join.

7. Parallel runs
----------------

signoff runs four benches at once (JOBS in the Makefile), and no bench runs
more than two ngspice processes at a time, so CI never runs more than eight.
The ngspice processes that each bench starts at once are given below.

=======  =========================================================
Bench    ngspice processes at once
=======  =========================================================
osc      2 (transient runs of a search round)
model    2 (fit runs and the two VREG runs), then 1
loop     2 (probes and early lock runs share the count ``parallel``)
step     1 (start run), then 2 (held and stepped runs, ``step_parallel``)
supply   1
blocks   1
ldo      1
unit     1
logic    0 (Icarus)
=======  =========================================================

8. Measured CPU time
--------------------

The CPU time of the benches of this part at tt is given below, before and
after the changes of sections 3 and 6. "CI" is the whole CI run of commit
6ff8576, in which seven benches shared the machine. Every other run was a
``signoff sim`` of one bench at tt beside five to seven ngspice runs of
other benches, so CPU seconds compare loosely and the point and iteration
counts closely.

=======  ==================================  ==================================
Bench    Before                              After
=======  ==================================  ==================================
osc      2857 s (CI), 2310 s, 39 min wall    2138 s, 36 min wall (commit
         (commit 4463f65, one run at a       e6ea5a0, one run at a time)
         time)
step     1309 s (CI, two runs at a time)     1143 s, 19 min wall (commit
                                             da1e747, one run at a time)
supply   1580 s (CI)                         1007 s, 17 min wall (commit
                                             79690e9)
blocks   784 s (CI)                          664 s, 11 min wall (commit
                                             29ec951), 460 s at ss
=======  ==================================  ==================================

Bench supply was also run at ff on commit 79690e9. Against the CI run its
points fell from 66720 to 49127 and its iterations from 224768 to 166269
(26 % each), and its CPU time from 1450 s to 987 s (17 min wall). The
frequency shift was 0.01610 % against 0.01619 % and the return transient
-0.00754 % against -0.00754 %, so the row stays met. settling_ppm moved
from 1.38 to 1.50, because its last span holds the period across the join.

In bench osc only the ideal-rail run changed. It fell from 12804 accepted
and 3370 rejected points and 135755 iterations (736 s) to 9219, 2452 and
97179 (383 s), and every printed figure of the bench other than its cost
is the same as in the run before, rail_offset_pct (1.4420 %) included. The
regulated runs have equal counts in both runs, so the rest of the CPU
difference is the load of the machine. The shorter settling of the
ideal-rail run was checked at ss and ff on the waveforms of the CI run
(1.0 and 1.2 ppm), not by a new run.

Bench model (3253 s, 3964 s and 1244 s at tt, ss and ff in CI) and bench
ldo (358 s at tt) are not changed here.

The time limits (``minutes``) of the four benches stay at 150 (osc), 75
(step), 120 (supply) and 90 (blocks), at least three times the wall times
above, which were taken on a loaded machine. No bench was timed on an idle
machine.

9. The lock deck by block
-------------------------

The lock deck (loop.sp, the whole analog top with the logic in d_cosim) was
taken apart at tt into six decks that add one block at a time. Each deck
keeps the lock deck's options, its 10 us transient operating point and its
REF source, and runs one REF cycle after the start edge at 1.5 us (9.9
oscillator cycles, stop at 4.58 us) at the 0.7 ns maximum step of CI. The
codes are those of the CI schematic run (band 0, CC 343, CF 33, CT 21, N =
10). Where a block is left out, its inputs to the rest are held by sources
(SEL, PARK and NTH at 0, REFL at 0, the codes at their start levels), and
the decks without the REF input release X with EN_OSC at 1.5 us. The decks were
written by a scratch script and are not committed. The CI cell netlist
of commit 4bb60e1 was used, whose circuits are the present ones.

The cost of each deck is given below. The run figures are per oscillator
cycle of the whole run, park and start included. The steady figure counts
the accepted points of the seven cycles after the first two, which hold
neither the start nor the injected edge. CPU seconds were taken beside
seven other ngspice runs on the 8 cores.

=============================  ========  ========  ==========  =======  ========
Deck                           Accepted  Rejected  Iterations  CPU s a  Steady
                               a cycle   a cycle   a step      cycle    accepted
=============================  ========  ========  ==========  =======  ========
Oscillator on its regulator    1109      194       2.55        14.9     918
and the REF input              1182      226       3.68        24.3     962
and the divider                1462      335       3.94        49.3     1085
and the phase detector         1466      340       3.80        52.6     1093
and level shifters, buffer     1610      395       3.69        61.0     1207
and the logic with bridges     1610      395       3.68        63.3     1212
=============================  ========  ========  ==========  =======  ========

The last row is the lock deck itself. Its free-running periods in this
window are within 6 ppm of those of the deck without the logic, and the
periods of all six decks agree within 200 ppm (312.29 to 312.35 ns).

The steady points of a cycle fall as follows, counted from the time at
which CMP crosses VREG/2.

=============================  ====  =======  ======  ======  ======  ======  ======
Deck                           Ramp  30 to 3  3 to 0  0 to    0.5 to  3 to 5  5 to
                                     ns       ns      0.5 ns  3 ns    ns      30 ns
                                     before   before  after   after   after   after
=============================  ====  =======  ======  ======  ======  ======  ======
Oscillator on its regulator    361   38       46      207     42      141     83
and the REF input              360   39       63      207     48      153     91
and the divider                360   56       52      244     46      228     98
and the phase detector         360   61       51      244     45      233     99
and level shifters, buffer     360   61       47      311     52      275     101
and the logic with bridges     361   62       50      310     51      278     99
=============================  ====  =======  ======  ======  ======  ======  ======

The first 0.5 ns after CMP rises hold the pulse generator's firing, the
fall of PGB and the discharge of X by the reset device. The pulse ends 4.2
ns after CMP at tt, when PGB rises and clocks the divider's state flops.
The 30 ns before CMP rises, in which the comparator's first stage passes
through its high-gain region, take only 84 to 112 points a cycle. Most of
the 240 points that section 5 puts within 1 ns of the trip therefore
belong to the start of the reset, not to the comparator.

The lock deck's 1264 accepted points a cycle in CI, against 734 for the osc
deck, therefore arise as follows.

* The 0.7 ns maximum step of the rerun adds about 107 points a cycle to the
  ramp (361 against 254 at 1 ns).
* The divider adds 123 points: 75 in the 2 ns around the end of the pulse,
  when PGB rises, 37 in the 0.5 ns after CMP, when PGB falls, and 17 in the
  30 ns before the trip.
* The level shifters and the output buffer add 114 points, 67 when PGB
  falls and 42 when it rises. Only the clock level shifter (PGB to CKL)
  and the buffer switch in every cycle.
* The REF input adds 44, the phase detector 8 and the logic 5.
* The park before the start edge (0.4 to 1.5 us, about 2100 points at
  0.7 ns) and the start from park add about 40 points a cycle over the 100
  cycles of the CI run.

About 90 points are left. Most of them (77) are the difference between
the osc deck's 734, taken at another code (CC 325) at 1 ns over 14.6
cycles, and the 811 steady points that the oscillator deck above gives
without the 107 of the shorter step.

The iterations rise from 2.55 to 3.68 a step with the REF input alone. The
REF source drives the REF pin through 1 kOhm, and the pin carries only the
gates of the input inverter, so its time constant is below 1 ps against
steps of 0.7 ns. With the resistor shorted (1 mOhm) that deck took 2.59
iterations a step and 930 steady points, and its free-running periods
moved by 0.5 ppm. The divider alone raises the iterations to 3.94 a step,
so in the whole deck the REF source no longer sets them (candidate C2
below). Why the divider needs about 1.4 more iterations a step, in the ramp
as well, has not been found.

Each candidate was run on the lock deck of this section (one REF cycle,
every node written) and compared with a tight reference of the same deck
(reltol = 1e-5, chgtol = 1e-19, 0.5 ns maximum step) and with the deck as
CI runs it (shared options, 0.7 ns). The period figure is the sum of the
nine free-running periods of the REF cycle, each between rising crossings
of X at VREG/4. The trip figure is the time from the last free trip to the
injected REF edge, which is what the phase detector judges. A candidate
passes when its REF-cycle period is within 10 ppm of the reference, every
node stays within its rails, and no run stops on a time step. The figures
at tt are given below.

======================  ========  ========  ==========  =====  =======  ==========  =========
Run at tt               Accepted  Rejected  Iterations  CPU s  Steady   REF-cycle   Trip to
                                                               points   period      REF edge
                                                               a cycle  (ppm)       (ps)
======================  ========  ========  ==========  =====  =======  ==========  =========
Reference               36012     6654      161238      1707   2815     0           0
Shared options, 0.7 ns  15882     3897      72699       625    1212     -43.7       +119
C1                      13373     3647      63145       677    1078     -58.6       +266
C1 with C2              13415     3651      65553       682    1083     -57.5       +263
======================  ========  ========  ==========  =====  =======  ==========  =========

The deck as CI runs it is itself 43.7 ppm short of the reference at tt, in
every one of its nine periods (39 to 52 ppm), and its last trip comes 119 ps
later, about 0.4 of the 295.6 ps margin of one CT code. Like the osc deck's
24 ppm (section 3), most of it is the shared reltol. No candidate can pass
against the reference while the shared settings do not, so each candidate
was also compared with the deck as CI runs it, where a pass needs 10 ppm.

The candidates are these.

C1. REF high from t = 0, so that the operating point already holds the
divider's input latches closed, and the first attempt at the shared 1 ns
maximum step. The stop of the first attempt is in the first REF rise
(doc/failures/loop-start-timestep-stop.md). With C1 the run went through
at 1 ns at tt and ss. It cut the accepted points by 16 % and the iterations
by 13 % at tt, and by 21 % and 42 % at ss, where the deck as CI runs it
takes 8.4 iterations a step. It moves the REF-cycle period by -14.9 ppm at
tt and -50.4 ppm at ss against the deck at 0.7 ns, the first free period
after the start by -171 ppm at tt, and the last trip by +147 ps at tt and
+251 ps at ss. It fails the check at tt and ss. The figures at ff are
given further below.

The two parts of C1 were separated by a run with REF high from t = 0 at
the 0.7 ns step (15362 accepted and 3644 rejected points, 71845
iterations). Against the deck as CI runs it, its first free period is 197
ppm shorter and the next ones 21, 27, 21, 16, 7, 3, 2 and 3 ppm shorter,
so the changed start leaves a settling of about 2 us in the periods, and
its last trip is 189 ps later. The 1 ns step alone lengthens every period
by 12 to 26 ppm (18 ppm over the REF cycle) and moves the last trip by -42
ps. The start state fails the check by itself and saves nothing, and the
1 ns step moves the period by more than 10 ppm against 0.7 ns, although it
moves it towards the reference. Note that bench loop already runs its
probes at 1 ns and its schematic run at 0.7 ns, so the two differ by about
18 ppm at tt, about 0.2 of a CT code over a REF cycle.

C1b. REF low in the operating point with its first rise moved from 0 to
200 ns, at 1 ns. The run stopped on a time step at 202.37 ns at tt, in
that rise, so the stop follows the first REF rise from the operating point
and not the first steps of the transient.

C2. The REF source straight on the REF pin, without its 1 kOhm. With C1 it
changed the REF-cycle period by 1.1 ppm and the last trip by 2.5 ps, and
it raised the iterations by 4 % (3.84 against 3.71 a step), so it saves
nothing in the whole deck. It is rejected.

The figures at ss are given below (band 0, CC 4463, CF 38, CT 20). The
reference was not run at ss, because a run at ss took about three times as
long as at tt.

======================  ========  ========  ==========  =====  =======  ==========  =========
Run at ss               Accepted  Rejected  Iterations  CPU s  Steady   REF-cycle   Trip to
                                                               points   period      REF edge
                                                               a cycle  against     against
                                                                        0.7 ns      0.7 ns
                                                                        (ppm)       (ps)
======================  ========  ========  ==========  =====  =======  ==========  =========
Shared options, 0.7 ns  18629     5162      199723      1920   1435     0           0
C1                      14670     4284      115892      1096   1186     -50.4       +251
======================  ========  ========  ==========  =====  =======  ==========  =========

At ff the deck's operating point failed with 10 ns steps and the rails at
full value in every form, REF low or high, shared or tight options
(doc/failures/loop-ff-operating-point.md). Each form was therefore run with
the rerun that bench loop would reach: C1 with the rails ramped over 2 us,
and the deck as CI runs it with 1 ns steps in the operating point, because
its ramped operating point failed as well. The reference failed its
operating point with the ramp and was stopped in its 1 ns-step form for
time. Two codes were run in band 1 at CF 34 and CT 22: CC 122, which runs
at 3.2 MHz like the other corners, and CC 37 (1.19 MHz in this deck, two
free periods in the REF cycle).

======================  ========  ========  ==========  =====  =======  ==========  =========
Run at ff               Accepted  Rejected  Iterations  CPU s  Steady   REF-cycle   Trip to
                                                               points   period      REF edge
                                                               a cycle  against     against
                                                                        0.7 ns      0.7 ns
                                                                        (ppm)       (ps)
======================  ========  ========  ==========  =====  =======  ==========  =========
CC 122, 0.7 ns          14853     3376      58481       810    1110     0           0
CC 122, C1              12429     3117      52893       593    984      -7.4        +49
CC 37, 0.7 ns           10492     1713      35432       554    --       0           0
CC 37, C1               8052      1491      29948       377    --       -7.8        +122
======================  ========  ========  ==========  =====  =======  ==========  =========

At ff C1 stays within 10 ppm of the deck at 0.7 ns, with single periods up
to 15 ppm apart, but the two started from different operating points.

The result is that no candidate passed at all three corners, so nothing was
merged. The run cost of bench loop (7088 CPU s in CI, 4607 s of it the
schematic run) and of every other bench is unchanged by this section, and
the CI total stays near 559 CPU minutes.

The lock deck took about 6000 Newton iterations an oscillator cycle in CI
(599539 over 100 cycles), so the 15 s a cycle of the target needs about
1900 at the 8 ms an iteration of CI, a third of the present count. The
shares found above do not reach that without changes that move figures.
The ramp at 0.7 ns takes 361 points a cycle, and the edges of the reset
pulse take about 590 (0 to 0.5 ns and 3 to 5 ns after CMP), most of them in
the oscillator itself and a third in the divider and the clock level
shifter. Hysteresis in the comparator would act on the 84 to 112 points
before the trip only, and it was not measured. Why the divider
raises the iterations of every step has not been found, and at ss the deck
as CI runs it takes 8.4 iterations a step against 6.1 at 1 ns, which was
not followed further either.

10. Cuts at the trip, the reset and the finer cell
--------------------------------------------------

10.1 Whole analog top at held codes
...................................

``make run_cost`` runs benches/top_cost.py, which runs the whole analog top
(benches/top_cost.sp, daplo_analog with N = 10, injection on, the codes held
by sources and REF through the lock deck's 1 kOhm source) from the lock
deck's transient operating point for one settling and two judged REF cycles,
one run at a time. It prints the cost of the judged window and the analog
power with its parts, read from the device currents of each block. The
parts add up to the supply's total within 0.2 %. The figures below are
schematic, at the 3.2 MHz codes of bench ``osc`` (tt 0, 343, 33, 17 and ff
1, 122, 34, 20), and were taken beside four to eight other ngspice runs.

========================  =========  ========  ========  ==========  =======
Run                       Instances  Accepted  Rejected  Iterations  CPU s a
                                     a cycle   a cycle   a point     cycle
========================  =========  ========  ========  ==========  =======
tt, commit bc7074a        809        1058      288       3.57        22.9
ff, commit bc7074a        809        978       252       3.22        18.7
ss CT 16, commit bc7074a  809        1151      330       5.16        39.6
========================  =========  ========  ========  ==========  =======

The same runs give the analog power by parts below (nW, schematic, judged
window of two REF cycles). The binding row of the specification is at tt.
At ff the regulator and the charging of X with the band capacitor each take
more than the whole part at tt.

======  =======  ==========  ========  ==========  =======
Corner  Total    Regulator   Charging  Comparator  Digital
======  =======  ==========  ========  ==========  =======
tt      306.2    81.5        118.3     59.0        47.9
ss      198.3    24.9        113.6     14.4        45.7
ff      1619.5   726.3       559.3     239.3       94.7
======  =======  ==========  ========  ==========  =======

10.2 Reset edge, width delay and comparator
...........................................

Each candidate was run on the osc deck at the 3.2 MHz code of each corner
(15 cycles, last six periods judged, commit bc7074a with one change each).
The accepted points are counted in the judged periods, the rejected points
and iterations over the whole run. CPU seconds were taken on a loaded
machine (a repeat of the unchanged tt run took 9.97 s a cycle against
7.74 s), so the candidates are compared by their points.

==========================  ======  ========  ========  ==========  ========  ==========  ====
Candidate                   Corner  Accepted  Rejected  Iterations  Period    Residual    Kept
                                    a cycle   a cycle   a point     change    (% V_trip)
==========================  ======  ========  ========  ==========  ========  ==========  ====
Present circuits            tt      789       195       3.18        0         0.63
                            ss      806       203       4.15        0         0.53
                            ff      740       160       2.87        0         0.05
Reset gate edge, 1-fin rvt  tt      801       199       3.23        -0.03 %   0.63        no
                            ff      750       175       2.88        -0.23 %   0.16
Reset device of 96 fins     tt      778       194       3.20        -0.64 %   0.48        no
                            ff      731       180       2.89        -0.75 %   0.56
Both of the above           ff      740       186       2.89        -1.16 %   0.95        no
Width delay, one stage      tt      736       172       3.25        +0.21 %   0.60        yes
                            ss      777       187       3.88        +0.84 %   0.50
                            ff      698       152       2.87        +0.03 %   0.06
First stage as 2-stacks     tt      797       189       3.33        +0.63 %   0.63        no
First stage as 3-stacks     tt      798       193       3.50        +1.16 %   0.63        yes
                            ss      818       207       4.42        +1.95 %   0.53
                            ff      752       167       2.79        +0.81 %   0.04
Kept pair                   tt      750       178       3.48        +1.36 %   0.61        yes
                            ss      792       189       4.77        +2.79 %   0.50
                            ff      712       162       2.78        +0.84 %   0.05
==========================  ======  ========  ========  ==========  ========  ==========  ====

A slower reset edge or a smaller reset device did not cut the points,
because every edge costs 25 to 40 points whatever its speed, and together
they raised the residual on the band capacitor at ff to 1.3 %
(doc/failures/pulse_gen-reset-edge-points.md). At tt, 297 of the 789 points
a cycle are 1 ns steps on the ramp, about 320 go to the edges of the pulse
generator's logic, 145 to the comparator and mux and 10 to X itself. The
width delay of one sram stage into 13 fF removes a delay node with its two
edges. The 3-stack first stage keeps V_trip (0.1628 V at tt) and cuts the
mean VREG current at tt from 276 to 221 nA, of which the first stage's
share falls from 74 to 22 nA (doc/failures/comparator-stacked-first-stage.md).
Its input noise falls from 0.174 to 0.128 mV at tt (bench model's noise
decks run on the comparator alone, an estimate). The reset pulse grows from
4.2 to 4.6 ns at tt and from 8.5 to 10.6 ns at ss, and stays at 2.1 ns at ff.
Hysteresis was not run as a transient, because its DC sweep did not
converge.

10.3 Finer cell
...............

The finer cell's twin node e now carries the devices of the drain node d in
the opposite phase, and a pull-down holds it while the unit is selected, so
no node of the cell floats in any code state. The cell has 12 devices
against 11, so the analog top has 841 instances. The figures below are the
period change of one unit against the step of the period model on the DC
unit current, from runs at CT 0 and CT 32 on the osc deck at the 3.2 MHz
code (15 cycles, last six periods, schematic).

=================================  ======  =======================  ======  ===============
Cell                               tt      ss                       ff      Iterations at
                                                                            ss, CT 0/16/31
=================================  ======  =======================  ======  ===============
Floating twin (present)            103 %   8.5 % from the deck's    102 %   2.87/2.93/3.33
                                           start, 132 % held
Driven twin (kept)                 103 %   16.8 % from the deck's   102 %   2.86/2.91/3.06
                                           start, 130 % held
Shared 32-fin 4-stack (8 devices)  --      DC steps 0.86 to 1.16    --      --
                                           of their mean at every
                                           corner
=================================  ======  =======================  ======  ===============

"Held" means that every finer stack node is held at its DC value through
the transient operating point and released 1 ns into the run, in scratch
copies of the deck. The shortfall at ss therefore comes from the decks'
start, not from an exchange of capacitance: after the 10 us operating point
the stack nodes m1 to m3 sit near 0.13 V against 0.41 to 0.445 V in DC, so a
selected unit delivers almost nothing. On an ideal sawtooth of X the old and
the new twin put the same charge on X to four digits. With the stacks held,
the kept cell gives -99.3, -6.07 and -394.3 ppm a unit at tt, ss and ff, a
fine over finer step of 6.42, 4.98 and 6.36, and a finer overlap of 2.32,
2.68 and 2.33 bits. The excess of 30 % at ss on the regulator is not traced
(104 % on the ideal rail). The shared stack would break the finer step row
at ff and give each unit one device's mismatch, so it was not kept
(doc/failures/leak_array-finer-twin-capacitance.md).

10.4 Settings under the difference rule
.......................................

A setting is judged against a tight reference (reltol = 1e-5, chgtol =
1e-19, 0.5 ns maximum step) on the differences that the rows use: the
period change of one tracker step, of a 5 % rail step and of a code step
(CF + 1), each of which must move by less than a tenth, with every node in
its rails and no run stopped. The osc deck was run at the 3.2 MHz code of
each corner (commit bc7074a), with one settled start a setting and corner
and the held and stepped runs going on from its stored state, six periods
judged after two. The tracker step is CT + 1 at tt and ff. At ss CT 18 to
0 stands in for the tracker's step of about 20 units, and CT 18 to 32 was
run as well. The figures are in ppm of the period, with the change against
the reference in brackets, and the offset is that of the held period.

======  =============  ==============  ==============  ================  ======  ========  ==========
Corner  Setting        Tracker step    Rail step       Code step         Offset  Accepted  Iterations
                                                                                 a cycle   a point
======  =============  ==============  ==============  ================  ======  ========  ==========
tt      Reference      -97.9           101.8           -636.9            0       1892      2.84
tt      Shared         -99.3 (-1.4)    100.0 (-1.8)    -638.4 (-1.4)     -28.3   806       2.82
tt      chgtol 1e-17   -99.5 (-1.6)    101.3 (-0.5)    -639.0 (-2.1)     -30.1   628       2.92
tt      2 ns           -98.3 (-0.3)    99.5 (-2.3)     -637.4 (-0.5)     -54.4   658       2.93
tt      Both           -98.3 (-0.4)    100.5 (-1.3)    -639.0 (-2.1)     -57.1   480       3.12
ss      Reference      17.6            103.0           -29.9             0       2090      5.51
ss      Shared         11.5 (34 %)     101.6 (-1.4)    -35.1 (17 %)      -43.6   848       4.21
ss      chgtol 1e-17   12.0 (32 %)     102.5 (-0.5)    -31.9 (-2.0)      -49.5   674       4.79
ss      2 ns           20.3 (15 %)     103.1 (+0.2)    -32.2 (-2.3)      -26.6   699       4.10
ss      Both           19.2 (9.3 %)    105.2 (+2.3)    -32.0 (6.8 %)     -32.2   521       4.54
ff      Reference      -396.0          142.3           -2489.4           0       1802      2.88
ff      Shared         -395.7 (+0.3)   143.4 (+1.0)    -2488.9 (+0.5)    +10.2   755       2.76
ff      chgtol 1e-17   -396.0 (0.0)    142.5 (+0.2)    -2488.1 (+1.4)    +25.5   593       2.84
ff      2 ns           -396.8 (-0.8)   143.1 (+0.8)    -2488.9 (+0.5)    +22.5   607       3.04
ff      Both           -393.0 (+3.0)   144.1 (+1.8)    -2486.3 (+3.1)    +34.8   445       3.22
======  =============  ==============  ==============  ================  ======  ========  ==========

A 3 ns maximum step stopped at 1.88 us and 5 ns at the first trip, both at
tt, and neither was run at ss or ff (doc/failures/settings-larger-steps-
stop.md). The pair of chgtol = 1e-17 and a 2 ns step passes the rule at
every corner and takes 40 % fewer accepted points, but at ss it passes by
9.3 % and 9.8 % against the tenth, and the ss steps themselves are set by
the decks' unsettled finer stacks (section 10.3): the tracker step rings
over the first periods and the code step is still arriving, so the shared
settings fail the rule at ss too (doc/failures/settings-ss-steps-
unresolved.md). The settings are therefore not changed. They are judged
again once the decks start with their stacks settled, and on the lock deck
as well, whose settings (spice.TRANSIENT_OPTIONS) they share.

10.5 Overlap rows from the oscillator's periods
...............................................

A form of bench ``osc`` that takes the overlap and finer-step rows from code
steps on the running oscillator (CT 0 to 16 to 32, CF + 1, CF 0 to 63, a
coarse step) was built and run at tt on commit bc7074a. There it gave a
fine overlap of 3.85 bits (3.78 from DC currents), a finer overlap of 2.34
(2.39) and a finer step of 0.0122 % (0.0126 %), schematic, in 1603 CPU s
beside other runs, with the ideal-rail run left out. At ss it stopped,
correctly, on a finer span of 443 Hz with a standard error of 432 Hz,
because the deck's finer stacks are unsettled (section 10.3). It is not
merged, so the osc rows still come from the period model on DC unit
currents, and the item stays open in the pending list.

10.6 Where the target stands
............................

The kept cuts of sections 10.2 and 10.3 were merged and run in a whole CI
run of commit 5366ffe. There bench ``osc`` stopped at tt (its repeated run
at 0.5 ns ended with ngspice's exit code 1) and at ff (fewer than two whole
periods after settling), and bench ``model`` stopped at ff the same way.
The same run's bench ``loop`` at tt locked by the two-run form with the new
circuits (10 resets in every REF cycle, injection step 0.383 %, analog power
265.6 nW, 22.3 CPU s an oscillator cycle in its schematic run, 2221 CPU s
for that run), and the whole run took 79 minutes of wall time and 266 CPU
minutes and ended in SIGNOFF FAIL because of the stopped benches.
The cause was not traced in the time left, so the circuits were returned
to those of commit bc7074a, and every figure of the README stays as it was.
The candidates remain recorded here and in their failure notes.


The whole analog top costs about 23 CPU s a cycle at tt and 19 at ff in the
runs of section 10.1 (29 s at tt on an idle machine in the loop bench's
schematic run of commit bc7074a), against the target of 15. CPU time goes
as instances times iterations times points. The kept cuts remove about 5 %
of the points at the trip and the reset, the finer cell adds 32 instances,
and the settings that would remove another 40 % of the points are not yet
shown to be accurate at ss. The lock deck split of section 9 puts about
40 % of a cycle in the divider, whose 186 devices switch at every reset
edge, and its cost is the next lever, together with the finer array's
384 devices.


11. Settled finer stacks and the osc rows from the oscillator's periods
-----------------------------------------------------------------------

11.1 Finer stacks held through the operating point
...................................................

Every transient deck with the oscillator now starts the four inner nodes of
each finer stack at their DC values (benches/finer_hold.py). A DC operating
point of one steered cell at the corner, on the deck's own cards, gives m1
to m4 for a selected unit (drain at 0.08 V, about the mean of X over a
ramp) and for a deselected one; at ss they are 0.409, 0.428, 0.438 and
0.445 V (selected) and 0.407, 0.427, 0.438 and 0.445 V (deselected). A
switch to an ideal source holds each node through the 10 us transient
operating point and opens 1 ns into the run. The decks are osc_tran.sp
(bench osc and the fit runs of benches step and model), the start run of
step.sp and supply.sp, model_vreg.sp, trial.sp, loop.sp and top_cost.sp. A
run that goes on from stored nodes keeps them as stored.

On scratch copies of bench osc's ss run folder (the bc7074a code 0, 4685,
38, regulator, last four of 17 periods), CT 0 to 32 moved the period by
-5.99 ppm a unit with the stacks held, against -4.69 ppm from the DC unit
current and -0.34 ppm with the stacks left to the operating point
(doc/failures/leak_array-finer-twin-capacitance.md).

``make run_cost`` at ss (benches of commit 0a104ec, band 0, CC 4671, CF 33,
the held stacks, judged window of two REF cycles, schematic, beside five to
eight other ngspice runs):

==========  =========  ========  ========  ==========  =======
Run         Instances  Accepted  Rejected  Iterations  CPU s a
                       a cycle   a cycle   a point     cycle
==========  =========  ========  ========  ==========  =======
ss CT 0     809        1079      296       2.84        16.3
ss CT 16    809        1154      330       5.30        30.2
ss CT 31    809        --        --        --          > 100
==========  =========  ========  ========  ==========  =======

The run at CT 31 was stopped after 53 CPU minutes, before its judged
window. The held stacks take the ss cost at CT 16 from 39.6 to 30.2 CPU s a
cycle (section 10.1), but the cost still rises with CT. The analog power at ss is
198.2 nW at CT 0 and 198.3 nW at CT 16.

11.2 Finer switches with gate drive (two attempts, not kept)
..............................................................

In the finer cell the drain d of a selected unit reaches X through a 1-fin
pmos whose gate is at 0 V and whose source is X, 0 to 0.16 V, and a
deselected d reaches ground through a pmos whose gate is at 0 V and whose
source is d itself. At ss both are far below threshold, so each d is held by
the unit current alone, and every selected unit adds such a node
(doc/failures/leak_array-finer-switch-gate-drive.md). Two cells with gate
drive on every switch were run on copies of the ss CT 16 run above (the
same codes and held stacks; the first on a scratch copy of the run folder,
the second drawn in the generator and run by ``make run_cost``):

================================  =======  ========  ========  ==========  =======
Cell                              Devices  Accepted  Rejected  Iterations  CPU s a
                                  a unit   a cycle   a cycle   a point     cycle
================================  =======  ========  ========  ==========  =======
pmos switches (kept)              11       1154      330       5.30        30.2
nmos_lvt switches, nmos twin      12       1083      302       2.95        18.0
nmos_sram switches, driven twin   14       1159      332       5.23        37.6
================================  =======  ========  ========  ==========  =======

(a) The three switches as 1-fin nmos_lvt (X to d on g, d to ground and X to
e on CTBk) cut the iterations to those of CT 0. But an off 1-fin nmos_lvt
with its gate at its source leaks, at 0.08 V of drain, 68 pA at tt, 3.8 pA
at ss and 956 pA at ff (DC, kit cards), 4.1, 4.6 and 3.2 finer units: every
cell would hold such off switches on X, and their mismatch (20 mV of
threshold moves a subthreshold current by about half, estimate) would move
each finer step by about two units. A pull-down on CTBk also leaves d of a parked unit whose CTBk is
low held by nothing.

(b) Every switch as a 1-fin nmos_sram with VREG on its gate when on (x, X to
d, and h, e to ground, on g; p, d to ground, and y, X to e, on the inverse
b of g from a second sram inverter on VREG; the twin of the stack's bottom
drain a pmos_lvt drain on e with its gate at VREG and its source grounded).
An off nmos_sram leaks 0.23, 0.010 and 8.0 pA (1.4, 1.3 and 2.7 % of a
unit), one switch of each pair is off in either state, PARK still grounds
every drain, and no node floats. In DC on the kit cards a selected unit gave
16.04, 0.791 and 278.5 pA at X = 0.15 V (16.56, 0.825 and 296.5 before),
X carried 0.184 and 0.183 fF (tt) and 0.179 and 0.179 fF (ss) of drain
selected and deselected, bench unit at ff gave r_finer 6.23 and a
capacitance step of 3.3 aF, and bench osc at tt met every row (finer overlap
2.28 bits). The whole top at ss, however, took as many iterations as with
the pmos switches: an sram switch with 0.29 to 0.45 V on its gate is itself
below threshold at ss, so its conductance at the pA of the unit current is
still of the order of a GOhm. With 96 more devices it cost more, so the cell
was not kept.

The finer array keeps the cell of commit bc7074a. What remains for the ss
cost is a switch with real overdrive and little leakage, for example an
nmos_sram whose gate is driven from the 0.7 V logic rather than from VREG;
it is not drawn yet.

11.3 Overlap and finer-step rows from code steps
.................................................

Bench ``osc`` now measures the fine overlap, the finer overlap and the
finer step on the oscillator's own periods, at each of the three found codes
(2.56, 3.2 and 3.84 MHz). The reach run at a found code goes on after its
reach window (ten settling and four measured periods) with a code a segment:
CT at 32, CT at 0, CF at 0, CF at 63, the found code again, and last CC
with its lowest set bit cleared. The end of the reach window is the found
code's first segment. Each segment leaves out the period in which its code
changes and three more, then averages four, and is read against the straight
line through the two found-code segments, which takes out a linear drift.
The finer span is CT 0 to 32, the fine span CF 0 to 63 and the fine step
that span over 63; the coarse step is the change over the cleared bit's
weight. A span or step under four times its standard error stops the bench.

Three things set this form (doc/failures/osc-code-step-kick.md and
osc-snapshot-restart-iterations.md):

- A code that changes while X ramps moves the drain charge of the switched
  units onto X: the period with the step moved by 1.3 to 2.7 % and at ss
  the regulator rang for several periods. Each changing bit now reaches its
  input through a latch in the bench that is open only while the reset
  pulse is high, as a register clocked by the reset would.
- Selecting many finer units at once draws the charge of their switch gates
  from VREG. At ss, CT 20 to 32 at the 2.56 MHz code moved the two periods
  after the step by +1.5 and +1.3 ns and the next by -0.04 ns, and the
  regulator's answer alternates in sign from period to period (a cell of
  section 11.2 whose gates rise in both directions rang 0.31, 0.12, 0.04 and
  0.01 ns after CT 32 to 0). So three periods are left out and an even
  number, four, averaged, and CT goes to 32 before 0, which selects the
  fewest units at once.
- A coarse bit that is selected charges its middle node from ground through
  its own current, 2.2 us at ss, so the run selects none: the found code
  again with every coarse bit as before gives the second point of the line,
  and the coarse step clears a bit, last.
- A run that restarted from stored nodes took twice the iterations a point
  (4.1 against 2.6 at ss), so the steps go on in the reach run itself.

Bench osc by ``signoff sim`` at each corner on commit 0a104ec, the
schematic, beside five to eight other ngspice runs (the figures "from DC" are
the period model on DC unit currents that the rows used before, printed by
the same runs):

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
Fine overlap (bits)                3.852     3.333     4.419
Fine overlap from DC (bits)        3.778     3.183     4.353
Finer overlap (bits)               2.311     2.544     2.342
Finer overlap from DC (bits)       2.386     2.370     2.413
Finer step (%)                     0.01245   0.00075   0.0497
Finer step from DC (%)             0.01255   0.00061   0.0505
Fine over finer step, 3.2 MHz      6.42      5.35      6.29
Reach error (%)                    0.0299    0.0199    0.0375
Runs (of them with code steps)     8 (3)     8 (3)     11 (3)
Accepted steps a cycle             807       811       762
Rejected steps a cycle             194       206       168
Iterations a step                  3.10      3.05      2.77
CPU s an oscillator cycle          7.6       7.7       6.4
CPU s of the bench                 1775      1827      1744
Drift (finer units a REF cycle)    0.56      19.1      -0.023
=================================  ========  ========  ========

The rows are met at every corner. At ss the finer step is now 127 % of its
DC figure and the finer overlap 0.17 bits above it, where the stacks left to
the operating point gave about -1.5 bits. The drift at tt and ss is the
regulator's, whose sense node settles after X is released
(doc/failures/ldo-sense-settles-after-enable.md); over a stepped run at ss
the found code's frequency moved by -2.3 to -3.2 ppm a microsecond, which
the line through its two segments takes out.

11.4 Whole CI run of commit 8b47ab7
...................................

``.ci/run`` in a clean clone (empty HOME, nothing else running on the 8
cores) took 56.6 minutes of wall time and 349 CPU minutes (user 20883 s,
system 60 s), exited 0 and ended in SIGNOFF OPEN, against 56 minutes and 309
CPU minutes for commit bc7074a. Bench osc took 2125, 2169 and 2088 CPU s at
tt, ss and ff (three stepped runs a corner), bench model 1523, 2642 and
1513 s, bench supply 510, 794 and 522 s, bench step 439 s at tt and 362 s
at ff (at ss it ended with the step not arrived), and bench loop at tt 3806
s, of which the schematic run took 2329 s at 23.4 CPU s an oscillator cycle.
Every osc row is met at every corner (README). The time limits of the
benches were not changed; bench osc's 150 minutes are more than three times
its 36 minutes of CPU at one ngspice run at a time.
