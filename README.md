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
(transistors) or from the model. "CI" is the whole CI run of commit 6ff8576
(`.ci/run` in a clean clone, empty HOME), "single" a `signoff sim` run of one
bench at one corner on the commit given. The closed loop has not yet been
locked on the present circuits. Everything not met or not built is listed in
`signoff/pending`, which CI prints.

The oscillator and supply rows are given below.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Reach error at 2.56, 3.2, 3.84 MHz | <= 0.15 % | 0.0265 % | 0.0154 % | 0.0385 % | osc, CI | schematic, on the regulator |
| Reach error at 2.88, 3.52 MHz | <= 0.15 % | 0.0139 % | 0.0074 % | 0.0321 % | osc, CI | schematic |
| Fine overlap | >= 2 bits | 3.78 | 3.18 | 4.35 | osc, CI | measured unit ratios |
| Finer overlap | >= 2 bits | 2.39 | 2.37 | 2.41 | osc, CI | measured unit ratios |
| Carry overlap | >= 2 bits | 3.78 | 3.18 | 4.35 | osc, CI | coarse bits as drawn |
| Largest finer step | <= 0.15 % | 0.0126 % | 0.00061 % | 0.0505 % | osc, CI | period model on measured currents |
| Frequency with every unit on | stretch | 50.9 MHz | 5.45 MHz | 51.2 MHz | osc, CI | period model |
| 3.2 MHz code (band, CC, CF, CT) | | 0, 343, 33, 17 | 0, 4671, 33, 18 | 1, 122, 34, 20 | osc, CI | schematic |
| 2.56 MHz coarse code | | 271 | 3705 | 95 (band 1) | osc, CI | schematic |
| Reset residual on X | <= 1 % of V_trip | 0.63 % | 0.54 % | 0.72 % | osc, CI | schematic |
| Finer step settled (90 %) | <= 1 REF cycle | 0.145 | not resolved | 0.185 | step, single (d2cf619) | schematic |
| Fine/finer unit ratio | | 5.94 | 6.03 | 5.84 | unit, single (7d4cb31) | schematic, DC, kit cards |
| Frequency shift, 5 % rail step | <= 0.5 % | 0.0134 % | 0.0121 % | 0.0162 % | supply, CI | schematic, against a held run |
| VREG error, 10 nA to 100 uA | <= 5 % | 0.52 % | 0.70 % | 1.95 % | ldo, CI | schematic |
| Line sensitivity, DC | <= 0.1 | 0.0025 | 0.0029 | 0.0088 | ldo, CI | schematic |
| Line sensitivity, 3.2 MHz pulse-train load | <= 0.1 | 0.0025 | 0.0035 | 0.0059 | ldo, CI | schematic |
| Regulator quiescent power | <= 100 nW at tt | 53.5 nW | 5.0 nW | 610 nW | ldo, CI | schematic |
| Regulator settling after EN | <= 200 us | 2.50 us | 4.95 us | 0.34 us | ldo, CI | schematic |

The loop, model and logic rows are given below.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Lock at N = 10 | reached and held | not judged: short mode only, flip code CT 17 at CC 343, CF 33 | not run | not run | loop, CI | schematic |
| Relock within the finer range, with noise | <= 10 update cycles | 26 | 574, noise-limited | 13 | model tb, single (2983a30) | model, fits from bench model |
| Same, noiseless, flips over CT 0.5 to 31.5 | | 9 | 9 | 9 | model tb, single (2983a30) | model |
| Relock from the coarse step, with noise | <= 32 update cycles | 48 | 593 | 31 | model tb, single (2983a30) | model |
| Same, noiseless | | 31 | 31 | 31 | model tb, single (2983a30) | model |
| Lock band of a long locked run | | 3.75 finer units, 381 ppm | 16.25 finer units, 81 ppm | 2.25 finer units, 917 ppm | model tb, single (2983a30) | model |
| Lock window (WINDOW) | | 20 decisions | 64 decisions | 0 (two changes in four) | fit | model |
| Relocks declared locked before entering the band | 0 | 0 of 7 | 2 of 2 outside | 0 of 7 | model tb, single (2983a30) | model |
| Tracking bandwidth at the measured noise | <= 32 kHz | 3.05 kHz | 0.168 kHz | 12.2 kHz | model tb, single (2983a30) | model |
| Tracking bandwidth at the shot floor | <= 32 kHz | 3.55 kHz | 0.198 kHz | 20.4 kHz | model tb, single (2983a30) | model |
| Period jitter, shot and comparator parts | | 0.548, 0.328 ns | 0.539, 0.256 ns | 0.259, 0.453 ns | model, single (59ca376) at tt | estimate from .noise and shot noise |
| Trial bias | <= 16 finer units | 20.8 | 614 | no figure yet | model, single (59ca376) at tt, CI at ss | schematic, whole analog top |
| Logic bench cases, failures, unknown outputs | >= 6, 0, 0 | 61, 6, 0 | | | logic, single (464bbdd) | Icarus around the model |

