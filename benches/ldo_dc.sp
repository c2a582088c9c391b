* ldo DC load sweep at three supplies
* ----------------------------------------------------------------------------
* ldo_dc.sp  regulator DC load sweep at three supplies
* ----------------------------------------------------------------------------

.include ldo_corner.inc

* ----------------------------------------------------------------------------
* Testbench
* ----------------------------------------------------------------------------
* The sink follows a current set by SET (in A) times 10^LOG, and fades out
* below about 0.15 V as a transistor sink would, so a collapsing rail is not
* driven negative. Rconst is 1 nA of static leakage of the VREG domain.
* VREFIN carries the wire load of its route from the reference.
Vsupply    VDD    0      {vdd}
Vreference REFSRC 0      {vref}
Rreference REFSRC VREFIN 50k
Cw_vrefin  VREFIN 0      {cwire*cscale}
Venable    ENSRC  0      {vdd}
Renable    ENSRC  EN     1k
Xldo       VDD    0      VREFIN EN VREG ldo
Vout       VREG   LOAD   0
Rconst     LOAD   0      450meg
Csink      LOAD   0      {50f*cscale}
Bsink      LOAD   0      I = v(SET) * pwr(10, v(LOG)) * (1 - exp(-max(v(LOAD), 0) / 0.05))
Vset       SET    0      1
Vlog       LOG    0      -8

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* EN moves with the rail, as the logic that drives it runs on VDD.
.csparam supply = {vdd}
.control
let level = 0.95 * supply
alter vsupply dc = $&level
alter venable dc = $&level
dc vlog -8 -4 0.05
let ivdd = 0 - i(vsupply)
let iout = i(vout)
wrdata ldo_dc_0.txt v(vreg) ivdd iout

let level = supply
alter vsupply dc = $&level
alter venable dc = $&level
dc vlog -8 -4 0.05
let ivdd = 0 - i(vsupply)
let iout = i(vout)
wrdata ldo_dc_1.txt v(vreg) ivdd iout

let level = 1.05 * supply
alter vsupply dc = $&level
alter venable dc = $&level
dc vlog -8 -4 0.05
let ivdd = 0 - i(vsupply)
let iout = i(vout)
wrdata ldo_dc_2.txt v(vreg) ivdd iout
.endc

.end
