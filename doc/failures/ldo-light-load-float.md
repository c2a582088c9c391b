# ldo: VREG floated up at light load

The first regulator used a 16-fin slvt pass device and an 8-fin slvt bleeder. At a 10 nA load
VREG sat at 0.481 V at tt and 0.494 V at ff (`python3 benches/ldo.py` DC sweep, schematic),
against 0.4725 V for the 5 % window.

The off leakage of the pass device was about as large as the bleeder current. The OTA can
only lift the pass gate to within about one thermal voltage of VDD, where its mirror output
device drops into triode and the gain collapses, so the pass device kept sourcing more than
the load and bleeder took.

The pass device is now lvt with 32 fins, which leaks about a fifth of the slvt device at
equal drive, and the bleeder stays slvt with 16 fins. The same sweep then gave 0.4507 V at
tt and 0.4564 V at ff for 10 nA.
