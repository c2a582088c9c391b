# settings: 3 ns and 5 ns maximum steps stop on the osc deck at tt

The settled start of osc_tran.sp on its regulator at tt (code 0, 343, 33, 17, shared
options otherwise, commit bc7074a, scratch folder /work/scratch/settings/runs) stopped
with "Timestep too small" at both steps. At 5 ns it stopped 315.04 ns into the run, 3 ns
before the first reset pulse, with a step of 6.25e-21 s at node vrefin. At 3 ns it
stopped at 1.8775 us, in the sixth cycle, with a step of 1.74e-20 s at vsel#branch.
Both match the false roots that OSDI devices reach at the trip and reset edges, because
the devices carry no convergence test of their own.

Neither step was run at ss or ff. The shared 1 ns maximum step is kept.
