.. ----------------------------------------------------------------------------
.. datasheet.rst  DAPLO multiplying DLL datasheet
.. ----------------------------------------------------------------------------

=============================
DAPLO sub-microwatt MDLL
=============================

1. Description
==============

DAPLO multiplies a 320 kHz reference by N = 8 to 12 for the always-on domain
of a sensor-node chip (2.56 to 3.84 MHz, 3.2 MHz at N = 10). Its oscillator
(DCLO) charges a node X from arrays of off-state PMOS devices and resets it
with an NMOS when an inverter-chain comparator trips. The arrays, comparator,
pulse generator, injection mux, divider and phase detector run on VREG, a
0.45 V rail made by an on-chip regulator from the 0.7 V chip rail. The
control logic runs on the reference clock at 0.7 V. Every Nth oscillator
cycle is ended by the reference edge in place of the comparator, so the
output phase is restarted once a reference period.

The design is pre-layout on ASAP7 predictive FinFET models. Circuits are
SPICE subcircuits for ngspice, the logic is synthesisable SystemVerilog.

2. Block diagram
================

The analog top level is circuits/daplo_analog.sp. It contains the blocks
below, one leaf subcircuit a file under circuits/.

.. code-block:: text

    VREFIN-50k->[ldo]--VREG 0.45 V---------------------------------------+
    CCB CFB CTB (0.7 V)    PARK                BAND                      |
      -->[leak_array]----------X-------------[band_cap]                  |
                               +-->[comparator]-CMP->[inject_mux]-P->[pulse_gen]-> reset of X
    REF-->[ref_in]--REFL------------------------------^ SEL               | PGB
               |                                      |                   v
               +----------->[bbpd]<---CMP, SEL-----[divider]<-- N TRIAL INJ_EN ARM EN_OSC
                              | EARLY, SELD           | NTH (holds X), PARK (grounds sources)
                   [level_up] x4 (EARLY, SELD, NTH, clock) --> logic   [out_buffer] --> CKOUT

3. Pins
=======

The analog top level has the pins below. Logic-level inputs are 0.7 V CMOS
from the control logic.

==============  =========  ===================================================
Pin             Direction  Function
==============  =========  ===================================================
VDD, VSS        supply     0.7 V chip rail and ground
VREFIN          input      0.45 V chip reference, fed through 50 kOhm
EN_REG          input      regulator enable
REF             input      320 kHz reference clock, 0.7 V
EN_OSC          input      oscillator enable; low parks the oscillator, which
                           then starts at a REF edge with INJ_EN high, or in a
                           trial with ARM high
TRIAL           input      trial mode (one armed REF period, then park)
INJ_EN          input      injection of every Nth cycle by REF
ARM             input      restart of a parked oscillator at the next REF edge
BAND            input      band capacitor on X
N0..N3          input      division ratio, 8 to 12
CCB0..CCB12     input      coarse code, binary, active low
CFB0..CFB5      input      fine code, binary, active low
CTB0..CTB31     input      finer code, thermometer, active low
CKOUT           output     output clock, 0.7 V, rising at the end of each reset
EARLY           output     phase detector result, 1 when the oscillator is fast
NTH             output     oscillator parked: after a trial, and from EN_OSC
                           low to the first REF-fired reset
SELD            output     SEL at the last REF edge, 1 when that edge ended cycle N
==============  =========  ===================================================

4. Operation
============

4.1 Injection
-------------

With INJ_EN high the divider counts reset pulses modulo N, clocked by the
trailing edge of each reset. On count N-1 it raises SEL, the mux hands the
pulse generator REFL in place of CMP, and cycle N ends on the REF edge. When
the oscillator is fast, X crosses V_trip before REF and waits there. The
phase detector samples CMP AND SEL on the rising edge of REFL, so EARLY is 1
exactly when the Nth trip came before the reference edge. A second flop on
the same edge samples SEL alone (SELD). SELD is 0 when the edge came before
the divider reached cycle N, which needs an oscillator more than 1/(N-1)
slow, for example one at half the frequency. The mux ignores such an edge,
and the next edge ends a group of two REF periods.

The logic reads EARLY one REF edge after the phase detector and moves the
finer code once every two REF cycles. Each decision therefore judges a code
that was in force for a whole cycle group. Lock is declared once between a
quarter and three quarters of the last W decisions read fast, where W
(register WINDOW, 4 to 64) is written per corner from the measured decision
noise (20 at tt, 64 at ss). With W below 4 the detector keeps the rule of
two sign changes in the last four decisions (ff). Lock is lost after a run of
decisions of one sign (register LOSS), or at the first REF edge with
SELD = 0.

