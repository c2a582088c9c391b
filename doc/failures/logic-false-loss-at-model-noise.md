# Loss of lock by chance at the model's decision noise

The first cold starts at the tt and ss fits with the fitted period jitter
each reported one loss of lock within 200 REF cycles of lock, with the codes
where they belonged. At tt one finer step moves the Nth edge by about 100 ps,
while the group of ten cycles carries about 4.5 ns rms of jitter, so the
decisions near lock are close to coin tosses and a run of eight of one sign
comes about once in 128 decisions. The LOSS register was then set to reset
to 16.

A reset value of 16 still loses lock several times a second. Over 100000
tracker decisions in lock (benches/model_loop_tb.sv, DECISIONS = 100000,
seed 1, LOSS at 31 so that no shorter run ends lock) the runs of one sign
that reached 8, 10, 12, 14, 16 and 18 decisions were 312, 71, 20, 5, 1 and 0
at tt and 378, 88, 17, 4, 3 and 1 at ss, which is close to 100000 / 2^L. At
D = 1 the tracker decides 160000 times a second. At the ff fit, case
ff.cooled_part_other_band lost lock the same way with a LOSS of 16, in the
small band at CC 2912, and the case then found the sequencer calibrating
again (CC 4096) when it checked the frequency.

LOSS now resets to 31, the largest value of the register, which puts a false
loss at about one in 2^31 decisions, once in about 3.7 hours at tt and ss.
This is an estimate from the tail of fair coin tosses and the estimated
period jitter. A real loss (the 3 % step of the noiseless case) is reported
68 REF cycles after the step, against 32 with 16, and case
ff.cooled_part_other_band now passes.
