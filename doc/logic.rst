Control logic
=============

1. Design
---------

The control logic daplo_ctrl runs on REF (320 kHz) at 0.7 V and is
synthesisable SystemVerilog under rtl/. It contains the register block
(regs), the sequencer with its successive approximation steps (sequencer,
sar), the finer bang-bang tracker (tracker), the lock detector
(lock_detect) and the ratio calibration (calibrate). The sequencer waits for
the regulator, chooses the band, runs the coarse and fine SARs in trials,
then turns injection on and hands CT to the tracker. The calibration then
forms Q, R and the trial offset from tracked mean codes. The sequencer also
moves CF and CC with injection on at the end of the finer range, recentres
CT before standby and runs the relock probes with injection on.

EARLY, NTH and SELD are sampled on the falling edge of REF, half a period
away from the rising edge at which the phase detector writes EARLY and SELD
and the divider parks the oscillator. The tracker reads the sampled EARLY on its own rising
edges, so its ports and clocking are those of the transistor lock run.
standby passes through a two-flop synchroniser. The register port is
synchronous to REF.

2. Ports
--------

The ports of daplo_ctrl are listed below. Every output is high when active.
A set bit of CT selects one finer unit.

============  =====  ====  ==========================================================
Port          Dir    Bits  Function
============  =====  ====  ==========================================================
ref_clk       in     1     REF, the logic clock
rst_n         in     1     Asynchronous reset, active low
standby       in     1     Standby request
early         in     1     Phase detector result, high when the oscillator is fast
nth           in     1     Divider park flag (NTH), high while the oscillator is parked
seld          in     1     SEL at the last REF edge (SELD), high when that edge ended cycle N
addr          in     4     Register address
wdata         in     16    Register write data
write         in     1     Write strobe, taken at a rising REF edge
read          in     1     Read strobe, rdata is loaded at the same edge
rdata         out    16    Register read data
en_reg        out    1     Regulator enable
en_osc        out    1     Oscillator enable
trial         out    1     Trial mode
inj_en        out    1     Injection enable
arm           out    1     Arms the next REF edge of a trial
band          out    1     Large band capacitor
n             out    4     Division ratio N
cc            out    13    Coarse code
cf            out    6     Fine code
ct            out    32    Finer thermometer code
lock          out    1     Lock declared
loss_of_lock  out    1     One REF cycle pulse when lock is lost
cal_fail      out    1     Calibration cannot reach the target in either band
============  =====  ====  ==========================================================

3. Registers
------------

The registers are listed below. Writes of N outside 8 to 12 are ignored, and
every accepted write of N starts a cold start from the band choice and the
coarse SAR. A D of 0 acts as 1.

=======  ======  ======  =====  ======  ======================================================
Address  Name    Bits    Reset  Access  Function
=======  ======  ======  =====  ======  ======================================================
0x0      N       3:0     10     RW      Division ratio
0x1      WAIT    7:0     64     RW      Regulator wait in REF cycles
0x2      D       3:0     1      RW      Tracker decisions: one CT step every D update cycles
0x3      R       3:0     6      RW      Finer units per fine LSB, the CT move of a CF step
0x4      Q       4:0     5      RW      Fine LSBs per coarse LSB, the CF move of a CC step
0x5      LOSS    4:0     31     RW      Decisions of one sign that end lock
0x6      OFFSET  9:0     0      RW      Trial offset in fine LSBs, two's complement
0x7      WINDOW  6:0     0      RW      Lock window in decisions, 0 for the rule of four
0x8      STATUS  9:0     0      R       Calibrating (9), OFFSET valid (8), inj_en, band, cal_fail, lock, state
0x9      CC      12:0    4096   R       Coarse code
0xA      CODES   13:0    --     R       CT count (13:8), CF (5:0)
=======  ======  ======  =====  ======  ======================================================

The sequencer states read in STATUS are given below.

=====  ======  =============================================
Code   State   Activity
=====  ======  =============================================
0      OFF     Standby, regulator and oscillator off
1      WAIT    Regulator wait
2      BAND    Band choice
3      COARSE  Coarse SAR
4      FINE    Fine SAR
5      SEARCH  Binary search of CT
6      PROBE   Relock probes
7      TRACK   Injection and finer tracking
8      STEP    CT reload after a CF or CC step
9      FAIL    Calibration failure, sequencer stopped
=====  ======  =============================================

