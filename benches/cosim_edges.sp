* ----------------------------------------------------------------------------
* cosim_edges.sp  tracker clocks on slow REF edges, no transistors
* ----------------------------------------------------------------------------
* Runs in a folder that also holds loop_cosim.inc, loop_start.inc and
* loop_logic.vvp (built with CT_START = 20 and D = 1) and a .spiceinit with
* set num_threads=1.

.param vdd=0.7
.option method=trap

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* REF of 3.125 us with 1 ns edges through the reference source impedance.
* The logic leaves reset at 2 us, between REF edges. EARLY is high (fast)
* until 17.5 us and low afterwards. SELD is low for the one REF edge at
* 23.44 us. Both change 20 ns after a REF rising edge, as the phase detector
* would write them.

Vref    ref_src 0 PULSE(0 {vdd} 1.5625u 1n 1n 1.5615u 3.125u)
Rref    ref_src ref 1k
Cref    ref 0 2f
Vrst    rst_n 0 PWL(0 0 2u 0 2.0001u {vdd})
Vearly  early 0 PWL(0 {vdd} 17.2075u {vdd} 17.2085u 0)
Vseld   seld  0 PWL(0 {vdd} 23.4575u {vdd} 23.4585u 0 26.5825u 0 26.5835u {vdd})

* start gates of the bridges open throughout
Ven_osc en_osc 0 {vdd}

.include loop_start.inc
.include loop_cosim.inc

.control
tran 1n 32u
let ctn = 32 - (v(ctb0)+v(ctb1)+v(ctb2)+v(ctb3)+v(ctb4)+v(ctb5)+v(ctb6)+v(ctb7)
+              +v(ctb8)+v(ctb9)+v(ctb10)+v(ctb11)+v(ctb12)+v(ctb13)+v(ctb14)
+              +v(ctb15)+v(ctb16)+v(ctb17)+v(ctb18)+v(ctb19)+v(ctb20)+v(ctb21)
+              +v(ctb22)+v(ctb23)+v(ctb24)+v(ctb25)+v(ctb26)+v(ctb27)+v(ctb28)
+              +v(ctb29)+v(ctb30)+v(ctb31))/0.7
set wr_singlescale
set wr_vecnames
wrdata cosim_edges.txt v(ref) v(rst_n) v(tick) ctn v(early_held) v(decision) v(decision_early)
+ v(seld_held)
.endc

.end
