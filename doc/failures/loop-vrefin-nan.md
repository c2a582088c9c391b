# loop: VREFIN node went to nan

The first lock-run decks stopped at the first comparator trip with "node
vrefin is nan". VREFIN was fed through the 50 kOhm reference resistor and
loaded only by the gate of the regulator's input device, so the node had
almost no capacitance. The top level now carries the wire load of VREFIN,
and the bench gives the reference route an estimated 50 fF. The nan
disappeared; the failure that remained is the false root of the note on
comparator trips.
