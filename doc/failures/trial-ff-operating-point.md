# trial: the transient operating point of the trial deck fails at ff

The trial deck (benches/trial.sp, the whole analog top with three injected groups and a trial)
was run alone at ff at band 1, CC 37, CF 34, CT 22, the 3.2 MHz code of bench osc. Its
transient operating point stopped on "timestep too small" within 9 s, and the transient then
stopped at its first point on node VREFIN. The rerun at the 0.8 ns maximum step failed in the
same way, because the maximum step does not reach the operating point.

Four forms of the operating point were tried, and each failed the same way:

| optran | result |
|---|---|
| 10 us in 10 ns steps | failed |
| 10 us in 10 ns steps, rails ramped over 2 us | failed |
| 300 us in 100 ns steps | failed |
| 300 us in 100 ns steps, rails ramped over 2 us | failed |

At tt the 300 us form finished and gave the settled trial bias. The loop deck met the same
failure at ff for one CT code and passed with its rails ramped over 2 us in 10 ns steps
(loop-ff-operating-point.md), but the trial deck does not. The 1 ns steps and the gmin and
source stepping that also passed there were not tried here.

The deck of the CI run of commit 6ff8576 at ff (band 1, CC 122, CF 34, CT 20) was then run by
hand with `optran 0 1 1 10n 10u 0`, which turns gmin and source stepping on ahead of the
transient operating point, and a stop 100 ns after the first REF edge. Dynamic gmin, true gmin
and source stepping each failed (a singular matrix at two finer steering nodes, t18e and t10e),
but the transient operating point that followed from their last point finished, and the
transient ran to its end. The run took 337 s, most of it in the failed steppings.

A fallback that repeated a failed run once with that optran line was tried
(commit 23a5a1f). Its operating point finished inside bench model at ff, but
its transient had not ended after 40 minutes in that single-bench run, nor
after 50 minutes in the CI run of commit 4bb60e1, against about 10 minutes
for the whole trial run at tt. The fallback was taken out again, so that
bench model at ff ends inside CI's time: a trial run whose operating point
fails leaves the trial_bias row without a figure at ff, as before. Which
node stops the plain form, and why the transient after the stepped operating
point runs so slowly, are not yet traced.
