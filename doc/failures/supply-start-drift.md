# supply: the free-running period drifts for many cycles after the start

Bench supply at tt on the stacked array (circuits at bf263fa, CC=325, CF=3,
CT=16, band 0, schematic) gave f_shift_pct = 0.899, against the specification's
0.5 %. The figure was not the rail's. The deck started with `uic`, and at
constant VDD and VREG the period rose from 312.9 ns just after the start to
318.1 ns about 7 us later, while the cycle mean of VREG stayed at
0.4488 +-0.0001 V. The same deck with the rail held read -1.27 % over the
window of the rising step, so the drift hid a rail effect of the order of
+0.4 %. The array of single devices before the stacks showed no such drift.
The slow part is in the charging current: the inner nodes of the stacked
units charge through leakage alone.

## 1. Settled start

The decks now have every rail at its DC value from t = 0 and start from a
transient operating point (`optran 0 0 0 10n 10u 0`, then `tran` without
`uic`), with X held low by EN_OSC. The operating point took about 27 CPU s
on the whole analog top and settles the regulator and the stack nodes for
X at ground. The running oscillator then still settles toward its own
state, far more slowly than after the `uic` start but over many cycles. On
the regulator and oscillator deck at tt (CC=325, CF=3, CT=16, 1 ns maximum
step, shared settings with `trtol=3`, run by hand) the periods were as
below.

| Cycles after the release | Period (ns) | Change a cycle (ns) |
|---|---|---|
| 2 | 318.27 | |
| 10 | 318.75 | 0.028 |
| 20 | 318.95 | 0.016 |
| 30 | 319.07 | 0.011 |
| 38 | 319.15 | 0.009 |

Each change is about 0.95 of the one before, so the remaining drift after
40 cycles is still about 0.05 %, a tenth of the row's limit.

## 2. Separation of the rail's effect

Settling that far costs more than the bench can spend, at about 10 CPU s a
cycle. The bench therefore runs the deck twice from the same start, once
with the rail held and once with the +5 % step and its return, and compares
each period after the step with the same period of the held run. Before
the step both runs are the same to the last digit (pair_ppm = 0 at tt). The
bench prints the change of the held run's mean period over the last two
REF-long spans before the step (settling_ppm) and the drift of the held run
over the measured windows (held_drift_pct), which the pairing removes.

The results below are from `signoff sim signoff/daplo.toml supply --corner
tt` (schematic, regulator and oscillator core, guessed code CC=333, CF=2,
CT=16, 3.208 MHz, 18 settling and 4 reference cycles, 10 cycles a step).

| Figure | tt |
|---|---|
| f_shift_pct (row) | 0.437 |
| up_transient_pct, up_settled_pct | 0.437, 0.415 |
| down_transient_pct, down_settled_pct | 0.249, -0.005 |
| settling_ppm | 783 |
| held_drift_pct | -0.067 |
| CPU s | 889 |

The drift over the windows (0.067 %) would have been read as a rail effect
without the held run. After the return of the rail the step run matches the
held run within 0.005 %.

The deck is now the regulator and the oscillator core alone, as the DAPLO
architecture has it (section 8, Benches and run time). The whole analog top
cost about 25 CPU s a cycle and, with the settings of that time, stopped on
"timestep too small" at trips (the supply note on time-step stops). Its
divider and output stages play no part in a free-running run.
