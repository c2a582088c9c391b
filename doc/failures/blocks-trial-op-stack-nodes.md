# Divider trial deck finds no operating point after the l=21n conversion

With every device at l=21n (level_up pull-ups as 4-stacks of sram, the divider keepers as clocked
inverters, pulse_gen and ldo stacks), `signoff sim signoff/daplo.toml blocks --corner tt` ran the
three injection decks and then stopped in the trial deck at its first time point: "Timestep too
small; initial timepoint: trouble with node pgbt", with every node of the deck at nan. The deck still
had the bench's older options (`method=trap reltol=1e-4 chgtol=1e-19 noopiter`, 5 ns maximum step),
which give the middle node of an off stack no DC slope at all.

The same deck with `.option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 xtrtol=7` and noopiter
(the shared transient settings of benches/spice.py) found its operating point and ran 100 ns at tt,
while the older options failed again on the same netlist. The bench now takes its transient options
from benches/spice.py and adds only noopiter, so every stack node has the 1e15 ohm shunt.
