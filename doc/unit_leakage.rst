Unit leakage and code range
===========================

1. Unit device
--------------

The coarse LSB of the leakage array is a 2-stack of pmos_slvt with l=21n and
one fin in each position. Coarse bit k places 2^k fins in each position. Every
unit has its gate at VREG (0.45 V). A selected unit has its source at VREG and
charges X. A deselected unit has its source at ground and leaks back from X
when X is above ground. The oscillator trips at V_trip = 0.18 V. The fine
LSB is 1/14 of a coarse LSB and the finer unit is 1/7 of a fine LSB. Both are
2-stacks of the same flavour with a longer gate. One band capacitor of
200 fF*cscale can be switched onto X.

2. Measurement
--------------

The unit testbench (bench ``unit`` in signoff/daplo.toml, script
benches/unit_leakage.py) builds every candidate unit from ASAP7 BSIM-CMG
devices with the project's junction areas and solves DC operating points in
ngspice 45. The runs were ``signoff sim signoff/daplo.toml unit --corner tt``,
then ``ss`` and ``ff``, on the schematic. The full table is written to
unit_leakage.csv in the run folder. It covers the slvt, lvt, rvt and sram
flavours, stacks of 1, 2, 3, 4 and 6 devices, gate lengths of 21 and 42 nm,
and slvt single devices and 2-stacks of 168, 336 and 2200 nm, at X = 0.15,
0.18 and 0.225 V.

Forward current is the current that a selected unit delivers into X. Reverse
current is the current that a deselected unit draws out of X, so a negative
reverse current means that gate leakage of the deselected unit flows into X.
Each unit is simulated with 10^6 fins and divided down, because a single fin
leaks less than ngspice's default abstol of 1 pA at ss. Every operating point
is solved twice (by Newton with gmin stepping, and at the end of a VREG ramp
from 0 V), and the two must agree within 1 %. Either method alone can settle
on a false point with stack nodes far outside the rails. The drain capacitance
is the imaginary part of the drain current in a 1 MHz .ac run.

3. Measured currents
--------------------

The chosen unit measured as follows. Every figure in this table is measured.

======  =========  =============  ================  =================
Corner  X (V)      Forward (A)    Reverse/forward   Drain cap (aF/fin)
======  =========  =============  ================  =================
tt      0.150      4.655e-10      -9.5e-5           36.4
tt      0.180      4.582e-10      -7.4e-5           36.6
tt      0.225      4.469e-10      +7.9e-5           36.9
ss      0.150      3.541e-11      -7.8e-4           35.7
ss      0.180      3.484e-11      -7.7e-4           35.9
ss      0.225      3.398e-11      -7.3e-4           36.2
ff      0.150      5.491e-09      +4.9e-5           37.3
ff      0.180      5.407e-09      +1.6e-4           37.9
ff      0.225      5.279e-09      +7.7e-4           45.3
======  =========  =============  ================  =================

The neighbouring units at X = 0.18 V are listed below (measured, forward
current in A and reverse/forward ratio).

====================  ==========  ========  ==========  ========  ==========  ========
Unit                  tt fwd      tt rev    ss fwd      ss rev    ff fwd      ff rev
====================  ==========  ========  ==========  ========  ==========  ========
slvt 1 device l=21n   1.031e-09   +5.0e-6   7.895e-11   -1.8e-4   1.199e-08   +1.7e-4
slvt 2-stack l=21n    4.582e-10   -7.4e-5   3.484e-11   -7.7e-4   5.407e-09   +1.6e-4
slvt 3-stack l=21n    2.961e-10   -2.1e-4   2.248e-11   -1.7e-3   3.509e-09   +1.4e-4
slvt 4-stack l=21n    2.190e-10   -4.0e-4   1.661e-11   -3.1e-3   2.600e-09   +1.1e-4
slvt 2-stack l=42n    2.163e-10   -2.0e-4   1.611e-11   -1.7e-3   2.639e-09   +1.3e-4
lvt 2-stack l=21n     4.342e-11   -4.7e-4   2.176e-12   -5.5e-3   7.728e-10   +1.2e-4
rvt 2-stack l=21n     4.316e-12   -2.2e-3   1.476e-13   -3.5e-2   1.128e-10   -6.0e-6
sram 2-stack l=21n    1.008e-12   -4.8e-3   2.857e-14   -8.9e-2   3.289e-11   -1.6e-4
====================  ==========  ========  ==========  ========  ==========  ========

