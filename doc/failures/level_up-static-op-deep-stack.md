# level_up static deck finds no operating point with 4-stack pull-ups

The l=21n level_up replaces each l=168n rvt pull-up by a 4-stack of 1-fin sram devices, which
matches its current at every corner (4.1 uA against 4.6 uA at ss). `signoff sim signoff/daplo.toml
blocks --corner tt` then ran every transient deck without error (divider, trial, bbpd, interface)
and stopped in the static deck, whose operating point on the kit's cards failed in gmin stepping,
source stepping and the transient ramp, with every node at nan.

The same static deck was run by hand with other pull-ups. A 3-stack or 4-stack of sram failed the
same way, and a 4-stack of rvt converged on a false point (negative supply current). `rshunt=1e15`,
`.nodeset` of every latch and stack node, and the igcmod = 0 card did not give a valid point either.
A 2-stack of sram or rvt converged at once, with 0.074 nA of static current against 0.075 nA for the
old l=168n pull-ups.

A 2-stack of sram was tried in the circuit and then withdrawn. Its interface deck at ss ran by hand
(A to Y 0.14 ns against 0.17 ns), but the divider trial deck of the bench, which loads NTH with a
level_up, took more than 400 s of CPU for its first 3.5 us at tt against 48 s with the 4-stack, and
the bench ran out of its 30 minutes.

The pull-ups stay 4-stacks, and the static deck no longer solves an operating point. It is a
transient with `uic` on the kit card (gate tunnelling included) and the shared transient options.
Each level_up starts from the latch state of its input, and the supply current is averaged from
10 to 20 us. The two halves of that window must agree within 10 %, or the bench fails. The current
settles within about 10 ns, while the middle nodes of the off stack keep drifting slowly without a
visible effect on it. The same deck also measures out_buffer behind each level_up.

The table below gives the static currents of this deck, run by hand on the current circuits.

| Corner | level_up, A low | level_up, A high | out_buffer, A low | out_buffer, A high |
|--------|-----------------|------------------|-------------------|--------------------|
| tt     | 0.074 nA        | 0.076 nA         | 0.065 nA          | 0.064 nA           |
| ss     | 0.016 nA        | 0.018 nA         | 0.007 nA          | 0.015 nA           |
| ff     | 1.21 nA         | 1.14 nA          | 1.46 nA           | 1.03 nA            |

The level_up figures at tt match the 0.075 nA of the old l=168n pull-ups, so the shifter draws no
more than before. The deck takes about 17 s of CPU at tt.

With this deck `signoff sim signoff/daplo.toml blocks` runs to its end at tt, ss and ff with no
divider or bbpd error, in 865 s, 931 s and 686 s of CPU.
