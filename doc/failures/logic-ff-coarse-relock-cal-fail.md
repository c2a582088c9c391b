# Coarse relock at ff ends in cal_fail with noise

In benches/model_loop_tb.sv at the ff fit with seed 3, the first relock from
a coarse step (a drift of +0.88, twice the fine span, which at ff is about
the whole charging current) never locked. The probes read slow, the fine
probe flipped, the fine SAR ended at CF = 0, and the band choice and both
coarse SARs then read slow up to CC = 8191, so cal_fail was raised. A
logging run of the sequencer showed every trial above a few hundred coarse
LSBs reading slow while the oscillator was in fact far too fast.

Two causes were found. The model's drift input scales the whole period, t_d
included, while its pulse path runs at the fitted delay, so at a drift of
+0.88 every code whose period would fall below t_d asked for a negative
ramp, and the model's oscillator never tripped. The model now holds the
ramp at 1 ps, so such a code runs at t_d and reads fast. Second, at almost
twice the frequency the injected probes can judge a group whose (N-1)th
cycle ended while REF was high. The mux then fires the last cycle at once,
the divider starts a new count, and EARLY reads slow. When the judging edge
finds SEL low (SELD = 0) the probes now go to the coarse SAR in trials. This
catches the noiseless cases, but with noise the new count can reach SEL
again before the REF edge, and the probe still reads slow.

With both changes the same relock locks in 41 update cycles, against the
specification's 32. A probe that can tell a cut group from a slow one is
not built.
