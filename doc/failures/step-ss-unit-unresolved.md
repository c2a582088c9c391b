# step: one finer unit is not resolved at ss

`signoff sim signoff/daplo.toml step --corner ss` ran both transients to their end
(code BAND 0, CC 5858, CF 36, 4.10 MHz) and failed with "a step of -0.158 ps is not
resolved (spread 0.681 ps)". One finer unit is about 4 ppm of the period at that code,
or 1 ps, by arithmetic on the unit ratios of bench unit. The period of the stepped run
differs from that of the held run by 0.68 ps rms from cycle to cycle, which is the
numerical noise of the two runs at the shared transient settings, so the mean of the 13
periods in the last REF cycle cannot carry a 1 ps step at four standard errors. Over all
26 periods after the step the mean change was about -0.45 ps.

Nothing in the waveforms points to a slow arrival (the first REF cycle after the step
is no smaller than the second), and the unit bench gives a 4 mV shift of the stack node
next to the drain between the two steering states at ss, which would leave about a
tenth of the unit current missing in the first cycle (estimate). The row stays unmeasured at ss. A longer final window (about
four REF cycles) or a tighter time step at ss would resolve it, at two to three times
the CPU time.
