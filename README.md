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
(transistors) or from the model. "CI" is the whole CI run of commit 4441b42
(`.ci/run` in a clean clone, empty HOME, started 09:32 on 2026-12-23),
whose schematic and model figures are the same as those of the CI runs of
commits 3367b9e and 8b47ab7, and "single" a `signoff sim` run of one bench at one corner on the
commit given. Lock is judged by the specification's two-run form (datasheet,
section 5.2): in CI at tt, and at ss and ff by `make loop_corners`, whose
single-bench runs were made on the circuits of commit 2595c51 with the
bench's measurement of REF-fired resets mended
(doc/failures/loop-ff-reset-before-ref-half-swing.md).
Everything not met or not built is listed in `signoff/pending`, which CI
prints.

The oscillator and supply rows are given below.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Reach error at 2.56, 3.2, 3.84 MHz | <= 0.15 % | 0.0299 % | 0.0207 % | 0.0375 % | osc, CI | schematic, on the regulator |
| Reach error at 2.88, 3.52 MHz | <= 0.15 % | 0.0138 % | 0.0075 % | 0.0319 % | osc, CI | schematic |
| Fine overlap | >= 2 bits | 3.85 | 3.27 | 4.42 | osc, CI | schematic, code steps of the running oscillator |
| Finer overlap | >= 2 bits | 2.31 | 2.75 | 2.34 | osc, CI | schematic, code steps of the running oscillator |
| Carry overlap | >= 2 bits | 3.78 | 3.18 | 4.35 | osc, CI | coarse bits as drawn |
| Largest finer step | <= 0.15 % | 0.0125 % | 0.00083 % | 0.0497 % | osc, CI | schematic, code steps (finer span over 32) |
| 3.2 MHz code (band, CC, CF, CT) | | 0, 343, 33, 17 | 0, 4670, 36, 22 | 1, 122, 34, 20 | osc, CI | schematic |
| 2.56 MHz coarse code | | 271 | 3705 | 95 (band 1) | osc, CI | schematic |
| Reset residual on X | <= 1 % of V_trip | 0.63 % | 0.54 % | 0.72 % | osc, CI | schematic |
| Finer step settled (90 %) | <= 1 REF cycle | 0.145 | not resolved | 0.185 | step, CI | schematic |
| Fine/finer unit ratio | | 5.94 | 6.03 | 5.84 | unit, single (7d4cb31) | schematic, DC, kit cards |
| Frequency shift, 5 % rail step | <= 0.5 % | 0.0131 % | 0.0125 % | 0.0161 % | supply, CI | schematic, against a held run |
| VREG error, 10 nA to 100 uA | <= 5 % | 0.52 % | 0.70 % | 1.95 % | ldo, CI | schematic |
| Line sensitivity, DC | <= 0.1 | 0.0025 | 0.0029 | 0.0088 | ldo, CI | schematic |
| Line sensitivity, 3.2 MHz pulse-train load | <= 0.1 | 0.0025 | 0.0035 | 0.0059 | ldo, CI | schematic |
| Regulator quiescent power | <= 100 nW at tt | 53.5 nW | 5.0 nW | 610 nW | ldo, CI | schematic |
| Regulator settling after EN | <= 200 us | 2.50 us | 4.95 us | 0.34 us | ldo, CI | schematic |
| Divider and phase-detector errors | 0 | 0, 0 | 0, 0 | 0, 0 | blocks, CI | schematic |

The overlap and finer-step rows are measured on the oscillator's own
periods: the run at each found code goes on with code steps (CT 0 and 32, CF
0 and 63, a coarse bit cleared) taken at the reset, and the "from DC" figures
that the period model on DC unit currents gives are printed beside them
(3.78, 3.18, 4.35 and 2.39, 2.37, 2.41 bits in the same run; doc/run_cost.rst,
section 11.3). Every transient deck now starts the finer stack nodes at
their DC values, without which a selected unit delivered almost nothing at
ss. At ss the step bench still ends with "the step had not arrived by the
end of the run": one finer unit moves the period by about 1.9 ps against a
spread of about 1.6 ps between periods (doc/failures/step-ss-unit-unresolved.md).