The weaker slvt units are given below as the ratio of the chosen unit's
forward current to theirs at X = 0.18 V (measured). The ratio moves by at
most 3.3 % from ss to ff, and for 2-stacks it rises by about 0.043 per nm of
gate.

====================  ======  ======  ======  ==================
Unit                  tt      ss      ff      tt reverse/forward
====================  ======  ======  ======  ==================
1 device l=168n       3.74    3.76    3.67    -1.8e-4
1 device l=336n       7.32    7.32    7.19    -3.7e-4
1 device l=2200n      47.3    46.4    46.6    -2.5e-3
2-stack l=168n        7.63    7.70    7.41    -7.7e-4
2-stack l=336n        14.90   14.95   14.52   -1.5e-3
2-stack l=2200n       95.4    92.3    93.5    -9.4e-3
====================  ======  ======  ======  ==================

The slvt 2-stack at l=21n is the only slvt stack at l=21n that meets the
three rules of section 4 at 0.18 V. A single device carries 2.2 times the
current, so the ff code for 2.56 MHz falls to about 12 against K_min = 13.9,
and it has no stack to average its mismatch. A 3-stack needs about 10760 LSBs
for 3.84 MHz at ss. lvt and slower flavours are weaker still.

4. Code range
-------------

The charging current is K coarse LSBs, and with the delay of the reset path
neglected the coarse code for an output frequency f is
K = C_X V_trip f / I_LSB. The capacitance of X is taken as 300 to 350 fF. The
8191 coarse drains alone give 294 fF (ss) to 311 fF (ff) at 0.18 V from the
measured capacitance per fin. The fine and finer drains, the comparator input,
the reset device and the wiring make up the rest (estimate). Three rules bound
K at every corner:

1. A finer step changes the current by r/K, where r is the finer unit over the
   coarse LSB. It must stay at or below 0.15 % of the frequency, so
   K >= r/0.0015. With r = 1/98 this gives K >= 6.8 at every corner.
2. The deselected coarse units must not draw more than 10 % of the charging
   current at the trip point, so (8191 - K) |rho| <= 0.1 K, with rho the
   measured reverse/forward ratio. The magnitude is used because gate leakage
   into X is an offset of either sign that no code controls.
3. The code for 3.84 MHz at ss must fit the coarse array, K <= 8191.

The deselected fine and finer units (4.5 and 0.33 coarse LSBs of forward
current) add at most 0.07 coarse LSB of reverse current at ss with the ratios
of the weaker 2-stacks above, against 3.3 LSBs from the coarse array.

The lower bounds from rules 1 and 2 at each V_trip follow from the measured
currents by arithmetic.

=========  =============  =============  =============
V_trip     tt K_min       ss K_min       ff K_min
=========  =============  =============  =============
0.150 V    7.8            63.1           6.8
0.180 V    6.8            62.6           13.2
0.225 V    6.8            59.5           62.5
=========  =============  =============  =============

The codes that reach the three target frequencies with C_X of 300 to 350 fF
are given below (arithmetic on the measured LSB current). A band capacitor of
200 fF*cscale adds 200, 240 and 160 fF at tt, ss and ff.

=========  =========  ===========  ===========  ===========
V_trip     Corner     2.56 MHz     3.2 MHz      3.84 MHz
=========  =========  ===========  ===========  ===========
0.150 V    tt         247 - 289    309 - 361    371 - 433
0.150 V    ss         3254 - 3796  4067 - 4745  4880 - 5694
0.150 V    ff         21 - 24      26 - 31      31 - 37
0.180 V    tt         302 - 352    377 - 440    453 - 528
0.180 V    ss         3968 - 4629  4960 - 5787  5952 - 6944
0.180 V    ff         26 - 30      32 - 37      38 - 45
0.225 V    tt         387 - 451    483 - 564    580 - 677
0.225 V    ss         5085 - 5933  6357 - 7416  7628 - 8900
0.225 V    ff         33 - 38      41 - 48      49 - 57
0.180 V    tt, band   503 - 553    629 - 691    754 - 830
0.180 V    ss, band   7142 - 7804  8928 - 9754  10713 - 11705
0.180 V    ff, band   39 - 43      49 - 54      59 - 65
=========  =========  ===========  ===========  ===========

