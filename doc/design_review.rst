.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and what covers them
.. ----------------------------------------------------------------------------

=========================
4. Design review findings
=========================

4.1 First review
================

The plan was read by three reviewers who had no part in it, each working
concrete cases through it by hand. The table below keeps every fault that they
showed, with the fix taken into the plan and the test or run that covers it.
A run marked *pending* does not exist yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With injection held off, the Nth trip resets X and the counter wraps,
       so a coarse trial from CC = 4096 reads slow on every bit and ends in
       cal_fail.
     - high
     - Trial mode: an armed REF edge restarts the oscillator, cycle N is
       ended by the next REF edge, and the oscillator then parks.
     - Divider trial sequence in bench ``blocks``. Model assertion and
       logic-bench case ff.cold_start_from_cc_4096 (passes).
   * - DR-2
     - A trial started by EN_OSC begins earlier than an injected cycle, so
       the SARs settle slow by more than the finer range at ss.
     - high
     - Trials start through the same mux and pulse path as injected cycles,
       and the bbpd samples the same signal (CMP during SEL) in both modes.
     - Transistor run at tt comparing the code where a trial and the
       injected bbpd flip: pending.
   * - DR-3
     - Drift beyond the finer range, a fine SAR ending at a limit, or a write
       of N had no way back to the coarse SAR, and a fine SAR in trials stops
       CKOUT.
     - high
     - End of the finer range steps CF with injection on; limits escalate to
       the fine SAR, the coarse SAR and cal_fail; writing N runs the coarse
       SAR.
     - Logic-bench cases drift_ramp_fine_range (misses at the ff fit),
       n_written_10_to_12 and cal_fail_out_of_reach (pass). Case warming_2k
       raises the leakage by 3 %/K over 2 K at 5 K/s and keeps CKOUT
       running with no trial at the tt and ff fits. It misses at the ss fit,
       because the lagging tracker loses lock by chance and the relock
       trials stop CKOUT, and passes there at 2 K/s. Pending at ss.
   * - DR-4
     - With single-device coarse LSBs, 20 mV of mismatch per device opens
       holes at the binary carries and the mismatch rows fail.
     - high
     - Coarse units are series stacks. Stack depth, the fine ratio and
       segmentation of the top coarse bits are the three attempts.
     - Bench ``osc_mm`` at every corner and the array arithmetic script:
       pending.
   * - DR-5
     - At ff with V_trip = VREG/2, reverse leakage of the deselected units
       stalls X below V_trip at small codes, and 2.56 MHz is lost.
     - high
     - K_min rule on net current at the trip point, V_trip near 0.4 VREG,
       band_cap for the hot corner.
     - Bench ``unit`` (forward and reverse unit leakage at tt, ss and ff)
       and the reach row of bench ``osc`` at ff.
   * - DR-6
     - SEL changing while P is high cuts the reset short, X keeps about
       170 mV, and cycle N trips far too early.
     - medium
     - The divider is clocked on the reset's trailing edge, the pulse
       generator fires on P's rising edge only, and the reset clears X to
       below 1 % of V_trip.
     - Bench ``loop`` prints the smallest reset width and the residual on X
       in cycles N-1 and N; row injection_step.
   * - DR-7
     - A first coarse trial at ff sinks about 87 uA and collapses VREG, so
       the trial reads slow.
     - medium
     - A finished trial parks the oscillator with every source grounded, and
       the regulator holds VREG for loads of 10 nA to 100 uA.
     - Bench ``ldo`` load steps at every corner.
   * - DR-8
     - Reading EARLY one REF edge late with one update a REF cycle gives a
       period-6 limit cycle and lock is never declared.
     - high
     - One update every two REF cycles, each on a decision that judged the
       current code.
     - Row lock_tt (bench ``loop``), and the logic bench case from CT* + 4
       at D = 1.
   * - DR-9
     - The runs exceed the CI time and osc_mm exceeds signoff's run limit.
     - medium
     - Measured CPU times replace the budgets.
     - CPU seconds printed by every bench and kept in the README's results.
   * - DR-10
     - Entering standby with CT near an end of its range makes relock take
       18 update cycles instead of 10.
     - medium
     - CT is recentred to 16 +-4 before standby.
     - Logic-bench cases standby_from_ct_2 and standby_from_ct_30 on the
       noiseless model (9 update cycles each).
   * - DR-11
     - With exactly 1/16 and 1/8 the overlaps are 1.98 and 2.00 bits, so the
       overlap rows pass or fail on noise.
     - medium
     - Ratios near 1/14 and 1/7, moved only as far as corners and mismatch
       require.
     - Rows fine_overlap and finer_overlap of bench ``osc``.

