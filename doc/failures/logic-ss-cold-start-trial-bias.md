# Cold start at ss walks for 1400 REF cycles

With the ss fit made from bench model's run at ss, the logic testbench
cases at ss found no lock within 600 REF cycles of reset (ss.cold_start,
ss.ratios_at_cold_start, ss.no_false_loss_1000_decisions,
ss.drift_ramp_fine_range, ss.warming_2k). benches/model_loop_tb.sv at the
same fit locked 1414 REF cycles after reset with noise and 1446 without.

The fit carries the trial bias that bench model measured at ss on
transistors, 614 finer units, which is 99 fine LSBs or about 14 coarse LSBs.
A cold start has no trial offset yet, so its fine SAR in trials ends 99 fine
LSBs fast of the injected flip. The tracker then walks with injection on,
one CF step each time CT reaches an end of the finer range and a CC step
when CF nears a limit, which takes about 1400 REF cycles. The same cases
with the fit's trial bias set to zero lock within 149 REF cycles and pass,
except ss.ratios_at_cold_start (R 8 against 6.19).

Not fixed. The bias is a circuit figure and the trial_bias row (at most 16
finer units) fails at ss by a factor of 38. The cases stay as listed misses.
A logic that measured the trial offset before the fine SAR of a cold start,
or ran the fine SAR with injection on, is not built.