The delay of the comparator and reset path raises every code by the factor
1/(1 - f t_d). At 0.18 V the ss code for 3.84 MHz stays within 8191 for
t_d up to 40 ns at 350 fF.

5. Choice of V_trip
-------------------

V_trip is 0.18 V. At 0.225 V the ss code for 3.84 MHz exceeds 8191 at 350 fF,
and at ff the reverse leakage needs K >= 62.5 while 2.56 MHz falls at K = 33.
At 0.15 V all three rules hold, but the period is set by C_X V_trip / I, so
the same comparator noise voltage gives 20 % more jitter relative to the
period. At 0.18 V every
corner holds all three rules without the band capacitor: the ff codes of 26
to 45 stay about twice above K_min = 13.2, and the ss code for 3.84 MHz leaves 15 %
of the coarse range. The charging power at tt is about C_X V_trip VREG f =
84 nW at 325 fF and 3.2 MHz (arithmetic).

6. Band capacitor
-----------------

One band capacitor of 200 fF*cscale is placed. It is not needed by the three
rules at 0.18 V, and it must stay off at ss, where it would push the
3.2 and 3.84 MHz codes past 8191. At ff it raises the codes to 39 to 65, three
times K_min, and makes the coarse step at 2.56 MHz 1/39 of the current in
place of 1/26. BAND is asserted only where the target code with BAND low would
be below 64 coarse LSBs, which is ff alone among the three corners. At tt it
stays low, so the 150 nW charging budget is not spent on the extra
capacitance.

7. Fine and finer ratios
------------------------

The fine LSB is 1/14 of a coarse LSB and the finer unit is 1/7 of a fine LSB
(r = 1/98). The specification's one sixteenth and one eighth give a fine span
of 63/16 = 3.94 coarse steps (1.98 bits) and a finer span of 32/8 = 4 fine
steps (2.00 bits), which leave the overlap rows no margin. One fourteenth gives
63/14 = 4.5 steps (2.17 bits) and one seventh gives 32/7 = 4.57 steps
(2.19 bits). The measured ratios of the weaker 2-stacks move by at most 3.3 %
from ss to ff, which is 0.05 bits. By interpolation between the measured
lengths (arithmetic), a slvt 2-stack of about 315 nm gives 1/14 and one of
about 2260 to 2340 nm gives 1/98. The final lengths are set by the code
search of the oscillator testbench, and the mismatch rows may need a smaller
fine ratio than these.

8. As built
-----------

The first cut departs from the units above in one respect. ngspice cannot
resolve the DC state of the middle node of a deselected 2-stack (two off
devices and gate leakage, a few fA), and the operating point of the array then
fails or lands on a false root. Every 2-stack is therefore drawn as one
pmos_slvt of twice the length with the same fins: l=42n for the coarse array,
600n for the fine array and 4200n for the finer array. The single l=42n device
carries 1.02, 1.04 and 1.00 times the current of the 2-stack at l=21n at tt,
ss and ff (bench ``unit``). The stacks, which average mismatch, come back with
the mismatch runs.

Bench ``osc`` at tt (schematic) measured the as-built array. The fine LSB is
1/12.8 of a coarse LSB and the finer unit 1/6.5 of a fine LSB, which gives
2.28 and 2.19 bits of overlap at the found codes. V_trip is 0.162 V from a DC
sweep of the comparator, the fitted charge to the trip point is 50.1 fC
(C_X about 309 fF), and the reset path adds 5.6 ns. The 3.2 MHz code is
CC = 345, CF = 38, CT = 19 with the band capacitor off, below the range of
section 4 because V_trip came out lower than 0.18 V.
