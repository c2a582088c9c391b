# loop: the held-code run of the analog top at ss CT 31 did not reach its window

The run cost deck (benches/top_cost.sp, whole analog top at held codes,
no logic, injection on, N = 10, schematic) ran at ss with band 0, CC 4671,
CF 33 and CT 31 on the circuits of commit bc7074a. After 3297 CPU s (55
minutes, machine loaded with about eight simulations on 8 cores) it had
not reached the start of its judged window at 4.625 us, which is one REF
cycle (10 oscillator cycles) after the start edge. The same deck at CT 16
reached the end of its whole run in 1409 CPU s at 5.2 iterations a step.
The run was stopped for time, so no rusage figures were printed.

Cause: not traced. The iterations a step at ss grow with the number of
selected finer units, because Newton holds each stack node of a finer
unit only to some 30 times the charge that the unit moves in a step.

Kept: the run stays in `make run_cost` (run ss_ct31), and it needs more
than about 250 CPU s an oscillator cycle on a loaded machine.
