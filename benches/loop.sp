* DAPLO closed loop on transistors, tracker, fine step and lock detect in d_cosim
* ----------------------------------------------------------------------------
* loop.sp  whole analog top with the finer tracker in the loop
* ----------------------------------------------------------------------------
* benches/loop.py writes the include files and the logic into a run folder
* and runs this deck there. To rerun by hand, open that folder and call
*   ngspice -b loop.sp
*   loop_corner.inc     corner header, cell netlist, dclo.sp, daplo_analog.sp
*   loop_codes.inc      N and BAND sources
*   loop_stimulus.inc   REF source, logic reset, stop time and maximum step
*   loop_start.inc      CT, CC and CF start levels held until EN_OSC rises
*   loop_cosim.inc      bridges and d_cosim instance (from benches/)
*   loop_logic.vvp      tracker, fine step and lock detect, start codes,
*                       D, R and Q built in

.include loop_corner.inc

* ----------------------------------------------------------------------------
* Transient settings
* ----------------------------------------------------------------------------
* OSDI devices carry no convergence test of their own, so Newton can accept a
* false root at a comparator trip (every node jumps by volts) and stop a few
* steps later with "timestep too small". At a truncation bound of 7 such stops
* came every 15 to 70 oscillator cycles, because a step of some tenths of a ns
* entered the edge of the comparator's second stage; at 3 the six-REF-cycle
* runs of this deck at tt finished.
*   method=trap   no numerical damping of the ramp on X
*   reltol=1e-4   ten times the default accuracy, for the slow ramp on X
*   chgtol=1e-18  charge error of 1 aC, 2e-5 of the 50 fC to trip
*   rshunt=1e15   gives floating stack nodes a DC path, about 0.45 fA a node
*                 at 0.45 V, against a finer unit of some hundred fA
*   trtol=3       truncation bound, and xtrtol=3 the same with XSPICE devices
* The rail check of the bench catches a false root that runs on.
.option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 trtol=3 xtrtol=3

.param osc_enable  = 400n
.param ref_source  = 1k
.param load_ckout  = 10.5f
.csparam vdd_logic = {vdd}

* ----------------------------------------------------------------------------
* Chip rail and reference
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vrefin   vref_src 0 {vref}
Rrefin   vref_src vrefin 50k
* reference route from the chip's reference, about 300 um
Crefin   vrefin   0 {50f*cscale}

* ----------------------------------------------------------------------------
* Logic outputs held during the run
* ----------------------------------------------------------------------------
* Injection stays on from the start. The first REF rising edge starts the
* oscillator from park.

Ven_reg  en_reg   0 {vdd}
Ven_osc  en_osc   0 PWL(0 0 {osc_enable} 0 {osc_enable+50p} {vdd})
Vtrial   trial    0 0
Vinj     inj_en   0 {vdd}
Varm     arm      0 {vdd}

.include loop_codes.inc
.include loop_stimulus.inc
Rrefclk  ref_src  ref {ref_source}

* ----------------------------------------------------------------------------
* Logic: tracker, fine step and lock detect
* ----------------------------------------------------------------------------

.include loop_start.inc
.include loop_cosim.inc

* ----------------------------------------------------------------------------
* Analog top level
* ----------------------------------------------------------------------------

Xdut vdd 0 vrefin en_reg ref en_osc trial inj_en arm band n0 n1 n2 n3
+ ccb0 ccb1 ccb2 ccb3 ccb4 ccb5 ccb6 ccb7 ccb8 ccb9 ccb10 ccb11 ccb12
+ cfb0 cfb1 cfb2 cfb3 cfb4 cfb5
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ctb8 ctb9 ctb10 ctb11 ctb12 ctb13
+ ctb14 ctb15 ctb16 ctb17 ctb18 ctb19 ctb20 ctb21 ctb22 ctb23 ctb24 ctb25
+ ctb26 ctb27 ctb28 ctb29 ctb30 ctb31
+ ckout early nth seld daplo_analog
* 10 fF of output route plus one logic clock pin
Cload    ckout    0 {load_ckout*cscale}

.control
save v(ref) v(xdut.refl) v(xdut.pgb) v(xdut.x) v(xdut.sel) v(xdut.cmp) v(xdut.vreg) v(early)
+    v(lock) v(loss) v(decision) v(decision_early) v(tick) i(vdd)
+    v(ctb0) v(ctb1) v(ctb2) v(ctb3) v(ctb4) v(ctb5) v(ctb6) v(ctb7) v(ctb8)
+    v(ctb9) v(ctb10) v(ctb11) v(ctb12) v(ctb13) v(ctb14) v(ctb15) v(ctb16)
+    v(ctb17) v(ctb18) v(ctb19) v(ctb20) v(ctb21) v(ctb22) v(ctb23) v(ctb24)
+    v(ctb25) v(ctb26) v(ctb27) v(ctb28) v(ctb29) v(ctb30) v(ctb31) v(seld)
+    v(cfb0) v(cfb1) v(cfb2) v(cfb3) v(cfb4) v(cfb5) v(stuck)
* The run starts from a transient operating point: 10 us in 10 ns steps with
* EN_OSC low, which settles the regulator and the inner nodes of the stacked
* units with X held low. From 0 V (uic) those nodes charge through leakage
* alone and the period drifts for tens of microseconds. The maximum step
* (tmax) is 1 ns, because at 5 ns Newton settled on a false root at trips. A
* run that stops on "timestep too small" is repeated once at 0.7 ns. Where
* the operating point itself fails (ff, some CT codes), the rerun takes it in
* 1 ns steps (opstep) with the rails at full value, and a second rerun ramps
* the rails over 2 us of it (ramp) as well.
optran 0 0 0 $&opstep 10u $&ramp
tran 1n $&tstop 0 $&tmax
let ctn = 32 - (v(ctb0)+v(ctb1)+v(ctb2)+v(ctb3)+v(ctb4)+v(ctb5)+v(ctb6)+v(ctb7)
+              +v(ctb8)+v(ctb9)+v(ctb10)+v(ctb11)+v(ctb12)+v(ctb13)+v(ctb14)
+              +v(ctb15)+v(ctb16)+v(ctb17)+v(ctb18)+v(ctb19)+v(ctb20)+v(ctb21)
+              +v(ctb22)+v(ctb23)+v(ctb24)+v(ctb25)+v(ctb26)+v(ctb27)+v(ctb28)
+              +v(ctb29)+v(ctb30)+v(ctb31))/vdd_logic
let cfn = 63 - (v(cfb0)+2*v(cfb1)+4*v(cfb2)+8*v(cfb3)+16*v(cfb4)+32*v(cfb5))/vdd_logic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(xdut.refl) v(xdut.pgb) v(xdut.x) v(xdut.sel) v(xdut.cmp) v(xdut.vreg)
+    v(early) v(lock) v(loss) v(decision) v(decision_early) v(tick) i(vdd) ctn v(seld)
+    cfn v(stuck)
rusage all
.endc

.end
