# leak_array: finer step in the oscillator far below its DC current at ss

On copies of bench osc's ss run folder (commit bc7074a, 3.2 MHz code, 14.6 cycles,
last six periods) CT 0 to 30 moved the period -0.344 ppm a unit, while an ideal current
of the DC unit size into X moved it -4.65 ppm a unit. The same comparison gave 96 % of
the DC step at tt and 94 % at ff. The shortfall was read as about 1.5 aF that each unit
exchanges with its twin, whose node e floated while the unit was selected. Newton
iterations also rose with CT at ss.

## 1. Cause

The figures of this note come from scratch copies of the osc deck written by mkosc.py
(schematic, igcmod = 0 cards, regulator unless stated, 15 cycles, last six periods,
/work/scratch/finer/runs). The codes are BAND, CC, CF = 0, 343, 33 (tt), 0, 4671, 33
(ss) and 1, 122, 34 (ff). The step of one unit is the period change from CT 0 to CT 32
over 32. The DC step is the period change of an ideal current of 32 units into X at
CT 0, with the unit current of the finer probe on the same cards at X = 0.15 V (16.56,
0.8248 and 296.5 pA).

At ss the finer stack nodes never reach their DC values in the deck. A dump of every
node at CT 32 (run A_ss_ct32_all) had m1 to m3 of every unit at 0.130 V and m4 rising
from 0.31 to 0.38 V over the run, against 0.409, 0.428, 0.438 and 0.445 V in DC. The
10 us transient operating point charges them only through the unit current. With m1
below the top of the ramp, the bottom device of a selected unit has its drain above
its source for part of each cycle and delivers almost nothing. At tt the same nodes
were within 3 mV of DC.

To measure the cell itself, every stack node was held at its DC value through the
operating point by a switch that opens 1 ns into the run (runs named *_h). A .nodeset
of the same values did not hold, and m1 started the run at 0.27 V. The table below
gives the step of one unit against the DC step.

| Cell | Stack nodes | tt | ss | ff |
|---|---|---|---|---|
| Floating twin (bc7074a) | from the operating point | not run | 8.5 % (CT 0 to 31) | not run |
| Floating twin (bc7074a) | held at DC | 102.6 % | 132 % | 101.6 % |
| Driven twin (kept) | from the operating point | 103.3 % | 16.8 % | 101.6 % |
| Driven twin (kept) | held at DC | 103.3 % | 130 % | 101.6 % |
| Driven twin (kept), ideal 0.45 V rail | held at DC | not run | 104 % | not run |

The excess at ss on the regulator was not traced. It stayed at 127 to 138 % in every
group of three periods of a 40-cycle run, and at 125 % with the hold values solved for
the run's mean VREG of 0.449 V. The mean VREG of the CT 0, CT 32 and ideal-current runs
agreed to 1 uV.

The capacitance that a unit exchanges with X is small in both cells. One unit on an
ideal sawtooth of X (0 to 0.16 V in 305 ns, 312.5 ns period, 1000 fins, stack nodes held
for 0.5 us, CTB0 stepped after 10 periods) moved 1.025, 1.003 and 1.019 times its DC
current times the ramp time onto X at tt, ss and ff. Of this, 1.014 is the higher
current at the mean voltage of the ramp. The floating and the driven twin gave the same
charge on every ramp to four digits, because e carries three diffusions in both.

## 2. Candidates

The candidates are given in the table below. Iterations are a point, at CT 0, 16 and 31,
from the regulated ss runs with held stack nodes.

| Candidate | Devices a unit (leak_array) | Result | Kept |
|---|---|---|---|
| Floating twin (bc7074a): y, c with source on drain | 11 (437) | e floats while selected. Iterations 2.87, 2.93, 3.33 at ss and 2.78 to 3.25 from CT 0 to 32 at tt | no |
| (a) Driven twin: y, pull-down h on CTBk, copy c of the bottom device with grounded source | 12 (469) | no floating node. Iterations 2.86, 2.91, 3.06 at ss and 2.79 to 2.81 at tt | yes |
| (a) with x and h gated by a second inverter on VREG | 14 (533) | sawtooth step 0.976 of the DC current at ss. The ss pair in the oscillator was stopped after CT 0 | no |
| (a) with the source of c on its drain | 12 (469) | e carries four diffusions. Sawtooth step 1.52 (tt) and 4.4 (ss) times the DC current | no |
| (a) with pmos_slvt switches x and y | 12 (469) | period at CT 0 +0.97 % at ss, step 131 % on the regulator | no |
| (b) Shared 32-fin 4-stack, one 1-fin finger a unit | 8 + 4 shared (345) | DC steps from 0.86 to 1.16 of their mean at X = 0.15 V at every corner (14.3 to 19.1 pA at tt), because each finger's share falls with its drain at X | no |

