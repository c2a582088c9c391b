# ldo: output impedance peak at ss rang the oscillator rail

At ss the oscillator on the regulator ran with periods that alternated
(298.43, 297.16 and 299.21 ns at CC = 4685, CF = 38, CT = 17, 1 ns maximum
step). The pass gate at the start of each reset alternated between about
510 and 550 mV (545.1, 507.7, 553.6 and 514.1 mV) and VREG with it (449.50,
449.13, 449.98 and 449.09 mV), so each reset of X rang the regulator into
the next cycle.

The regulator alone shows the same ring. At ss with 100 nA of load and a
single 5.7 uA, 8.4 ns pulse (48 fC, one reset) VREG fell 1.9 mV, overshot by
1.17 mV 240 ns later and then undershot by 0.51 mV at about 1.1 us. The same
deck under gear gave the same waveform within 1.2 uV, so the ring is the
circuit and not trap. In an AC run at ss with 300 nA of load the output
impedance peaked at 78.4 dB (8.3 kOhm) at 2.5 MHz, 10 dB above the 24 pF of
decoupling alone. Three times the tail current lowered the peak by only
3 dB, and a compensation capacitor from the pass gate to VREG (0.2 to 1 pF)
or to VDD gave a peak 20 to 50 dB higher at 60 to 200 kHz. With the sense path cut
the peak rose, so the sense path, which is positive feedback around the
pass gate above the pole of its diode, sets most of the peaking.

The sense diode now carries 400 fF instead of 50 fF. Its pole then sits
at about 100 kHz at a few hundred nA, the output impedance at 300 nA peaks at
71.8 dB, 3.3 dB above the decoupling, and the single pulse overshoots by
0.68 mV with no undershoot beyond 0.03 mV. DC figures are unchanged. The
cost is a slower start and a larger droop, since the sense share of the
tail follows the load within a few us (`signoff sim signoff/daplo.toml ldo`,
schematic).

On a copy of the osc deck at the same code, run under gear so that it
passes the trips (see ldo-vrefin-trouble-node), the periods with 50 fF read
298.43, 297.16, 299.21, 297.14, 298.99 and 297.46 ns, the first three within
2 ps of the trap run. With 400 fF they read 298.15, 297.99, 298.20, 298.14,
298.20 and 298.20 ns, and VREG at each reset rose steadily from 449.55 to
449.64 mV.

The following table lists the ldo figures before and after the change.

| Corner | Settle before (us) | Settle after (us) | Droop before (mV) | Droop after (mV) |
|--------|--------------------|-------------------|-------------------|------------------|
| tt     | 0.03               | 3.58              | 69                | 73.7             |
| ss     | 0.21               | 6.41              | 194               | 244.5            |
| ff     | 0.009              | 0.61              | 30                | 31.5             |
