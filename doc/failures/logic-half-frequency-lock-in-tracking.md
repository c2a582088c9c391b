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

Not fixed in the logic. The rule needs the circuit to report SEL at each
REF edge: a second static flop in bbpd on REFL with D = SEL (output SEEN,
high when SEL was high at the edge), a fourth level_up from SEEN to the
logic, and an input of daplo_ctrl sampled on the falling REF edge like
EARLY. With injection on, SEEN low at any edge after the first injected
group would end lock and start the relock trials, and the model's phase
detector would give the same flag. Until then the case is a listed miss.
