# Relock misses its budget at the model's decision noise

benches/model_loop_tb.sv at seed 1 with the fitted period jitter gave
relock_finer_cycles = 21 at tt, 51 at ss and 21 at ff against the
specification's 10, and relock_coarse_cycles = 34 at ss and 33 at ff against
32 (31 at tt). The same bench with the model's jitter set to zero gives 9 and
31 at tt, which is the plan's count.

The relock probes rest on single decisions. One decision sees the jitter of
a whole group of N cycles, about 4.5 ns rms, while one finer step moves the
Nth edge by about 100 ps at tt, 550 ps at ff and 6 ps at ss. The first sign
and the probe of half the finer range (8 units) are therefore close to coin
tosses wherever the flip lies within the finer range, so about half of the
relocks take the fine path (16 update cycles or more), and the SARs end with
random low bits that the tracker must then walk off (review R2-4).

Not fixed. A decision that averages several REF periods, or a finer step
that is larger against the group jitter, would be needed. The logic runs the
relock sequence of the plan unchanged.
