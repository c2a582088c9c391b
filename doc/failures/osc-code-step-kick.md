# osc: a code step while X ramps kicks the period and the regulator

In the first code-step runs of bench osc the code sources switched at times
set from the model's periods, so a step could fall anywhere on the ramp of
X. A finer unit that is selected or deselected then moves the charge of its
drain and twin nodes onto X, and a coarse or fine bit changes the load on
VREG at once.

At tt (CC 271, CF 36, CT 18) the period that held a CT step moved by -5.2 ns
(CT 18 to 0) and +9.2 ns (CT 0 to 32), 1.3 % and 2.4 % of 390.5 ns, and the
next period was within 0.01 ns of its settled value. At ss (CC 3705, CF 33,
CT 20) the same steps moved it by -10.6 ns and +9.6 ns, and the periods after
them rang by up to 0.5 ns (1300 ppm) for three or more periods, so that two
periods after one left out gave the finer span of 1043 Hz with a standard
error of 613 Hz and the bench stopped.

## Fix

A bit that changes in the run is asked for by a PWL and reaches its code
input through a latch that is open only while the reset pulse is high, as a
register clocked by the reset would; the first code is taken through the
operating point. With X held at ground by the reset device, the steered
nodes exchange no charge with the ramp.

A step of many finer units still draws the charge of their switch gates from
VREG when it is taken at the reset. At ss the regulator answers with a swing
of alternate sign from period to period that shrinks to about a third each
period, so each segment leaves out three periods after the one with the
change and averages four, an even number.
