Unit leakage and code range
===========================

1. Array units
--------------

Every unit of the leakage array is an off-state PMOS stack with its gates at
VREG (0.45 V), drawn at l=21n (design rule GATE.W.1). In the coarse and fine
arrays a selected unit has its source at VREG and charges X, and a
deselected unit has its source at ground and leaks back from X when X is
above ground. The finer array steers current instead (section 5.1). The
oscillator trips near V_trip = 0.16 V. The units of the three arrays are
given below. Bit k of a binary array places 2^k fins in every position of
its stack.

======  ==========  ======  =====================  =======  =======
Array   Flavour     Stack   Fins                   Bits     Devices
======  ==========  ======  =====================  =======  =======
Coarse  pmos_slvt   2       2^k, k = 0 to 12       13       26
Fine    pmos_lvt    1       2^k, k = 0 to 5        6        6
Finer   pmos_lvt    5       1                      32       160
======  ==========  ======  =====================  =======  =======

Each bit has its own sram inverter (102 devices), a header and a pull-down
form the shared driver rail (2 devices), and each finer unit has four
steering devices (128 devices), so the leak_array holds 424 devices. One band
capacitor of 500 fF*cscale can be switched onto X.

2. Measurement
--------------

The unit testbench (bench ``unit`` in signoff/daplo.toml, script
benches/unit_leakage.py) builds every candidate unit from ASAP7 BSIM-CMG
devices on the kit cards with the project's junction areas and solves DC
operating points in ngspice 45. The candidates are stacks of 1 to 8 devices
of the slvt, lvt, rvt and sram flavours, all at l=21n, at X = 0.15, 0.18 and
0.225 V. The full table is written to unit_leakage.csv in the run folder.

Forward current is the current that a selected unit delivers into X. Reverse
current is the current that a deselected unit draws out of X, so a negative
reverse current means that gate leakage of the deselected unit flows into X.
Each unit is simulated with 10^6 fins and divided down, because a single fin
leaks less than ngspice's default abstol of 1 pA at ss. Every operating point
is solved twice (by Newton with gmin stepping, and at the end of a VREG ramp
from 0 V), and the two must agree within 1 %. Either method alone can settle
on a false point with stack nodes far outside the rails. The drain
capacitance is the imaginary part of the drain current in a 1 MHz .ac run.

Every figure in sections 3 and 4 was measured by
``signoff sim signoff/daplo.toml unit --corner tt`` (then ``ss`` and ``ff``)
on the schematic.

3. Coarse unit
--------------

The coarse LSB, one fin of the slvt 2-stack, measured as follows.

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

A single slvt device carries 2.2 times the current of the 2-stack, so the ff
code for 2.56 MHz would fall to about 12, and it has no stack to average its
mismatch. A 3-stack needs about 10760 LSBs for 3.84 MHz at ss.

4. Candidate units
------------------

The table below gives each candidate as the ratio of the coarse LSB's forward
current to its own at X = 0.18 V, with its reverse/forward ratio at ss, where
gate leakage into X is largest relative to the forward current.

==========  =====  ========  ========  ========  ========  ===========
Flavour     Stack  tt        ss        ff        ss / ff   ss rev/fwd
==========  =====  ========  ========  ========  ========  ===========
slvt        1      0.444     0.441     0.451     0.98      -1.8e-4
slvt        3      1.547     1.550     1.541     1.01      -1.7e-3
slvt        4      2.092     2.097     2.080     1.01      -3.1e-3
slvt        6      3.178     3.185     3.154     1.01      -6.8e-3
slvt        8      4.261     4.267     4.226     1.01      -1.2e-2
lvt         1      4.686     7.077     3.142     2.25      -1.3e-3
lvt         2      10.55     16.01     6.998     2.29      -5.5e-3
lvt         3      16.33     24.75     10.79     2.29      -1.2e-2
lvt         4      22.07     33.37     14.57     2.29      -2.0e-2
lvt         5      27.79     41.87     18.34     2.28      -3.1e-2
lvt         6      33.50     50.24     22.10     2.27      -4.3e-2
lvt         8      44.88     66.52     29.61     2.25      -7.1e-2
rvt         1      47.28     106.0     21.56     4.92      -8.6e-3
rvt         2      106.1     236.0     47.95     4.92      -3.5e-2
sram        1      209.1     579.8     76.26     7.60      -2.0e-2
sram        2      454.3     1219      164.4     7.42      -8.9e-2
==========  =====  ========  ========  ========  ========  ===========