The loop, model and logic rows are given below.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Lock at N = 10, two-run form | reached and held | locked: model settling run locked from +4 and -4 (lock declared at REF cycle 42), schematic run 10 resets in every REF cycle and 3 of 3 corrections of the right sign | not judged: flip found, schematic run from CT 29 gave no result within 175 CPU minutes | locked: model lock declared at REF cycle 16 and 14, schematic run 10 resets in every REF cycle and 3 of 3 corrections of the right sign | loop, CI (tt); loop, single (ss, ff) | model settling run and schematic run |
| Flip code (late, early) | | CT 17, 18 at band 0, CC 343, CF 33 | CT 25, 26 at band 0, CC 4670, CF 47 | CT 21, 22 at band 1, CC 122, CF 34 | loop, CI (tt); loop, single (ss, ff) | schematic |
| Injection cycle against mean period | <= 2 % | 0.451 % | | 0.631 % | loop, CI (tt); loop, single (ss, ff) | schematic, run started in lock |
| Analog power | <= 600 nW at tt | 307 nW | | 1625 nW | loop, CI (tt); loop, single (ss, ff) | schematic, run started in lock |
| Model against transistors, code and frequency | <= 20 % | 50 %, 288 % | | 25 %, 25.4 % | loop, CI (tt); loop, single (ss, ff) | model and schematic |
| Relock within the finer range, with noise | <= 10 update cycles | 26 | 416, noise-limited | 11 | model, CI | model, fits from bench model |
| Same, noiseless, flips over CT 0.5 to 31.5 | | 9 | 9 | 9 | model, CI | model |
| Relock from the coarse step, with noise | <= 32 update cycles | 48 | 426 | 33 | model, CI | model |
| Same, noiseless | | 31 | 31 | 31 | model, CI | model |
| Lock band of a long locked run | | 3.75 finer units | 19.5 finer units | 2.25 finer units | model, CI | model |
| Lock window (WINDOW) | | 20 decisions | 64 decisions | 0 (two changes in four) | fit | model |
| Relocks declared locked before entering the band | 0 | 0 | 1 | 0 | model, CI | model |
| Tracking bandwidth at the measured noise | <= 32 kHz | 3.16 kHz | 0.171 kHz | 12.07 kHz | model, CI | model |
| Tracking bandwidth at the shot floor | <= 32 kHz | 3.42 kHz | 0.168 kHz | 20.1 kHz | model, CI | model |
| Period jitter, shot and comparator parts | | 0.548, 0.328 ns | 0.539, 0.256 ns | 0.259, 0.453 ns | model, CI | estimate from .noise and shot noise |
| Trial bias | <= 16 finer units | 20.8 | 603 | 2.10 | model, CI | schematic, whole analog top |
| Cold start from reset on the divider as drawn | | EN_OSC at REF cycle 69, injection at 144, no cal_fail | EN_OSC at 69, injection at 141 | EN_OSC at 69, injection at 145 | logic, CI | Icarus around the model |
| Logic bench cases, failures, unknown outputs | >= 6, 0, 0 | 66, 7, 0 | | | logic, CI | Icarus around the model |

Bench model makes its own fit at each corner and closes the loop on it in
Icarus (benches/model_loop_tb.sv). The decision noise is measured, the
comparator's .noise at its trip bias plus the shot noise of the charging
current, about 0.6 ns of period jitter at every corner (an estimate, not a
transient figure). One decision then carried about 6.5 finer units of noise
at tt, 126 at ss and 1.3 at ff in the CI run of commit 275fea5, before the
ss decks held the finer stacks (not printed since). The lock window of 20 decisions at tt tells a
code inside the lock band from one outside it, and it adds 17 update cycles
to every relock. At ss the band covers the finer range, so the relock is
noise-limited, and no window of the register can tell the two apart. The
noiseless coarse relock at ss took 871 update cycles before the trial offset
register was widened (doc/failures/logic-ss-coarse-relock-offset-clamp.md).
The divider model presets its park while EN_OSC is low, as the drawn
divider does (tests/test_divider_park.py compares the two at tt, ss and ff),
and the sequencer raises EN_OSC before it arms the first trial
(doc/failures/logic-cold-start-park-preset.md). The seven listed misses of
the logic bench are given in `signoff/pending`. Five of them are ss cases,
which cannot lock within 600 REF cycles of reset at the trial bias that
bench model measured at ss, and one is the noisy trial offset of the tt
ratios case. At ff the trial bias is
now measured (2.10 finer units), and with it the coarse relock with noise
takes 33 update cycles, one over its limit (31 noiseless).

