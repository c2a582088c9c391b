# loop: oscillator period drifts for many REF cycles after the start

The lock run at tt on the leakage array built from l=21n stacks (CC = 324,
CF = 34, BAND = 0, igcmod = 0 cards, started at CT = 10 with injection on)
never reached a steady period. The mean period of cycles 2 to N-1 of each
injected group grew while VREG stayed put and CT rose by two units, which
alone would make the oscillator faster.

| Group after the start edge | CT | Mean period (ns) | Mean VREG (V) | Nth trip against REFL (ns) |
|---|---|---|---|---|
| 1 | 10 | 312.69 | 0.44791 | -5.10 |
| 2 | 10 | 312.99 | 0.44786 | -8.77 |
| 3 | 11 | 313.39 | 0.44787 | -11.09 |
| 4 | 11 | 313.64 | 0.44787 | -12.40 |
| 5 | 12 | 313.78 | 0.44787 | -13.36 |
| 6 | 12 | 313.88 | 0.44787 | |

A finer unit moves the Nth trip by about 51 ps, so the drift of the sixth
group alone (1 ns) is some twenty finer units. The flip-code runs of two
REF cycles see only the first injected group and judged CT = 8 early,
while the loop, a few groups on, judged CT = 8 to 12 late.

## 1. Drift at a held code

The same deck with the logic held in reset (CT = 10 throughout, three REF
cycles, 1 ns maximum step, shared settings) ran to 10.93 us in 721 CPU s.
The drift is far larger than one finer unit a REF cycle.

| Group | Mean period, cycles 2 to N-1 (ns) | Nth trip against REFL (ns) | Mean VREG (V) |
|---|---|---|---|
| 1 | 310.08 | +23.75 | 0.44805 |
| 2 | 312.29 | +3.28 | 0.44799 |
| 3 | 312.75 | -2.25 | 0.44802 |

## 2. Nodes that drift

Every node of that deck was saved over the first group and sampled 100 ns
before each reset. Apart from logic state and a few millivolts in the level
shifters and the regulator's bias, the nodes that move monotonically from
cycle to cycle are the inner nodes of the stacks. The table compares them with a DC solution of
one stack of each kind alone (fins scaled to 10^6, shunts scaled with them,
VREG at 0.4479 V and X at 0.08 V, the middle of the ramp).

| Node | At 1.71 us (V) | At 4.19 us (V) | DC solution (V) |
|---|---|---|---|
| selected finer unit, m1 (next to X) | 0.251 | 0.378 | 0.400 |
| selected finer unit, m2 | 0.323 | 0.416 | 0.422 |
| selected finer unit, m3 | 0.419 | 0.432 | 0.434 |
| deselected coarse bits above bit 0, m1 | 0.249 to 0.259 | 0.231 to 0.237 | 0.165 |
| selected coarse bit, m1 | 0.428 | 0.428 | 0.426 |

The m1 node of a selected finer unit reached 0.399 V by 5.25 us. The
deselected coarse nodes fall about 2 mV a cycle toward a level that sits
above X (0.165 V with X at 0.08 V, 0.173 V at 0.16 V), because junction
leakage from the n-well feeds them. A held start with X at 0 therefore
settles them to a level that the running oscillator does not keep.

## 3. Starts tried

`.ic` on every stack node from the DC solution, with `uic`, gave the same
periods as the plain start to within 0.01 ns, and the run stopped at
7.12 us on "timestep too small" (465 CPU s). A short run that saved the
stack nodes showed why. With VREG also given an `.ic` of 0.448 V, the
selected coarse m1 node fell from 0.426 V to 0.146 V and the finer m1 node
from 0.400 V to 0.270 V within the first 10 ps. The cause of that jump
was not found. The same `.ic` held on a plain RC node in a subcircuit, and
on the middle node of a two-device lvt stack with its rails as DC sources
(0.400 V to 0.407 V at the first point), so the jump probably comes from
the rails and driven sources of the whole deck starting at 0 V. Every
BSIM-CMG instance also has internal nodes (`#di` and `#t` in the saved
vectors), and ngspice rejects `.ic` on them ("IC on non-existent node").

Without `uic` the initial transient solution ignored the `.ic` values
(VREG at 0.16 mV, the stack nodes at X), probably because every rail
source starts at 0 V. A first REF edge moved to 6.5 us (X held for 6 us) stopped at
7.13 us on "timestep too small", so it gave no drift figure.

## 4. Longer held start

With X held low and the rail up until the first REF edge at 6.5 us in place
of 1.5 us (logic held at CT = 12, xtrtol=1), the mean period of successive
REF cycles still rose: 312.51, 312.97, 313.22, 313.38, 313.50 and 313.58 ns.
Each step is about 0.6 of the one before, and after six REF cycles the period
still moved 0.08 ns a cycle, about two finer units. A longer hold therefore
does not settle the nodes that matter. They are the nodes whose running level
depends on the ramp of X, which a start with X at ground cannot set.

## 5. Start from a transient operating point

The deck without XSPICE devices starts from ngspice's transient operating
point (`optran 0 0 0 10n 10u 0`, rails as DC sources, no uic), as bench osc
does. It settles every node with X held low, the inner nodes of the BSIM-CMG
instances included. The periods by REF cycle were then 313.13, 313.41 and
313.53 ns at CT = 10, each step about half the one before. The selected
finer unit's m1 node started at 0.3985 V and settled at 0.4015 V, the
deselected coarse m1 nodes at 0.1705 V and fell by 0.15 mV a microsecond.

Two things stopped this start in the lock deck:

- An adc_bridge whose input is a solved node stops the transient operating
  point ("trouble with node early", also through a VCVS or with a 1 fF load).
  With the input on a source it passes.
- XSPICE outputs read 0 at the operating point, so every CT input was
  selected there. The logic's reset code then switched 22 finer units off at
  50 ps, and the run stopped 2.5 ns later at VREFIN. With CT_START = 32, where
  nothing switches, the same deck ran.

The lock deck therefore reads EARLY and REF through B sources that give 0
until EN_OSC rises, and takes CT from DC sources at the logic's start code
until then. EN_OSC rises at 400 ns, while the logic is still in reset and
holds the same code, so the gates change nothing that the logic would not.
The `.ic` values on the stack nodes together with the transient operating
point stopped at an instance's thermal node, so they are not used.

## 6. Status

The lock deck starts from the transient operating point with X held low. The
periods still settle over the first REF cycles, by less than after a uic
start. The flip-code probes therefore judge their third group, and the lock
run prints the mean period of every REF cycle.
