# Divider and bbpd transients stop on "timestep too small"

The divider decks of benches/blocks.py stop with "Timestep too small" (step 2.5e-21 s) at ordinary clock
events: the first PGB or REFL edge after the start, the first REFL edge at 200 ns, or the REFL falling
edge at 1.76 us. `signoff sim signoff/daplo.toml blocks` fails this way at tt, ss and ff. The bbpd deck
also stops at ss, 0.12 ns into the run. The DC operating point of the divider fails from every start that
ngspice offers, so the decks start from uic. A single VREG inverter with its input at 0.7 V converged to
a false operating point (output 0.75 V) unless `noopiter` was set.

The failure time did not move with trap or gear, KLU, pivtol, gmin, rshunt, cshunt, itl4, or maximum
steps of 2 ns, 1 ns and 0.5 ns. reltol 1e-4 moved it later but did not remove it. A 0.2 ns maximum step
had not reached 2.2 us after 600 s and was stopped. Each flop type ran without fault on its own (the
REFL flop with REFL toggling), and the level shifter and output buffer decks always ran. With
copies of the kit's cards in which only igcmod (gate tunnelling) was set to 0, the bbpd deck at ss and
the single-instance injection deck at tt ran to the end, and the whole bench ran at ff, but the
three-instance injection deck still stopped at tt (3.33 us) and ss (3.84 us). The cause is therefore not
settled. It matches the oscillator deck's failure at logic edges: a Newton step overshoots on a node of
a few fF, and the compiled BSIM-CMG model has no voltage limiting to pull it back. The transmission-gate
flops of the divider and bbpd have many such nodes.

The fix has two parts. Every transient deck of the bench now runs on the igcmod = 0 copy of the
corner's card (benches/models.py) with `.option method=trap reltol=1e-4 chgtol=1e-19 noopiter` and a
2 ns maximum step, and starts from its operating point instead of uic. The divider and bbpd were
rebuilt so that no storage node floats: each master and each REFL latch keeps its value with a weak
always-on keeper, and the only node left on its own capacitance is a divider slave during the 3 ns
reset pulse. The divider went from 246 to 168 devices and the bbpd from 26 to 20. The operating point
of the trial deck then converged at tt with every divider node within 25 mV of a rail, and the trial
deck ran with no error (about 95 s of CPU for 13 us).
