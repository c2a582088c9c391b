# Calibration failure at ss after one noisy fine SAR

In the relock runs of benches/model_loop_tb.sv at the ss fit, the fourth
relock never locked and cal_fail was raised. The relock probes had escalated
to the band choice and coarse SAR in band 0, and the fine SAR that followed
ended at CF = 63. The sequencer then took the band as unable to reach, tried
band 1, whose coarse SAR ended at 8191, and stopped.

At ss one trial carries about 4.4 ns rms of group jitter against 6 ps for a
finer step, so the last coarse decisions and most fine decisions are close to
coin tosses (review R2-4), and a fine SAR can end at a limit by chance.

A fine SAR that ends at a limit right after a coarse SAR now sends the
sequencer back to the band choice and the coarse SAR, up to three times,
before the band counts as failed. The same relock sequence at ss then relocks
every time.
