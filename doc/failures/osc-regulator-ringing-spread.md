# osc: period spread from the regulator after the start

With the oscillator on its regulator, the bench stopped at tt with "periods
spread by 996 ppm, more than 500" in the run at CC = 433, CF = 33, CT = 20
(kit cards, 1 ns maximum step). The periods after the two skipped cycles read
237.116, 236.877 and 237.021 ns, swinging up and down by an amount that
halved each cycle. VREG at the end of each reset followed the same pattern
(446.509, 446.564, 446.517, 446.544 mV), so each reset kicks the regulator
and its answer rings over several cycles after EN_OSC rises. The run at
CC = 286 had settled to 290 ppm in the same number of cycles.

The bench now leaves out the first four cycles and averages the next four.
The 500 ppm limit on the spread stays as it was.

After the regulator's sense filter went from 50 fF to 400 fF (the damping fix
at ss, doc/failures/ldo-ss-output-peaking.md), the CI run of bench osc at tt
stopped the same way at CC = 286, CF = 36, CT = 19: 659 ppm over cycles 5 to
8. The periods rose steadily (351.42, 351.54, 351.64, 351.71, 351.77, 351.83,
351.87 ns), each step about 0.84 of the one before, so the oscillator was
still settling and not ringing. A copy of the bench with ten cycles left out
in place of four, run by hand outside the repository
(`signoff sim signoff/daplo.toml osc --corner tt`, 1495 CPU s), met every
osc row at tt: reach 0.0198 %, N = 9 and 11 at 0.0198 %, fine overlap 3.78
bits, finer overlap 2.39 bits, finer step 0.0132 %. The bench now leaves out
ten cycles. The slow part is the inner nodes of the stacked units, which
charge through leakage alone after the start (see the note on the loop's
period drift after the start).
