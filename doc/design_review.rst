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
       logic-bench cold start from CC = 4096: pending (model, sequencer).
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
     - Logic-bench drift ramp, N written from 10 to 12, unreachable target;
       model case with 2 K of drift: pending (sequencer, model).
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
     - Model relock cases from CT near 2 and near 30: pending (model).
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
     - Not built yet (sequencer). Pending, with a logic-bench case of a part
       cooled from 85 to -20 C.
   * - R2-2
     - Ordinary drift walks CF to a limit within a fraction of a degree, and
       the fine and coarse SARs then run in trials, stopping CKOUT.
     - With injection on, CC steps by one LSB and CF moves back by about one
       coarse LSB, as CF and CT already do. Trials only for start-up and lost
       lock.
     - Not built yet (sequencer). Pending, with a model case of a slow
       temperature ramp in which CKOUT never stops.
   * - R2-3
     - Trials judge the end of the Nth reset while injection judges the Nth
       trip, so calibration settles off by the reset path delay, far beyond
       the finer range at ss.
     - The phase detector samples CMP AND SEL in both modes, and cycle N of a
       trial is ended by the REF edge exactly as in injection.
     - Fixed in the design (divider and bbpd). The transistor run showing
       that a trial and an injected cycle flip at the same code is pending.
   * - R2-4
     - At high coarse codes one trial's jitter spans more than the fine
       range, so the last coarse decisions are random and calibration
       repeats.
     - An upper bound on K in each band, from the trial noise, and trial
       noise in the relock model.
     - Not built yet (noise budget, model). Pending.
   * - R2-5
     - Reach and overlap are measured only at 2.56, 3.2 and 3.84 MHz, so a
       hole at a major carry near 2.88 or 3.52 MHz goes unseen.
     - Search N = 9 and N = 11 as well, and measure the step at every major
       carry between the 2.56 and 3.84 MHz codes.
     - Still open: bench ``osc`` searches three targets. Pending.
   * - R2-6
     - After standby at half the frequency, injection with SEL low on every
       other REF edge locks at 1.6 MHz and reports lock.
     - The first relock decisions are trials, and a REF edge with SEL low
       counts as loss of lock.
     - Relock is not built yet (sequencer). The lock run already requires N
       resets in every REF cycle of its locked window. Pending.
