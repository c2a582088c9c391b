# loop: at ff the injected reset starts before REF reaches half swing

The two-run form of bench loop at ff (`signoff sim` of bench loop at ff,
`--codes 1,122,34 --guess 21`, tree of commit 2595c51, schematic) found the
flip at CT 21 (margin -0.415 ns at CT 21, +0.811 ns at CT 22) and ran its
ten REF cycles on transistors from CT 25 to the end. The bench then stopped
with "no cycle before an injected reset", so the row had no value.

## Cause

The bench marks a reset as fired by REF when PGB falls through half of VREG
within 50 ns after REF's rising crossing of half of VDD. REF's source rises
over 1 ns. At ff the REF input stage, the injection mux and the pulse
generator are fast enough that PGB crossed half of VREG 16 to 18 ps before
REF reached half swing, at every one of the eleven REF edges of the run. No
reset was marked as injected, so the residual before an injected reset had
no cycle to read. The circuit ran as intended: every REF cycle held 10
resets, each 1.97 to 2.05 ns wide.

## Fix

A reset now counts as fired by REF from REF_RISE (1 ns, the whole edge)
before its half-swing crossing, which takes in the start of the edge 0.5 ns
before the crossing, to 50 ns after it
(`loop_measure.ref_fired`, argument `lead`). Free-running resets lie a whole
oscillator period (about 310 ns) from a REF edge, so none is taken in. The
known-answer tests of `ref_fired` include a reset 0.02 before the crossing,
one 0.8 before it, and one 1.5 before it, beyond the allowed lead of 1.0.

Measured again offline on the same run with the mended function, the
schematic run held 10 resets in every REF cycle, and its three judged
decisions were early and moved CT down from 25 to 21, all of the right
sign. The bench was then run again at ff (see the datasheet, section 5.2).
