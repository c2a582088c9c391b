* ldo enable, first microseconds
* ----------------------------------------------------------------------------
* ldo_enable_start.sp  regulator start-up, first 2 us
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
Venable    ENSRC  0      PWL(0 0 {enable_at} 0 {enable_at + 1n} {vdd})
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
* The regenerative tail bias pulls the pass gate down in about 1 ns, which
* trap only follows with picosecond steps. The final node voltages go to
* ldo_enable_rest.sp as .ic.
.include ldo_transient.inc
.control
tran 20p 2u 0 20p
wrdata ldo_enable_start.txt v(vreg) v(en) v(xldo.gate)
rusage all
set filetype=ascii
write ldo_enable_start.raw
.endc

.end