The cold-start calibration of section 5.1 writes R, Q and OFFSET, and a
write through the register port overrides them at any time. A write of
OFFSET, or a finished calibration, marks OFFSET valid, and STATUS bit 9 is
high while a calibration runs. The reset values of R
and Q lie in the middle of the span that the corners give (R of 5.84 to 5.93
and Q of 3.14 to 7.08 from bench osc), because they serve only until the
first calibration ends. LOSS resets to 31, its largest value, and not to the
eight decisions of the plan. At the model's period jitter a decision near
lock at tt and ss is close to a coin toss, and with 160000 decisions a
second a run of L comes about 160000 / 2^L times a second. A LOSS of 31
makes a false loss of lock about once in 3.7 hours (an estimate, DAPLO
real-number model, section 7), and a real loss is reported 62 REF cycles or
more after it starts. D and LOSS can be set per corner.

4. Trials
---------

A trial judges one set of codes with injection off. The codes and ARM are set
at a rising REF edge. ARM is therefore high over the whole low half of REF,
where the divider's input latches are open. The next REF edge restarts the
oscillator, the logic lowers ARM at that edge, and the divider counts N
trips. The REF edge after that is the judging edge: the phase detector
samples the Nth trip, and the oscillator parks after the reset that the edge
fires. The logic reads EARLY on the following falling edge and decides at the
next rising edge, where it sets the codes of the next trial. A trial takes
three REF cycles and counts as one update cycle.

A trial is launched only when NTH shows the oscillator parked. A slow trial
that is still counting would otherwise end on a later REF edge and be read
as the result of the next one. When NTH is low at a launch, the sequencer
waits up to four REF cycles for the trial to end and park by itself. When it
does not, EN_OSC is dropped for one REF cycle, which presets the divider's
park (NTH high, X held at ground, unit sources grounded), and raised again,
and ARM follows one REF cycle after EN_OSC rises.

The divider holds NTH high whenever EN_OSC is low, with no trial behind it,
so NTH is read as a park only while EN_OSC is high. A launch with EN_OSC low
(the first trial after the regulator wait, and the first after FAIL or a
standby in trials) raises EN_OSC at the next REF edge and ARM one REF edge
later, and the armed REF edge fires the first reset.

A trial whose oscillator is already parked at the judging edge is taken as
fast. Such an oscillator runs N - 1 cycles within the high half of REF. SEL
then rises while REF is high, the last cycle ends at once, and EARLY reads
slow although the oscillator is many times too fast. NTH is read at the
judging edge itself for this, because the park can fall within a nanosecond
of the falling edge.

5. Cold start
-------------

After reset, or when standby is released, EN_REG rises and the sequencer
waits WAIT REF cycles. The band choice then takes one or two trials. The large
band at CC = 6144 is tried first, and the small band is taken when that
trial reads slow. Otherwise the small band at CC = 128 is tried, and the
large band is kept only when that trial reads fast. The coarse SAR follows
with CF = 32 and CT = 16 and takes 13 trials, the first at CC = 4096. The
fine SAR takes 6 trials. It leaves the flip between CF and CF + 1 at CT = 16,
so the flip in CT lies between 16 and 16 + R, and three trials search CT from
16 to 23. Injection is then turned on with TRIAL low. The tracker takes over
one REF cycle later, so that its first decision does not judge the group that
starts from park. The trials carry the trial bias, so the tracker first walks
from the trial result to the injected flip (about 18 finer units at tt).

A coarse SAR that ends at 0 or 8191 cannot reach the target in its band, and
the coarse SAR runs again in the other band. cal_fail is raised, EN_OSC is
dropped and the sequencer stops only when both bands have failed. A fine SAR
that ends at 0 or 63 right after a coarse SAR sends the sequencer back to
the band choice, up to three times, before that band counts as failed. At ss
one trial carries more jitter than the fine range, so a single fine SAR can
end at a limit by chance. A new write of N or a standby cycle restarts a
stopped sequencer. cal_fail stays high through standby, so a stopped
sequencer restarts only on a write of N or a reset.

