* DAPLO trial against injection on the regulator
* ----------------------------------------------------------------------------
* trial.sp  injected groups, then two trials from park
* ----------------------------------------------------------------------------
* Run from a folder that holds trial_setup.sp (corner, options, timing and
* codes), as benches/trial.py writes it. REF edge k rises at
* t_start + k*t_ref. Edge 0 restarts the oscillator from its held start, the
* same state as a park after ARM, so the group it starts is a trial. Edge 1
* starts an injected group, judged at edge 2. The divider then parks, the
* code inputs step and ARM rises half a REF period ahead of edge 3, which
* starts a second trial judged at edge 4.

.include trial_setup.sp

* ----------------------------------------------------------------------------
* Chip rail and reference
* ----------------------------------------------------------------------------
Vdd      vdd      0 PWL(0 0 {t_ramp} {vdd})
Vrefin   vref_src 0 PWL(0 0 {t_ramp} {vref})
Rrefin   vref_src vrefin 50k
Crefin   vrefin   0 {50f*cscale}

* ----------------------------------------------------------------------------
* Reference clock
* ----------------------------------------------------------------------------
* High from the start until t_ref_fall, so that the divider's input latches
* see the first logic levels, then a square wave from t_start.
Vrefpre  ref_pre  0 PWL(0 0 {t_ramp} {vdd} {t_ref_fall} {vdd} {t_ref_fall+t_ref_edge} 0)
Vrefclk  ref_src  ref_pre PULSE(0 {vdd} {t_start} {t_ref_edge} {t_ref_edge}
+                       {t_ref/2-t_ref_edge} {t_ref})
Rrefclk  ref_src  ref {r_ref}
Crefclk  ref      0 {c_drive*cscale}

* ----------------------------------------------------------------------------
* Logic outputs
* ----------------------------------------------------------------------------
* The logic moves its outputs t_logic after a REF edge.
Ven_reg  en_reg_d 0 PWL(0 0 {t_ramp} {vdd})
Ren_reg  en_reg_d en_reg {r_logic}
Cen_reg  en_reg   0 {c_drive*cscale}
Ven_osc  en_osc_d 0 PWL(0 0 {t_enable} 0 {t_enable+t_logic_edge} {vdd})
Ren_osc  en_osc_d en_osc {r_logic}
Cen_osc  en_osc   0 {c_drive*cscale}

* trial, injection from edge 0, trial again from edge 1
Vtrial   trial_d  0 PWL(0 0 {t_ramp} {vdd}
+                       {t_start+t_logic} {vdd} {t_start+t_logic+t_logic_edge} 0
+                       {t_start+t_ref+t_logic} 0 {t_start+t_ref+t_logic+t_logic_edge} {vdd})
Rtrial   trial_d  trial {r_logic}
Ctrial   trial    0 {c_drive*cscale}
Vinj     inj_en_d 0 PWL(0 0 {t_start+t_logic} 0 {t_start+t_logic+t_logic_edge} {vdd}
+                       {t_start+t_ref+t_logic} {vdd} {t_start+t_ref+t_logic+t_logic_edge} 0)
Rinj     inj_en_d inj_en {r_logic}
Cinj     inj_en   0 {c_drive*cscale}

* ARM low through the last cycle of each group that parks
Varm     arm_d    0 PWL(0 0 {t_ramp} {vdd}
+                       {t_start+1*t_ref+t_logic} {vdd} {t_start+1*t_ref+t_logic+t_logic_edge} 0
+                       {t_start+2*t_ref+t_logic} 0 {t_start+2*t_ref+t_logic+t_logic_edge} {vdd}
+                       {t_start+3*t_ref+t_logic} {vdd} {t_start+3*t_ref+t_logic+t_logic_edge} 0)
Rarm     arm_d    arm {r_logic}
Carm     arm      0 {c_drive*cscale}

* ----------------------------------------------------------------------------
* Analog top level
* ----------------------------------------------------------------------------
Xdut vdd 0 vrefin en_reg ref en_osc trial inj_en arm band n0 n1 n2 n3
+ ccb0 ccb1 ccb2 ccb3 ccb4 ccb5 ccb6 ccb7 ccb8 ccb9 ccb10 ccb11 ccb12
+ cfb0 cfb1 cfb2 cfb3 cfb4 cfb5
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ctb8 ctb9 ctb10 ctb11 ctb12 ctb13 ctb14 ctb15
+ ctb16 ctb17 ctb18 ctb19 ctb20 ctb21 ctb22 ctb23 ctb24 ctb25 ctb26 ctb27 ctb28 ctb29
+ ctb30 ctb31
+ ckout early nth daplo_analog
Cload    ckout    0 {10.5f*cscale}

.control
save v(ref) v(xdut.x) v(xdut.cmp) v(xdut.pgb) v(xdut.vreg) v(xdut.park) v(early)
tran 1n $&t_stop 0 $&max_step uic
wrdata trial.txt v(ref) v(xdut.x) v(xdut.cmp) v(xdut.pgb) v(xdut.vreg) v(xdut.park) v(early)
.endc
.end
