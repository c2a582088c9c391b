* ----------------------------------------------------------------------------
* band_cap.sp  switched band capacitor on the charging node
* ----------------------------------------------------------------------------

.subckt band_cap VREG VSS BAND X

* select inverter, rvt 1 fin: BAND is 0.7 V logic and the output only holds a gate
Nnb  bandb BAND  VSS  VSS  nmos_rvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npb  bandb BAND  VREG VREG pmos_rvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Switch and capacitor
* ----------------------------------------------------------------------------
* sram, 48 fins at 0.7 V gate drive: 120 Ohm at ff, so the capacitor empties
* with X inside the reset pulse. sram leaks least for its on-resistance, about
* 13 pA from X at tt while the band is off.
Nsw  X     BAND  bot  VSS  nmos_sram l=21n nfin=48 asej={48*8.9e-16} adej={48*8.9e-16} psej={48*5.4e-8} pdej={48*5.4e-8}
* 1 fin holds the bottom plate at ground while the band is off
Npd  bot   bandb VSS  VSS  nmos_rvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* 1.4 pF lifts the charge to trip about 5 times at ff, so the 2.56 MHz
* coarse code there lands above 82 with CF at mid-range
Cb   bot   VSS   {1.4p*cscale}

* local wiring
Cw_bandb bandb VSS {cwire*cscale}
Cw_bot   bot   VSS {cwire*cscale}

.ends band_cap
