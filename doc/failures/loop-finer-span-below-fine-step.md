# loop: finer span shorter than one fine step on the stacked array

The flip-code runs of the lock bench at tt (CC = 324, BAND = 0, the code
search's result on the stacked leakage array, igcmod = 0 cards) measure the
Nth trip of an injected group against REFL. At CF = 34 the margin grew from
-0.065 ns at CT = 8 to +0.751 ns at CT = 24, 51 ps a finer unit. At CF = 32
and CT = 16 it was -3.30 ns. Two fine LSBs therefore moved the group by
3.64 ns, 1.82 ns a fine LSB or about 36 finer units, while the finer array
spans 32. Some frequencies then have no CT code at which the phase
detector's answer flips, and the tracker cannot lock there.

At CF = 34 the phase detector already answered early at CT = 8 although
the trip came 65 ps after REFL, so its decision point lies later than REFL
and the flip sits below CT = 8. The finer span must cover a fine LSB with
margin (the overlap row), so the ratio of the finer to the fine unit on
the stacked array needs to come back to the array's owner. Every margin
here comes from the first injected group after the start, which drifts
(see the note on the period drift after the start), so the ratio should be
measured again on a settled deck.
