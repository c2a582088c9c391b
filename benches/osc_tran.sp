* DCLO free-running on its regulator at fixed codes
* ----------------------------------------------------------------------------
* osc_tran.sp  free-running dclo at one code
* ----------------------------------------------------------------------------
* benches/osc.py writes the include files into a run folder and runs this
* deck there. To rerun by hand, open that folder and call
*   ngspice -b osc_tran.sp
*   osc_corner.inc   corner header, cell netlist and dclo.sp
*   osc_rail.inc     regulator from VDD with VREFIN through 50 kOhm, or an
*                    ideal 0.45 V rail for the comparison run
*   osc_codes.inc    BAND, CC, CF and CT sources (code inputs active low); in
*                    a run with code steps, the changing bits through a latch
*                    clocked by the reset pulse
*   osc_stop.inc     stop time (tstop) and maximum step (tmax)
*   finer_hold.inc   switches that hold the finer stack nodes at their DC
*                    values through the operating point (benches/finer_hold.py)

.include osc_corner.inc

* ----------------------------------------------------------------------------
* Transient settings
* ----------------------------------------------------------------------------
.option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 trtol=3 xtrtol=3

.include osc_rail.inc
.include osc_codes.inc
.include osc_stop.inc
.include finer_hold.inc

.param enable_at = 2n

* ----------------------------------------------------------------------------
* Held logic inputs
* ----------------------------------------------------------------------------
* EN_OSC holds X at ground through the operating point, then releases it
* with a 100 ps edge through 10 kOhm.

Ven      en_drive 0 PWL(0 0 {enable_at} 0 {enable_at+100p} {vdd})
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
* The run starts from the operating point with X held low by EN_OSC. Newton,
* gmin and source stepping all fail on the middle nodes of deselected stacks
* (the kit cards reach nan), so the operating point is found by a transient of
* 10 us in 10 ns steps, which settles the regulator and the coarse and fine
* stack nodes. The finer stack nodes, which their unit current alone charges
* (about 29 GOhm a node at ss), are held at their DC values through it.
optran 0 0 0 10n 10u 0
save v(x) v(xdut.xpulse.rst) v(vreg)
tran 1n $&tstop 0 $&tmax
* twelve digits, because the code latch leaves time points closer than the
* default nine digits tell apart
set numdgt=12
wrdata osc.txt v(x) v(xdut.xpulse.rst) v(vreg)
rusage all
.endc

.end
