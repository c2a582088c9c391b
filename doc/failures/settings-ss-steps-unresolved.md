# settings: the tracker and code steps are not resolved at ss

The cheaper settings were judged on the osc deck (commit bc7074a, scratch folder
/work/scratch/settings/runs) by the period change of a tracker step, a 5 % rail step
and a code step against a tight reference (reltol = 1e-5, chgtol = 1e-19, 0.5 ns), each
from one settled start and judged over six periods after two were left out. At tt and
ff every candidate moved every step by 3 % of the reference or less. At ss (code 0,
4671, 33, 18) the steps gave too little to judge by.

CT holds 32 units, so 20 more cannot be selected from CT = 18. CT 18 to 0 was run in
place of it. The step kicks X (the first edge comes 5.2 ns early) and the periods ring
by -337, +104, -24, +15 ppm before they settle at a few ppm, against about 90 ppm from
the unit ratios. The six-period mean is 17.6 ppm in the reference, and the shared
settings move it by -6.1 ppm (34 %). CT 18 to 32 gave -8.4 ppm in the reference. CF
33 to 34 gave -29.9 ppm, with the new fine unit still arriving, and the shared settings
move it by -5.1 ppm (17 %). So the shared settings fail the rule at ss themselves.

chgtol = 1e-17 alone failed at ss (tracker step moved 32 % and 223 %), and so did the
2 ns step alone (15 % and 40 %). Both together moved the two tracker steps by 9.3 % and
9.8 % and the code step by 6.8 %, inside the tenth only by the scatter of the figure
among settings. Nothing was changed. A longer judged window at ss would be needed to
resolve the finer units there.

At ff the pulse generator delay nodes xpulse.d1n1 and d1n2 fall to -51.1 mV and
-50.8 mV in every setting, the reference included, so that margin was judged against
the reference there.
