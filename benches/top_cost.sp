* DAPLO analog top at held codes, cost of a cycle and power by blocks
* ----------------------------------------------------------------------------
* top_cost.sp  whole analog top at held codes, no logic
* ----------------------------------------------------------------------------

.include top_corner.inc

* ----------------------------------------------------------------------------
* Transient settings
* ----------------------------------------------------------------------------
* The lock deck's options, so that the cost compares with bench loop

.option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 trtol=3 xtrtol=3

.param osc_enable  = 400n
.param ref_source  = 1k
.param load_ckout  = 10.5f

* ----------------------------------------------------------------------------
* Chip rail and reference
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vrefin   vref_src 0 {vref}
Rrefin   vref_src vrefin 50k
* reference route from the chip's reference, about 300 um
Crefin   vrefin   0 {50f*cscale}

* ----------------------------------------------------------------------------
* Control inputs held during the run
* ----------------------------------------------------------------------------
* Injection stays on from the start, and the first REF rising edge starts
* the oscillator from park. The codes are ideal levels, as the lock deck's
* start gates and bridges drive them.

Ven_reg  en_reg   0 {vdd}
Ven_osc  en_osc   0 PWL(0 0 {osc_enable} 0 {osc_enable+50p} {vdd})
Vtrial   trial    0 0
Vinj     inj_en   0 {vdd}
Varm     arm      0 {vdd}

.include top_codes.inc
.include top_stimulus.inc
Rrefclk  ref_src  ref {ref_source}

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
save v(ref) v(xdut.refl) v(xdut.pgb) v(xdut.x) v(xdut.cmp) v(xdut.vreg) i(vdd)

* Transient operating point, as in the lock deck
optran 0 0 0 $&opstep 10u $&ramp

* Settling, then the judged window between two breakpoints. The rusage
* figures at each breakpoint count from the start of the transient, so the
* window's own figures are the differences.
stop when time > $&window_start
tran 1n $&tstop 0 $&tmax
echo cost mark: window start
rusage all
delete all
stop when time > $&window_stop
resume
echo cost mark: window stop
rusage all
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata top_cost.txt v(ref) v(xdut.refl) v(xdut.pgb) v(xdut.x) v(xdut.cmp) v(xdut.vreg) i(vdd)
echo cost mark: end
rusage all
.endc

.end
