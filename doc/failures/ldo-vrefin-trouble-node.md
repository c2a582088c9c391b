# ldo: "trouble with node vrefin" is a stop at the comparator trip

Runs of the oscillator on the regulator at ss stopped with "timestep too
small; trouble with node vrefin", which pointed at the OTA input behind 50
kOhm. A copy of the osc deck at CC = 4685, CF = 38, CT = 17 with 400 fF on
the sense diode stopped at 295.82 ns, the first trip of the comparator (X at
0.1647 V). Every saved node of the regulator was still quiet at the last
accepted point (VREFIN at 450.000 mV, the pass gate at 540.2 mV).

The cause is not at VREFIN. The same deck with VREFIN driven through 1 Ohm
instead of 50 kOhm stopped at the same point with the same message, and 2.4
pF on VREFIN made the transient operating point stop there as well. ngspice
appears to name the first node of the deck that fails its Newton test, and
VREFIN is the first node not held by a source, because the rail include
comes ahead of the oscillator. With the ideal rail the same kind of stop
named EN for the same reason (osc-timestep-at-trip). At a 0.5 ns step the
deck passed the first trip and took a false root at a later one (892.07 ns,
X at -542 V, VREG at 24.5 V). Under gear it passed the trip, and under trap
at a 0.25 ns step it ran to 2.1 us through seven trips with periods within
0.01 ns of the gear run. With the regulator replaced by 0.45 V through 2
kOhm and the 24 pF of decoupling, the deck stopped at the first trip as well
(297.03 ns, "trouble with node vreg"), so any rail that is a free node
brings the stop and the regulator's devices play no part in it.

Not fixed. The stop is the Newton failure at a trip of the oscillator
described in osc-timestep-at-trip and loop-false-root-at-trip, and it moves
from trip to trip with the sequence of time points. Bench osc at ss
(`signoff sim signoff/daplo.toml osc --corner ss`) stopped on it in both
fitting runs and in both repeats at 0.5 ns (CC = 4685 at 295.82 and 892.07
ns, CC = 7031 at 1.011 and 0.808 us).
