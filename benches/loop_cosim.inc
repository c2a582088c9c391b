* ----------------------------------------------------------------------------
* loop_cosim.inc  logic bridges and tracker in d_cosim
* ----------------------------------------------------------------------------
* Needs loop_logic.vvp in the folder where ngspice runs, and the start nodes
* ctb*_start, ccb*_start and cfb*_start of loop_start.inc. Vectors are most
* significant bit first: inputs (rst_n, early, seld, clk), outputs (lock,
* loss_of_lock, ctb[31:0], decision, decision_early, early_held, seld_held,
* tick, ccb[12:0], cfb[5:0], stuck).

* Bridges
* One threshold at half the logic rail. With in_low below in_high the bridge
* passes UNKNOWN on a slow edge, and Icarus counts 0 to x and x to 1 as two
* rising edges.
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                                input_load=1f t_rise=20p t_fall=20p)
.model loop_vlog  d_cosim(simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50p)

* Start gates
* An adc_bridge on a solved node stops the transient operating point, and
* XSPICE outputs read 0 there. Until EN_OSC rises the logic reads 0 on EARLY,
* SELD and REF, and CT, CC and CF come from loop_start.inc at the codes that
* the logic holds in reset. From then on the gates pass the logic's pins unchanged.
Bearly      early_in 0 V = v(en_osc) > {vdd/2} ? v(early) : 0
Bseld       seld_in  0 V = v(en_osc) > {vdd/2} ? v(seld) : 0
Bref        ref_in   0 V = v(en_osc) > {vdd/2} ? v(ref) : 0
Bctb0       ctb0      0 V = v(en_osc) > {vdd/2} ? v(ctb0_l) : v(ctb0_start)
Bctb1       ctb1      0 V = v(en_osc) > {vdd/2} ? v(ctb1_l) : v(ctb1_start)
Bctb2       ctb2      0 V = v(en_osc) > {vdd/2} ? v(ctb2_l) : v(ctb2_start)
Bctb3       ctb3      0 V = v(en_osc) > {vdd/2} ? v(ctb3_l) : v(ctb3_start)
Bctb4       ctb4      0 V = v(en_osc) > {vdd/2} ? v(ctb4_l) : v(ctb4_start)
Bctb5       ctb5      0 V = v(en_osc) > {vdd/2} ? v(ctb5_l) : v(ctb5_start)
Bctb6       ctb6      0 V = v(en_osc) > {vdd/2} ? v(ctb6_l) : v(ctb6_start)
Bctb7       ctb7      0 V = v(en_osc) > {vdd/2} ? v(ctb7_l) : v(ctb7_start)
Bctb8       ctb8      0 V = v(en_osc) > {vdd/2} ? v(ctb8_l) : v(ctb8_start)
Bctb9       ctb9      0 V = v(en_osc) > {vdd/2} ? v(ctb9_l) : v(ctb9_start)
Bctb10      ctb10     0 V = v(en_osc) > {vdd/2} ? v(ctb10_l) : v(ctb10_start)
Bctb11      ctb11     0 V = v(en_osc) > {vdd/2} ? v(ctb11_l) : v(ctb11_start)
Bctb12      ctb12     0 V = v(en_osc) > {vdd/2} ? v(ctb12_l) : v(ctb12_start)
Bctb13      ctb13     0 V = v(en_osc) > {vdd/2} ? v(ctb13_l) : v(ctb13_start)
Bctb14      ctb14     0 V = v(en_osc) > {vdd/2} ? v(ctb14_l) : v(ctb14_start)
Bctb15      ctb15     0 V = v(en_osc) > {vdd/2} ? v(ctb15_l) : v(ctb15_start)
Bctb16      ctb16     0 V = v(en_osc) > {vdd/2} ? v(ctb16_l) : v(ctb16_start)
Bctb17      ctb17     0 V = v(en_osc) > {vdd/2} ? v(ctb17_l) : v(ctb17_start)
Bctb18      ctb18     0 V = v(en_osc) > {vdd/2} ? v(ctb18_l) : v(ctb18_start)
Bctb19      ctb19     0 V = v(en_osc) > {vdd/2} ? v(ctb19_l) : v(ctb19_start)
Bctb20      ctb20     0 V = v(en_osc) > {vdd/2} ? v(ctb20_l) : v(ctb20_start)
Bctb21      ctb21     0 V = v(en_osc) > {vdd/2} ? v(ctb21_l) : v(ctb21_start)
Bctb22      ctb22     0 V = v(en_osc) > {vdd/2} ? v(ctb22_l) : v(ctb22_start)
Bctb23      ctb23     0 V = v(en_osc) > {vdd/2} ? v(ctb23_l) : v(ctb23_start)
Bctb24      ctb24     0 V = v(en_osc) > {vdd/2} ? v(ctb24_l) : v(ctb24_start)
Bctb25      ctb25     0 V = v(en_osc) > {vdd/2} ? v(ctb25_l) : v(ctb25_start)
Bctb26      ctb26     0 V = v(en_osc) > {vdd/2} ? v(ctb26_l) : v(ctb26_start)
Bctb27      ctb27     0 V = v(en_osc) > {vdd/2} ? v(ctb27_l) : v(ctb27_start)
Bctb28      ctb28     0 V = v(en_osc) > {vdd/2} ? v(ctb28_l) : v(ctb28_start)
Bctb29      ctb29     0 V = v(en_osc) > {vdd/2} ? v(ctb29_l) : v(ctb29_start)
Bctb30      ctb30     0 V = v(en_osc) > {vdd/2} ? v(ctb30_l) : v(ctb30_start)
Bctb31      ctb31     0 V = v(en_osc) > {vdd/2} ? v(ctb31_l) : v(ctb31_start)
Bccb0       ccb0      0 V = v(en_osc) > {vdd/2} ? v(ccb0_l) : v(ccb0_start)
Bccb1       ccb1      0 V = v(en_osc) > {vdd/2} ? v(ccb1_l) : v(ccb1_start)
Bccb2       ccb2      0 V = v(en_osc) > {vdd/2} ? v(ccb2_l) : v(ccb2_start)
Bccb3       ccb3      0 V = v(en_osc) > {vdd/2} ? v(ccb3_l) : v(ccb3_start)
Bccb4       ccb4      0 V = v(en_osc) > {vdd/2} ? v(ccb4_l) : v(ccb4_start)
Bccb5       ccb5      0 V = v(en_osc) > {vdd/2} ? v(ccb5_l) : v(ccb5_start)
Bccb6       ccb6      0 V = v(en_osc) > {vdd/2} ? v(ccb6_l) : v(ccb6_start)
Bccb7       ccb7      0 V = v(en_osc) > {vdd/2} ? v(ccb7_l) : v(ccb7_start)
Bccb8       ccb8      0 V = v(en_osc) > {vdd/2} ? v(ccb8_l) : v(ccb8_start)
Bccb9       ccb9      0 V = v(en_osc) > {vdd/2} ? v(ccb9_l) : v(ccb9_start)
Bccb10      ccb10     0 V = v(en_osc) > {vdd/2} ? v(ccb10_l) : v(ccb10_start)
Bccb11      ccb11     0 V = v(en_osc) > {vdd/2} ? v(ccb11_l) : v(ccb11_start)
Bccb12      ccb12     0 V = v(en_osc) > {vdd/2} ? v(ccb12_l) : v(ccb12_start)
Bcfb0       cfb0      0 V = v(en_osc) > {vdd/2} ? v(cfb0_l) : v(cfb0_start)
Bcfb1       cfb1      0 V = v(en_osc) > {vdd/2} ? v(cfb1_l) : v(cfb1_start)
Bcfb2       cfb2      0 V = v(en_osc) > {vdd/2} ? v(cfb2_l) : v(cfb2_start)
Bcfb3       cfb3      0 V = v(en_osc) > {vdd/2} ? v(cfb3_l) : v(cfb3_start)
Bcfb4       cfb4      0 V = v(en_osc) > {vdd/2} ? v(cfb4_l) : v(cfb4_start)
Bcfb5       cfb5      0 V = v(en_osc) > {vdd/2} ? v(cfb5_l) : v(cfb5_start)

