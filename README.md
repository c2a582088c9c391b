# DAPLO

DAPLO is a sub-microwatt all-digital multiplying DLL for the always-on domain
of a wireless sensor-node chip. It multiplies a 320 kHz reference by N = 8 to
12 (2.56 to 3.84 MHz, 3.2 MHz at N = 10). The oscillator is a digitally
controlled leakage-based relaxation oscillator on a 0.45 V regulated rail,
and the control logic is SystemVerilog on ASAP7 standard cells. The design is
pre-layout on the ASAP7 predictive FinFET kit, simulated in ngspice.

## Block diagram

```
 VREFIN-50k->[ldo]--VREG 0.45 V----------------------------------------+
 CCB CFB CTB (0.7 V)   PARK                 BAND                       |
   -->[leak_array]----------X--------------[band_cap]                  |
                            +-->[comparator]-CMP->[inject_mux]-P->[pulse_gen]-> reset of X
 REF-->[ref_in]--REFL-------------------------------^ SEL               | PGB
            |                                       |                   v
            +------------>[bbpd]<---CMP, SEL----[divider]<-- N TRIAL INJ_EN ARM EN_OSC
                            | EARLY, SELD           | NTH, PARK
                 [level_up] x4 (EARLY, SELD, NTH, clock) --> logic daplo_ctrl (sequencer,
                                                    [out_buffer] --> CKOUT   SARs, calibration,
                                                                             tracker, lock detect,
                                                                             registers)
```

The coarse (13 binary bits) and fine (6 binary bits) arrays switch the
sources of their units, and each deselected coarse stack has its middle node
tied to its grounded source. The finer array (32 thermometer units) steers
the drains of lvt 5-stacks that run from VREG at all times, so a finer step
arrives within one REF cycle.

## Results