4.2 Trials
----------

With TRIAL high and INJ_EN low, a REF-fired reset whose trailing edge finds
ARM low parks the oscillator: NTH rises, X is held at ground and, through
PARK, every coarse and fine unit source is grounded and every finer drain is
steered to ground, so that a fast code draws no current.
ARM, raised by the logic after a REF edge, is sampled by the divider on the
falling edge of REFL, restores the sources half a REF period ahead, and lets
the next REF edge restart the oscillator from the same reset path as an
injected cycle. Cycle N of a trial then ends on the following REF edge, and
the phase detector samples the same signal as in injection. A trial and an
injected cycle therefore share one start delay and one decision point.

4.3 Free run
------------

The top level enters free run from a REF-fired start. EN_OSC is raised
with INJ_EN high, so that the first REF edge fires the reset that releases
X, and INJ_EN is lowered while REF is still high after that edge. SEL then
stays low and the comparator ends every cycle. With TRIAL and INJ_EN low,
EN_OSC alone leaves the oscillator parked (NTH high, X held at ground), and
no clock appears on CKOUT. The oscillator and supply benches run dclo alone
with HOLD, PARK and SEL held low, not the top level in this mode.

4.4 Code inputs
---------------

Each coarse and fine unit source of the leakage array is driven by one sram
inverter fed straight from the 0.7 V logic, so the code inputs are active
low: a low CCBk selects coarse bit k. A second inverter per bit would double the driver count
of the array for no gain, and the logic drives either polarity at no cost.
The pull-up of bit k has 2^k fins, so every bit sees the same relative drop
and the binary weights hold to the carry of bit 12.

A deselected coarse bit has its source grounded by its driver, and the
middle node of its 2-stack would then be held only by the fA of two off
devices. Such nodes settled with a time constant near 15 us at tt, and the
reverse leakage of some 7900 deselected LSB fins followed them, so the
period drifted by about 5 finer units a REF cycle after every start. Each
coarse bit therefore has a 1-fin nmos_sram from its middle node to its
source, gated by CCBk, which holds the middle node at ground while the bit is
deselected and is off with a few mV across it while the bit is selected. It
takes 0.3 to 1.1 pA from a selected bit. A newly selected coarse LSB reaches
1 % of its current in 154 ns at tt and 2.2 us at ss, because its middle node
then charges from ground (failure note leak_array-deselected-stack-drift).

The finer array departs from the source switching of the other two arrays.
A source-switched finer unit (an lvt 5-stack) charges its four inner nodes
through its own current when it is selected, which takes about 20 us at tt
and 400 us at ss against a tracker update every 6.25 us. Each finer stack
therefore runs from VREG at all times, and a switch pair steers its drain to
X (CTBk low) or to ground (CTBk high or PARK high). A twin node is joined to
X whenever the drain is not, so the capacitance of X does not depend on CT.
The cell is described in the unit leakage study (section 5.1).

Bench ``step`` measures the settling on the schematic. The oscillator runs
free on its regulator at a code from the unit currents and a guessed C_X,
CTB16 falls through a 5 kOhm logic output 6.25 us after EN_OSC (CT from 16
to 17), and every period is compared with the same period of a held run of
the same deck. The project's row finer_settle requires 90 % of the period
change within one REF cycle. The table below gives the results of
``signoff sim signoff/daplo.toml step --corner tt`` and likewise at ss and
ff.

=========================================  ==========  ============  =========
Figure                                     tt          ss            ff
=========================================  ==========  ============  =========
Code (BAND, CC, CF)                        0, 360, 34  0, 5858, 36   1, 52, 32
Frequency (MHz)                            3.473       4.098         4.079
Period change per finer unit (ps)          -27.0       not resolved  -205.7
Same, relative (ppm)                       -93.8       --            -839
Unit model of bench osc (ppm)              -96.7       --            -861
90 % of the change arrived (REF cycles)    0.163       not measured  0.090
Rms spread of one period's change (ps)     0.64        0.68          0.92
Drift before the step (units a REF cycle)  +5.7        --            -0.15
CPU time of both runs                      971 s       --            1361 s
=========================================  ==========  ============  =========

