# osc: the ideal-rail run needs three times the Newton iterations

Bench osc runs the 3.2 MHz code once more on an ideal 0.45 V rail, for the
regulator's share of the period (rail_offset_pct). In the CI run of commit
6ff8576 at tt this run took 135755 iterations for 12804 accepted and 3370
rejected time points (8.4 a step) and 832 CPU s, while the same code on the
regulator took 39639 iterations for 11370 and 2904 (2.8 a step) and 279 s.
The same ratio holds at ss (846 s against 308 s).

## 1. Cause

Not found. The steps are as many as on the regulator, so the cost lies in
Newton iterations. A rail of 1 Ohm into 20 pF in place of the ideal source
(4.6 cycles at tt) still took 8.0 iterations a step (41994 for 3977 accepted
and 1257 rejected points), so the branch current of the ideal source is not
the cause.

## 2. Fix

The run on the ideal rail now leaves out six cycles instead of ten, because
nothing slow settles there: in the CI run the frequency after the sixth edge
was within 1.3 ppm of that after the tenth at tt, ss and ff. This cuts the
run from 14.6 to 10.6 cycles. The iteration count itself is unchanged.
