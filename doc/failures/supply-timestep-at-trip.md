# supply: a rail-step run stops on "timestep too small" at a trip

The first rail-step runs at tt (whole analog top, CC=339, CF=42, CT=20, 1 ns
maximum step) stopped with "Timestep too small ... trouble with node band" at a
comparator trip, once at 5.07 us (during the rising rail edge) and once at
1.63 us (second trip after the start). The named node is a bystander, as in the
lock run. The same deck ran to the end (9.44 us) at a 0.8 ns maximum step, in
about 17 CPU seconds a cycle.

At ss (circuits with every device at l=21n, CC=5368, CF=3, CT=16, about
3.8 MHz) the free-running probe of the code search stopped at the second trip
after the start (1.524 us, "trouble with node vrefin") at both 0.8 and 0.6 ns,
at the same time to 0.1 ns, so a smaller step did not help there. The same
deck run by hand to 1.7 us gave the results below.

| Options (method=trap reltol=1e-4 xtrtol=7 in each) | Result |
|---|---|
| chgtol=1e-18 rshunt=1e15 (the shared settings of that time) | stopped at 1.524 us |
| the same with itl4=100 | stopped at 1.524 us |
| chgtol=1e-18, no shunt | stopped at 1.524 us (first trip) |
| chgtol=1e-19, no shunt (the lock deck's own setting) | ran to 1.7 us |

## 1. KLU and the settled start

For a while the shared settings added `klu` (with ngspice's truncation
bound of 7), and the decks now start from a transient operating point with
DC rails. On the whole analog top that was not enough. The table lists runs
at tt (CC=325, CF=3, CT=16, schematic, run by hand).

| Deck and options | Maximum step | Result |
|---|---|---|
| supply, whole top, rail held, `klu` | 1 ns | stopped at 8.977 us ("trouble with node vtrial#branch") |
| the same | 0.8 ns | stopped at 10.889 us ("trouble with node vrefin") |
| trial, whole top, `klu` | 1 ns | stopped at 2.278 us ("trouble with node ctb16") |
| the same | 0.8 ns | stopped at 4.446 us, same node |
| trial, whole top, `klu`, no source resistors on the logic inputs | 1 ns | ran to 3 us |
| trial, whole top, `klu` and `trtol=1` | 1 ns | ran to 5 us, 1600 points a cycle against about 1050 |
| supply, regulator and oscillator core, rail held, `trtol=3` | 1 ns | ran 38 cycles (12.8 us), 399 CPU s |

Each stop came at a comparator trip, and the node named is a bystander. A
tighter truncation bound works on the mechanism, a step too large for the
edge of the comparator's second stage.

## 2. Fix

The shared settings now carry `trtol=3` in place of `klu`. Bench supply
also runs the regulator and the oscillator core alone, which is the deck
the DAPLO architecture describes for it (section 8, Benches and run time).
It needs about 780 points and 10 CPU s a cycle at tt, against about 25 CPU
s a cycle for the whole top. With these settings every `signoff sim` run of
benches supply and trial at tt, ss and ff ran through at 1 ns with no stop.
The retry at 0.8 ns stays for a run that still stops. Static code inputs,
BAND and N are driven straight from their levels, and only inputs that
change during a run keep a source impedance.
