# Cold start never enabled the oscillator on the divider as drawn

From reset the part never left its trials and never locked, at any corner.
The drawn divider presets its last-cycle and park flops while EN_OSC is low
(Nlast_set and Npk_set), so NTH is high and PARK grounds the unit sources
until EN_OSC is high and a REF edge fires a reset. The sequencer took the
sampled NTH as a parked oscillator at every launch and raised ARM whether
EN_OSC was high or not. EN_OSC rose only on its flush path, which needs NTH
low, so it never rose. Every trial then found NTH high at its judging edge
and was taken as fast by the quick rule, the coarse SAR ended at CC 0 in
both bands, and the sequencer stopped with cal_fail high.

The logic bench did not see this, because divider_model cleared its park
flag while EN_OSC was low, the opposite of the netlist. The transistor loop
runs start in injection from preset codes, which is the relock path and
works on the preset.

divider_model now presets last and parked while EN_OSC is low, as the
netlist does, and tests/test_divider_park.py compares SEL, NTH and PARK of
the model and of circuits/divider.sp before the first reset at tt, ss and
ff. With the sequencer unchanged the logic bench then failed 36 of its 66
cases, among them cold_start_enables_oscillator in every run: 28 trials
armed with EN_OSC low, EN_OSC never high, cal_fail raised. The model's own
loop testbench, benches/model_loop_tb.sv, stopped at its cold start with no
lock within 2000 REF cycles of reset.
