* DCLO free run on its regulator with VREFIN off its nominal value
* ----------------------------------------------------------------------------
* model_vreg.sp  free-running dclo at fixed codes, VREFIN moved
* ----------------------------------------------------------------------------
* benches/model.py writes the include files into a run folder and runs this
* deck there, once with VREFIN a little below and once a little above its
* nominal value, so that VREG follows through the regulator.
* To rerun by hand, open that folder and call ngspice -b model_vreg.sp.
*   model_corner.inc  corner header, cell netlist and dclo.sp
*   model_codes.inc   BAND, CC, CF and CT sources (code inputs active low)
*   model_run.inc     reference level (vref_level), stop time (tstop) and
*                     maximum step (tmax)

.include model_corner.inc

* ----------------------------------------------------------------------------
* Transient settings
* ----------------------------------------------------------------------------
.option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 trtol=3 xtrtol=3

.include model_run.inc
.include model_codes.inc

* ----------------------------------------------------------------------------
* Regulator and held logic inputs
* ----------------------------------------------------------------------------
* EN_OSC holds X at ground through the operating point, then releases it
* with a 100 ps edge through 10 kOhm.

Vdd      vdd      0 {vdd}
Vrefin   vref_src 0 {vref_level}
Rrefin   vref_src vrefin 50k
Crefin   vrefin   0 {50f*cscale}
Ven_reg  en_reg   0 {vdd}
Xldo     vdd 0 vrefin en_reg vreg ldo
Ven      en_drive 0 PWL(0 0 2n 0 2.1n {vdd})
Ren      en_drive en 10k
Vpark    park     0 0
Vhold    hold     0 0
Vrefl    refl     0 0
Vsel     sel      0 0

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

Xdut vreg 0 ccb0 ccb1 ccb2 ccb3 ccb4 ccb5 ccb6 ccb7 ccb8 ccb9 ccb10 ccb11 ccb12
+ cfb0 cfb1 cfb2 cfb3 cfb4 cfb5
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ctb8 ctb9 ctb10 ctb11 ctb12 ctb13
+ ctb14 ctb15 ctb16 ctb17 ctb18 ctb19 ctb20 ctb21 ctb22 ctb23 ctb24 ctb25
+ ctb26 ctb27 ctb28 ctb29 ctb30 ctb31
+ band park hold en refl sel x cmp p pgb dclo

.control
* Newton and its stepping fail on the middle nodes of deselected stacks, so
* the operating point comes from a transient of 10 us in 10 ns steps.
optran 0 0 0 10n 10u 0
save v(x) v(xdut.xpulse.rst) v(vreg)
tran 1n $&tstop 0 $&tmax
wrdata model_vreg.txt v(x) v(xdut.xpulse.rst) v(vreg)
rusage all
.endc

.end
