# Lock held at half the frequency with injection on

Case tt_noiseless.half_frequency_in_lock locks at tt, then halves the
oscillator's frequency with the codes held, once in each phase of the
tracker. In both phases lock stayed high at 1.6 MHz for the whole 664 REF
cycles that the case waits.

With the oscillator at half the frequency, every other REF edge comes while
SEL is low. The injection mux ignores it, the phase detector reads CMP AND
SEL as slow, and the next edge ends cycle N, so each group spans two REF
periods. The tracker locks to those groups and lock_detect sees ordinary
sign changes. The second review (R2-6) asks that a REF edge seen while SEL is
low count as loss of lock, but SEL does not reach the logic. NTH cannot
stand in for it: in the divider NTH is the park flop, whose input is the
last-cycle flag AND TRIAL AND NOT ARM (both latched), so it stays low
whenever TRIAL is low, which is the whole of injection. EARLY is low at an
edge with SEL low, as it is for any slow decision.

A wake at half the frequency after standby is covered, because the relock
decisions are trials and read slow there (case relock_half_frequency: 27
trials, lock at CC 706).

Fixed. A second static flop in bbpd samples SEL on the rising edge of REFL
(output SELD), a fourth level_up carries it to the logic, and daplo_ctrl
samples it on the falling REF edge like EARLY. With lock declared and the
tracker running, an edge with SELD low takes the sequencer's loss path at
once: loss_of_lock, injection off and the relock trials. The model's phase
detector gives the same flag from its divider. The case now passes, with
lock falling two REF cycles after the step in both tracker phases and
relock at N times REF (`signoff sim signoff/daplo.toml logic`). Bench
blocks checks SELD against SEL at every REF edge at tt.
