# osc: a run restarted from its stored nodes takes twice the iterations

The first form of the code-step runs of bench osc went on from the node
voltages that the settled run at each found code left with `wrnodev`
(`.ic` on every node, plain operating point, then the transient), as bench
step and bench supply do for their held and stepped runs.

At ss (CC 3705, CF 33, CT 20, finer stacks held through the operating point)
the restarted run took 238866 iterations for 44488 points (5.4 a point) and
1060 s for 36.8 oscillator cycles on a machine loaded with eight runs, where
the settled run of the same code took 2.7 a point. Over the same 1.79 us:

| Start | Iterations | Points | Iterations a point | CPU s |
|---|---|---|---|---|
| transient operating point, finer stacks held | 12916 | 4888 | 2.64 | 27.5 |
| stored nodes, code sources as PWL | 22327 | 5455 | 4.09 | 57.7 |
| stored nodes, code sources constant | 22327 | 5455 | 4.09 | 52.7 |
| stored nodes, hold switches present and open | 23667 | 5506 | 4.30 | 56.7 |

(scratch copies of the ss run folder, ngspice run by hand; the first row is
the start of the settled run itself). The code sources and the hold switches
do not cause it. `wrnodev` writes six significant digits whatever `numdgt`
is set to; whether that or the operating point with every node held is the
cause was not traced.

## Fix

The code steps go on in the same run as the reach window at each found
code, so no run of bench osc restarts from stored nodes. Bench step and
bench supply still restart their held and stepped runs this way, so their
later runs probably pay the same factor; that is a cost lever of its own and
is not yet measured.
