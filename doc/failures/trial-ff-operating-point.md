# trial: the transient operating point of the trial deck fails at ff

The trial deck (benches/trial.sp, the whole analog top with three injected
groups and a trial) starts from a transient operating point of 10 us in
10 ns steps with the rails at full value and X held low by EN_OSC. At tt and
ss that point is reached. At ff it stopped on "timestep too small" within
9 s, and the transient then stopped at its first point on node VREFIN. This
was met at band 1, CC 37, CF 34, CT 22 (bench run alone) and at band 1,
CC 122, CF 34, CT 20 (CI run of commit 4bb60e1), so the trial_bias row had
no figure at ff.

## 1. Forms tried before

Every form of the 10 us and 300 us operating point without stepping failed
at ff. The table lists them.

| optran | result |
|---|---|
| 10 us in 10 ns steps | failed |
| 10 us in 10 ns steps, rails ramped over 2 us | failed |
| 300 us in 100 ns steps | failed |
| 300 us in 100 ns steps, rails ramped over 2 us | failed |

Gmin and source stepping ahead of the transient operating point
(`optran 0 1 1 10n 10u 0`) all failed, dynamic gmin stepping on a singular
matrix at two twin nodes of the finer array (t18e and t10e), but the transient operating point
that followed from their last point finished. A repetition in that form was
taken out again, because its transient had not ended after 50 minutes in
the CI run of commit 4bb60e1, where up to eleven simulations shared the
8 cores.

## 2. Where the operating point stops

The deck of the CI run at ff (band 1, CC 122, CF 34, CT 20, igcmod = 0
cards of bench model, schematic) was run by hand from a scratch folder,
with the transient after the operating point cut to 20 ns. Shortened forms
of the 10 ns operating point finish up to a length of 950 ns and fail at
1 us and 3 us, so Newton stops about 1 us into the 10 us form. The ends of
the shortened forms are not settled either. At 800 ns the middle node next
to LO in the clock level shifter's off pull-up stack came out at -0.14 V,
and at 950 ns VREG was at 0.679 V against 0.451 V at 900 ns.

The stop is not tied to one node. It comes and goes with small changes of
the netlist or of the solver, which the table lists (10 ns form, rails at
full value, CT 20 unless named).

| Change | Operating point |
|---|---|
| none | failed |
| CT 22 | failed |
| no out_buffer | finished |
| no level shifter on EARLY, NTH or SELD (one at a time) | failed |
| no level shifters and no out_buffer | finished |
| KLU in place of SPARSE | finished |
| pivtol = 1e-22, or pivrel = 0.1 | failed |
| kit cards with gate tunnelling | failed |
| CT 0 (every finer unit deselected) | finished |
| twin devices of the finer units removed | finished, failed at CT 22 and without the SELD shifter |
| level shifter pull-ups as 2-stacks | finished, also at CT 22 and without the EARLY or SELD shifter |

The 2-stack pull-ups pass every case of the plain form, which fits the
static deck of the level shifter, whose 4-stacks find no DC operating point
at all (level_up: static deck finds no operating point with 4-stack
pull-ups). A 2-stack pull-up carries about twice the current that the
pull-downs must beat, however, so it would weaken the shifter, and the same
uic deck with the rails ramped over 2 us (an emulation of the
ramped form) still stopped at 773 ns with it, as it did at 768 ns with the
4-stacks. Which device makes Newton fail was not found. ngspice's DC
diagnostics point to the twin node e of every selected finer unit, which
has no DC path but the fA leakage of its off switch and sits at 0.17 V
after the stepped operating point. That node is singular in gmin stepping
at tt as well (t8e and t14e), where the transient operating point passes,
so it is not the cause at ff alone.

## 3. Fix

The operating point is kept, and a run whose operating point fails is
repeated once with 1 ns steps in it (`optran 0 0 0 1n 10u 0`). Runs whose
operating point passes, which includes every run at tt and ss so far, are
unchanged. The 1 ns form reached its operating point in every failing case
that was tried, as the table shows (ff, 10 us, rails at full value).

| Case | 1 ns form | VREG at the operating point |
|---|---|---|
| CT 20 | finished in 175 CPU s | 0.450793 V |
| CT 22 | finished in about 180 CPU s | 0.450793 V |
| CT 20, no SELD level shifter | finished in about 190 CPU s | 0.450794 V |

Gmin and source stepping gave VREG = 0.450793 V and X = 0.1 mV on the same
deck, and the 1 ns form gives the same point. On a lock probe at ff where
both forms pass (CT = 26), the two operating points differ by at most
2.8 mV at the twin nodes of the selected finer units and by at most 0.33 mV
at the middle nodes of the level shifters' off pull-up stacks, the nodes
with no DC path but leakage, and by less everywhere else. Its first 2 us of transient
took 176 CPU s at 5698 accepted and 1594 rejected steps, about 1100 steps
and 37 CPU s an oscillator cycle. That is about 88 CPU s a microsecond,
against 91 s at tt and 136 s at ss for the whole trial run of the CI run of
commit 4bb60e1 (1805 s and 2681 s). The transient after the stepped
operating point was therefore not slow in itself. A repeated trial run at
ff takes some 30 to 40 minutes on a free core, and more when the CI shares
the cores among eleven simulations.

## 4. Bench model at ff with the repeated operating point

`signoff sim signoff/daplo.toml model --corner ff -D model_parallel=2` was
run alone on the branch with the fix (commit e1513af when the trial deck
started, recorded as 799d77e, which changes only comments of the trial
deck and bench loop). Its trial run failed in the 10 ns form, was repeated
in the 1 ns form and ran to its end. The table gives its figures
(schematic).

| Figure | Value |
|---|---|
| codes | band 1, CC 122, CF 34, CT 20 |
| trial bias | +2.10 finer units (at most 16), 834 ppm |
| one finer unit over a group | 1239 ps (397 ppm of the period) |
| injected and trial margin | -1.54 ns and -4.15 ns |
| settling of the injected groups | 0.055 finer units a REF cycle |
| trial run | 232 CPU s operating point, 1679 CPU s transient, 49094 accepted and 11459 rejected steps |
| whole bench | about 47 minutes of wall time, 3427 CPU s |

The tt and ss decks of the CI run (band 0, CC 343, CF 33, CT 17 at tt and
CC 4671, CF 33, CT 18 at ss) were run again to 4 us on the same branch,
from the same scratch folder. Their 10 ns operating points passed, so no
repetition was made, and the operating points and the first eleven periods
equal those of the CI run to the last printed digit (0 ppm), in 568 CPU s
at tt and 908 CPU s at ss.

