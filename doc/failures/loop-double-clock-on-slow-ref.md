# loop: tracker clocked twice on every REF edge

The lock transient at tt stepped CT once a REF period instead of once every
two, so the decisions kept one sign for too long and lock was never
declared. The adc_bridge in front of the logic had in_low = 0.3 V and
in_high = 0.4 V. A REF edge of 1 ns spends about 140 ps between the two, the
bridge passes UNKNOWN there, and Icarus takes 0 to x and x to 1 as two rising
edges. The tracker's read phase then toggled twice an edge and every edge
became a read edge.

The test deck benches/cosim_edges.sp (1 ns REF edges through the loop's own
bridges, no transistors) shows it directly. With the old thresholds the
tracker's clock toggled 18 times over 9 REF edges and CT stepped on every
edge; with one threshold at half the logic rail it toggles 9 times and steps
every second edge.

Every logic input bridge (benches/loop_cosim.inc) now has in_low = in_high =
vdd/2. The tracker also reads EARLY through a flop on the falling REF edge,
half a period away from the rising edge at which the phase detector writes
it, and still uses at rise k+1 the result written at rise k.
tests/test_cosim_edges.py counts one tracker clock per REF edge and a CT
step every second edge.
