# loop: full lock run at tt started from a flip code that its probes overturned

`make loop` was run at tt on commit 4463f65 (lock deck with CF held, before
the CF drive) with the codes and flip code of the short mode given as a
guess (`--codes 0,343,33 --guess 17`), so that the two lock runs from 4 above
and 4 below could start beside the flip search. The full mode judges the
third group after the start, and its probes gave:

| CT | Margin at the Nth trip | Answer |
|---|---|---|
| 8  | -2.681 ns | late |
| 16 | -0.187 ns | late |
| 17 | +0.186 ns | early |
| 18 | +0.599 ns | early |
| 24 | +2.585 ns | early |

The flip was therefore CT 16 (zero margin at 16.29, 329 ps a unit), one code
below the guess. The short mode and the two-run form judge the second group
and found CT 17 (-0.140 and +0.155 ns at CT 17 and 18). The period still
lengthens by about one finer unit from the second group to the third, which
is the start drift that the settled-start item of the pending list keeps
open.

The bench stopped the two runs from the guess after about two hours each and
started them again from CT 20 and 12. Those could not finish beside the CI
run that followed and were stopped unfinished, after 25355 CPU s
for the whole bench (7432 s of it in the probes, 49 CPU s an oscillator
cycle). No lock figure came from it.

Fix: a full run takes its guess from a search that judges the same group as
the full mode, or waits for its own probes; the guess option is kept for
reruns on a known deck. The full runs from 4 above and 4 below on the deck
with the CF drive are still to be made.
