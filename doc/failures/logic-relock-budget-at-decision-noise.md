# Relock misses its budget at the model's decision noise

benches/model_loop_tb.sv with the fitted period jitter (LOSS = 31, D = 1)
gives the relock figures below, each the worst of five relocks with the flip
moved within CT = 8.5 to 23.5 and of two coarse steps. The specification
allows 10 and 32 update cycles.

| Fit | Seed | Finer | Coarse |
|-----|------|-------|--------|
| tt  | 1    | 21    | 31     |
| tt  | 2    | 18    | 69     |
| tt  | 3    | 50    | 42     |
| ss  | 1    | 51    | 26     |
| ss  | 2    | 22    | 30     |
| ss  | 3    | 31    | 32     |
| ff  | 1    | 15    | 18     |
| ff  | 2    | 12    | 19     |
| ff  | 3    | 12    | 17     |

The same bench with the model's jitter set to zero gives 9 and 31 at tt,
which is the plan's count.

The relock probes rest on single trials. One decision sees the jitter of a
whole group of N cycles, about 4.4 ns rms, while one finer step moves the Nth
edge by about 97 ps at tt, 6 ps at ss and 3.4 ns at ff. A flip within CT =
8.5 to 23.5 lies at most 7.5 finer units from the first probe (CT = 16) and
from the probe at CT = 8 or 24, which is 0.17 sigma at tt and 0.01 sigma at
ss. Both probes are then close to coin tosses, about half of the relocks take
the fine path (16 update cycles or more) or the coarse path, and the SARs end
with random low bits (review R2-4). A probe that is right nine times in ten
at that distance would need about 60 trials at tt. At ff the probes hold, and
the cycles go to lock detection after a search that ends a unit or two off
the flip.

Three changes of the relock probes were run on the model at the committed
fits with the same bench. Figures are finer and coarse update cycles.

1. End probe. The second trial probes the end of the finer range (CT = 0
   after a fast first sign, CT = 32 after a slow one), and a flip there is
   followed by a four-trial search of that half, as in the plan's count of
   1 + 1 + 4 + 4. Noiseless tt: 10 and 31.
2. End probe, repeated once before the fine probe. An end probe that does not
   flip is tried again, and the fine probe follows only when both trials
   agree. Noiseless tt: 10 and 32.
3. End probe with a majority of three trials for the first sign and for the
   end probe, each probe ending once two trials agree. Noiseless tt: 12 for
   the finer relock, over the budget, so only seed 1 was run.

| Attempt | Seed | tt      | ss      | ff      |
|---------|------|---------|---------|---------|
| 1       | 1    | 21, 35  | 51, 31  | 12, 19  |
| 1       | 2    | 21, 57  | 19, 37  | 13, 18  |
| 1       | 3    | 23, 36  | 25, 27  | 22, 18  |
| 2       | 1    | 17, 32  | 31, 23  | 12, 19  |
| 2       | 2    | 21, 34  | 19, 51  | 13, 19  |
| 2       | 3    | 24, 64  | 23, 31  | 22, 20  |
| 3       | 1    | 19, 39  | 27, 36  | 16, 18  |

None of them meets 10 at any fit. Over the three seeds the first lowers the
worst finer relock at tt from 50 to 23 and leaves ss at 51, the second lowers
tt and ss to 24 and 31, and both raise ff from 15 to 22. The second also
leaves no margin on the noiseless coarse relock (32), and the third costs two
trials on every path. The logic keeps the relock sequence of the plan (probe
at CT = 8 or 24, three-trial search).

Not fixed. Within 10 update cycles no sequence of single trials can resolve
the finer range at tt and ss at the estimated decision noise, so the row
stays unmet with its best figure (seed 1: 21, 51 and 15). It needs a smaller
decision noise, which the noise bench will estimate again, or a finer step
that is larger against the group jitter.