4.2 Second review
=================

A second reading of the plan and the specification, by hand and without
simulation, gave six more cases. Each was checked against the design as it
now stands. The table keeps the case, the rule taken into the design and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - ID
     - Failing case
     - Rule
     - Status and cover
   * - R2-1
     - A part started hot picks the large band; cooled by 105 C its coarse
       code needs more than 8191, and cal_fail stops the sequencer although
       the small band would lock.
     - Band choice is repeated before every coarse SAR, and cal_fail is
       raised only when every band fails.
     - Built in the sequencer. Logic-bench case ff.cooled_part_other_band,
       which misses at the ff fit made by bench ``model`` and is listed in
       ``signoff/pending``.
   * - R2-2
     - Ordinary drift walks CF to a limit within a fraction of a degree, and
       the fine and coarse SARs then run in trials, stopping CKOUT.
     - With injection on, CC steps by one LSB and CF moves back by about one
       coarse LSB, as CF and CT already do. Trials only for start-up and lost
       lock.
     - Built in the sequencer. Logic-bench case drift_ramp_fine_range at the
       three fits, which misses at the ff fit made by bench ``model``
       (listed in ``signoff/pending``).
   * - R2-3
     - Trials judge the end of the Nth reset while injection judges the Nth
       trip, so calibration settles off by the reset path delay, far beyond
       the finer range at ss.
     - The phase detector samples CMP AND SEL in both modes, and cycle N of a
       trial is ended by the REF edge exactly as in injection.
     - Fixed in the design (divider and bbpd). Bench ``model`` measures
       the difference as row trial_bias. On the stacked array it gave 20.8
       finer units at tt and 614 at ss in the CI run of commit 4bb60e1
       (34.9 at tt on the single-device array, FC-4), and at ff the trial
       deck found no operating point. Pending.
   * - R2-4
     - At high coarse codes one trial's jitter spans more than the fine
       range, so the last coarse decisions are random and calibration
       repeats.
     - An upper bound on K in each band, from the trial noise, and trial
       noise in the relock model.
     - The model carries the decision noise as an estimate, and the logic
       bench runs cold starts with it. The bound on K awaits the noise
       budget. Pending (relock_finer, relock_coarse).
   * - R2-5
     - Reach and overlap are measured only at 2.56, 3.2 and 3.84 MHz, so a
       hole at a major carry near 2.88 or 3.52 MHz goes unseen.
     - Search N = 9 and N = 11 as well, and measure the step at every major
       carry between the 2.56 and 3.84 MHz codes.
     - Bench ``osc`` searches 2.88 and 3.52 MHz (row reach_n9_n11) and
       judges every major carry (row carry_overlap). On the stacked array
       the coarse bits are taken as binary by drawn fins, because the array
       has no DC solution, so the carries are not judged on measured
       currents. Pending.
   * - R2-6
     - After standby at half the frequency, injection with SEL low on every
       other REF edge locks at 1.6 MHz and reports lock.
     - The first relock decisions are trials, and a REF edge with SEL low
       counts as loss of lock.
     - The relock decisions and probes are trials, and case
       relock_half_frequency (a wake at half the frequency) passes. A second
       flop in bbpd samples SEL on REFL (SELD), a fourth level shifter takes
       it to daplo_ctrl, and an edge with SELD low ends lock in tracking.
       Case half_frequency_in_lock passes, with lock falling two REF cycles
       after the step in both tracker phases. Bench ``blocks`` checks SELD
       at tt (row bbpd_function). The lock run requires N resets in every
       REF cycle of its judged window and records SELD, and was not rerun
       with the new flop.

4.3 Review of the first cut
===========================

