# Loss of lock by chance at the model's decision noise

The first cold starts at the tt and ss fits with the fitted period jitter
each reported one loss of lock within 200 REF cycles of lock, with the codes
where they belonged. At tt one finer step moves the Nth edge by about 100 ps,
while the group of ten cycles carries about 4.5 ns rms of jitter, so the
decisions near lock are close to coin tosses and a run of eight of one sign
comes about once in 128 decisions.

The LOSS register now resets to 16 decisions of one sign, which puts a false
loss at about one in 30000 decisions. A real loss (the 3 % step of the
noiseless case) is then reported 32 REF cycles after the step, against 16
before. The register can still be set per corner.
