# Very fast trials read slow at ff

The first cold start at the ff fit never locked. The band choice picked the
large band, and the first coarse trial at CC = 4096 read slow although the
oscillator ran at about 10 ns a cycle, 30 times too fast. The coarse SAR then
kept the upper bits, ended at a limit, and the fine SAR escalated to the
other band.

The model's trace showed the cause. After the armed REF edge the oscillator
finished N - 1 cycles within the high half of REF. SEL then rose while REFL was
still high, so the injection mux gave P a rising edge and the last cycle ended
at once instead of on the next REF edge. While REF stays high the divider
latches still hold ARM, so the groups repeat. When the reset of one such
group straddles the falling REF edge, the latches open with ARM low, the
oscillator parks, and the phase detector finds CMP low at the judging edge.

The sequencer now reads NTH directly at the judging REF edge of every trial.
A trial that is already parked there ended out of sight of the phase detector
and is taken as fast. The park can fall within a nanosecond of the falling
REF edge, so the falling-edge sample of NTH, which serves the trial launch,
cannot be used for this. The cold start from CC = 4096 at ff now locks in the
large band at CC = 59.
