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
corners ngspice takes as breakpoints. A longer maximum step there is the
next candidate and has not been tried.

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

The trial deck therefore starts from the 300 us operating point. It was
not run at ss. At ff its operating point fails in the 10 us form as well as
in the 300 us form (doc/failures/trial-ff-operating-point.md).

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
supply   1
blocks   1
ldo      1
unit     1
logic    0 (Icarus)
=======  =========================================================

8. Measured CPU time
--------------------

The CPU time of each bench at each corner is given below. The figures of
the last whole CI run (commit 489ab42) are kept where no bench was run
again. Bench trial is no longer part of CI.

=======  ====================  ===================  =========
Bench    tt                    ss                   ff
=======  ====================  ===================  =========
osc      1390 s (15 min wall)  2138 s               1972 s
model    2349 s (36 min wall)  3423 s               2563 s
ldo      271 s                 301 s                360 s
blocks   1098 s (18 min wall)  1233 s               890 s
supply   713 s (12 min wall)   stopped at 30 min    958 s
trial    removed               removed              removed
=======  ====================  ===================  =========

The osc, model, supply and blocks figures at tt were measured with this
configuration (``signoff sim signoff/daplo.toml model --corner tt``, and
the same for the others) beside other runs on the machine. The longer
operating point of the trial deck adds about 13 minutes to bench model at
tt (790 s of ngspice in the operating point), so its limit (``minutes``) is
180. The limits of bench supply and bench blocks are 45 and 60, from their
own tt runs, and bench osc keeps 60. The ss and ff figures of bench model
are from the earlier configuration, which also ran the free runs of the
trial measurement.
