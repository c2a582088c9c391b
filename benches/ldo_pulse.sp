* ldo line step under a pulse-train load
* ----------------------------------------------------------------------------
* ldo_pulse.sp  regulator rail step under the oscillator's pulsed load
* ----------------------------------------------------------------------------

.include ldo_corner.inc
.include ldo_run.inc

* ----------------------------------------------------------------------------
* Testbench
* ----------------------------------------------------------------------------
* The sink draws a steady load with a pulse at every cycle of a 3.2 MHz
* oscillator, and fades out below about 0.15 V as in the other decks. The
* rail steps by step_frac at step_at over step_edge.
* EN stays at the nominal rail while VDD steps, so that an enable which does
* not follow the rail is covered as well.
Vsupply    VDD    0      PWL(0 {vdd} {step_at} {vdd} {step_at + step_edge} {vdd * (1 + step_frac)})
Vreference REFSRC 0      {vref}
Rreference REFSRC VREFIN 50k
Cw_vrefin  VREFIN 0      {cwire*cscale}
Venable    ENSRC  0      {vdd}
Renable    ENSRC  EN     1k
Xldo       VDD    0      VREFIN EN VREG ldo
Vout       VREG   LOAD   0
Rconst     LOAD   0      450meg
Csink      LOAD   0      {50f*cscale}
Bsink      LOAD   0      I = v(SET) * (1 - exp(-max(v(LOAD), 0) / 0.05))
Vset       SET    0      PULSE({load} {load + pulse_peak} {pulse_delay} {pulse_edge} {pulse_edge}
+                              {pulse_width} {pulse_period})

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.include ldo_transient.inc
.csparam t_stop = {t_stop}
.control
tran 20p $&t_stop 0 1n
wrdata ldo_pulse.txt v(vreg) v(xldo.gate) v(vdd)
.endc

.end
