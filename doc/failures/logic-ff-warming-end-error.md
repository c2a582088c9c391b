# Warming case ends 0.247 % off at the ff fit

Case ff.warming_2k of the logic bench (seed 7, fitted period jitter) ended
with a frequency error of -0.247 % at CC 37, CF 28 and CT 4, against the
case's 0.2 %. The ramp itself ran as before, with no trial, no loss of lock,
a longest CKOUT gap of 335 ns and a worst frequency error of 0.427 % during
the ramp. The case passed before SEL reached the logic.

At the ff fit and CC 37 one finer unit is about 0.12 % of the frequency
(0.297 nA of about 255 nA), so the case's final check allows 1.7 finer
steps. The tracker is a bang-bang loop with about 1.3 finer units of
decision noise at ff, and at the moment of the check its code can sit two
steps from the flip. Which step it sits on depends on the model's noise
sequence, which all the cases of one run share. The SEL rule changed
case cooled_part_other_band, which runs earlier: the cooled oscillator now
loses lock at the first edge with SELD low instead of after a run of slow
decisions, relocks on other codes (CC 2900 CF 48 instead of CC 2903 CF 32),
and draws a different share of the noise, so ff.warming_2k starts from CC
37 instead of 38. The same case passes with seeds 8 and 9, both with the SEL
rule (final CC 37) and without it (CC 38 and 37), runs made outside the
bench.

Not fixed, and the case is a listed miss. The 0.2 % check of a single
instant is within two finer steps at ff. ff.drift_ramp_fine_range ended
0.2005 % off in the same way before the change. A check on the frequency
averaged over the last update cycles, or a finer step below 0.1 % at ff,
would separate a real offset from the dither.
