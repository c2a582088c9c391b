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
* 4 fins rvt at 0.7 V gate drive: about 1.5 kOhm, so the capacitor follows the
* reset (0.6 ns time constant at ff). Off, it leaks 25 pA from X at tt.
Nsw  X     BAND  bot  VSS  nmos_rvt l=21n nfin=4 asej={4*8.9e-16} adej={4*8.9e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* 1 fin holds the bottom plate at ground while the band is off
Npd  bot   bandb VSS  VSS  nmos_rvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* 500 fF raises C_X about 2.3 times at ff, so the 2.56 MHz code there rises
* to about 55 and one finer unit (1/18 of a coarse LSB) stays below 0.1 %
Cb   bot   VSS   {500f*cscale}

* local wiring
Cw_bandb bandb VSS {cwire*cscale}
Cw_bot   bot   VSS {cwire*cscale}

.ends band_cap
