# CI: four benches at once did not end within CI's time

The CI run of commit 6ff8576 (`.ci/run` in a clean clone, empty HOME) had signoff
start four benches at once (JOBS = 4), so that no more than eight ngspice
processes ran. signoff starts the benches in the order of the limits file's rows,
so the three osc corners and supply at tt ran first, and the load average stayed
between 4 and 6 on 8 cores while single-run benches held their slots. After 100
minutes bench model at ss, bench loop at tt, blocks, step and unit were still
running or waiting, against CI's 120 minutes.

`make test` now runs one bench a core (JOBS = nproc). Two-run benches then share
the cores with the others, up to about 15 ngspice processes on 8 cores at the
start, and every bench's time limit was raised to allow for that (osc 150
minutes, supply 120, blocks 90, ldo and logic 30, unit 20). The wall time of a
whole CI run at that setting is not yet measured.
