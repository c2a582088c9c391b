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

Every figure below names the run that made it and says whether it comes from
the schematic (transistors) or the model. Only the typical corner is closed
so far; the open items are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Set-up and use

Two commands do all set-up and run the work. Both install the Python packages
of `requirements.txt` and check that the tools below are on the PATH.

```
make loop     # main job: closed-loop lock run at typical (signoff sim ... loop --corner tt)
make test     # what CI runs: unit tests, logic benches, then signoff run on signoff/daplo.toml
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
