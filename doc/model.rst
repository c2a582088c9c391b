.. ----------------------------------------------------------------------------
.. model.rst  real-number model of the DAPLO analog top
.. ----------------------------------------------------------------------------

===============================
DAPLO real-number model
===============================

1. Description
==============

The model stands in for the analog top (circuits/daplo_analog.sp) in
SystemVerilog testbenches of the control logic. It holds the regulator
(model/ldo_model.sv), the oscillator with its injection mux and pulse
generator (model/dclo_model.sv), the divider (model/divider_model.sv) and the
bang-bang phase detector, joined in model/daplo_model.sv. Its parameters are
fitted at each corner by bench ``model`` from transistor runs of the blocks
and are written by model/fit.py into model/fits/CORNER/daplo_fit.svh. The
model runs in Icarus Verilog 13 (``iverilog -g2012``).

2. Ports
========

The module daplo_model has the ports below. All logic inputs are active high.

=============  =========  ======  ====================================================
Port           Direction  Type    Function
=============  =========  ======  ====================================================
ref_clk        input      logic   320 kHz reference (REF)
en_reg         input      logic   regulator enable
en_osc         input      logic   oscillator enable, low holds X at ground
trial          input      logic   trial mode
inj_en         input      logic   injection of every Nth cycle by REF
arm            input      logic   restart of a parked oscillator at the next REF edge
band           input      logic   band capacitor on X
n[3:0]         input      logic   division ratio, 8 to 12
cc[12:0]       input      logic   coarse code, binary
cf[5:0]        input      logic   fine code, binary
ct[31:0]       input      logic   finer code, thermometer, a set bit selects a unit
drift          input      real    relative frequency offset (drift, temperature)
leakage_drift  input      real    relative change of every unit current (temperature)
ckout          output     logic   output clock, rising at the end of each reset
early          output     logic   phase detector result, 1 when the oscillator is fast
nth            output     logic   a trial has ended and the oscillator is parked
seld           output     logic   SEL at the last REF edge, 1 when that edge found cycle N
vreg           output     real    regulated rail (V)
=============  =========  ======  ====================================================