5.1 Ratio and offset calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single search cannot measure Q, R or the trial offset, because one
decision at tt carries about 14 finer units of noise and one at ss more
than the whole finer range. The calibrate block therefore forms each from
mean codes of the tracker with injection on, starting at the hand-over of
every cold start. It takes three means of 48 tracker decisions, each after a
settling wait.

=====  ======  ======  ======================================================
Phase  Wait    Mean    Codes
=====  ======  ======  ======================================================
A      32      48      As found by the SARs, with the tracker's own CF and CC steps
B      12      48      CF moved by 2 toward the middle of CT, CT moved by 2 R
C      12      48      CC moved by 1 and CF back by a guess k, CT moved to the expected flip
=====  ======  ======  ======================================================

The calibration takes 200 tracker decisions, about 400 REF cycles. R is half
the difference of the means of A and B. The guess k is 5 less the number of
R steps that separate the mean of B from 16, so that the flip of C is
expected near the middle of the range, and Q is k plus the difference of the
means of B and C over R. Both are rounded and clamped to 3 to 8. The trial
offset is the mean of A less the trial result of the CT search, over R, plus
the CF and CC steps that the tracker made in between (at most 31 CC
steps), clamped to -512 to 511 fine LSBs. A positive trial bias makes the offset negative. The
tracker's own CF and CC steps are held during the three means and the last
two waits, so a flip outside the finer range clamps the mean at the end of
the range. Each code step moves CT by the shift of the flip that it expects,
so the waits only have to cover the error of that guess.

The steps of B and C move the frequency on purpose, by up to about 12 finer
units while the tracker follows. Lock can be declared during the
calibration, and the frequency is judged by the testbenches only once it has
ended. Standby, a loss of lock or a write of N stops a calibration, and the
registers keep their values.

6. Tracking
-----------

With injection on, the tracker reads one decision every two REF cycles and
steps CT by one unit every D decisions. Lock is declared by lock_detect and
lost after LOSS decisions of one sign, which starts the relock probes
without a regulator wait. lock_detect drops its own lock after eight
decisions of one sign, so the sequencer holds the declared lock until the
LOSS run is reached.

lock_detect has two rules, chosen by WINDOW. With WINDOW at 0 to 3 it
declares lock after two sign changes in four decisions, which serves where
the decision noise is small against a finer step. With WINDOW = W from 4 to
64 (larger values act as 64) it declares lock once W decisions have been
taken since it was enabled and at least a quarter and at most three
quarters of the last W read fast. Near the flip a noisy decision is a coin
toss, while a code outside the lock band gives a majority of one sign, so
the balance tells the two apart when W is long enough for the noise. W is
written per corner from the fit's decision noise (model document, section
8), and must be written while lock detection is off, before the first
cold start, because the count of fast decisions is kept as the window
slides.

Lock is also lost at the first REF edge that finds SEL low (SELD = 0), read
one edge after the phase detector like EARLY. Such an edge came before the
divider reached cycle N, which needs an oscillator more than 1/(N-1) slow.
At half the frequency every other edge finds SEL low, while the edges in
between end groups of two REF periods whose signs alternate, so the decision
run alone would hold lock at 1.6 MHz (review R2-6). The rule applies only in
tracking with lock declared, and it takes the same path as a run of LOSS
decisions: a loss_of_lock pulse, injection off and the relock probes.

At the end of the finer range (CT at 0 wanting lower, or at 32 wanting
higher) CF moves one LSB toward the drift and CT moves back by R, with
injection kept on. When the new CF lies within 8 of 0 or 63, CC takes one LSB
in the same direction and CF moves back by Q. The codes change together at
one REF edge, and the tracker reloads CT from the new value two edges later.
Its first decision after the reload is read at the next edge, because the
new codes have then been in force for a whole group. When CF and CC are
both at a limit, the fine SAR runs again in trials.

7. Standby and relock
---------------------

On a standby request during tracking, CT is first brought to within 16 +- 4
through the same CF and CC steps. EN_OSC then falls, EN_REG follows one REF
cycle later, and BAND, CC and CF are kept. A standby request in any other
state turns the oscillator off at once.