* Logic
Alogic_in   [rst_n early_in seld_in ref_in] [rst_n_d early_d seld_d ref_d] to_logic
Alogic      [rst_n_d early_d seld_d ref_d]
+           [lock_d loss_d ctb31_d ctb30_d ctb29_d ctb28_d ctb27_d ctb26_d
+           ctb25_d ctb24_d ctb23_d ctb22_d ctb21_d ctb20_d ctb19_d ctb18_d
+           ctb17_d ctb16_d ctb15_d ctb14_d ctb13_d ctb12_d ctb11_d ctb10_d ctb9_d
+           ctb8_d ctb7_d ctb6_d ctb5_d ctb4_d ctb3_d ctb2_d ctb1_d ctb0_d
+           decision_d decision_early_d early_held_d seld_held_d tick_d
+           ccb12_d ccb11_d ccb10_d ccb9_d ccb8_d ccb7_d ccb6_d ccb5_d ccb4_d ccb3_d ccb2_d ccb1_d ccb0_d
+           cfb5_d cfb4_d cfb3_d cfb2_d cfb1_d cfb0_d stuck_d] loop_vlog
Alogic_out  [lock_d loss_d ctb31_d ctb30_d ctb29_d ctb28_d ctb27_d ctb26_d
+           ctb25_d ctb24_d ctb23_d ctb22_d ctb21_d ctb20_d ctb19_d ctb18_d
+           ctb17_d ctb16_d ctb15_d ctb14_d ctb13_d ctb12_d ctb11_d ctb10_d ctb9_d
+           ctb8_d ctb7_d ctb6_d ctb5_d ctb4_d ctb3_d ctb2_d ctb1_d ctb0_d
+           decision_d decision_early_d early_held_d seld_held_d tick_d
+           ccb12_d ccb11_d ccb10_d ccb9_d ccb8_d ccb7_d ccb6_d ccb5_d ccb4_d ccb3_d ccb2_d ccb1_d ccb0_d
+           cfb5_d cfb4_d cfb3_d cfb2_d cfb1_d cfb0_d stuck_d]
+           [lock loss ctb31_l ctb30_l ctb29_l ctb28_l ctb27_l ctb26_l ctb25_l ctb24_l ctb23_l
+           ctb22_l ctb21_l ctb20_l ctb19_l ctb18_l ctb17_l ctb16_l ctb15_l ctb14_l ctb13_l ctb12_l
+           ctb11_l ctb10_l ctb9_l ctb8_l ctb7_l ctb6_l ctb5_l ctb4_l ctb3_l ctb2_l ctb1_l ctb0_l decision
+           decision_early early_held seld_held tick
+           ccb12_l ccb11_l ccb10_l ccb9_l ccb8_l ccb7_l ccb6_l ccb5_l ccb4_l ccb3_l ccb2_l ccb1_l ccb0_l
+           cfb5_l cfb4_l cfb3_l cfb2_l cfb1_l cfb0_l stuck] from_logic
