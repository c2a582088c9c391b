# model: hold case raised EN_OSC before the regulator settled

Bench model at tt stopped in its hold case with "EN_OSC rose with VREG at
0.284454 V at 781250000" from the check in dclo_model. The hold and step
testbenches raised EN_OSC a quarter REF period (781 ns) after EN_REG. That
was enough with the first fit, whose settling time of 28 ns came from a line
step. The bench now measures the start-up of the regulator from EN, which
takes 3.58 us to reach 1 % at tt, so VREG was still at 63 % of nominal when
the oscillator started. The sequencer itself never does this, because it
holds EN_OSC for the WAIT register (64 REF cycles after reset).

hold_tb and step_tb now hold EN_OSC for the same 64 REF cycles and then raise
it at the same phase of REF as before. The hold case at the tt fit of the
bench then ran 1000 decisions with no error (seeds 1 to 3), as did the
committed tt fit.

The losses that hold_tb prints come from lock_detect, whose rule is a run of
8 decisions. The sequencer judges loss against the LOSS register (31 after
reset), and the longest run in these cases is 8 to 11.