Every transient bench prints its cost and its drift over its judged window.
The figures of the CI run are given below. The drift limit of the revised
plan is 0.05 finer units a REF cycle.

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Accepted steps an oscillator cycle | osc | 806 | 810 | 761 |
| Rejected steps an oscillator cycle | osc | 193 | 205 | 167 |
| Newton iterations a step | osc | 3.05 | 3.01 | 2.76 |
| CPU s an oscillator cycle | osc | 7.1 | 7.1 | 6.1 |
| CPU s an oscillator cycle | supply | 6.2 | 10.5 | 6.2 |
| CPU s an oscillator cycle | step | 6.0 | | 5.1 |
| CPU s an oscillator cycle | model (fit runs) | 10.7 | 17.9 | 8.9 |
| CPU s an oscillator cycle | loop, schematic run | 22.6 | | 17.3 (single) |
| Drift, finer units a REF cycle | osc | 0.56 | 19.5 | 0.013 |
| Drift, finer units a REF cycle | supply | -0.013 | -14.7 | 0.0012 |
| Drift, finer units a REF cycle | step | 0.163 | | 0.0027 |
| Drift, finer units a REF cycle | model (fit runs) | 2.64 | 51.5 | 0.058 |
| Drift, finer units a REF cycle | loop, schematic run | -0.0020 | | 0.0018 (single) |

The drift at tt and ss follows the regulator, which settles after X is
released (doc/failures/ldo-sense-settles-after-enable.md). The CPU seconds
a cycle include the load of the CI run, in which several benches share the
cores. The whole analog top at held codes (`make run_cost`, doc/run_cost.rst
sections 10.1 and 11) costs 22.9 CPU s a cycle at tt and 18.7 at ff, and at
ss 16.3 at CT 0 and 30.2 at CT 16, while a run at CT 31 did not reach its
window in 53 CPU minutes, against a target of 15 at every corner: at ss the
finer cell's steering switches have only the voltage they pass as gate
drive, and the two switch cells tried are recorded there, not kept.

The CPU time of each bench at each corner in the CI run is given below. The
whole run took 53.8 minutes of wall time and 325 CPU minutes (user 19418 s,
system 57 s) on an 8-core machine that also ran the schematic run of bench
loop at ss as a ninth process, against 60.6 minutes and 372 CPU minutes for
commit 3367b9e with nothing else running, with the same schematic runs. The
CPU time of a bench moves by 5 to 20 % from one run to the next on the same
inputs. signoff ran seven benches at once, and bench loop at tt, the last
to end, set the wall time.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 1972 s | 2023 s | 1965 s |
| supply | 419 s | 691 s | 424 s |
| model | 1438 s | 2443 s | 1486 s |
| step | 406 s | failed, step not arrived | 321 s |
| loop, two-run form | 3566 s (schematic run 2258 s) | not run in CI | not run in CI |
| ldo | 161 s | 161 s | 156 s |
| blocks | 254 s | 267 s | 198 s |
| logic (no corner) | not timed in this run | | |

## Set-up and use

Two commands do all set-up and run the work. Both install the Python packages
of `requirements.txt` and check that the tools below are on the PATH.

```
make loop     # main job: closed-loop lock run at typical, from 4 finer units above and below the flip code
make test     # what CI runs: unit tests, logic benches, then signoff run on signoff/daplo.toml
```

A full lock run costs about 200 CPU minutes at tt, so CI judges lock at tt
by the specification's two-run form: a settling run on the model fitted at
tt with the real logic, and ten REF cycles of the whole analog top started 4
finer units above the flip code (datasheet, section 5.2). `make loop` runs
the full lock runs at tt from 4 above and 4 below, and `make loop_corners`
runs the two-run form at ss and ff, which CI leaves out for time (29 minutes
of wall time at ff with three processes; at ss the probes alone cost about
half an hour a round and the schematic run several hours).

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
| rtl/ | control logic: daplo_ctrl, sequencer, sar, calibrate, tracker, lock_detect, regs |
| model/ | real-number model of the analog top, its fits per corner and their generator |
| benches/ | ngspice decks and the scripts that run and measure them |
| tests/ | pytest tests of the measurements, Icarus benches of the logic |
| doc/ | datasheet, logic, model, unit leakage study, run cost, design review, failure notes |
| signoff/ | configuration, locked limits, pending list |