Every figure below names the bench (a `[[bench]]` of `signoff/daplo.toml`)
and corner that made it, and whether it comes from the schematic
(transistors) or from the model. Unless the table says otherwise, a figure
comes from the whole CI run (`.ci/run` in a clean clone of commit 489ab42,
`signoff run` on 8 cores). The closed loop has not yet been shown to lock
on transistors. The full lock run at tt from 4 below ran to its end in
about 195 CPU minutes and did not lock (see below), and CI runs six REF
cycles at tt only. Everything not met or not built is listed in
`signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Reach error at 2.56, 3.2, 3.84 MHz | <= 0.15 % | 0.0174 % | 0.0100 % | 0.0493 % | osc | schematic, transient on the regulator |
| Reach error at 2.88, 3.52 MHz | <= 0.15 % | 0.0196 % | 0.0302 % | 0.0126 % | osc | schematic |
| Fine overlap | >= 2 bits | 3.78 | 3.18 | 4.35 | osc | measured unit ratios, coarse bits as drawn |
| Finer overlap | >= 2 bits | 2.39 | 2.37 | 2.41 | osc | measured unit ratios |
| Carry overlap | >= 2 bits | 3.78 | 3.18 | 4.34 | osc | coarse bits as drawn |
| Largest finer step | <= 0.15 % | 0.0132 % | 0.00064 % | 0.141 % | osc | period model on measured currents |
| Frequency with every unit on | stretch | 51.9 MHz | 5.69 MHz | 69.9 MHz | osc | period model |
| 3.2 MHz code (band, CC, CF, CT) | | 0, 325, 32, 17 | 0, 4463, 38, 20 | 1, 37, 34, 22 | osc | schematic |
| Oscillator on the regulator against the ideal rail | | +1.63 % | | +0.63 % | osc | schematic |
| Code offset, kit cards against igcmod = 0 | | 23.8 finer units | | 2.43 | osc | schematic |
| Unit ratios coarse/fine, fine/finer | | 4.69, 5.93 | 7.08, 5.92 | 3.14, 5.84 | unit, single-bench runs | schematic, DC |
| VREG error, 10 nA to 100 uA | <= 5 % | 0.53 % | 0.70 % | 1.62 % | ldo | schematic |
| Line sensitivity dVREG/dVDD | <= 0.1 | 0.0031 | 0.0029 | 0.0102 | ldo | schematic |
| Regulator quiescent power | <= 100 nW at tt | 53.4 nW | 5.0 nW | 609 nW | ldo | schematic |
| Regulator settling after EN | <= 200 us | 3.58 us | 6.41 us | 0.61 us | ldo | schematic |
| Divider and phase detector errors | 0 | 0, 0 | 0, 0 | 0, 0 | blocks | schematic |
| Supply step, 5 % of the rail | <= 0.5 % | 0.437 % | 0.068 % | 0.548 % | supply (tt and ss in single-bench runs; in CI they passed the bench's 30 minutes) | schematic, against a held run |
| Trial bias | <= 16 finer units | 17.8 | 9157 (single-bench run) | 3.05 (single-bench run, commit d5462b4) | trial | schematic |
| Flip code of the third probe group (CC 325, CF 32) | | 26 | | | loop, full mode (`make loop`) | schematic, about 10 us after start |
| Lock at N = 10 | reached and held | not locked (from 4 below, CT ran to 32) | not shown | not shown | loop, full mode (`make loop`) | schematic |
| Relock within the finer range | <= 10 update cycles | 24 | 17 | 10 | model | model |
| Relock from the coarse step | <= 32 update cycles | 35 | 97 | 24 | model | model |
| Tracking bandwidth | <= 32 kHz | 1.44 kHz | 0.058 kHz | 13.0 kHz | model | model |
| Logic bench cases, failures, unknown outputs | >= 6, 0, 0 | 49, 3, 0 | | | logic | Icarus around the model |

The full lock run (`make loop`, commit ece4d21) found the flip code 26 at
CC = 325, CF = 32 with probes of three REF cycles, at CT = 8, 16, 24, 25,
26 and 27. From 4 below (CT = 22) every REF cycle held the right count, but
every decision read late and the tracker stepped CT up once every two REF
cycles to the top of the finer range. The oscillator's period lengthens by
about 0.65 ns (20 finer units) in the first 20 us after the transient
operating point, and a switched finer unit reaches its current in about
5 us, so the settled flip code lies about 20 units above the probes' one
(doc/failures/loop-period-drift-after-start.md). The run from 4 above,
at the 0.7 ns step after a time-step stop at 2.4 ns, did not end within the
bench's 240 minutes.

The relock figures are far from the specification's 10 update cycles at the
estimated decision noise (doc/failures/logic-relock-budget-at-decision-noise.md,
three recorded attempts). The carry overlap row equals the fine overlap on
the stacked array, because the stacked array has no DC solution in ngspice
and the coarse bits are taken as binary by their drawn fins.

The CPU time of each bench at each corner in the CI run is given below.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 1581 s | 2138 s | 1972 s |
| ldo | 271 s | 301 s | 360 s |
| blocks | 1198 s | 1233 s | 890 s |
| supply | stopped at 30 minutes (889 s in a single-bench run) | stopped at 30 minutes | 958 s |
| trial | 1642 s | 1759 s | |
| model | 2508 s | 3423 s | 2563 s |
| loop, full mode, probes of three REF cycles | about 1260 s each (single-bench run) | | |
| loop, full mode, lock run of 26 REF cycles from 4 below | about 11700 s (`make loop`, 1 ns step) | | |

## Set-up and use

Two commands do all set-up and run the work. Both install the Python packages
of `requirements.txt` and check that the tools below are on the PATH.

```
make loop     # main job: closed-loop lock run at typical, from 4 finer units above and below the flip code
make test     # what CI runs: unit tests, logic benches, then signoff run on signoff/daplo.toml
```

A full lock run needs about 195 CPU minutes at tt after its code and flip
searches, so CI runs bench loop in a short mode at tt only (six REF cycles
from 4 above the flip code, lock not judged), and `make loop_corners` runs
the short mode at ss and ff.

The project needs these tools, as installed on the ASAP7 design machines:
ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Yosys with read_slang,
Python 3 with NumPy, the ASAP7 kit under `$PDK_ROOT`, and **signoff**, the
project's sign-off command. signoff runs every bench at the tt, ss and ff
corners and judges each figure against the specification's limits in
`signoff/daplo.limits.toml` (a locked copy that is never edited). Only a run
that ends in **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, dclo.sp and daplo_analog.sp above them |
| rtl/ | control logic: daplo_ctrl, sequencer, sar, tracker, lock_detect, regs |
| model/ | real-number model of the analog top, its fits per corner and their generator |
| benches/ | ngspice decks and the scripts that run and measure them |
| tests/ | pytest tests of the measurements, Icarus benches of the logic |
| doc/ | datasheet, logic, model, unit leakage study, design review, failure notes |
| signoff/ | configuration, locked limits, pending list |
