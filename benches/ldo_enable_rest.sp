* ldo enable, settling tail
* ----------------------------------------------------------------------------
* ldo_enable_rest.sp  regulator start-up, settling tail
* ----------------------------------------------------------------------------

.include ldo_corner.inc
.include ldo_run.inc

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
Vset       SET    0      {load}
Vlog       LOG    0      0

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* ldo_run.inc holds the .ic of every node at the end of ldo_enable_start.sp.
.include ldo_transient.inc
.control
tran 10n 398u 0 1n
wrdata ldo_enable_rest.txt v(vreg) v(en) v(xldo.gate)
rusage all
.endc

.end
