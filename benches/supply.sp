* DAPLO rail step of the free-running oscillator on its regulator
* ----------------------------------------------------------------------------
* supply.sp  rail step with codes held, regulator and oscillator
* ----------------------------------------------------------------------------
* Run from a folder that holds supply_setup.sp (corner, options, timing and
* codes), as benches/supply.py writes it.

.include supply_setup.sp

* ----------------------------------------------------------------------------
* Chip rail and reference
* ----------------------------------------------------------------------------
* The rail steps by step_frac of its corner value with a t_edge ramp, and
* back again at t_down.
Vdd      vdd      0 PWL(0 0 {t_ramp} {vdd} {t_up} {vdd} {t_up+t_edge} {vdd*(1+step_frac)}
+                       {t_down} {vdd*(1+step_frac)} {t_down+t_edge} {vdd})
Vrefin   vref_src 0 PWL(0 0 {t_ramp} {vref})
Rrefin   vref_src vrefin 50k
Crefin   vrefin   0 {50f*cscale}

* ----------------------------------------------------------------------------
* Reference clock and logic outputs
* ----------------------------------------------------------------------------
* One REF edge starts the oscillator with injection on, and injection drops
* a quarter REF period later, so every later cycle is ended by the comparator.
Vrefclk  ref_src  0 PWL(0 0 {t_ramp} {vdd} {t_ref_fall} {vdd} {t_ref_fall+t_ref_edge} 0
+                       {t_start} 0 {t_start+t_ref_edge} {vdd}
+                       {t_start+t_ref/2} {vdd} {t_start+t_ref/2+t_ref_edge} 0)
Rrefclk  ref_src  ref {r_ref}
Crefclk  ref      0 {c_drive*cscale}

Ven_reg  en_reg_d 0 PWL(0 0 {t_ramp} {vdd})
Ren_reg  en_reg_d en_reg {r_logic}
Cen_reg  en_reg   0 {c_drive*cscale}
Ven_osc  en_osc_d 0 PWL(0 0 {t_enable} 0 {t_enable+t_logic_edge} {vdd})
Ren_osc  en_osc_d en_osc {r_logic}
Cen_osc  en_osc   0 {c_drive*cscale}
Vinj     inj_en_d 0 PWL(0 0 {t_ramp} {vdd} {t_start+t_ref/4} {vdd} {t_start+t_ref/4+t_logic_edge} 0)
Rinj     inj_en_d inj_en {r_logic}
Cinj     inj_en   0 {c_drive*cscale}
Varm     arm_d    0 PWL(0 0 {t_ramp} {vdd})
Rarm     arm_d    arm {r_logic}
Carm     arm      0 {c_drive*cscale}
Vtrial   trial    0 0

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
save v(vdd) v(xdut.x) v(xdut.vreg) v(xdut.pgb)
tran 1n $&t_stop 0 $&max_step uic
wrdata supply.txt v(vdd) v(xdut.x) v(xdut.vreg) v(xdut.pgb)
.endc
.end
