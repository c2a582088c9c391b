# leak_array: the period drifts while deselected coarse stacks settle

A coarse bit of the leak_array is a pmos_slvt 2-stack from X to its source
node (cKs), which the bit's sram inverter drives to the header rail when CCBk
is low and to ground when CCBk is high. Both gates sit at VREG. In a
deselected bit the middle node (cKm1) has no driven path at all, and it is
held only by the fA currents of two off devices and their junctions.

## 1. Cause

The free-running dclo deck of bench osc (osc_tran.sp on its regulator,
igcmod = 0 cards, shared transient settings, 1 ns maximum step, 14.6 nominal
cycles after EN_OSC, schematic) starts from a transient operating point of
10 us with X held low. At tt (CC 325, CF 32, CT 17) the middle nodes of the
deselected coarse stacks (c1m1, c3m1 to c12m1) sit near 0.20 V, above the
whole swing of X, and fall by about 0.6 mV a cycle with a time constant near
15 us. The reverse leakage of about 7900 deselected LSB fins follows them, so
the period is still rising by 20 ps a cycle at the end of the run. A
transient operating point of 300 us removes most of the drift but moves the
judged period by 0.1 to 0.35 %, so with the floating nodes the settled period
depends on how long the oscillator has run.

## 2. Fix

Each coarse bit now has a 1-fin nmos_sram (Ntck_1) from cKm1 to cKs with its
gate on CCBk, written by circuits/make_leak_array.py. The fine and finer
arrays are unchanged. The states of the tie are given in the table below.

| Bit state | CCBk | cKs | Tie |
|---|---|---|---|
| Deselected | 0.7 V | ground | on, cKm1 held at ground |
| Selected | 0 V | rail, near VREG | off, up to 25 mV across it |
| Selected, PARK high | 0 V | ground | off, cKm1 decays through the stack |

One fin is enough for every bit. It pulls the middle node of bit 12 to
ground within 19 ns of deselection, and it adds a single fin of junction to
each node.

## 3. Drift of the free-running deck

The drift is the least-squares slope of the period over cycles 10 to 14, in
finer units per REF cycle. One finer unit is 0.0132 %, 0.00064 % and 0.141 %
of the period at tt, ss and ff. The table below gives the deck of section 1
at each corner with the leak_array of commit 9f6acd9 (before) and of commit
e0105e3 (after). Both were fitted by the same script.

| Corner | Code (BAND, CC, CF, CT) | Array | Operating point | Drift (units/REF) | Period, cycles 10 to 14 (ns) | Rise, cycle 2 to last (ns) |
|---|---|---|---|---|---|---|
| tt | 0, 325, 32, 17 | before | 10 us | 5.24 | 312.543 | 0.667 |
| tt | 0, 325, 32, 17 | before | 300 us | 0.40 | 313.452 | 0.372 |
| tt | 0, 325, 32, 17 | after | 10 us | 0.43 | 313.602 | 0.378 |
| tt | 0, 325, 32, 17 | after | 300 us | 0.40 | 313.600 | 0.380 |
| ss | 0, 4463, 38, 20 | before | 10 us | 51.1 | 312.463 | 0.846 |
| ss | 0, 4463, 38, 20 | before | 300 us | 10.8 | 312.786 | 0.732 |
| ss | 0, 4463, 38, 20 | after | 10 us | 12.5 | 312.868 | 0.736 |
| ss | 0, 4463, 38, 20 | after | 300 us | 9.0 | 312.840 | 0.731 |
| ff | 1, 37, 34, 22 | before | 10 us | -0.13 | 312.349 | 0.090 |
| ff | 1, 37, 34, 22 | before | 300 us | -0.15 | 313.441 | 0.093 |
| ff | 1, 37, 34, 22 | after | 10 us | 0.010 | 313.585 | 0.167 |
| ff | 1, 37, 34, 22 | after | 300 us | -0.015 | 313.586 | 0.164 |

With the tie the judged period no longer depends on the operating point. It
moves by -6 ppm at tt, -89 ppm at ss and +3 ppm at ff between the 10 us and
the 300 us operating points, against +2910, +1030 and +3500 ppm before. The
tied array runs within 0.05 % of the untied array after 300 us at every
corner, which is where the floating nodes were heading.