When standby is released, the sequencer waits WAIT REF cycles and runs the
relock probes with injection on. INJ_EN rises two REF cycles before the wait
ends and EN_OSC one cycle before, so that the divider has latched injection
when the oscillator starts and the first judged group begins at the REF edge
that ends the wait. The oscillator stays parked from EN_OSC to that edge,
so the first judged group starts from park and carries the trial bias. A decision is then taken every two REF cycles on a
group that ran wholly on the codes of the decision before.

The stored codes with CT = 16 give the first sign. The second decision
probes CT = 0 after a fast sign or CT = 32 after a slow one. When the sign
flips, CT is found by a 4-bit binary search of that half (base 0 or 16), and
the tracker takes the result at the next REF edge with its first decision
one edge later. When it does not flip, the third decision probes CF - 32 or
CF + 32 with CT = 16. A flip there restarts from the fine SAR, and no flip
restarts from the coarse SAR with the band kept (review LA-4). A decision
whose judging edge finds SEL low (SELD = 0) goes to the coarse SAR as well,
because the group was then not aligned to REF: the oscillator is more than
1/(N-1) slow, or so fast that SEL rose while REF was high and the last
cycle fired at once, and EARLY reads slow in both cases. Both SAR paths run
in trials and clear the calibrated flag, so a standby during them leads to
a full cold start.

The probes and the search run with injection on rather than as trials with
the offset applied. With injection they carry no trial bias, they need no
skipped group from park, and CKOUT keeps running through the relock. An
offset on trial probes would also have to span CF and CC at ss, where the
bias is about 270 finer units. The trial paths use the offset. After the fine SAR of a relock the result is moved by OFFSET (CC
takes the overflow, Q fine LSBs each), injection is turned on, and CT is
searched from 12 to 27 with injection on after the first group, which
starts from park. Without a valid OFFSET the trial path ends as a cold start
does and calibrates again. Injection on throughout the relock also means
that an oscillator at half the frequency reads slow at every probe, because
most of its REF edges find SEL low (review R2-6).

Update cycles are counted from the REF edge that ends the regulator wait to
the edge at which lock is seen. A trial takes three REF cycles and counts as
one. Every other two REF cycles count as one, including set-up and park
waits. Without decision noise the paths take the update cycles below.

===================================  =========================================  =====
Path                                 Update cycles                              Total
===================================  =========================================  =====
Flip within the finer half range     1 + 1 + 4 + 3                              9
Coarse step found by the probes      1 + 1 + 1 + 1 + 13 + 6 + 1 + 4 + 3         31
Coarse step with SEL low             1 + 1 + 13 + 6 + 1 + 4 + 3                 29
===================================  =========================================  =====

The terms are the first sign, the finer probe, the fine probe, the park wait
before the first trial, the coarse SAR, the fine SAR, the skipped group from
park, the CT search and the decisions that lock_detect needs. With WINDOW
at 0, lock is declared at the third tracker decision when the search ends
next to the flip, because two sign changes are then already in the history.
A window of W decisions replaces the last term by W, so each path takes W
- 3 update cycles more.

8. Tracking bandwidth
---------------------

The finer loop is a bang-bang loop, and its linearised gain comes from the
decision noise. With a code offset x from the flip and decision noise sigma
in finer units, the mean decision is 2 Phi(x / sigma) - 1, and its slope at
the flip is the loop gain per update g = 2 / (sqrt(2 pi) sigma). The
bandwidth of the first-order loop is g f_update / (2 pi), where f_update is
f_REF / (2 D).

benches/model_loop_tb.sv measures g on the model in lock rather than
computing sigma. At every tracker decision it takes the offset x of the
judged CT from the flip (computed from the fit at the codes in force) and the
sign s of the decision, +1 when fast. The least-squares slope of s against x
through the origin, over 12000 decisions, is g. The figure is meaningful
while g is well below 1. A noiseless model gives a g above 1, which only
says that the loop limit-cycles around the flip.

As a check, the formula with sigma from the fit's period jitter (sqrt(N)
times JITTER_S over the Nth-edge shift of one finer step, 6.5, 126 and 1.3
finer units) gives g = 0.123 at tt, 0.0063 at ss and 0.60 at ff. The model
measured 0.120, 0.0066 and 0.48 at the fit's noise. The bandwidths are in
section 9.2.

9. Verification
---------------