The period in which the edge falls is longer (by 177 ps at tt and 28 ps at
ff), because the gate edge and the drain node that joins X take charge from
it. The next period already carries 86 % of the change at tt. At ss one
finer unit is about 4 ppm of the period at this code (arithmetic on the unit
ratios of bench unit), or 1 ps. The mean change over the last REF cycle was
-0.16 ps against a spread of 0.68 ps a period, so the bench failed with the
step unresolved and the row is not measured at ss. The ss frequency was read
from the waveforms of that run. The free run is not settled in its judged
window (drift before the step), which is why the bench compares each period
with a held run (failure note step-free-run-drift).

5. Simulation
=============

Every figure in this datasheet is from ngspice 45 with the kit's BSIM-CMG
cards. Every device is drawn at l = 21 nm, and longer channels are series
stacks. The settings below depart from the defaults.

* The transient decks use a copy of the corner's card with gate tunnelling
  switched off (igcmod = 0), written at run time by benches/models.py. With
  the kit's own cards the oscillator deck and the loop deck stopped on a time
  step. Bench ``osc`` prints the code offset between the two cards (23.8
  finer units at tt and 2.4 at ff, schematic). The gate leakage is measured
  with the kit's cards unchanged in bench ``unit``.
* Every transient deck runs trap with reltol = 1e-4, chgtol = 1e-18,
  rshunt = 1e15 and a truncation bound of 3 (trtol and xtrtol), at a maximum
  step of 1 ns (benches/spice.py gives the reason for each). At ngspice's
  bound of 7 the loop deck stopped on "timestep too small" at a comparator
  trip every 15 to 70 oscillator cycles. Every transient bench prints the
  extremes of X and VREG and fails when a node leaves its rails, because
  Newton can accept a false root at a comparator trip.
* The stacked arrays have no DC operating point that ngspice finds, so the
  oscillator and loop decks start from a transient operating point (optran,
  10 us with X held low) and the static block decks from a defined state
  with uic. An XSPICE bridge on a solved node stops the transient operating
  point, so the loop deck's bridges read 0 and CT holds the logic's start
  code until EN_OSC rises, while the logic is still in reset.

5.1 Run time
------------

One oscillator cycle of the loop deck costs about 46 CPU seconds at tt
(1264 accepted and 311 rejected steps, 3.82 Newton iterations a step), and
one cycle of the oscillator deck alone about 17 (bench ``osc``), both in the
CI run of commit 4bb60e1. Most of the
time is device evaluation of about 650 BSIM-CMG instances, and most of the
steps lie within a few ns of the trip and reset edges (doc/run_cost.rst). A
full lock run at tt (26 REF cycles, 260 oscillator cycles) therefore costs
about 200 CPU minutes, and CI judges lock by the two runs that the
specification allows in its place (section 5.2). `make loop` makes the full
runs at tt from 4 above and 4 below the flip code.

5.2 Closed loop
---------------

