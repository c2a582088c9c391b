# step: a restart with uic loses the device charges

Bench step and bench supply now run the part before the step once. A start
run writes every node voltage with `wrnodev` 20 ns before the step, and the
held and stepped runs go on from those voltages.

## 1. Cause

The first form started the later runs with `tran ... uic` and the stored
voltages as `.ic`. With uic, ngspice starts the integration without the
device charges of that state, and the first time step draws them at once. In
the held run at tt (code 0, 360, 35, 16, schematic, commit f82b745) X fell
from 146.8 mV to 4.5 mV within 10 ps of the restart, which acts as a reset in
the middle of a ramp. On a ring of three kit inverters the edges after a
uic restart lay 0.6 ps from those of the unbroken run, 1 % of its 61 ps
period.

## 2. Fix

The later runs drop uic. ngspice then solves a plain operating point with
every node held at its stored voltage, which gives each device its charge
at that state, and the transient goes on from it. On the ring the edges
then lay within 4 fs of the unbroken run, and in bench step at tt (commit
da1e747) X went on from 146.772 mV with no step in the periods across the
join above their 0.5 ps noise. The run of commit f82b745 was stopped and
its figures were not used.
