# step: the free run drifts through the judged window

The first form of bench step ran one transient at tt (code CC 360, CF 34, CT 16 from the
unit currents and the guessed C_X), left two REF cycles for settling, fitted a straight
line to the periods of the two REF cycles before the step and measured the step against
that line (`signoff sim signoff/daplo.toml step --corner tt`). It printed a period change
of -134 ps for one finer unit, five times the expected figure. The periods rose from
287.3 ns to 288.3 ns over the 21 us run, by about 7 ps a cycle at the step and more
slowly later, so the straight line overstated the baseline after the step. The drift
before the step was 1.8 finer units a REF cycle, against the 0.05 of the specification's
settling rule for judged windows.

The steered finer stacks hold their inner nodes, so the drift lies elsewhere in the
oscillator (the source-switched coarse and fine arrays or the regulator). It was not
isolated in this bench.

The bench now pairs the stepped run with a held run of the same deck. The two runs share
every edge before the step to within 1 ps, and the response is the difference of the
two periods cycle by cycle, so the drift cancels. The drift is still printed
(drift_finer_per_ref) from the judged window of the stepped run.
