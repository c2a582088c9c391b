* DAPLO rail step of the free-running oscillator on its regulator
* ----------------------------------------------------------------------------
* supply.sp  rail step with codes held, regulator and oscillator
* ----------------------------------------------------------------------------
* Run from a folder that holds supply_setup.sp (corner, options, timing and
* codes), as benches/supply.py writes it. The held run of the bench is this
* deck with step_frac = 0. A start run ends shortly before the step and leaves
* its node voltages in snapshot.ic, and the held and step runs go on from them.

.include supply_setup.sp

* ----------------------------------------------------------------------------
* Chip rail and reference
* ----------------------------------------------------------------------------
* Every rail is at its DC value from t = 0, so that the transient operating
* point settles the regulator and the stack nodes. The rail steps by
* step_frac of its corner value at t_up and back again at t_down.
Vdd      vdd      0 PWL(0 {vdd} {t_up} {vdd} {t_up+t_edge} {vdd*(1+step_frac)}
+                       {t_down} {vdd*(1+step_frac)} {t_down+t_edge} {vdd})
Vrefin   vref_src 0 {vref}
Rrefin   vref_src vrefin 50k
Crefin   vrefin   0 {50f*cscale}
Ven_reg  en_reg   0 {vdd}
Xldo     vdd 0 vrefin en_reg vreg ldo
Cw_vreg  vreg     0 {cwire*cscale}

* ----------------------------------------------------------------------------
* Logic and divider outputs
* ----------------------------------------------------------------------------
* EN_OSC holds X low through the operating point and releases it at
* t_enable. With SEL low the comparator ends every cycle.
Ven_osc  en_osc_d 0 PWL(0 {en_start} {t_enable} {en_start} {t_enable+t_logic_edge} {vdd})
Ren_osc  en_osc_d en_osc {r_logic}
Cen_osc  en_osc   0 {c_drive*cscale}
Vpark    park     0 0
Vhold    hold     0 0
Vrefl    refl     0 0
Vsel     sel      0 0

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xosc vreg 0 ccb0 ccb1 ccb2 ccb3 ccb4 ccb5 ccb6 ccb7 ccb8 ccb9 ccb10 ccb11 ccb12
+ cfb0 cfb1 cfb2 cfb3 cfb4 cfb5
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ctb8 ctb9 ctb10 ctb11 ctb12 ctb13 ctb14 ctb15
+ ctb16 ctb17 ctb18 ctb19 ctb20 ctb21 ctb22 ctb23 ctb24 ctb25 ctb26 ctb27 ctb28 ctb29
+ ctb30 ctb31
+ band park hold en_osc refl sel x cmp p pgb dclo

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* Newton, gmin and source stepping fail on the middle nodes of deselected
* stacks, so the operating point comes from a transient of 10 us in 10 ns
* steps with X held low by EN_OSC. A run that goes on from a snapshot solves a
* plain operating point with every node held at its stored voltage (.ic), so
* every device starts with its charge at that state (uic would start from
* zero charge).
.control
save v(vdd) v(x) v(vreg) v(pgb)
if $&from_snapshot eq 0
  optran 0 0 0 10n 10u 0
end
tran 1n $&t_stop 0 $&max_step
wrdata supply.txt v(vdd) v(x) v(vreg) v(pgb)
if $&write_snapshot
  wrnodev snapshot.ic
end
rusage all
.endc
.end
