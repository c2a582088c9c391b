* ----------------------------------------------------------------------------
* loop_cosim.inc  logic bridges and tracker in d_cosim
* ----------------------------------------------------------------------------
* Needs loop_logic.vvp in the folder where ngspice runs. Vectors are most
* significant bit first: inputs (rst_n, early, clk), outputs (lock,
* loss_of_lock, ctb[31:0], decision, decision_early, early_held, tick).

* Bridges
* One threshold at half the logic rail. With in_low below in_high the bridge
* passes UNKNOWN on a slow edge, and Icarus counts 0 to x and x to 1 as two
* rising edges.
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                                input_load=1f t_rise=20p t_fall=20p)
.model loop_vlog  d_cosim(simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50p)

* Logic
Alogic_in   [rst_n early ref] [rst_n_d early_d ref_d] to_logic
Alogic      [rst_n_d early_d ref_d]
+           [lock_d loss_d ctb31_d ctb30_d ctb29_d ctb28_d ctb27_d ctb26_d
+           ctb25_d ctb24_d ctb23_d ctb22_d ctb21_d ctb20_d ctb19_d ctb18_d
+           ctb17_d ctb16_d ctb15_d ctb14_d ctb13_d ctb12_d ctb11_d ctb10_d ctb9_d
+           ctb8_d ctb7_d ctb6_d ctb5_d ctb4_d ctb3_d ctb2_d ctb1_d ctb0_d
+           decision_d decision_early_d early_held_d tick_d] loop_vlog
Alogic_out  [lock_d loss_d ctb31_d ctb30_d ctb29_d ctb28_d ctb27_d ctb26_d
+           ctb25_d ctb24_d ctb23_d ctb22_d ctb21_d ctb20_d ctb19_d ctb18_d
+           ctb17_d ctb16_d ctb15_d ctb14_d ctb13_d ctb12_d ctb11_d ctb10_d ctb9_d
+           ctb8_d ctb7_d ctb6_d ctb5_d ctb4_d ctb3_d ctb2_d ctb1_d ctb0_d
+           decision_d decision_early_d early_held_d tick_d]
+           [lock loss ctb31 ctb30 ctb29 ctb28 ctb27 ctb26 ctb25 ctb24 ctb23
+           ctb22 ctb21 ctb20 ctb19 ctb18 ctb17 ctb16 ctb15 ctb14 ctb13 ctb12
+           ctb11 ctb10 ctb9 ctb8 ctb7 ctb6 ctb5 ctb4 ctb3 ctb2 ctb1 ctb0 decision
+           decision_early early_held tick] from_logic
