# trial: the transient operating point of the trial deck fails at ff

The trial deck (benches/trial.sp, the whole analog top with three injected groups and a trial)
was run by hand at ff at band 1, CC 37, CF 34, CT 22, the 3.2 MHz code of bench osc. Its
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

Not fixed. Until it is, bench model stops at ff at its trial run, and the trial_bias row has no
figure there.
