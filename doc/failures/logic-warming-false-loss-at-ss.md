# Warming of 5 K/s ends lock by chance at the ss fit

Case ss.warming_2k of the logic bench (seed 7, fitted period jitter) raises
every unit current by 3 % a kelvin over 2 K at 5 K/s, 128000 REF cycles,
from lock. At the ss fit lock was lost twice, each loss started the relock
trials, CKOUT stopped for a whole REF period (3125 ns) and 52 trials ran. The
same case passes at tt and ff with no trial and a longest CKOUT gap of 333
and 335 ns.

At the ss fit one finer step is 2 ppm, so at D = 1 the tracker follows at
most about 0.28 of relative frequency a second (one unit every two REF
cycles, less the time of the CF steps), which is about 9 K/s of leakage
drift. To follow 5 K/s it must lag until about three quarters of its
decisions have one sign, and runs of 31 decisions of one sign then come
about once in the ramp (twice in this run). The loss-of-lock rule cannot tell such a run from a
real loss.

The same case with a ramp of 2 K/s (320000 REF cycles, run outside the
bench because it takes about six minutes) passes at ss: CC 5487 to 5179, CF
8 to 55, no trial, longest CKOUT gap 332 ns, worst frequency error 0.082 %.

Not fixed, and the case stays a listed miss. A faster finer slew at ss, or a
loss-of-lock rule that needs more than 31 decisions, would hold lock through
5 K/s. The ss fit is still the provisional one scaled from tt, so the finer
step there may change.