9.1 Logic testbench
~~~~~~~~~~~~~~~~~~~

tests/logic/daplo_ctrl_tb.sv closes daplo_ctrl around daplo_model. The
functional cases run at the tt fit with the model's noise turned off, and
each fit has its own cases with the fitted period jitter. The bench fails a
case on any unknown output, TRIAL with INJ_EN, EN_OSC without EN_REG, ARM
outside a trial or lock without injection, besides the checks of each case.
Every case starts from a reset, and the reset test counts the output bits
that are unknown while reset is held and at the first REF edge after it.
Every model assertion counts as a failed case. A wait for a state or an
event is bounded, and fails its case when the bound is reached. The cases
and their results are listed below. All figures of this section come from
one run of tests/logic/run.sh, the same as the logic bench of the CI run
given in the README, because every case runs with a fixed seed (7).

================================  ===  =================================================================  =========
Case                              Fit  Check                                                              Result
================================  ===  =================================================================  =========
cold_start                        tt   Lock, at most 26 trials, frequency within 0.05 %                   pass
ratios_at_cold_start              tt   Q, R and OFFSET each within one of the fit (RP-3)                  pass
standby_relock                    tt   Relock within 10 update cycles                                     pass (9)
relock_finer_range                tt   Drift of 6 finer units, relock within 10 update cycles             pass (9)
relock_coarse_step                tt   Drift of 1000 finer units, relock within 32 update cycles          pass (29)
standby_from_ct_2                 tt   CT 2 recentred into 16 +- 4, relock within 10 (DR-10)              pass (9)
standby_from_ct_30                tt   CT 30 recentred into 16 +- 4, relock within 10 (DR-10)             pass (9)
drift_ramp_fine_range             tt   1.3 fine spans of drift, no trial, N CKOUT edges a REF cycle       pass
n_written_10_to_12                tt   Writing N = 12 recalibrates and locks at N = 12                    pass
loss_of_lock_and_relock           tt   3 % step gives loss_of_lock within 100 REF cycles, then relock     pass (68)
lock_from_ct_plus_4               tt   Lock within 12 REF cycles of the tracker start at D = 1 (DR-8)     pass (12)
cal_fail_out_of_reach             tt   cal_fail, no trial, EN_OSC low, a write of N recalibrates          pass
relock_half_frequency             tt   Wake at half the frequency, no lock at the wrong one (R2-6)        pass
half_frequency_in_lock            tt   Half the frequency in lock, lock falls within 4 REF cycles (R2-6)  pass (2)
standby_during_coarse_sar         tt   Oscillator off in standby, full calibration after the wake         pass
standby_during_relock_coarse_sar  tt   Standby in a relock's coarse SAR clears calibrated                 pass
standby_in_fail                   tt   Standby in FAIL drops EN_REG and keeps cal_fail                    pass
register_map                      tt   Reset values, read back, N = 13 refused, STATUS, CC and CF         pass
cold_start_enables_oscillator     tt   NTH high while EN_OSC is low, EN_OSC before the first ARM, no      pass
                                       cal_fail, injection within 400 REF cycles of reset
cold_start (jitter)               tt   Lock, no loss of lock, frequency within 0.2 %                      pass
ratios_at_cold_start (jitter)     tt   As without jitter                                                  miss
no_false_loss_1000_decisions      tt   No loss in 1000 decisions, a false loss rarer than hourly (FC-7)   pass
drift_ramp_fine_range (jitter)    tt   As without jitter                                                  pass
warming_2k                        tt   2 K at 5 K/s, CKOUT gap at most two periods, no trial (DR-3)       pass
cold_start_enables_oscillator     tt   As without jitter                                                  pass
cold_start (jitter)               ss   As at tt                                                           miss
ratios_at_cold_start (jitter)     ss   As at tt                                                           miss
no_false_loss_1000_decisions      ss   As at tt                                                           miss
drift_ramp_fine_range (jitter)    ss   As at tt                                                           miss
warming_2k                        ss   As at tt                                                           miss
cold_start_enables_oscillator     ss   As at tt                                                           pass
cold_start_from_cc_4096           ff   First coarse trial at CC = 4096 reads fast, lock (DR-1)            pass
ratios_at_cold_start (jitter)     ff   As at tt                                                           pass
cooled_part_other_band            ff   Locked hot in the large band, cooled, relocks in the small band    miss
drift_ramp_fine_range (jitter)    ff   As at tt                                                           pass
warming_2k                        ff   As at tt                                                           pass
cold_start_enables_oscillator     ff   As at tt                                                           pass
================================  ===  =================================================================  =========

