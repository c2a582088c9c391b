# ldo: transient runs stopped with "timestep too small"

The load-step and enable runs stopped at the load edge or at EN rising with "timestep too
small ... trouble with node vrefin" (tt and ff, `python3 benches/ldo.py`, maximum step
20 ns and 100 ns, trap).

The tail bias adds a copy of the pass current, so when VREG drops the OTA pulls the pass
gate down regeneratively in about 1 ns. A run with 5 ps steps showed a clean, damped
recovery (tt, 34 mV droop), but with nanosecond steps trap left the fF nodes ringing and
the next Newton solve failed. Loosening the tolerances made the run finish at some corners
and fail at others, and its sampled droop was 25 mV instead of 34 mV.

The bench now runs each load edge as its own 1.5 us run with 20 ps steps, and the enable
run as a 2 us part with 20 ps steps that hands its final node voltages as .ic to a coarse
part. A 10 ps run gave the same droop within 0.01 mV.