The corner is chosen by the include path, which must hold one
daplo_fit.svh, for example
``iverilog -g2012 -I model/fits/ss model/*_model.sv rtl/*.sv TESTBENCH.sv``.
The parameters below can be set on the instance.

==========  ===========  =====================================================
Parameter   Default      Meaning
==========  ===========  =====================================================
SEED        1            seed of the period noise
JITTER_S    from fit     period jitter (rms, s), an estimate, 0 gives a noiseless oscillator
TRIAL_BIAS  from fit     relative slowing of a trial group against an injected group
VDD_V       from fit     chip rail seen by the regulator (V)
EARLY_NS    0.5          delay of EARLY after the REF edge (ns)
==========  ===========  =====================================================

A testbench can also set the variable dclo.noise_scale (1.0 after start-up)
during a run, so that noisy and noiseless cases share one run. A value of 0
draws no noise at all.

3. Operation
============

3.1 Oscillator
--------------

The oscillator is event driven. A cycle starts when the reset releases X,
and the comparator trips after the ramp time

.. code-block:: text

    I_net = (sum(cc[k] I_CCk) + cf I_CF + count(ct) I_CT + I_OFF(band)) (1 + leakage_drift)
    T     = (Q_band / I_net + t_d) / ((1 + drift) (1 + S_vreg (VREG - VREG_nom)))
    ramp  = T - t_d

I_CCk, I_CF and I_CT are the currents of each coarse bit and of one fine and
one finer unit, and I_OFF is the all-off current. Bench osc counts a code's
charging current in coarse LSBs less the reverse leakage of its deselected
units, from the forward current and the reverse-to-forward ratio rho of each
unit measured at the corner. That count is linear in the code, so each unit
current is its forward current times (1 + rho), and I_OFF is minus the
reverse leakage of the whole array with every unit deselected. Q_band and
t_d are the charge and delay that bench osc fits to its transient runs on
the regulator. The charge of a band that the search did not fit is the other
band's charge with the band capacitor at V_trip added or taken away.
S_vreg is the relative frequency change per volt of VREG at fixed codes,
from two free runs of the oscillator on its regulator with VREFIN moved by
+-2 %, taken against the mean VREG of each run. The input drift scales the
whole period, delay included. leakage_drift scales the charging current
alone, as a change of temperature does, and the model has no temperature
term of its own. The pulse path keeps its fitted delay, so where a large
positive drift asks for a period below t_d the ramp is held at 1 ps and the
cycle lasts t_d.

A code change during a ramp keeps the charge already on X and reschedules
the trip. After a trip, P rises (the comparator, or REF while SEL is high),
and the reset starts t_d less the reset width later and lasts the reset
width. The comparator delay is lumped into this pulse path. A REF edge fires
the reset through the same path, so the lumping moves no decision. CKOUT is
PGB.

3.2 Divider and phase detector
------------------------------

The divider counts reset trailing edges, N, N-1 to 2 and then one cycle
marked last, so SEL is high in exactly one cycle of N. ARM, TRIAL and
INJ_EN are latched while REF is low. In the last cycle of a trial with ARM
low, the trailing edge parks the oscillator: NTH rises, X is held, and the
unit sources are grounded until ARM is latched high. The next REF edge then
fires the reset, and its trailing edge restarts the count and releases X.
EN_OSC low presets the last cycle and the park, as the drawn flops do, so
NTH is high and X is held until a REF edge fires the first reset with
injection on or in an armed trial. With TRIAL and INJ_EN low, EN_OSC alone
leaves the oscillator parked.
The phase detector takes CMP AND SEL on the rising REF edge, so EARLY is 1
when the Nth trip came before REF, in injection and in trials alike. It also
takes SEL alone on the same edge as SELD, which is 0 when the edge came
before the divider reached its last cycle.

3.3 Regulator
-------------

VREG follows EN with a first-order step whose time constant is the measured
settling time to 1 % over ln(100), and moves with VDD by the measured line
sensitivity. The rail also falls with this time constant when EN drops.

3.4 Trial bias and noise
------------------------

Every reset dumps charge from VREG, so an injected cycle runs a little faster
than the first cycle of a trial, which starts from a parked X. The model
lengthens the first ramp after park by N T TRIAL_BIAS, so a trial group reads
slow by TRIAL_BIAS. Bench trial measures the bias in finer units on
transistors, and bench model converts it into a fraction of the REF period.
A measurement record may instead give the bias in finer units
(trial_bias_finer), which model/fit.py turns into TRIAL_BIAS with the fit's
own finer step at the lock codes, and may mark it as an estimate
(trial_bias_estimate). The fit then carries both forms (DAPLO_FIT_TRIAL_BIAS
and DAPLO_FIT_TRIAL_BIAS_FINER) and the unit ratios DAPLO_FIT_Q_RATIO and
DAPLO_FIT_R_RATIO, which the testbenches print beside the logic's own Q and
R.

The first group after EN_OSC also starts from park, at the first REF-fired
reset, and carries the bias. With injection on, that is the group that the
first relock probe judges.

Each ramp is stretched by a seeded normal draw of sigma JITTER_S, and the
model adds up every drawn stretch in ns (dclo.drawn_ns) for its decision
check. JITTER_S has two measured parts, added in quadrature:

- the shot noise of the charging current, ramp times sqrt(q / Q_band) at the
  lock code, which is the Poisson spread of the charge to trip;
- the comparator's input noise over the slope of X at the trip, v_n times
  ramp / V_trip.

Bench model takes v_n from .noise of the comparator with its mux load at
its trip bias, on the default solver (KLU breaks .noise). A DC sweep in
10 uV steps first finds the trip, and the output is the second stage, whose
gain of about 10^3 keeps the bias in its linear range. The output noise from
1 kHz to 10 GHz over the low-frequency gain gives v_n. At tt the band below
1 MHz holds less than 2 % of the output noise power and the band below
100 MHz about 75 %, so the noise is nearly white over a ramp and one
independent draw a ramp is kept. The pulse
generator and reset are not in the figure. ngspice's devices are silent in
transient, so JITTER_S is an estimate from small-signal noise, and the fits
print both parts (DAPLO_FIT_SHOT_JITTER_S, DAPLO_FIT_COMPARATOR_JITTER_S).

4. Assertions
=============

The model stops or reports an error in the cases below.

=====================================================  ==========================
Assertion                                              Module
=====================================================  ==========================
EARLY equals the sign of T_REF - N T (1 + bias) less   daplo_model
the noise drawn in the group, the bias for a trial
only, wherever the period did not change during the
group and that margin exceeds 1 ps
EN_OSC rises with EN_REG high, EN_REG does not fall    daplo_model
while EN_OSC is high
Every reset lasts at least 0.99 of the reset width     dclo_model
VREG within 5 % when EN_OSC rises                      dclo_model
CT is a thermometer code                               dclo_model
t_d above the reset width, band charges rising, unit   dclo_model
currents ordered coarse, fine, finer
VREG between ground and VDD, and within 5 % of its     ldo_model
value once settled
N within 8 to 12 and no unknown control input at a     divider_model
reset
=====================================================  ==========================

5. Fitted parameters
====================

Each corner's parameters are committed in model/fits/CORNER with the
measurement record (measured.json) of bench model that model/fit.py fitted
them from. The files are generated, and ``make model_fits`` writes them
again: it runs bench model at each corner (``signoff sim signoff/daplo.toml
model --corner CORNER --out build/model_CORNER -D model_parallel=1``) and
then ``python3 model/fit.py --from-run build/model_CORNER
model/fits/CORNER``. The run field of each record names the run, and the
header of daplo_fit.svh repeats it.

The tt fit comes from bench model's own run at tt (commit 59ca376, run of
2026-12-21 17:35 UTC, schematic). The ss and ff fits come from the records
of bench model in the CI run of commit 4bb60e1 (ss at 20:30 UTC,
schematic), which also ran the comparator's noise decks. The ff fit comes
from bench model's own run at ff (commit 799d77e, run of 23:41 UTC,
schematic), the first in which the trial deck found its operating point
there, through the repetition in 1 ns steps. Its trial bias is 2.10 finer
units.

The table below gives the main parameters of the committed fits.

=========================  ==========  ==========  ==========
Parameter                  tt          ss          ff
=========================  ==========  ==========  ==========
Q band 0, band 1 (fC)      49.9, 277   49.7, 325   46.8, 223
t_d (ns)                   6.58        12.25       7.14
Reset width (ns)           4.20        8.47        2.07
V_trip (V)                 0.1623      0.1638      0.1622
Coarse LSB (nA)            0.4655      0.03539     5.492
Fine LSB (pA)              101.4       5.102       1781
Finer unit (pA)            16.56       0.8243      296.5
Q, fine LSBs per coarse    4.59        6.94        3.08
R, finer units per fine    6.12        6.19        6.01
I_OFF (pA)                 -75.05      -3.846      -6122
S_vreg (1/V)               -2.045      -1.665      -2.046
Line sensitivity           0.0025      0.0029      0.0088
Regulator settling (us)    2.5         4.95        0.338
Trial bias (finer units)   20.8        613.6       not run
Trial bias (ppm)           2069        2937        0
Finer step (ppm)           99.3        4.79        397
Comparator noise (uV rms)  174         139         241
Jitter, shot (ns rms)      0.548       0.539       0.259
Jitter, comparator         0.328       0.256       0.453
Jitter, total              0.639       0.597       0.521
Decision noise (finer)     6.5         126.2       1.3
Lock window (decisions)    20          64          0
3.2 MHz code (band CC CF)  0 343 33    0 4671 33   1 122 34
=========================  ==========  ==========  ==========

The decision noise is sqrt(N) times the period jitter over the shift of the
Nth edge for one finer step, in finer units. The jitter is an estimate, as
described in section 3.4.

6. Runs of the model
====================

6.1 Finer step response
-----------------------

``sim.step_response(fit_dir, workdir, offset=4, ref_cycles=10, d=1)`` in
model/sim.py runs the real tracker on the model with injection on, from
CT* + 4, where CT* is the smallest CT that reads fast without noise. The
codes default to the fit's lock codes with CF moved so that CT* lies nearest
mid-range, and other codes can be given (codes = {"band", "cc", "cf"}). The
call returns the codes, CT*, the starting CT, and for each REF cycle the CT
in force, the model's frequency at that code and EARLY as the logic reads it
at the end of the cycle. It runs without noise unless jitter_s is given,
because the transistor run that it is compared with is noiseless. The loop
bench compares it with the transistors for the agreement rows.

6.2 Hold of lock
----------------

``sim.hold_case(fit_dir, workdir, decisions=1000, d=1, seed=1)`` runs the
tracker and lock detector on the model with the fit's period noise from
CT*, at the same codes as the step response, for a number of tracker
decisions. It returns the losses of lock that lock_detect declares, the
longest run of one sign, the CT range, the number of times the ends of the
finer range were reached, and for L = 8 to 24 the number of runs of one sign
that reached L decisions, which is the number of losses a rule of L would
declare. ``python3 model/sim.py FIT_DIR --d 1 3 7 15 --seeds 1 2 3`` prints
these figures for several D and seeds.

6.3 Relock and tracking
-----------------------

benches/model_loop_tb.sv closes the whole logic around the model and prints
the relock and tracking figures of bench model. After reset it writes the
lock window (WINDOW register) with the fit's DAPLO_FIT_LOCK_WINDOW, as the
part's start-up code would. After a cold start with the fit's noise and the
calibration that follows it, two runs of 12000 decisions in lock give the
tracking gain, the first with the draws scaled to the shot floor
(DAPLO_FIT_SHOT_JITTER_S) and the second at the fit's whole noise, which
also gives the lock band.

The lock band is the frequency error, in finer units at the present codes,
that the second run stays within 95 % of the time (lock_band_finer_units,
also printed in ppm). Every noisy relock then starts outside it. The part is
put in standby and woken five times with the flip moved to a seeded point
more than one band from CT = 16, where the relock takes its first decision,
and twice with a drift of twice the fine span either way. Where the band
reaches both ends of the finer range no finer-range relock can start
outside it, and the bench prints that arithmetic (the decision noise in
finer units against the band) in place of drawn outside starts.

A second cold start follows with the noise turned off (dclo.noise_scale =
0) and the window written as 0, the rule of a noiseless part, and the
relocks are repeated for a flip at every half unit from 0.5 to 31.5 and for
the two drifts. These cases check the search itself. Update cycles are
counted from the REF edge that ends the regulator wait to the edge at which
lock is seen, a trial as one and every other two REF cycles as one, as in
the logic testbench. A relock that does not end within 2000 REF cycles
counts as 999.

The figures of the bench are given below.

==============================  ==================================================
Figure                          Meaning
==============================  ==================================================
relock_finer_cycles             worst noisy relock within the finer range, to the first lock
relock_coarse_cycles            worst noisy relock from the coarse step, to the first lock
relock_finer_band_cycles        the same as relock_finer_cycles, counted to the first lock after the code entered the band
relock_coarse_band_cycles       the same for the coarse step
relock_finer_band_cases         finer-range relocks that started outside the band
relock_declared_outside_cases   relocks started outside the band and declared locked before they entered it
relock_finer_noiseless_cycles   worst noiseless relock, flips over CT 0.5 to 31.5
relock_coarse_noiseless_cycles  worst noiseless relock from the coarse step
lock_band_finer_units           95 % point of the frequency error in lock
tracking_bw_khz                 tracking bandwidth at the fit's noise
tracking_bw_shot_khz            tracking bandwidth at the shot floor
==============================  ==================================================

7. Decision noise and loss of lock
==================================

One decision sees the jitter of a whole group of N cycles, sqrt(N) times the
period jitter (about 2 ns rms at N = 10 at the measured noise), while one
finer step moves the Nth edge by N T times the finer step. The table below
gives the hold case of section 6.2 (model, seed 1, D = 1, 1000 decisions,
lock_detect with its loss rule of eight decisions) at the earlier fits,
whose period jitter was the budget of about 1.4 ns. It has not been run
again at the present fits.

======  ===========  ======  ===========  ========  ===========  =========
Corner  Edge step    Losses  Longest run  CT range  Range ends   Runs >= 16
======  ===========  ======  ===========  ========  ===========  =========
tt      317 ps       2       8            10 to 28  0            0
ss      13 ps        2       8            0 to 30   11           0
ff      3.5 ns       0       4            16 to 21  0            0
======  ===========  ======  ===========  ========  ===========  =========

At tt and ss the decisions near lock are close to coin tosses, and a run of
L decisions of one sign comes about 1000 / 2^L times in 1000 decisions. At ss
the runs with D = 1, 7 and 15 and seeds 1 and 2 gave between 2 and 8 runs of
eight and one run of 16 in 6000 decisions, and the code reached the ends of
the finer range 4 to 18 times in 1000 decisions whatever D was. A larger D
therefore neither sharpens a decision near lock nor keeps CT inside the
finer range there.

The hold case has no CF steps, so its code stops at the ends of the finer
range. The whole logic was therefore run in lock as well, in
benches/model_loop_tb.sv with DECISIONS = 100000 (seed 1, D = 1, LOSS at 31
so that no run shorter than 31 ends lock). The table below counts the runs
of one sign that reached each length. It was run at the fits before their
unit ratios were set from bench osc, and has not been run again.

======  ======  ======  ======  ======  ======  ======
Fit     8       10      12      14      16      18
======  ======  ======  ======  ======  ======  ======
tt      312     71      20      5       1       0
ss      378     88      17      4       3       1
Coin    391     98      24      6       1.5     0.4
======  ======  ======  ======  ======  ======  ======

The last row is the count for fair coin tosses, 100000 / 2^L. At D = 1 the
tracker decides 160000 times a second, so a rule of L decisions loses lock
by chance about 160000 / 2^L times a second at tt and ss. That is several
times a second for a rule of 16 and once in about 3.7 hours for 31. LOSS therefore resets to 31, the largest
value of its register, at every corner, and D stays at 1. A real loss is
reported after at least 62 REF cycles. These rates were taken with the
earlier period jitter budget of about 1.4 ns and have not been repeated at
the measured noise (0.52 to 0.64 ns), at which a run of one sign is rarer.

8. Lock band and lock window
============================

With noise, lock cannot mean one exact code. The lock band of a corner is
the frequency error that a long locked run of the same fit stays within
95 % of the time (section 6.3), and the lock detector must declare lock
inside it and not outside. lock_detect declares lock once at most three
quarters and at least a quarter of the last W decisions read fast (control
logic document, section 6), and model/fit.py sets W per corner from the
decision noise sigma in finer units:

- the expected band is twice the rms code wander of a bang-bang loop with a
  gain of 2 phi(0) / sigma per update, 2 sqrt(sigma / (4 phi(0)));
- a code at twice that band reads fast with probability p = Phi(2 band /
  sigma);
- W is the shortest multiple of four from 8 to 64 for which p lies two
  standard deviations above three quarters, W >= 4 p (1 - p) / (p - 3/4)^2.

A W of 4 or less is written as 0, which keeps the rule of two sign changes
in four, and a p below 0.8 gives the largest W, 64. The fit carries W as
DAPLO_FIT_LOCK_WINDOW, and the part's start-up code writes it into the
WINDOW register.

The table below gives the arithmetic and the result of benches/model_loop_tb.sv
at each committed fit (Icarus, seed 1, model).

======================================  ==========  ==========  ==========
Figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
Decision noise (finer units)            6.5         126         1.3
Expected band (finer units)             4.0         17.8        1.8
Lock window W (decisions)               20          64          0
Lock band (finer units)                 3.75        16.25       2.25
Lock band (ppm)                         381         81          917
Noisy relocks started outside the band  7 of 7      2 of 7      7 of 7
Declared locked before entering it      0           2           0
relock_finer_cycles                     26          574         13
relock_coarse_cycles                    48          593         31
relock_finer_noiseless_cycles           9           9           9
relock_coarse_noiseless_cycles          31          31          31
tracking_bw_khz                         3.05        0.168       12.2
tracking_bw_shot_khz                    3.55        0.198       20.4
======================================  ==========  ==========  ==========

Where W is not 0, every path of a relock ends with the W decisions of the
window, so the relock counts are W - 3 update cycles above the counts of
section 7 of the control logic document. At tt that makes 26 and 48 against the
specification's 10 and 32. The tracking bandwidth stays under 32 kHz at
every corner, at the fit's noise and at the shot floor.

At ss one decision carries about 120 finer units of noise against a lock
band of about 16 finer units, so the band covers the finer range about CT
16, no finer-range relock can start outside it, and the finer-range relock
is noise-limited. At twice the band a decision still reads fast with a
probability of about 0.6, and a window that told that code from the flip
with two standard deviations of margin would need about 400 decisions.

9. Cost of the bench
====================

The ngspice time of bench model in the CI run of commit 6ff8576 is given
below by part, as the elapsed analysis time that each run's log prints
(seconds). The bench's own CPU figure (cpu_s) is lower, because CI shared
the cores.

=================================  ======  ======  ======
Part                               tt      ss      ff
=================================  ======  ======  ======
Code search transients (osc)       539     729     988
VREG sensitivity runs, two         449     412     292
Regulator start-up and DC          293     187     183
Trial run, whole analog top        2277    2855    20
Sum of the runs                    3558    4183    1483
cpu_s of the bench                 3253    3964    1244
=================================  ======  ======  ======

The trial run takes two thirds or more of the bench at tt and ss. It is one
transient of the whole analog top over 19.3 us: three injected groups, two
REF periods parked, and the trial group. At ss it took 56673 accepted and
14817 rejected time points, 1 ns at most, and 90 % of its time in device
load. The parked periods hold X and change nothing but cost at least one
time point a ns. No run of the bench repeats another: the code search, the
VREG runs and the trial run are at different codes or rails, and the
comparator's noise decks take seconds. The cost was therefore not cut, and
the ss figure stands at 3964 CPU s.

