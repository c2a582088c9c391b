# Noiseless coarse relock of 871 update cycles at ss

Bench model at ss (CI run of commit 6ff8576) gave 871 and 306 update cycles
for the two noiseless relocks from the coarse step, against 31 at tt and ff.
Both ended with lock at the right frequency, so the search did not fail but
walked.

The ss fit carries the trial bias that bench model measured at ss, 614
finer units, which is 99 fine LSBs. The cold start measured a trial offset
of -99 fine LSBs, but the OFFSET register and the calibration's result were
7-bit two's complement, so the offset was clamped to -64. The relock's SARs
run in trials and end about 99 fine LSBs fast. The clamped offset took back
64 of them, with a CC step of 10 LSBs from the spill of CF, and left about
35 fine LSBs, five coarse LSBs, for the tracker. The tracker moves CF by one
LSB each time CT reaches an end of its range, so it walked for several
hundred update cycles before lock.

The logic was wrong, not the model. OFFSET, the calibration result and the
sequencer's CF and CC arithmetic are now 10 bits wide (-512 to 511 fine
LSBs), and the CC step that the calibration counts between the trial
result and the tracked codes is clamped at 31 coarse LSBs instead of 15.
The same ss fit, with the comparator noise added, then gave an offset of
-100 fine LSBs against the fit's -99.1, and 31 update cycles for both
noiseless coarse relocks (Icarus, model_loop_tb). The trial bias at ss
stays far above the specification's 16 finer units, which is a matter of
the circuit (the trial_bias row).
