# Lock window: relocks declared before entering the band at ss

The lock detector now counts fast decisions over a window of W decisions
(WINDOW register), with W taken from each fit's decision noise (model
document, section 8). In benches/model_loop_tb.sv (seed 1, Icarus, model)
no relock that started outside the lock band was declared locked before it
entered the band at tt (W = 20) and ff (W = 0, the rule of four), but two
of the seven did at ss (W = 64), both from the coarse step.

At ss one decision carries about 121 finer units of noise against a lock
band of 16 finer units. A code at twice the band then reads fast with a
probability of about 0.6, and a count over 64 decisions has a standard
deviation of about 0.06 in that fraction, so the balanced count (a quarter
to three quarters fast) accepts it. Telling that code from the flip with two
standard deviations of margin would take a window of about 400 decisions,
which would add as many update cycles to every relock. The register stops at
64.

Not fixed. The finer-range relock at ss is noise-limited: the band covers
the finer range about CT 16, so no finer-range relock can start outside it,
and bench model prints that arithmetic. The window costs W - 3 update cycles
on every relock, which sets the noisy relock figures at tt as well.
