# trial: a trial reads about 35 finer units slower than injection

Bench trial at tt (whole analog top on the regulator, CC=339, CF=42, CT=20 and
24, array of before the l=21n stacks, schematic) put the Nth trip of a trial
3.20 ns later against its judging REF edge than the Nth trip of an injected
group at the same codes (margins -3.22 and -0.02 ns). One finer unit moves the
Nth trip by 92 ps, so the trial bias is +34.9 finer units against the project's
limit of 16 (half the finer range). The phase detector read slow in all three
groups, as the margins say.

The cause is the one given in the design review (FC-4). A reset dumps the
charge of X into VREG, and while the regulator restores it during the next ramp
X rises with VREG, so every cycle that follows a reset ends early. An injected
group starts with such a recovery and a trial from park does not. VREG idles at
0.4512 V while parked, 0.4485 V with the sources restored and X held, and dips
by about 3 mV at each reset. ARM restores the sources half a REF period ahead of
the restart, which is long enough: VREG at the two trial restarts of the run
differed by 0.02 mV.

Not fixed yet. The bias must come down in the circuit (less charge returned to
VREG at a reset, or a regulator that recovers within the reset), or be kept in
the model and taken out by the logic, which the row does not allow for.
