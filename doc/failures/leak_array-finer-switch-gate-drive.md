# leak_array: finer switches with no gate drive make the ss cost rise with CT

The whole analog top at ss took 2.84 Newton iterations a point at CT 0 and
5.30 at CT 16, and the run at CT 31 had not reached its judged window after
53 CPU minutes (`make run_cost`, benches of commit 0a104ec, the finer stacks
held at their DC values through the operating point, CC 4671, CF 33, beside
five to eight other runs). Holding the stacks had taken CT 16 only from 5.16
to 5.30 iterations a point at the same load, so the stacks were not the
cause.

## Cause

In the finer cell of commit bc7074a the drain d of a selected unit reaches X
through a 1-fin pmos_lvt with its gate at CTBk (0 V) and its source at X,
0 to 0.16 V, and a deselected d reaches ground through a pmos_lvt with its
gate at g (0 V) and its source at d. Both switches have no more gate drive
than the voltage they pass, far below threshold at ss, so every d is held by
the unit current (0.8 pA at ss) alone, and each selected unit adds one such
node to the Newton solve of X.

## Attempts

The figures are in doc/run_cost.rst, section 11.2.

1. The three switches as 1-fin nmos_lvt (gates on g, CTBk and CTBk), on a
   scratch copy of the ss CT 16 run: 2.95 iterations a point and 18.0 CPU s
   a cycle against 5.30 and 30.2. Not drawn: an off nmos_lvt with its gate
   at its source leaks 68 pA at tt, 3.8 pA at ss and 956 pA at ff at 0.08 V
   of drain (3 to 5 finer units, DC on the kit cards), and the mismatch of
   that leakage would move each finer step by about two units (estimate).
2. Every switch as a 1-fin nmos_sram with VREG on its gate when on, the
   inverse of g from a second sram inverter on VREG, a driven twin (14
   devices a unit), drawn in the generator: DC and bench osc at tt were
   sound (finer overlap 2.28 bits), but the whole top at ss CT 16 took 5.23
   iterations a point and 37.6 CPU s a cycle, because an sram switch with
   0.29 to 0.45 V on its gate is itself below threshold at ss. Taken out
   again.

Not fixed. A switch with real overdrive and little leakage, such as an
nmos_sram with its gate driven from the 0.7 V logic, is the next attempt.
