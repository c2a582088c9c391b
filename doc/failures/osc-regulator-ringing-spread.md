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