Within one flavour the ratio of two stack depths moves by at most 1.5 %
from ss to ff, while the ratio between flavours moves 2.3 times (lvt to slvt)
to 7.6 times (sram to slvt). Stack depth is therefore the stable way to make
a ratio, but each step of depth costs one device a bit, and a slvt stack near
1/14 of the coarse LSB would need about 28 devices.

5. Choice of the fine and finer units
-------------------------------------

The fine ratio r_fine is the coarse LSB over the fine LSB and the finer ratio
r_finer is the fine LSB over the finer unit. Three conditions bound them at
every corner:

1. The fine overlap log2(63 / r_fine) must be at least 2 bits, so
   r_fine <= 15.75.
2. The finer overlap log2(32 / r_finer) must be at least 2 bits, so
   r_finer <= 8.
3. One finer step, 1 / (K r_fine r_finer) of the frequency at coarse code K,
   must stay at or below 0.15 %, so K r_fine r_finer >= 667.

The flavour step, which moves with the corner, is placed in the fine array,
where condition 1 has room for it. An lvt device gives r_fine = 7.08 at ss,
well below 15.75, while an lvt 2-stack (16.0 at ss) breaks condition 1. The
finer unit is an lvt 5-stack, whose ratio to the single lvt device is set by
depth and holds at every corner. Neither array needs any other flavour. The
resulting ratios are given below (bench ``unit``, figures ratio_fine and
ratio_finer).

======  =======  ========  ============  =============  ==================
Corner  r_fine   r_finer   Fine overlap  Finer overlap  r_fine x r_finer
======  =======  ========  ============  =============  ==================
tt      4.686    5.931     3.75 bits     2.43 bits      27.8
ss      7.077    5.916     3.15 bits     2.44 bits      41.9
ff      3.142    5.836     4.33 bits     2.46 bits      18.3
======  =======  ========  ============  =============  ==================

Condition 3 then needs K >= 24 at tt, 16 at ss and 36 at ff. The codes at tt
and ss lie in the hundreds and thousands. At ff the 2.56 MHz code without the
band capacitor is about 24, so the band capacitor of section 8 is sized for
ff.

5.1 Steered finer cell
~~~~~~~~~~~~~~~~~~~~~~

A source-switched 5-stack holds four inner nodes of about 0.22 fF that
charge only through the unit's own current when the unit is switched on,
about 20 us at tt and 400 us at ss against a tracker update every 6.25 us.
Each finer stack therefore runs from VREG at all times, and its drain node d
is steered instead. The cell contains the devices below, all 1-fin and
l=21n.

==========  ==========  ======================  ===========================
Device      Model       Connection              Role
==========  ==========  ======================  ===========================
Nut*_0..4   pmos_lvt    VREG to d, gates VREG   the unit current
Ndt*p/n     sram        inverter on the rail    steering gate g = not CTBk
Nst*x       pmos_lvt    X to d, gate CTBk       d to X when selected
Nst*g       pmos_lvt    d to ground, gate g     d to ground when deselected
Nst*y       pmos_lvt    X to e, gate g          twin node e to X when
                                                deselected
Nst*c       pmos_lvt    e, source tied to       diffusion of the twin
                        drain, gate VREG
==========  ==========  ======================  ===========================

The inverter runs on the driver rail, which PARK grounds, so PARK forces g
low and steers every finer drain to ground. The X switch takes its gate from
CTBk itself, so when it is off its gate is 0.5 V above X and a deselected
cell leaks only fA through it. The ground switch is lvt like the stack, so
the share of the unit current that it takes when off follows the unit over
the corners.