The DR-8 case counts REF cycles from the edge at which the tracker loads CT,
with the flip placed between CT* = start - 4 and start - 3. The model's drift
input scales the whole period, delay included, so the cooled part of the R2-1
case uses a drift of -0.977, inside the narrow window at ff in which only
the small band would be chosen at a cold start. The same run also contains
the 25 tracker and lock_detect cases, the three d_cosim wrapper checks and a
Yosys synthesis of daplo_ctrl, 66 cases in all. Every case that checks the
frequency waits for the end of the ratio calibration first.

The cold-start enable case sees EN_OSC rise at REF cycle 69 after reset at
every fit, five cycles after the WAIT of 64, and injection at REF cycle 141
to 145, after 23 or 24 trials. On the sequencer before the mend of
section 4 it failed at every fit with 28 trials armed while EN_OSC was low.

The calibration figures of the ratios case at each fit are listed below
beside the fit's own ratios and the offset that its trial bias gives.

=============  =======  =========  =======  =========  ======  ========
Fit            Q        Q of fit   R        R of fit   OFFSET  Expected
=============  =======  =========  =======  =========  ======  ========
tt, noiseless  5        4.59       7        6.12       -3      -3.4
tt             5        4.59       7        6.12       -5      -3.4
ss             5        6.94       6        6.19       0       -64.0
ff             3        3.08       6        6.01       0       -0.3
=============  =======  =========  =======  =========  ======  ========

With the fit's noise the calibration holds at ff, where a finer step is
large against the noise. At tt the offset is formed from noisy trial
decisions, and the case run alone at seeds 1 to 16 gave -2 to -5, with 3 of
16 seeds failing on R or the offset. At ss the case finds no lock within 600
REF cycles at the trial bias of the ss fit, no offset is formed, and Q, R
and the offset are noise.

The false-loss case also steps the frequency by 3 % at its end and needs
loss_of_lock within 2 LOSS + 8 REF cycles. It estimates how often the LOSS
rule would end lock by chance, from the rate at which a decision repeats
the sign of the one before. At tt that rate was 0.464, a false loss about
every 34 hours. At ss the case finds no lock within 600 REF cycles and is a
listed miss, and the rate of 0.521 there gives a false loss about every 1.1
hours. A LOSS of 6 makes the same case fail at ss
(tests/test_logic_loss_rule.py).

The warming case (DR-3) starts from lock and raises every unit current by
3 % a kelvin, the leakage figure of the design review, through the model's
leakage_drift input. The ramp is 2 K at 5 K/s (128000 REF cycles). Its
figures at each fit, with that fit's period jitter, are listed below.

======  ============  ========  ======  =================  =====================
Fit     CC            CF        Trials  Longest CKOUT gap  Worst frequency error
======  ============  ========  ======  =================  =====================
tt      344 to 328    8 to 31   0       321 ns             0.0951 %
ss      4683 to 4406  0 to 48   110     3125 ns            30.1 %
ff      123 to 123    8 to 33   0       321 ns             0.432 %
======  ============  ========  ======  =================  =====================

At ss the case starts without lock at the trial bias of the ss fit, and the
ramp then runs with 5 drops of injection and 6 losses of lock. The drift
ramp at ff runs with no trial and no drop of injection, because the
calibration sets Q to 3 there.

Seven cases are listed misses in tests/logic/misses, each with its reason:
tt.ratios_at_cold_start, the five ss cases above and
ff.cooled_part_other_band. Failure notes: "Cold start at ss walks for 1400
REF cycles", "Cooled part relocks in the band it had", "Ratio calibration on a
mean taken away from the flip" and "Cold start never enabled the oscillator
on the divider as drawn".

The logic bench is the command bench ``logic`` in signoff/daplo.toml
(benches/logic.py). ``bash tests/logic/run.sh`` gave 66 cases, 59 passed and
7 failed (the seven listed misses), with no unknown output after reset.

