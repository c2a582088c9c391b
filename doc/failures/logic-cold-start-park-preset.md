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

The sequencer now reads NTH as a park only while EN_OSC is high. A launch
with EN_OSC low raises EN_OSC at the next REF edge and ARM one edge later,
and the armed REF edge fires the first reset from the preset park, as a
trial from park does. The case then passes at tt, ss, ff and tt_noiseless
(EN_OSC at REF cycle 69 after reset, injection at 141 to 145), and the logic
bench has 59 of 66 cases passing. tt.ratios_at_cold_start is a new listed
miss: its trial offset came out at -5 against -3.4, one of the noisy
outcomes that the case alone also gave before the mend (seeds 1 to 16).

With the model true to the netlist, the first group after EN_OSC starts
from park and carries the trial bias, which is the group that the first
relock probe judges. benches/model_loop_tb.sv at the committed fits, run
before and after both changes, gave the same noiseless relocks (9 and 31
update cycles at tt, ss and ff), the same relocks with noise at tt (26, 48)
and ff (11, 33), and at ss 783 and 190 against 574 and 593, which are
noise-limited there. The settling and step runs of the model at the
committed fits did not change.
