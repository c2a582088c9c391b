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
                 [level_up] x3 (EARLY, NTH, clock) --> logic (tracker, lock_detect)
                                                    [out_buffer] --> CKOUT
```

## Results

Every figure below names the bench (a `[[bench]]` of `signoff/daplo.toml`)
and corner that made it, and whether it comes from the schematic
(transistors) or from the model. All of them come from one CI run of
`make test` on 8 cores. Only the typical corner is closed so far,
and the closed loop has not yet been shown to lock on transistors. Everything
not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Run | Basis |
|---|---|---|---|---|---|---|
| Reach error at 2.56, 3.2, 3.84 MHz | <= 0.15 % | 0.009 % | no value | no value | osc | schematic, transient at the found codes |
| Reach error at 2.88, 3.52 MHz | <= 0.15 % | 0.014 % | no value | no value | osc | schematic |
| Fine overlap | >= 2 bits | 2.28 | no value | no value | osc | model on measured DC currents |
| Finer overlap | >= 2 bits | 2.19 | no value | no value | osc | model on measured DC currents |
| Overlap at every major carry | >= 2 bits | 2.28 (36 carries) | no value | no value | osc | model on measured DC currents |
| Largest finer step | <= 0.15 % | 0.004 % | no value | no value | osc | model on measured DC currents |
| Frequency with every unit on | stretch | 53.0 MHz | no value | no value | osc | model on measured DC currents |
| V_trip, reset path delay, charge to trip | | 0.162 V, 5.6 ns, 50.1 fC | | | osc | schematic |
| VREG error, 10 nA to 100 uA | <= 5 % | 0.72 % | 0.98 % | 1.45 % | ldo | schematic |
| Line sensitivity dVREG/dVDD | <= 0.1 | 0.0036 | 0.0045 | 0.0088 | ldo | schematic |
| Regulator quiescent power | <= 100 nW at tt | 53.9 nW | 5.0 nW | 616 nW | ldo | schematic |
| Regulator settling after EN | <= 200 us | 0.028 us | 0.19 us | 0.009 us | ldo | schematic |
| Regulator droop, 10 nA to 100 uA step | | 66 mV | 182 mV | 29 mV | ldo | schematic |
| Divider and phase detector errors | 0 | 0 | 0 | 0 | blocks | schematic |
| Divider power, N = 10, 3.2 MHz | | 4.7 nW | 3.8 nW | 18.2 nW | blocks | schematic |
| Level shifter delay, static current | | 0.14 ns, 0.08 nA | 0.18 ns, 0.02 nA | 0.11 ns, 1.2 nA | blocks | schematic |
| Lock at N = 10 | reached and held | not shown (run stopped at 34.3 us, CT 25 to 18 to 20) | not built | not built | loop, 24 cycles | schematic |
| Free-running frequency of the whole top at the corrected codes | | 3.19990 MHz | | | loop | schematic |
| Injection step, analog power | <= 2 %, <= 600 nW | not measured (no lock yet) | | | loop | schematic |

The CPU time of each bench at each corner comes from the last CI run, which
took about 21 minutes of wall time in all, 16 of them in `signoff run`. The CPU time
a cycle of the lock run was measured in a development run of the same deck.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 255 s | stopped early | stopped early |
| ldo | 74 s | 70 s | 71 s |
| blocks | 392 s | 398 s | 283 s |
| loop (4 REF cycles) | stopped at 9.94 us; about 22 s a cycle | not built | not built |

The closed loop runs on transistors with the logic in d_cosim, but it has not
been shown to lock yet. A 24-cycle run at tt (`signoff sim ... loop -D
ref_cycles=24`, made before the phase detector's latches were changed) ran
34.3 us before an ngspice time-step failure stopped it. In that time the
tracker stepped CT from 25 down to 18 while EARLY read fast, and back up to
20 once it read slow: every decision had the right sign, but lock was not yet
declared (doc/img/lock_tt.png). The full run is `make loop`, about 100 CPU
minutes at tt. The oscillator runs 1.6 % faster on the regulator than on the
ideal 0.45 V rail of bench osc at the same codes, so the lock run first
measures the free-running frequency of the whole top and corrects its codes
(CC 339, CF 42, CT 20 at tt). The failure notes in `doc/failures` give the
details, and `doc/img` holds the tuning curve and the lock transient.

## Set-up and use

Two commands do all set-up and run the work. Both install the Python packages
of `requirements.txt` and check that the tools below are on the PATH.

```
make loop     # main job: closed-loop lock run at typical, 24 REF cycles (about 100 CPU minutes)
make test     # what CI runs: unit tests, logic benches, then signoff run on signoff/daplo.toml (about 20 minutes on 8 cores)
```

The project needs these tools, as installed on the ASAP7 design machines:
ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Yosys, Python 3 with
NumPy, the ASAP7 kit under `$PDK_ROOT`, and **signoff**, the project's sign-off
command. signoff runs every bench at the tt, ss and ff corners and judges each
figure against the specification's limits in `signoff/daplo.limits.toml` (a
locked copy that is never edited). Only a run that ends in **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, dclo.sp and daplo_analog.sp above them |
| rtl/ | control logic (tracker, lock_detect) |
| benches/ | signoff benches (unit, osc, ldo, blocks, loop) and their measurements |
| tests/ | pytest tests of the measurements, Icarus benches of the logic |
| doc/ | datasheet, unit leakage study, design review, failure notes |
| signoff/ | configuration, locked limits, pending list |
