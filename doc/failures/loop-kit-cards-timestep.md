# loop: time-step stop at a trip with the kit's own cards

The loop deck was tried on the kit's own model cards (gate tunnelling on,
the corner header as signoff gives it) with the shared transient settings
and a 1 ns maximum step. At tt, CC = 345, CF = 38, a flip-code run at a fixed
CT = 16 (two injected REF cycles) ran cleanly. The run at CT = 8 stopped at
3.039 us with "Timestep too small" (step 1.25e-21 s) in the fifth cycle
after the start, at a comparator trip: X had reached 0.162 V, the trip
level, and the last accepted points were inside the rails.

At CT = 16 the kit's cards put the Nth trip 54.7 ns ahead of the REF edge
against 50.6 ns with the igcmod = 0 copy, so the gate current into X makes
the group 4.1 ns (0.13 %) shorter, in line with the design review's
estimate of the gate leakage.

The loop bench therefore runs on the igcmod = 0 copy of the corner's card
(benches/models.py), and a run that stops on "timestep too small" is
repeated once at a 0.7 ns maximum step, which moves every time point. The
offset between the two cards stays unmeasured in lock.
