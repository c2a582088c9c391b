# loop: the Nth trip alternates from one REF cycle to the next

The flip-code probes of bench loop at tt (CC = 325, CF = 32, BAND = 0, logic
held in reset, start from the transient operating point, trtol = 3) measure
the Nth trip of each group against REFL. The margin (REFL minus the trip,
positive when the oscillator is fast) did not settle from group to group. It
swung about a value, each swing about two thirds of the one before.

| CT | Group 1 (from park) | Group 2 | Group 3 | EARLY after group 3 |
|---|---|---|---|---|
| 8 | -6.034 ns | -4.820 ns | -6.037 ns | late |
| 16 | -3.556 ns | -2.215 ns | -3.415 ns | late |
| 24 | -1.111 ns | +0.348 ns | -0.609 ns | late |
| 25 | -0.812 ns | +0.686 ns | -0.294 ns | late |
| 26 | -0.506 ns | +1.025 ns | +0.006 ns | late |

One finer unit moves the margin by 0.30 to 0.34 ns, so group 2 reads about
four units faster than groups 1 and 3 at the same code. The likely cause is
the regulator's share of each reset (review FC-4): a group whose Nth trip
comes after REF is reset from a lower X and dumps less charge from VREG than
one whose trip came first, so the next group starts from a different rail.
This has not been measured node by node.

At CT = 26 the trip came 6 ps before REFL and the phase detector still read
late, so its decision point lies a few ps after REFL. The flip of the third
group is therefore at CT = 26 or above. The fitted line through CT = 8, 16
and 24 gave 25.8, and the lock run started from that guess (CT = 29) was
stopped when the probes at 25 and 26 both read late. The run was stopped
with the probes at 28, 30 and 31 unfinished, because the full lock run does
not fit beside CI in the time left.

Open. A lock run must start from the flip of the groups that the tracker
judges, and a probe that judges one group sees one phase of the swing. The
flip search should judge two consecutive groups, or the swing should be
damped in the circuit.