Candidate (b) was judged in DC alone, because its spread fails the finer step row
before any transient. Each finger also carries the mismatch of a single device, where
the private 5-stack averages five.

On the ideal rail at ss the driven twin took 3.88 iterations a point at CT 0 and 7.49
at CT 32, and the floating twin 7.84 at CT 32, so the cost still rises with CT there in
both cells. With every stack of the driven twin replaced by an ideal 0.8248 pA source
into d, the same run took 9.22, so the rise comes from the steered nodes behind their
1-fin switches rather than from the stack nodes. CPU seconds a cycle were 7 to 12 at ss on the
regulator, taken on a machine shared with other ngspice runs, where repeats of one run
differ by 1.5 times.

## 3. Fix

Each finer unit has a twin e with the devices of d in the opposite phase: a switch
from X (y, gate g), a pull-down that is on while the unit is selected (h, gate CTBk)
and a copy of the bottom stack device with its gate at VREG (c, source grounded).
Every node of the cell is driven in every state. The kept cell gives the figures
below (held stack nodes, regulator, fine step from CF + 1 at CT 0).

| Figure | tt | ss | ff |
|---|---|---|---|
| Finer step (ppm a unit) | -99.3 | -6.07 | -394.3 |
| DC step (ppm a unit) | -96.2 | -4.69 | -388.2 |
| Fine step (ppm) | -638 | -30.2 | -2509 |
| Fine over finer step | 6.42 | 4.98 | 6.36 |
| Finer step (% of frequency) | 0.0099 | 0.0006 | 0.039 |
| Sawtooth step, first and second period after CTB0 falls | 0.97, 0.99 | 0.95, 0.95 | 1.00, 1.00 |
| Array nodes, min and max at CT 32 (V) | -0.0023, 0.4502 | -0.0018, 0.4499 | -0.0022, 0.4513 |

The 1-fin switches leave d and e 0.07 V (tt) to 0.12 V (ss) above X after a reset.
The twin carries the same charge, so the step is unchanged, but a newly selected unit
sends the charge of e to ground once. On the sawtooth the period in which CTB0 falls
loses the charge of about 4 units at tt, 140 units at ss and 0.1 unit at ff. The
floating twin gave the same figures. Switches of pmos_slvt cut this to about 2 units at tt
and 79 at ss.

## 4. Status

The driven twin is not in the array: it was merged with two other cuts and
taken out again when bench osc stopped at tt and ff in a whole CI run
(doc/run_cost.rst, section 10.6), so the array keeps the floating twin of
commit bc7074a.

The stack nodes are now started at their DC values in every transient deck
(benches/finer_hold.py): a DC solve of one steered cell at the corner gives
m1 to m4 for a selected unit (drain at 0.08 V) and a deselected one, and a
switch to an ideal source holds each inner node of every unit through the
transient operating point and opens 1 ns into the run. With it, CT 0 to 32
at the bc7074a ss code moved the period by -5.99 ppm a unit (scratch copies
of the osc deck, regulator, last four of 17 periods), against -4.69 ppm from
DC currents and -0.34 ppm with the stacks left to the operating point, so
the excess of about 28 % on the regulator is still there and not traced.

The osc rows now come from code steps of the running oscillator
(doc/run_cost.rst, section 11.3). The rise of the iterations with CT at ss
is not mended by the held stacks: the whole top at the ss code took 2.84
iterations a point at CT 0 and 5.30 at CT 16 (section 11.1). Its cause, the
steering switches, and two attempts at it are in
leak_array-finer-switch-gate-drive.md.