The first cut of every block and the closed loop at tt were read as a
designer reads them, netlists, benches and the lock transient, and each
failing case was worked through with the project's own measured figures. The
table below keeps every finding, the fix taken into the design and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC-1
     - The bridges into the logic had in_low = 0.3 V and in_high = 0.4 V, so
       a 1 ns REF edge passed UNKNOWN and Icarus counted two rising edges.
       The tracker then stepped on every REF edge, the limit cycle of DR-8.
     - high
     - Every logic input bridge has one threshold, and the logic samples
       EARLY on the falling edge of REF.
     - tests/test_cosim_edges.py counts one tracker clock per REF edge (9
       edges, 9 clocks; the old thresholds gave 18). Bench ``loop`` prints
       the spacing of its CT steps in REF periods.
   * - FC-2
     - The lock transient stopped on "timestep too small" after Newton had
       accepted a false root (X at -34 V), so no lock run ever finished.
     - high
     - Every transient deck uses trap with reltol = 1e-4, chgtol = 1e-18,
       rshunt = 1e15, a truncation bound of 3 (trtol, xtrtol) and a 1 ns
       maximum step, each with its reason in benches/spice.py.
     - Every transient bench prints the extremes of X and VREG and fails
       when a node leaves its rails (benches/spice.py, tests/test_spice.py).
       At a bound of 7 the loop deck stopped at comparator trips every 15
       to 70 cycles. At 3 every whole-deck run tried so far finished, and
       bench osc ran at ss for the first time. No full lock run has
       finished yet: pending (lock_tt).
   * - FC-3
     - The lock verdict was no evidence. The start offset was not known to
       a finer step, the judged window could not fail once lock was set, and
       the late REF edge parked X at 0.35 V so that the next decision read
       fast whatever the code.
     - high
     - The run starts from the CT at which the transistor deck with
       injection on flips its decision, offset by 4. The phase error is an
       early REF edge, so X is never parked above its trip point. The window
       needs N resets in every REF cycle, CT within one code of its median
       and at least two sign changes.
     - Bench ``loop`` prints the start offset, every decision, the CT
       trajectory and the period of every REF cycle. The full run (``make
       loop``) starts from 4 above and 4 below. It needs about 195 CPU
       minutes at tt, more than CI can hold, so CI runs six REF cycles from
       4 above. The run from 4 below ended unlocked, with CT at the top of
       the finer range, because the period drifts by about 20 finer units
       in the first 20 us and the probes judge at about 10 us. Pending
       (lock_tt).
   * - FC-4
     - About 95 % of C_X returns to VREG at every reset, so the regulator's
       recovery shortens each injected cycle by about 1.4 %, and a trial
       from park reads slow by the same amount.
     - high
     - Codes are searched on the oscillator with its regulator, and the
       trial bias is measured and kept in the model.
     - Bench ``osc`` on the regulator (measured at tt: 2.57 mV dip, 1.63 %
       faster than the ideal rail). Bench ``trial`` at every corner, row
       trial_bias (at most 16 finer units): 17.8 at tt on the stacked
       array, with the injected groups still settling: pending.
   * - FC-5
     - The fine and finer units, coarse units, pulse delay, level-shifter
       loads, divider keepers and regulator devices were drawn at lengths
       that ASAP7 cannot draw (the gate is exactly 20 nm).
     - high
     - Every device at l = 21 nm. Longer channels are series stacks, and the
       weak units are stacks and flavours whose ratios are measured at three
       corners.
     - tests/test_device_lengths.py. Bench ``unit`` at tt, ss and ff, and
       the overlap rows at every corner (met at tt, ss and ff).
   * - FC-6
     - The transient decks used a copy of the kit's cards with gate
       tunnelling off, which drops about 190 pA of gate current into X at tt,
       so every printed code was off the kit's.
     - medium
     - The kit's own cards stopped on a time step in bench ``osc`` and the
       loop deck, so the transient decks keep the copy with gate tunnelling
       off, and bench ``osc`` prints the code offset between the cards.
     - Bench ``osc`` prints kit_cards and card_offset_finer: 12.7, 168 and
       1.24 finer units at tt, ss and ff (0.129, 0.084 and 0.050 % of the
       frequency) in the CI run of commit 4bb60e1.
   * - FC-7
     - Near lock at ss a decision is close to a coin toss, so a run of
       eight of one sign, a false loss of lock, comes about every 256
       decisions.
     - medium
     - D and the loss-of-lock rule are registers, set per corner from the
       model's decision noise.
     - Seeded model case at the ss fit over 1000 decisions: lock is lost 3
       times with the rule of 8. Runs of one sign over 100000 decisions in
       lock (model, seed 1, estimated noise) fall as 1/2^L at tt and ss, so
       the reset default of LOSS is 31, about one false loss in 3.7 hours
       (estimate). The fits are now made on the stacked array (tt from
       bench model's own run, ss and ff from the CI run of commit 4bb60e1).
       Row tracking_bandwidth.

4.4 Review of the lock attempt
==============================

The full transistor lock run at tt (26 REF cycles, 195 CPU minutes) did not
lock, so the blocks, the logic and the model were read again with the
project's own recorded runs, and the lock deck's cost and start-up drift were
measured. The table keeps each finding, the fix taken into the design and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LA-1
     - A source-switched finer 5-stack floats its inner nodes at pA and
       reaches its current in about 20 us at tt and 400 us at ss, against a
       tracker update every 6.25 us, so the bang-bang loop swings several
       codes.
     - high
     - The finer array steers current. Each unit is the lvt 5-stack held
       at VREG, and a pmos_lvt pair switches its drain to X or to ground. A
       twin node joins X whenever the unit's drain does not, so X carries
       one such node at every code.
     - Bench ``step`` (row finer_settle, at most one REF cycle): 0.145
       REF cycles at tt and 0.185 at ff (single-bench runs of commit
       d2cf619). At ss one finer unit (about 1 ps) is below the period
       spread of the bench, so the row fails there (pending). Bench ``unit`` gives the drawn cell's ratio (5.94, 6.03
       and 5.84 at tt, ss and ff on the kit cards).
   * - LA-2
     - After the transient operating point the period rises by about 20
       finer units over 20 us, so the flip probes were stale. The lock deck
       held CF, so the tracker's escalation never acted.
     - high
     - The deselected coarse stacks tie their middle nodes to their
       grounded sources, which removes the array's part of the drift.
       Every transient bench prints its drift. The lock deck drives CT, CF
       and CC from the logic, with the sequencer's fine step at the end of
       the finer range (benches/loop_fine_step.sv).
     - The free-running dclo deck drifts 0.43 finer units a REF cycle at
       tt, 12.5 at ss and 0.010 at ff with the tie (5.24, 51.1 and -0.13
       before), and its judged period no longer depends on the operating
       point. The rest follows the regulator after X is released, above
       the 0.05 of RP-2 (pending). The ten schematic REF cycles of bench
       ``loop`` at tt drifted -4.1e-5 finer units a REF cycle (single-bench
       run of commit cb18881). tests/test_loop_model.py runs the fine step
       on the model. The full lock runs from 4 above and 4 below with the CF
       drive are not yet made (pending).
   * - LA-3
     - The 3.2 MHz code is set by the unit against its own drains, so the
       finer step runs from 0.0006 % (ss) to 0.141 % (ff), and one finer
       unit is far below the decision noise at tt and ss.
     - high
     - The band capacitor is 1.4 pF on a 48-fin switch, and band 1 is
       taken when band 0 is already fast at CC 128. The 2.56 MHz code at ff
       is CC 95.
     - Bench ``osc`` at ff: finer step 0.0505 % (0.141 % before). The
       lock band of each fit is printed by bench ``model``. The mismatch
       run of the finer step at ff (osc_mm) is not built (pending).
   * - LA-4
     - Relock probed a quarter of the finer range with a 3-bit search, so
       flips near the ends took 16 update cycles, and a failed fine probe
       returned to the band choice.
     - high
     - The probe goes to CT 0 or 32 toward the first decision and a 4-bit
       search runs in that half. A fine probe that does not flip, or a
       probe whose judging edge finds SEL low, goes to the coarse SAR and
       keeps the band.
     - Bench ``model`` draws flips over CT 0.5 to 31.5: 9 update cycles
       within the finer range and 31 from the coarse step, noiseless, at
       every committed fit. tests/test_relock_fault.py applies an inverted
       search to a copy, and the noiseless relock then takes 23.
   * - LA-5
     - Every relock decision was a trial, every fit had a trial bias of 0,
       and at ff the reset left about 30 mV on X and the band capacitor.
     - high
     - The reset device has 128 sram fins and the band switch 48, so
       the reset clears X and the band capacitor. Every fit carries the
       trial bias, the relock probes and search run with injection on, and
       the SARs apply the trial offset that the logic measures at cold
       start.
     - Bench ``osc`` prints reset_residual_pct: 0.63, 0.54 and 0.72 %
       of V_trip at tt, ss and ff in the CI run of commit 6ff8576 (30 mV at
       ff before). Row trial_bias (bench ``model``): 20.8 finer units at tt,
       and no figure at ff, where the trial deck finds no operating point
       (pending). Noiseless model relock with the bias: 9 and 31 update
       cycles.
   * - LA-6
     - Q and R reset to 13 and 7, far from the transistors' ratios, so a
       coarse step at ff moved CF by 13 instead of 3.
     - high
     - The logic forms Q, R and the trial offset at every cold start from
       three means of 48 tracker decisions with injection on, clamps Q and R
       to 3 to 8, and keeps them writable.
     - Logic-bench case ratios_at_cold_start at each fit. At ff it passes
       and ff.drift_ramp_fine_range now runs with no trial. At tt and ss the
       means are noise (listed misses).
   * - LA-7
     - The model's decision noise was assumed, and the tracking-bandwidth
       row was met only through that noise.
     - high
     - Decision noise from the comparator's .noise and the charging shot
       noise, and the bandwidth judged at both noise levels.
     - Bench ``model`` runs the comparator's .noise at its trip bias and
       adds the shot noise of the charging current: 0.639, 0.597 and 0.521
       ns of period jitter at tt, ss and ff (estimate). The bandwidth is
       judged at that noise and at the shot floor (row tracking_bw_shot):
       3.05 and 3.55 kHz at tt, 12.2 and 20.4 kHz at ff (model testbench at
       the committed fits, commit 2983a30). The tt fit is bench model's own
       run, and the ss and ff fits its records in the CI run of commit
       4bb60e1.
   * - LA-8
     - The 5 % rail step moves the frequency 0.548 % at ff, because VREG
       moves 2.82 mV under the oscillator's pulsed load.
     - medium
     - The cause was the regulator's enable pull-up, a slvt device that
       leaked into the pass gate once VDD stood above EN. It is now rvt.
       The comparator is unchanged.
     - Bench ``supply`` (row supply_step) in the CI run of commit 6ff8576:
       0.0134, 0.0121 and 0.0162 % at tt, ss and ff (0.548 % at ff before).
       Bench ``ldo`` row ldo_line_pulsed, the line sensitivity under a
       3.2 MHz pulse-train load: 0.0025, 0.0035 and 0.0059 at tt, ss and ff
       (single-bench runs).

