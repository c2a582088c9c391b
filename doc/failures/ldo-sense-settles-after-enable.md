# ldo: the sense node settles for ten cycles after EN_OSC

The free-running dclo on its regulator (osc_tran.sp, tt, code 0, 343, 33, 17,
shared transient settings, schematic) starts from a transient operating point
with X held low. The period then settles for about ten cycles, and the judged
periods of bench osc still carry the tail of it.

## 1. Cause

During the operating point the oscillator draws no pulsed current from VREG.
Once X is released, VREG dips by about 2.5 mV at every reset (vreg_dip_mv of
bench osc), and the pass device answers with a current spike. The sense device mirrors these
spikes into the 400 fF filter of the SENSE node, whose cycle mean rises from
86.1 mV (operating point) to 95.2 mV with each change about 0.64 of the last.
VREG follows it by 0.17 mV (cycle mean 0.44936 V to 0.44953 V), which moves
the period by about -650 ppm at the second cycle.

## 2. Attempts

Each run below was 16.6 cycles long with SENSE, GATE, TAIL, MIRROR, VREG and
some array nodes written. The periods are given against the mean of the last
four.

| Start | Period 2 | Period 5 | Period 8 | Period 10 | Period 12 | Analysis time |
|---|---|---|---|---|---|---|
| Operating point as in bench osc | -650 ppm | -169 ppm | -42 ppm | -17 ppm | -4 ppm | 253 s |
| SENSE held at 95.22 mV by a switch that opens at EN_OSC | -314 ppm | -53 ppm | -17 ppm | -8 ppm | -1 ppm | 188 s |
| 60 nA drawn from VREG until EN_OSC | -334 ppm | -72 ppm | -17 ppm | -9 ppm | -3 ppm | 209 s |

Neither start removes the settling. With SENSE held, its cycle mean still
falls to 92.0 mV in the first cycle and recovers with the same ratio, because
the pass device carries only its DC load until the first resets arrive. A DC
load of 60 nA lifts SENSE to 92.4 mV but lowers VREG to 0.44920 V, while the
running mean is 0.44953 V, so the state of a pulsed load is not reached by a
DC one. Each start reaches 10 ppm two cycles earlier at best, which does not
pay for a settling run.

## 3. Status

Not fixed. The benches keep ten settling cycles (osc) or pair the judged run
with a held run of the same deck (step, supply). A next candidate is to hold
SENSE, GATE and VREG at their values at the end of a reset pulse, taken from
a settling run, because the transient starts at that phase with X at ground.
