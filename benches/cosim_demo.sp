* ----------------------------------------------------------------------------
* cosim_demo.sp  tracker and lock detect in d_cosim, scripted EARLY
* ----------------------------------------------------------------------------
* Runs in its own folder, outside signoff. The folder holds a .spiceinit
* (set num_threads=1, set ng_nomodcheck, set norefvalue), a
* loop_logic_params.svh that sets CT_START = 20 and D = 1, and
* loop_logic.vvp, built there by
*   iverilog -g2012 -I. -s loop_logic -o loop_logic.vvp \
*       rtl/tracker.sv rtl/lock_detect.sv benches/loop_logic.sv
* with the source paths taken from the repository.

.param vdd=0.7
.option method=trap

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* REF edges at 1.5625 us + n x 3.125 us. EARLY changes 10 ns after the even
* edges, as a BBPD result would, and is read at the odd edges.

Vdd     vdd_src 0 {vdd}
Vref    ref_src 0 PULSE(0 {vdd} 1.5625u 50p 50p 1.5625u 3.125u)
Rref    ref_src ref 1k
Cref    ref 0 2f
Vrst    rst_src 0 PWL(0 0 0.5u 0 0.5001u {vdd})
Rrst    rst_src rst_n 1k
Crst    rst_n 0 2f
Vearly  early_src 0 PWL(0 0 4.6975u 0 4.6976u {vdd} 29.6975u {vdd} 29.6976u 0
+                       35.9475u 0 35.9476u {vdd} 42.1975u {vdd} 42.1976u 0
+                       48.4475u 0 48.4476u {vdd})
Rearly  early_src early 1k
Cearly  early 0 2f

* ----------------------------------------------------------------------------
* Logic in d_cosim
* ----------------------------------------------------------------------------
* Both vectors are most significant bit first: inputs {rst_n, early, clk},
* outputs {lock, loss_of_lock, ct[31:0]}.

.model to_logic   adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=20p t_fall=20p)
.model loop_vlog  d_cosim(simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50p)

Ain     [rst_n early ref] [rst_n_d early_d clk_d] to_logic
Alogic  [rst_n_d early_d clk_d]
+       [lock_d loss_d ct31_d ct30_d ct29_d ct28_d ct27_d ct26_d ct25_d ct24_d
+        ct23_d ct22_d ct21_d ct20_d ct19_d ct18_d ct17_d ct16_d ct15_d ct14_d
+        ct13_d ct12_d ct11_d ct10_d ct9_d ct8_d ct7_d ct6_d ct5_d ct4_d ct3_d
+        ct2_d ct1_d ct0_d] loop_vlog
Aout    [lock_d loss_d ct31_d ct30_d ct29_d ct28_d ct27_d ct26_d ct25_d ct24_d
+        ct23_d ct22_d ct21_d ct20_d ct19_d ct18_d ct17_d ct16_d ct15_d ct14_d
+        ct13_d ct12_d ct11_d ct10_d ct9_d ct8_d ct7_d ct6_d ct5_d ct4_d ct3_d
+        ct2_d ct1_d ct0_d]
+       [lock loss ct31 ct30 ct29 ct28 ct27 ct26 ct25 ct24 ct23 ct22 ct21 ct20
+        ct19 ct18 ct17 ct16 ct15 ct14 ct13 ct12 ct11 ct10 ct9 ct8 ct7 ct6 ct5
+        ct4 ct3 ct2 ct1 ct0] from_logic

.control
tran 1n 100u

* thermometer count and event times
let count = (v(ct0)+v(ct1)+v(ct2)+v(ct3)+v(ct4)+v(ct5)+v(ct6)+v(ct7)
+           +v(ct8)+v(ct9)+v(ct10)+v(ct11)+v(ct12)+v(ct13)+v(ct14)+v(ct15)
+           +v(ct16)+v(ct17)+v(ct18)+v(ct19)+v(ct20)+v(ct21)+v(ct22)+v(ct23)
+           +v(ct24)+v(ct25)+v(ct26)+v(ct27)+v(ct28)+v(ct29)+v(ct30)+v(ct31))/0.7
meas tran count_reset find count at=1u
meas tran step_1      when v(ct19)=0.35 fall=1
meas tran step_2      when v(ct18)=0.35 fall=1
meas tran step_3      when v(ct17)=0.35 fall=1
meas tran step_4      when v(ct16)=0.35 fall=1
meas tran step_5      when v(ct16)=0.35 rise=2
meas tran step_6      when v(ct16)=0.35 fall=2
meas tran lock_rise   when v(lock)=0.35 rise=1
meas tran loss_rise   when v(loss)=0.35 rise=1
meas tran loss_fall   when v(loss)=0.35 fall=1
meas tran lock_fall   when v(lock)=0.35 fall=1
meas tran count_end   find count at=99u
wrdata cosim_demo.txt v(ref) v(early) count v(lock) v(loss)
.endc

.end