The drift that remains at tt and ss does not come from the array. It is the
same after 10 us and after 300 us, and each period step is about 0.65 of the
one before. The regulator output rises by 0.3 mV from cycle 2 to cycle 14 at
tt after X is released, and the middle nodes of the selected stacks follow
it. At tt and ss the judged window still starts inside that settling, so the
drift stays above the specification's 0.05 units per REF cycle.

## 4. Effect on the array

The figures of this section come from small decks of one coarse bit with its
driver, the header and the rail pull-down, X held by a source and VREG at
0.45 V (igcmod = 0 cards, schematic).

### 4.1 Reverse leakage of a deselected unit

With the tie the X-side device alone sets the reverse leakage, with its drain
at ground and its gate at VREG. The table below gives the DC current out of X
of a deselected bit 12 divided by its 4096 fins. The untied stack converged
with its middle node within a few nV of ground as well, and the factor of two
between the columns was not traced.

| Corner | X (V) | Untied, DC (fA a fin) | Tied (fA a fin) |
|---|---|---|---|
| tt | 0.16 | 6.5 | 13.6 |
| ss | 0.08 | 0.38 | 0.44 |
| ff | 0.16 | 500 | 1040 |

At tt the 7866 deselected LSB fins of CC 325 leak 0.11 nA at X = 0.16 V, about
0.22 of a coarse LSB. In the free-running deck the untied middle nodes sat
above X, so the deselected units fed X instead. This is consistent with the
longer period of the tied array in section 3. Bench osc takes the reverse leakage from the
untied 2-stack of the unit bench, so its model now misses this part until
its correction by transient runs.

### 4.2 Settling after a code change and after PARK and ARM

A tied middle node starts from ground when its bit is selected, and the
stack's own current charges it. The table below gives the time from the CCBk
or PARK edge until the current into X (X at 0.08 V) stays within 1 % of its
final value. PARK was held high for 1 us. Untied figures depend on where the
floating node was left, and the range of two selections is given.

| Corner | Bit | Select, untied (ns) | Select, tied (ns) | ARM, untied (ns) | ARM, tied (ns) |
|---|---|---|---|---|---|
| tt | 0 | 74 to 115 | 154 | 69 | 77 |
| tt | 12 | 29 to 44 | 47 | 28 | 28 |
| ss | 0 | 730 to 1630 | 2160 | 653 | 712 |
| ss | 12 | 243 to 515 | 545 | 224 | 224 |
| ff | 0 | 8 to 9 | 13 | 7 | 9 |
| ff | 12 | 5 to 6 | 7 | 6 | 6 |

A deselected middle node reaches ground within 19 ns at every corner. At tt
and ff a newly selected bit settles well within a REF cycle. At ss the
coarse LSB needs 2.2 us, 0.69 of a REF cycle, because its middle node charges
from ground through a single off device of tens of pA. Before the tie it needed 0.7 to 1.6 us from
its floating level, so any step that judges a coarse change at ss within the
next REF cycle must wait for it.

### 4.3 Binary weights

Selected, the tie draws a nearly constant current from the middle node to
ground. The table below gives the DC current into X at X = 0.08 V.

| Corner | Bit | Untied (A) | Tied (A) | Change |
|---|---|---|---|---|
| tt | 0 | 4.8223e-10 | 4.8176e-10 | -0.10 % |
| tt | 1 | 9.6448e-10 | 9.6399e-10 | -0.05 % |
| ss | 0 | 3.6707e-11 | 3.6181e-11 | -1.43 % |
| ss | 1 | 7.3371e-11 | 7.3030e-11 | -0.46 % |
| ff | 0 | 5.6659e-09 | 5.6651e-09 | -0.014 % |
| ff | 1 | 1.1331e-08 | 1.1331e-08 | -0.006 % |

The loss is 0.3 to 1.1 pA a bit at every corner, bit 12 included.
A carry into bit k therefore comes out about (k - 1) times that loss short,
which at ss is an estimated 0.13 coarse LSB at bit 12, within the fine
overlap.

## 5. Status

The drift caused by the deselected coarse stacks is fixed, and the settled
period no longer depends on the operating point. The remaining drift at tt
(0.43 units per REF cycle) and ss (12.5) follows the regulator after X is
released and is not fixed here. The slower selection of the coarse LSB at ss
is a cost of the tie and must be checked against the logic's waits. Bench
unit ran at tt on the tied array (`signoff sim signoff/daplo.toml unit
--corner tt`), but it draws its units on their own and does not see the tie.
Bench osc and bench loop were not run on the tied array, because bench osc
starts two transient runs at once.