The lesser points were taken as follows. Both benches count update cycles
alike (a trial is one update, and every other two REF cycles are one,
flushes included). Standby in FAIL keeps cal_fail, and a relock that runs a
SAR clears ``calibrated``. The three checks that could not fail were made
able to: the false-loss case estimates the false-loss rate from the
sign-repeat rate and also needs a real 3 % step to be reported
(tests/test_logic_loss_rule.py fails it at ss with LOSS = 6), relock flips
are drawn over the whole finer range, and the model's decision check compares
EARLY with the noise actually drawn (tests/test_model_check_fault.py).

4.5 Review of the revised plan
==============================

One more reading of the revised plan, by arithmetic and small Monte Carlo
runs, gave the five cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RP-1
     - A relock judged by staying in the lock band fails a working loop at
       tt and passes a broken one at ss, where the band covers half the
       finer range.
     - high
     - Relock counts to the first entry into the band followed by the lock
       detector's declaration, every case starts outside the band, and the
       detector's window is set per corner.
     - The lock detector's window W (register WINDOW) is set per corner
       from the fit's decision noise: 20 decisions at tt, 64 at ss, and the
       rule of four at ff. Model testbench at the committed fits (commit
       2983a30): lock band 3.75, 16.25 and 2.25 finer units, no relock
       declared before entering the band at tt and ff, two of two at ss,
       where no window of the register can tell (row
       lock_declared_outside, pending). tests/test_lock_window.py.
   * - RP-2
     - A drift limit of one finer unit a REF cycle lets the deck outrun the
       tracker.
     - high
     - At most 0.05 finer units a REF cycle over the judged window.
     - Every transient bench prints drift_finer_per_ref. None meets 0.05
       yet (pending, see LA-2).
   * - RP-3
     - Q, R and the trial offset from single searches are noise.
     - high
     - Formed from tracked mean codes with injection on and clamped.
     - As LA-6.
   * - RP-4
     - A single-device finer unit exceeds 0.15 % at ff under mismatch with
       probability 0.28 to 0.41.
     - high
     - The current-steering lvt 5-stack (LA-1), and the band sized on
       the 2.56 MHz code at ff.
     - Bench ``step`` and the finer step of bench ``osc`` at ff (as
       LA-1 and LA-3). osc_mm at ff is not built (pending).
   * - RP-5
     - The loop bench as planned costs 10 to 16 CPU hours.
     - high
     - Every transient bench prints its accepted and rejected steps and
       Newton iterations a cycle and its CPU seconds a cycle. The trial
       bias is measured once (bench ``model``), and CI runs at most eight
       ngspice processes. No numerical setting passed the accuracy checks
       (doc/run_cost.rst).
     - CI wall time and each bench's CPU time in the README. CI judges
       lock at tt by the specification's two-run form (model settling run
       and ten schematic REF cycles started in lock), which cost 7088 CPU s
       at tt in the CI run of commit 4bb60e1. The whole analog top costs
       about 46 CPU s an oscillator cycle in the loop deck and 17 in the
       oscillator deck, against 15 (pending).

4.6 Cold start against the drawn divider
========================================

A reading of the logic against the divider netlist gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CS-1
     - NTH is high while EN_OSC is low, so trials were armed with EN_OSC
       low and every cold start ended in cal_fail.
     - high
     - NTH counts as a park only with EN_OSC high.
     - cold_start_enables_oscillator; tests/test_divider_park.py.