Node d and its wire load add about 0.27 fF to X when the unit is selected,
which would change the period by 0.08 % against a finer step of 0.013 % at
tt, with the wrong sign (failure note leak_array-finer-steering-capacitance).
The twin node e has the same switch, the same two lvt diffusions and the
same wire load, and is joined to X exactly when d is not. Deselected units
draw their current from VREG to ground, 0.55 nA for 32 units at tt and
9.7 nA at ff, which costs about 0.4 nW at tt through the regulator.

The cell was measured at X = 0.18 V on the kit cards by
``signoff sim signoff/daplo.toml unit --corner tt`` (then ``ss`` and ``ff``).
The table below gives the results. The forward current is that of a
selected cell into X, the reverse ratio is the current that a deselected
cell draws out of X over the forward current, and the capacitance step is
that of X between a selected and a deselected cell.

======  ===========  =========  ==============  =============  ===============
Corner  Forward      r_finer    r_finer of the  Reverse ratio  Capacitance
        (pA)                    bare stack                     step (aF)
======  ===========  =========  ==============  =============  ===============
tt      16.45        5.943      5.931           +2.9e-3        1.16
ss      0.816        6.032      5.916           +2.8e-2        0.006
ff      294.5        5.843      5.836           +4.1e-4        2.52
======  ===========  =========  ==============  =============  ===============

The cell's ratio stays within 2 % of the bare stack. The larger ss figures
come from gate tunnelling of the on switches (the X switch of a selected
cell and the twin switch of a deselected one, with their gates at 0 V),
which the transient cards leave out. The finer overlap log2(32 / r_finer) is
at least 2.41 bits at every corner. The reverse leakage of 32 deselected
cells is at most 0.9 finer units, far below the coarse reverse leakage.

6. Code range
-------------

The charging current is K coarse LSBs, and with the delay of the reset path
neglected the coarse code for an output frequency f is
K = C_X V_trip f / I_LSB. The capacitance of X is taken as 300 to 350 fF. The
8191 coarse drains alone give 294 fF (ss) to 311 fF (ff) at 0.18 V from the
measured capacitance per fin. The fine and finer drains, the comparator input,
the reset device and the wiring make up the rest (estimate). Two further
rules bound K at every corner:

1. The deselected coarse units must not draw more than 10 % of the charging
   current at the trip point, so (8191 - K) abs(rho) <= 0.1 K, with rho the
   measured reverse/forward ratio. The magnitude is used because gate leakage
   into X is an offset of either sign that no code controls.
2. The code for 3.84 MHz at ss must fit the coarse array, K <= 8191.

The lower bounds from rule 1 follow from the measured currents by arithmetic.

=========  =============  =============  =============
V_trip     tt K_min       ss K_min       ff K_min
=========  =============  =============  =============
0.150 V    7.8            63.1           4.0
0.180 V    6.0            62.6           13.2
0.225 V    6.5            59.5           62.5
=========  =============  =============  =============

The codes that reach the three target frequencies with C_X of 300 to 350 fF
and the band capacitor off are given below (arithmetic on the measured LSB
current).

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
=========  =========  ===========  ===========  ===========

The delay of the comparator and reset path raises every code by the factor
1/(1 - f t_d). At 0.18 V the ss code for 3.84 MHz stays within 8191 for
t_d up to 40 ns at 350 fF.

7. Choice of V_trip
-------------------