Bench ``loop`` judges lock at a corner by two runs. The settling run closes
the loop on the model fitted at that corner, with the tracker, the lock
detector at the corner's window and the sequencer's fine step, from 4 finer
units above and 4 below the model's own flip code with a phase step of 0.3
of an oscillator period. It must declare lock and hold it through a judged
window of 8 REF cycles, with N resets in every REF cycle, CT within one code
of its median and at least two sign changes. The schematic run is ten REF
cycles of the whole analog top with the same logic in d_cosim, started 4
finer units above the flip code found on the same deck with injection on.
It must show N resets in every REF cycle and corrections of the right sign.
The lock deck drives CT, CF and CC from the logic, so the fine step at the
end of the finer range acts (benches/loop_fine_step.sv follows the
sequencer's tracking step).

The flip search starts from the CT of bench ``osc``'s 3.2 MHz code search,
which the bench repeats on its own deck, and probes that code and the next
one for two REF cycles each. The schematic run starts from the guess at once
and is kept only when the probes confirm it.

The figures of bench ``loop`` at tt in the CI run of commit 4bb60e1 are
given below (schematic unless marked model).

=============================================  ===========================
Figure                                         tt
=============================================  ===========================
Codes (band, CC, CF)                           0, 343, 33
Flip code (late, early)                        CT 17, 18
Margin a finer unit at the Nth trip            295.6 ps
Model settling from +4 and -4, lock declared   REF cycle 42 and 42 (model)
Resets in every REF cycle                      10
Judged corrections, right sign                 3 of 3
Injection cycle against mean period            0.467 %
Analog power                                   307 nW
Drift of the schematic run                     -4.1e-5 finer units a REF cycle
Cost of the schematic run                      46.2 CPU s an oscillator cycle
CPU, code search, flip search, schematic run   581, 1899, 4607 s
=============================================  ===========================

The injection step and the power come from the last five REF cycles of the
schematic run, which starts 4 finer units from the flip code, and not from a
full lock run. The lock window of the tt fit is 20 decisions, so the model
declares lock about 40 REF cycles after the loop settles. The model's
response to the 4-code step does not yet agree with the transistors (rows
agree_code and agree_freq, 50 % and 288 %). The transistors' first decision
after the phase step moves CT up, and the model's step run, which has no
phase step, moves CT down at once. The group after the cut reset runs about
nine finer units slow while the regulator recovers from a smaller reset
dump, which the model does not carry (doc/failures/loop-agree-first-decision.md).
The lock plot below is drawn by ``doc/plots.py`` from the single-bench run of
commit cb18881, whose schematic run is the same and whose model settling run
still used the rule of four.

.. image:: img/lock_tt.png

CI runs bench ``loop`` at tt alone for time, and ``make loop_corners`` runs ss
and ff. At ff the two-run form locks. Its figures below come from a
single-bench run of bench ``loop`` at ff with ``--codes 1,122,34 --guess 21``
(bench ``osc``'s 3.2 MHz code in the CI run of commit 3367b9e, and the flip
that earlier probes found), on the circuits of commit 2595c51 with the
measurement of REF-fired resets of the commit that follows it (schematic
unless marked model). The run took 29 minutes of wall time with three
processes, beside two runs at ss.

=============================================  ===========================
Figure                                         ff
=============================================  ===========================
Codes (band, CC, CF)                           1, 122, 34
Flip code (late, early)                        CT 21 (-0.415 ns), 22 (+0.811 ns)
Margin a finer unit at the Nth trip            1226 ps
Model settling from +4 and -4, lock declared   REF cycle 16 and 14 (model)
Resets in every REF cycle                      10
Judged corrections, right sign                 3 of 3 (CT 25 down to 21)
Injection cycle against mean period            0.631 %
Analog power (bound at tt only)                1625 nW
Model against transistors, code and frequency  25 %, 25.4 % (limit 20 %)
Drift of the schematic run                     0.0018 finer units a REF cycle
Cost of the schematic run                      17.3 CPU s an oscillator cycle
CPU, flip search, schematic run                721, 1728 s
=============================================  ===========================

At ff the injected reset starts about 17 ps before REF reaches half swing,
so the bench counts a reset as fired by REF from the start of REF's edge
(doc/failures/loop-ff-reset-before-ref-half-swing.md).

At ss the flip lies at band 0, CC 4670, CF 47: CT 25 reads late
(+0.153 ns) and CT 26 early (+0.178 ns), eleven fine LSBs above bench
``osc``'s 3.2 MHz code, as the probes without held finer stacks also found
(doc/failures/loop-ss-flip-beyond-cf-moves.md). The figures below come from
single-bench runs of bench ``loop`` at ss on the same circuits: one from
bench ``osc``'s code (``--codes 0,4670,36 --guess 22``), whose search moved
CF to 47, and three from CF 47 with the guesses 21, 24 and 25. The first
three were stopped once a nearer guess was known; their margins were read
from the probe records with the bench's own measurement, and the same code
gave the same margin in every run that probed it. With the finer stacks held
through the operating point, CT now moves the margin by about 12 ps a code,
and the phase detector answers early from a lead of about 0.16 to 0.18 ns.

======  =============================  ==========  ===============  ==========
Corner  Codes (band, CC, CF)           CT          Margin (ns)      Answer
======  =============================  ==========  ===============  ==========
ss      0, 4670, 36                    22          -0.943           late
ss      0, 4670, 36                    23          -0.926           late
ss      0, 4670, 47                    16          +0.039           late
ss      0, 4670, 47                    17          +0.059           late
ss      0, 4670, 47                    21          +0.119           late
ss      0, 4670, 47                    22          +0.120           late
ss      0, 4670, 47                    23          +0.138           late
ss      0, 4670, 47                    24          +0.150           late
ss      0, 4670, 47                    25          +0.153           late
ss      0, 4670, 47                    26          +0.178           early
======  =============================  ==========  ===============  ==========

A probe of two REF cycles at CT 25 and 26 cost 1693 and 2000 CPU s, about
85 and 100 CPU s an oscillator cycle with six ngspice runs at once. The
schematic run from CT 29 gave no result within 175 CPU minutes, so lock at
ss is not judged.

6. Control logic and model
==========================

The control logic is described in "Control logic", and the real-number model
of the analog top in "DAPLO real-number model".
