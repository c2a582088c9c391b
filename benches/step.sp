* DCLO on its regulator, CT stepped by one finer unit
* ----------------------------------------------------------------------------
* step.sp  finer step response of the free-running dclo
* ----------------------------------------------------------------------------
* benches/step.py writes the include files into its run folder and runs this
* deck there. To rerun by hand, open that folder and call
*   ngspice -b step.sp
*   step_corner.inc   corner header, cell netlist and dclo.sp
*   step_rail.inc     regulator from VDD with VREFIN through 50 kOhm
*   step_codes.inc    BAND, CC, CF and CT sources, CTB16 (the stepped unit) driven
*                     through a logic output impedance
*   step_stop.inc     stop time (tstop) and maximum step (tmax)
*   step_start.inc    start from the transient operating point, or from the
*                     node voltages that an earlier run left in snapshot.ic

.include step_corner.inc

* ----------------------------------------------------------------------------
* Transient settings
* ----------------------------------------------------------------------------
.option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 trtol=3 xtrtol=3

.include step_start.inc
.include step_rail.inc
.include step_codes.inc
.include step_stop.inc

* ----------------------------------------------------------------------------
* Held logic inputs
* ----------------------------------------------------------------------------
* No injection: SEL and REFL stay low, so the oscillator runs free.

Ven      en_drive 0 PWL(0 {en_start} {enable_at} {en_start} {enable_at+100p} {vdd})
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
* The operating point is a 10 us transient with X held low, as in osc_tran.sp,
* because Newton alone fails on the deselected coarse and fine stacks. A run
* that goes on from a snapshot solves a plain operating point with every node
* held at its stored voltage (.ic), which gives each device its charge there.
* With uic the device charges started from zero, and X fell from 147 mV to
* 4 mV within 10 ps.
save v(x) v(xdut.xpulse.rst) v(vreg) v(ctb16)
if $&from_snapshot eq 0
  optran 0 0 0 10n 10u 0
end
tran 1n $&tstop 0 $&tmax
wrdata step.txt v(x) v(xdut.xpulse.rst) v(vreg) v(ctb16)
if $&write_snapshot
  wrnodev snapshot.ic
end
rusage all
.endc

.end
