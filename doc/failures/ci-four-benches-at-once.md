# CI: four benches at once did not end within CI's time

The CI run of commit 6ff8576 (`.ci/run` in a clean clone, empty HOME) had signoff
start four benches at once (JOBS = 4), so that no more than eight ngspice
processes ran. signoff starts the benches in the order of the limits file's rows,
so the three osc corners and supply at tt ran first, and the load average stayed
between 4 and 6 on 8 cores while single-run benches held their slots. After 100
minutes bench model at ss, bench loop at tt, blocks, step and unit were still
running or waiting, against CI's 120 minutes.

Bench loop at tt, the longest single bench (about 80 minutes in that run: a code
search, two rounds of two probes and a six-cycle lock run), started only after
the first four benches. `make test` now starts seven benches at once (JOBS = 7),
bench osc runs one transient at a time in CI (2900 to 3100 CPU s a corner, so
about 50 minutes each), and the loop's short run is four REF cycles. The first
wave (osc at three corners, supply at three, loop) then holds eight ngspice
processes. Every bench's time limit was raised to allow for a shared machine
(osc 150 minutes, supply 120, blocks 90, ldo and logic 30, unit 20). The wall
time of a whole CI run at that setting is not yet measured.
