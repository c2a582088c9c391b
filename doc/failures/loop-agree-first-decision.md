# loop: model and transistors disagree on the first decision after the phase step

Bench loop at tt (single-bench run of commit cb18881) gave agree_code_pct =
50 and agree_freq_pct = 282.6 against 20. The schematic run starts at CT 21,
4 above the flip code, with the first compared REF edge 0.3 of an oscillator
period early. Its first decision, at REF edge 3, read late and moved CT up to
22. The later decisions all read early, and CT came down to 19 by the end of
the ten cycles.

The agreement run of the model (model/step_tb.sv through benches/agree.py)
has no phase step, so its first decision reads early and CT goes straight
down. The two CT paths are then two codes apart from the first decision on,
which is the 50 %. The frequency figure follows the same offset, divided by
the model's frequency step of 4 codes.

The model settling run of the same bench (benches/loop_model_tb.sv) does
apply the 0.3-period phase step. Its phase detector also reads late at the
edge after the step (cycle 2 of its record), but its first decision, at
cycle 3, reads early, as in the step run. So the transistors' first group
after the cut cycle is slower than the model's. The deck's own comment on
PHASE_EDGES gives a likely cause: that group starts from the smaller reset
dump of the short Nth cycle, which the model does not carry. This has not
been traced further.

Fix, not yet made: either the model carries the reset dump of a cut cycle,
or the agreement compares the model settling run, with the same phase step
and logic, and the first decision after the step is traced on both sides
until they agree. Until then agree_code and agree_freq stay in the pending
list with these figures.