9.2 Relock and tracking figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/model_loop_tb.sv gives the figures of the model bench (DAPLO
real-number model, sections 6.3 and 8). It writes WINDOW from the fit after
reset, locks with the fit's noise, waits for the calibration, and takes the
tracking gain at the shot floor and at the fit's noise over 12000 decisions
each. The second run gives the lock band. It then relocks five times after
standby with the flip drawn outside the band, and twice from a drift of
twice the fine span either way. Without noise, and with WINDOW at 0, it
locks and calibrates again and relocks with the flip at every half unit
from 0.5 to 31.5 and from the two drifts. D is 1 and LOSS is 31. The
figures below are from one run at each committed fit, seed 1, model.

=========================================  ========  ========  ========
Figure                                     tt        ss        ff
=========================================  ========  ========  ========
WINDOW (decisions)                         20        64        0
relock_finer_noiseless_cycles              9         9         9
relock_coarse_noiseless_cycles             31        31        31
relock_finer_cycles (noise)                26        574       13
relock_coarse_cycles (noise)               48        593       31
Lock band (finer units)                    3.75      16.25     2.25
Lock band (ppm)                            381       81        917
Relocks started outside the band           7 of 7    2 of 7    7 of 7
Declared locked before entering the band   0         2         0
Calibration with noise (Q, R, OFFSET)      5 7 -3    3 7 -54   3 6 0
Calibration without noise (Q, R, OFFSET)   5 6 -3    7 7 -100  3 6 0
tracking_bw_khz                            3.05      0.168     12.2
tracking_bw_shot_khz                       3.55      0.198     20.4
=========================================  ========  ========  ========

Without noise every flip over the whole finer range relocks in 9 update
cycles and every coarse step in 31, with the measured trial bias in the
fits and the offset that the noiseless calibration measured. An inverted CT
search (tests/faults/relock_search_inverted.patch, applied to a copy by
tests/test_relock_fault.py) makes the noiseless finer relock take more than
10 update cycles at tt.

With the fit's noise the relocks miss the specification's 10 and 32 at tt
and ss. At tt the window of 20 decisions sets the count (6 update cycles of
search and 20 of window). At ss one decision carries about 120 finer units
of noise, the band covers the finer range about CT 16, so no finer-range
relock can start outside it, and the relocks are noise-limited. The noisy
calibration at ss measures an offset of -54 fine LSBs against the fit's -99,
so its relocks also walk off the remaining trial bias. A count of 999 would
mean that no lock came within 2000 REF cycles.

9.3 Synthesis
~~~~~~~~~~~~~

``yosys -p "read_slang rtl/*.sv; synth -top daplo_ctrl; stat"`` maps
daplo_ctrl to 5690 generic cells, of which 448 are flip-flops (three on the
falling edge of REF), against 4717 cells and 360 flip-flops before the lock
window (a history of 64 decisions and its counters) was added and the trial
offset was widened to ten bits. The calibration's quotients come from one
divider that subtracts once a REF cycle, because trying every quotient at
once made the whole logic 13732 cells.

10. Open points
---------------

The lock window that tells a code inside the lock band from one outside it
costs W - 3 update cycles on every relock (20 decisions at tt), so the
relock rows cannot be met with noise at tt and ss. At ss no window of the
register tells the two apart, because a decision at twice the band still
reads fast with a probability of only about 0.6.

OFFSET is held in fine LSBs at the code where it was measured, while the
trial bias is a fraction of the period. A relock that ends far from that
code (the cooled part of case cooled_part_other_band) applies too small an
offset. Scaling it by the code at which it is applied is not built.

The ratio calibration moves the frequency on purpose by up to about 12
finer units after lock is first declared at a cold start, for about 400 REF
cycles. Whether lock should wait for it is open.

The SEL rule of section 6 is checked on the model only. The transistor
lock run records SELD but has not been rerun since the flop was added, and
its logic (tracker and lock_detect in d_cosim) has no sequencer, so neither
the rule nor the calibration acts there.

Dropping EN_OSC to end a very slow trial can cut an oscillator reset short,
which the model flags as a reset below its width. EN_OSC is therefore dropped
only after four REF cycles without a park, and the short reset was not seen
in the runs above. The band trial codes are constants of the sequencer.
