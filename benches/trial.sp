* DAPLO trial against injection on the regulator
* ----------------------------------------------------------------------------
* trial.sp  injected groups, then a trial from park
* ----------------------------------------------------------------------------
* Run from a folder that holds trial_setup.sp (corner, options, timing and
* codes), as benches/trial.py writes it. REF edge k rises at
* t_start + k*t_ref, and S stands for the parameter groups. Edges 0 to S end
* S injected groups at the held codes. The last of them runs in trial mode,
* which changes nothing before its judging edge, and it parks on edge S. From
* there the timing is the logic's trial cycle of three REF periods: ARM rises
* after edge S+1 and falls after S+2, edge S+2 restarts the oscillator and
* S+3 judges the trial.

.include trial_setup.sp

.param e_trial = {t_start+(groups-1)*t_ref+t_logic}

* ----------------------------------------------------------------------------
* Chip rail and reference
* ----------------------------------------------------------------------------
* DC from t = 0, so that the transient operating point settles the regulator
* and the stack nodes.
Vdd      vdd      0 {vdd}
Vrefin   vref_src 0 {vref}
Rrefin   vref_src vrefin 50k
Crefin   vrefin   0 {50f*cscale}

* ----------------------------------------------------------------------------
* Reference clock
* ----------------------------------------------------------------------------
* High from the start until t_ref_fall, so that the divider's input latches
* see the first logic levels, then a square wave from t_start.
Vrefpre  ref_pre  0 PWL(0 {vdd} {t_ref_fall} {vdd} {t_ref_fall+t_ref_edge} 0)
Vrefclk  ref_src  ref_pre PULSE(0 {vdd} {t_start} {t_ref_edge} {t_ref_edge}
+                       {t_ref/2-t_ref_edge} {t_ref})
Rrefclk  ref_src  ref {r_ref}
Crefclk  ref      0 {c_drive*cscale}

* ----------------------------------------------------------------------------
* Logic outputs
* ----------------------------------------------------------------------------
* The logic moves its outputs t_logic after a REF edge. EN_OSC holds X low
* through the operating point.
Ven_reg  en_reg   0 {vdd}
Ven_osc  en_osc_d 0 PWL(0 0 {t_enable} 0 {t_enable+t_logic_edge} {vdd})
Ren_osc  en_osc_d en_osc {r_logic}
Cen_osc  en_osc   0 {c_drive*cscale}

* injection until edge S-1, trials after it
Vtrial   trial_d  0 PWL(0 0 {e_trial} 0 {e_trial+t_logic_edge} {vdd})
Rtrial   trial_d  trial {r_logic}
Ctrial   trial    0 {c_drive*cscale}
Vinj     inj_en_d 0 PWL(0 {vdd} {e_trial} {vdd} {e_trial+t_logic_edge} 0)
Rinj     inj_en_d inj_en {r_logic}
Cinj     inj_en   0 {c_drive*cscale}

* ARM high through injection, then for the REF period before the restart
Varm     arm_d    0 PWL(0 {vdd} {e_trial} {vdd} {e_trial+t_logic_edge} 0
+                       {e_trial+2*t_ref} 0 {e_trial+2*t_ref+t_logic_edge} {vdd}
+                       {e_trial+3*t_ref} {vdd} {e_trial+3*t_ref+t_logic_edge} 0)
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
+ ckout early nth seld daplo_analog
Cload    ckout    0 {10.5f*cscale}

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* Newton, gmin and source stepping fail on the middle nodes of deselected
* stacks, so the operating point comes from a transient of 10 us in 10 ns
* steps with X held low by EN_OSC. No uic: the run starts from that point.
* The deselected coarse stacks have their middle nodes tied, so 10 us
* settles the array as well as 300 us did before the tie. The bench repeats
* a run whose operating point fails once with 1 ns steps in it (ff).
.control
optran 0 0 0 10n 10u 0
save v(ref) v(xdut.refl) v(xdut.x) v(xdut.cmp) v(xdut.pgb) v(xdut.vreg) v(xdut.park) v(early)
tran 1n $&t_stop 0 $&max_step
wrdata trial.txt v(ref) v(xdut.refl) v(xdut.x) v(xdut.cmp) v(xdut.pgb) v(xdut.vreg) v(xdut.park)
+ v(early)
rusage all
.endc
.end