The model rows come from benches/model_loop_tb.sv, the last step of bench
model, run in Icarus at the committed fits of commit 2983a30. The tt fit is
bench model's own run at tt (commit 59ca376), which gave 28 and 39 update
cycles with noise, 9 and 31 without, a lock band of 3.75 finer units and
3.08 kHz, with the logic of that commit (the seven-bit trial offset and the
rule of four). The ss and ff fits are the records of bench model in the CI
run of commit 6ff8576 with the measured comparator noise added (model
document, section 5). The decision noise is now measured, about 0.6 ns of
period jitter at every corner against the earlier budget of 1.41 ns. One
decision then carries about 6.5 finer units of noise at tt, 126 at ss and
1.3 at ff. The lock window of 20 decisions at tt tells a code inside the
lock band from one outside it, and it adds 17 update cycles to every
relock. At ss the band covers the finer range, so the finer-range relock is
noise-limited, and no window of the register can tell the two apart. The
noiseless coarse relock at ss took 871 update cycles because the trial
offset register clamped the ss offset of -99 fine LSBs at -64
(doc/failures/logic-ss-coarse-relock-offset-clamp.md). The six listed misses
of the logic bench are given in `signoff/pending`. Five of them are the ss
cases, which cannot lock within 600 REF cycles of reset at the trial bias
that bench model measured at ss.

Every transient bench prints its cost and its drift over its judged window.
The figures of bench osc in the CI run are given below, over all of its
transient runs at each corner. The drift limit of the revised plan is 0.05
finer units a REF cycle.

| Figure | tt | ss | ff |
|---|---|---|---|
| Accepted steps an oscillator cycle | 798 | 793 | 755 |
| Rejected steps an oscillator cycle | 202 | 212 | 169 |
| Newton iterations a step | 3.55 | 3.72 | 2.81 |
| CPU s an oscillator cycle | 24.2 | 25.3 | 18.4 |
| Drift, finer units a REF cycle | 0.50 | 20.3 | 0.026 |

The drift at tt and ss follows the regulator, which settles after X is
released. The drift of the coarse array is gone since the deselected coarse
stacks tie their middle nodes (doc/failures/leak_array-deselected-stack-drift.md),
and the free-running period no longer depends on the length of the operating
point. The CPU seconds a cycle include the load of the CI run, in which
several benches share the cores.

The CPU time of each bench at each corner is given below, from the CI run
of commit 6ff8576 unless marked. That run had signoff start four benches at
once (JOBS = 4) and it had not ended after 115 minutes, so `make test` now
starts seven benches at once, with bench osc one transient at a time and the
loop's short run cut from six REF cycles to four. The wall time of a whole
run at that setting is not yet measured.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 2857 s | 3132 s | 2878 s |
| supply | 1580 s | 1744 s | 1450 s |
| model | 3253 s (3207 s single, 59ca376) | 3964 s | 1244 s |
| step, one run at a time | 1182 s (single) | failed after about 13 minutes, two runs at a time (single) | 1059 s (single) |
| loop, short mode | not ended | | |
| ldo | 358 s | 302 s | 304 s |
| blocks | 784 s | 836 s | 729 s |
| unit | not started when this table was written | | |
| logic (no corner) | about 7 minutes of wall time | | |

## Set-up and use

Two commands do all set-up and run the work. Both install the Python packages
of `requirements.txt` and check that the tools below are on the PATH.

```
make loop     # main job: closed-loop lock run at typical, from 4 finer units above and below the flip code
make test     # what CI runs: unit tests, logic benches, then signoff run on signoff/daplo.toml
```

A full lock run costs about 225 CPU minutes at tt, so CI judges lock at tt
by the specification's two-run form: a settling run on the model fitted at
tt with the real logic, and ten REF cycles of the whole analog top started 4
finer units above the flip code (datasheet, section 5.2). `make loop` runs
the full lock runs at tt from 4 above and 4 below, and `make loop_corners`
runs the two-run form at ss and ff, which CI leaves out for time.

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