V_trip is near 0.16 V (0.162 to 0.164 V in the comparator's DC sweep). At
0.225 V the ss code for 3.84 MHz exceeds 8191 at 350 fF, and at ff the
reverse leakage needs K >= 62.5 while 2.56 MHz falls at K = 33. Near 0.15 V
all rules hold, but the period is set by C_X V_trip / I, so the same
comparator noise voltage gives more jitter relative to the period. The
charging power at tt is about C_X V_trip f times 0.7 V, because the charge
is drawn through the regulator from the chip rail: 118 nW at 325 fF, 0.162 V
and 3.2 MHz (arithmetic).

8. Band capacitor
-----------------

BAND is asserted only where the target code with BAND low would be below 64
coarse LSBs, which is ff alone among the three corners. At tt it stays low,
so the 150 nW charging budget is not spent on the extra capacitance, and at
ss it must stay low because it would push the 3.84 MHz code past 8191. The
capacitor is 500 fF*cscale (400 fF at ff), which raises C_X about 2.3 times
at ff and the 2.56 MHz code from about 24 to about 55. One finer step there
is then about 1 / (55 x 18.3), or 0.10 %, against 0.15 %. The 200 fF of the
first cut raised that code only to about 36, at the limit of condition 3.

9. As built
-----------

Bench ``osc`` measured the array with the steered finer cells on its
regulator, on the schematic with the igcmod = 0 copies of the kit cards
(section 10), with ``signoff sim signoff/daplo.toml osc --corner tt`` and
likewise at ff. The ss run ended without a result after nine of its
transient runs, so the ss column is empty. The fine and finer ratios come
from the coarse and fine stacks and the steered finer cell solved in DC at
the corner, at the trip voltage of the unit deck nearest V_trip (0.15 V), so they differ
slightly from section 5, which used the kit cards at 0.18 V. Every other
figure in the table below comes from the period model fitted to transient
runs on the regulator, and every found code was run as a transient. The
rows' figures are the worst of the 2.56, 3.2 and 3.84 MHz codes.

=========================  ============  ======  ============
Figure                     tt            ss      ff
=========================  ============  ======  ============
V_trip (V)                 0.1623        --      0.1622
r_fine                     4.592         --      3.083
r_finer                    6.121         --      6.006
Charge to trip, band 0     48.1 fC       --      46.1 fC
Charge to trip, band 1     not used      --      82.8 fC
t_d (ns), band in use      6.90          --      4.51
BAND                       0             --      1
2.56 MHz (CC, CF, CT)      261, 35, 22   --      28, 32, 21
3.2 MHz (CC, CF, CT)       330, 35, 17   --      38, 32, 21
3.84 MHz (CC, CF, CT)      400, 32, 21   --      48, 32, 21
reach_error_pct            0.0209        --      0.0700
reach_n9_n11_error_pct     0.0180        --      0.0251
fine_overlap_bits          3.78          --      4.35
finer_overlap_bits         2.39          --      2.41
finer_step_pct             0.0130        --      0.1411
carry_overlap_bits         3.78 (35)     --      4.34 (5)
f_top_mhz (model)          51.3          --      69.0
Transient runs             8             --      15
CPU time                   2352 s        --      3190 s
=========================  ============  ======  ============

The steering devices raise the array from 296 to 424 devices, which every
transient deck that contains the dclo now evaluates.

The finer step at ff (0.141 % against 0.15 %) has less margin than section 8
intended, because the reset leaves about 30 mV on X while the band capacitor
is switched in, and the capacitor then adds only about 57 % of its value
(failure note osc-band-reset-residual).

Every transient's extremes of X and VREG are checked against the rails. Over
all runs at tt X stayed within -0.1 to 163.3 mV and VREG within 445.9 to
450.0 mV, at ff within -0.2 to 162.5 mV and 445.7 to 453.4 mV.

10. Model cards and the regulator
---------------------------------

The oscillator runs of bench osc use copies of the kit cards with gate
tunnelling off. On the kit's own cards a free run at tt stopped at 1.56 us
with "timestep too small" at VREFIN (failure note osc-kit-cards-timestep).
The bench therefore solves the three unit stacks on both cards in DC and
prints the offset of the 3.2 MHz code between them (card_offset_finer). The
kit cards charge X faster by the amounts below, which the codes of the kit
cards would sit lower by.

======  ====================  ==================
Corner  Offset (finer units)  Offset (frequency)
======  ====================  ==================
tt      23.8                  0.25 %
ff      2.4                   0.27 %
======  ====================  ==================

On the regulator the oscillator runs faster than on an ideal 0.45 V rail at
the same code, because the reset dumps the charge of X out of VREG and X
rises with VREG as the regulator restores it (failure note
loop-rail-frequency-offset). The table below gives the measurement at the
3.2 MHz code.

======  ===============  ==========================  =================
Corner  VREG dip (mV)    VREG rise over ramp (mV)    Faster by
======  ===============  ==========================  =================
tt      2.55             2.51                        1.62 %
ff      2.47             2.46                        0.65 %
======  ===============  ==========================  =================

At ff the band capacitor on X takes a larger share of the dump to ground, so
the offset is smaller.
