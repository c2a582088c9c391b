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

## Traced cause

The schematic record of the CI run of commit 4bb60e1 (lock_p4_cf33_ct21)
was traced reset by reset. A free reset, fired by the comparator at the
trip, pulls VREG down by about 2.7 mV. The reset at the phase step fires
from X = 0.114 V and pulls VREG down by 1.9 mV, and the ramp after it is
2.65 ns slower than a free ramp while the regulator recovers. The group
that the first decision reads is therefore about nine finer units slow, so
it reads late. The model runs every ramp at its code's fitted period.

A model term for it was fitted on scratch decks of the analog top with
single early and late REF edges at tt (schematic, codes 0, 343, 33, 17): the
first ramp after a reset that cuts the cycle is lengthened by
T_dump (1 - X_r / V_trip) with T_dump about 7.3 ns, and a reset that REF
fires after the comparator has waited tripped shortens it by up to 0.49 ns.
With that term, the same phase step, the schematic run's start from X at
ground and the cycles aligned, the agreement with this record came to
0 % (code) and 7.2 % (frequency), recomputed offline on the model alone.

The term is not in the model yet. With it the noiseless finer relock of
bench model at the tt fit took 18 update cycles against 9, which is not
traced, and its three cut decks cost about 80 CPU minutes a corner, which
CI cannot hold beside bench model. The trial bias that the fits already
carry comes from the same first ramp after park, so the two must be
separated before the term goes in.
