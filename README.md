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
                            | EARLY                 | NTH, PARK
                 [level_up] x3 (EARLY, NTH, clock) --> logic daplo_ctrl (sequencer,
                                                    [out_buffer] --> CKOUT   SARs, tracker,
                                                                             lock detect, registers)
```

## Results

Every figure below names the bench (a `[[bench]]` of `signoff/daplo.toml`)
and corner that made it, and whether it comes from the schematic
(transistors) or from the model. Unless the table says otherwise, a figure
comes from the whole CI run (`.ci/run` in a clean clone, `signoff run` on 8
cores) on the design in this tree. The closed loop has not yet been shown to
lock on transistors. The oscillator benches do not yet run at ss, and in the
CI run they stopped at tt as well, as the notes below the table explain.
Everything not met or not built is listed in `signoff/pending`, which CI
prints.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Reach error at 2.56, 3.2, 3.84 MHz | <= 0.15 % | stops (0.0176 % before the regulator change) | stops | 0.0441 % | osc | schematic, transient on the regulator |
| Reach error at 2.88, 3.52 MHz | <= 0.15 % | stops (0.0166 %) | stops | 0.0206 % | osc | schematic |
| Fine overlap | >= 2 bits | stops (3.78) | stops | 4.35 | osc | measured unit ratios, coarse bits as drawn |
| Finer overlap | >= 2 bits | stops (2.39) | stops | 2.41 | osc | measured unit ratios |
| Largest finer step | <= 0.15 % | stops (0.0132 %) | stops | 0.141 % | osc | period model on measured currents |
| Frequency with every unit on | stretch | stops (51.4 MHz) | stops | 70.0 MHz | osc | period model |
| 3.2 MHz code (band, CC, CF, CT) | | 0, 324, 36, 16 (before the regulator change) | | 1, 37, 34, 22 | osc | schematic |
| Code offset, kit cards against igcmod = 0 | | 23.8 finer units (before the regulator change) | | 2.43 | osc | schematic |
| Unit ratios coarse/fine, fine/finer | | 4.69, 5.93 | 7.08, 5.92 | 3.14, 5.84 | unit, single-bench runs | schematic, DC |
| VREG error, 10 nA to 100 uA | <= 5 % | 0.53 % | 0.70 % | 1.62 % | ldo | schematic |
| Line sensitivity dVREG/dVDD | <= 0.1 | 0.0031 | 0.0029 | 0.0102 | ldo | schematic |
| Regulator quiescent power | <= 100 nW at tt | 53.4 nW | 5.0 nW | 609 nW | ldo | schematic |
| Regulator settling after EN | <= 200 us | 3.58 us | 6.41 us | 0.61 us | ldo | schematic |
| Regulator droop, 10 nA to 100 uA step | | 73.7 mV | 244.5 mV | 31.5 mV | ldo | schematic |
| Divider and phase detector errors | 0 | 0, 0 | 0, 0 | 0, 0 | blocks | schematic |
| Divider power, N = 10, 3.2 MHz | | 4.53 nW | 3.74 nW | 18.0 nW | blocks | schematic |
| Level shifter delay, static current | | 0.128 ns, 0.076 nA | 0.174 ns, 0.018 nA | 0.097 ns, 1.21 nA | blocks | schematic |
| Output buffer delay, static current | | 0.059 ns, 0.065 nA | 0.089 ns, 0.015 nA | 0.039 ns, 1.46 nA | blocks | schematic |
| Supply step, 5 % of the rail | <= 0.5 % | 0.899 % in a single-bench run, set by the start-up drift, not valid | stops | stops | supply | schematic |
| Trial bias | <= 16 finer units | 34.9 on the single-device array, single-bench run | stops | stops | trial | schematic |
| Lock at N = 10 | reached and held | not shown | not shown | not shown | loop | schematic |
| Relock within the finer range | <= 10 update cycles | 21 | 51 | 15 | model (ff), model_loop_tb by hand (tt, ss) | model |
| Relock from the coarse step | <= 32 update cycles | 31 | 34 | 18 | as above | model |
| Tracking bandwidth | <= 32 kHz | 0.53 kHz | 0.026 kHz | 12.7 kHz | as above | model |
| Logic bench cases, failures, unknown outputs | >= 6, 0, 0 | 44, 2, 0 | | | logic | Icarus around the model |

The tt figures of bench `osc` in parentheses come from a single-bench run
before the regulator's sense filter went from 50 fF to 400 fF. That change
damps the regulator at ss, but the oscillator at tt now settles more slowly
after its start. In the CI run the first fit run at tt stopped on the bench's
own settling check (659 ppm against 500 ppm, with the period still rising
about 0.05 ns a cycle after nine cycles), so the tt rows are not measured on
this design. At ss every oscillator run stops with "timestep too small" at a
comparator trip. The benches `loop`, `model`, `supply` and `trial` use the
same code search and stopped at the same points.

Bench `model` made the ff fit and its figures in the CI run. The tt and ss
figures come from benches/model_loop_tb.sv run by hand at the first fits
under model/fits, which were made from the earlier oscillator figures. The
two logic cases that miss are both at the ff fit made by bench `model`, and
signoff/pending names them.

The carry overlap row of bench `osc` equals the fine overlap on the stacked
array. The stacked array has no DC solution in ngspice, so the coarse bits
are taken as binary by their drawn fins, and the carries are not judged on
measured currents.

The CPU time of each bench at each corner is given below. It comes from the
CI run, except where a run stopped early. Those cells give the single-bench
run instead.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | stops (782 s in a single-bench run) | stops | 885 s |
| unit | 9 s (single-bench run) | 9 s | 9 s |
| ldo | 290 s | 285 s | 291 s |
| blocks | 902 s | 969 s | 685 s |
| model | stops | stops | 1247 s |
| loop, two-cycle flip runs | about 460 s each (single-bench run) | stops | |

## Set-up and use

Two commands do all set-up and run the work. Both install the Python packages
of `requirements.txt` and check that the tools below are on the PATH.

```
make loop     # main job: closed-loop lock run at typical, from 4 finer units above and below the flip code
make test     # what CI runs: unit tests, logic benches, then signoff run on signoff/daplo.toml
```

A full lock run needs about 160 CPU minutes at tt after its code and flip
searches, so CI runs bench loop in a short mode at tt only (ten REF cycles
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
