# osc: the drift figure stopped the bench on a short run

Bench osc at ff (`signoff sim signoff/daplo.toml osc --corner ff`, commit b521cfe)
and bench model at ff stopped with "drift needs at least four edges, found 3". A
transient's stop time comes from the period model's guess, and a run whose
frequency came out below the guess kept only three rising edges after its ten
settling cycles. Bench osc accepts such a run, because two periods are enough for
its frequency, but the drift fit asked for three periods.

The drift is now fitted from two periods or more, the fewest that bench osc
accepts (benches/run_cost.py, with a known-answer test on two periods), and bench
model counts six cycles in its VREG runs instead of four.
