# loop: oscillator faster on the regulator than on the ideal rail

At the 3.2 MHz codes found by bench osc at tt (CC = 345, CF = 38, CT = 19,
312.5 ns on an ideal 0.45 V rail), the whole analog top ran at 307.4 ns
with the regulator in place, 1.6 % fast, and the same deck with an ideal
rail gave 312.5 ns again. VREG sat at 0.449 V. 1.6 % is fourteen times the
span of the finer array, so a lock run started from those codes could not
lock.

About 95 % of the capacitance of X returns to VREG (unit drain junctions and
gate overlap). The reset therefore dumps the charge of X out of VREG, and as
the regulator restores it during the next ramp, X is lifted with it and
reaches the trip point early. The review of the first cut estimated about
48 fC into 20 pF, a dip of 2.4 mV and a cycle about 1.4 % early.

Bench osc now runs the oscillator on its regulator and measured the effect
at tt on the rebuilt array (`signoff sim signoff/daplo.toml osc --corner tt`,
schematic, igcmod = 0 cards). The figures at the 3.2 MHz code (CC = 324,
CF = 36, CT = 16) are given below.

| Figure | Measured | Estimate |
|---|---|---|
| Charge to the trip point (fit) | 47.2 fC | 48 fC |
| VREG dip at the reset | 2.57 mV | 2.4 mV |
| VREG rise over the following ramp | 2.51 mV | 2.3 mV |
| Frequency on the regulator over the ideal rail | +1.63 % | +1.4 % |

The rise of 2.51 mV, coupled into X at 95 %, is 1.47 % of V_trip
(162.3 mV), which accounts for all but about 0.16 % of the offset. The rest
is not separated. It lies in the lower mean of VREG during the cycle
(0.4458 to 0.4500 V), which also lowers the comparator's trip point.

The code search of bench osc and the rows that it judges now run on the
regulator, so the codes that it gives are those of the closed loop. The
trial bias (a trial starts from park with nothing to dump) is a separate
project row.
