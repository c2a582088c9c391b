# ARM sample shorted to the ARM port

In the first divider netlist, the slave node of the flop that samples ARM was named `arm`. SPICE names
are not case sensitive, so that node was the ARM port itself, and the sampled value followed the logic
input at once instead of at the falling edge of REFL. PARK fell about 50 ns after ARM rose, while REFL
was still high.

The trial deck of benches/blocks.py caught it at ff (divider_errors = 1, a PARK sample in the first half
of the REF period after ARM was raised). The sampled nodes were renamed `arm_s`, `trial_s` and `inj_s`,
and every internal net of the four blocks was checked against the port names without regard to case.
