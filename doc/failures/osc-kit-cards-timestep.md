# osc: kit cards stop the transient at VREFIN

On the kit's own cards (gate tunnelling on) the operating point of the
oscillator deck on its regulator went to nan through Newton, gmin and source
stepping, and the default transient operating point (100 ns steps) stopped
with "timestep too small" at VREFIN. With `optran 0 0 0 10n 10u 0` the
operating point was found and a free run at CC = 345, CF = 32, CT = 16 (tt)
finished, 0.39 % faster than on the igcmod = 0 cards. In the bench itself the
run at CC = 256, CF = 34, CT = 20 (tt) then stopped at 1.56 us with "timestep
too small; trouble with node vrefin" and a step of 1.25e-21 s, after three
whole cycles.

VREFIN is held by 50 kOhm and 50 fF and feeds the gate of the regulator's
input pair, so gate tunnelling is the only other current into it. The stop
has the form of the false roots met at comparator trips (FC-2), now at a
node that the igcmod = 0 cards leave without gate current.

The transient decks of bench osc stay on the igcmod = 0 copies of the kit
cards. The bench runs the three unit stacks on both cards in DC and prints
the offset of the 3.2 MHz code between them in finer units
(osc.card_offset_finer), with osc.kit_cards = 0.
