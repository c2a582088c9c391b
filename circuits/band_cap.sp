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
* reset (0.4 ns time constant at ff). Off, it leaks 25 pA from X at tt.
Nsw  X     BAND  bot  VSS  nmos_rvt l=21n nfin=4 asej={4*8.9e-16} adej={4*8.9e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* 1 fin holds the bottom plate at ground while the band is off
Npd  bot   bandb VSS  VSS  nmos_rvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* 200 fF raises C_X by about 1.6 times, so the fast hot corner runs at a
* higher coarse code for the low target
Cb   bot   VSS   {200f*cscale}

* local wiring
Cw_bandb bandb VSS {cwire*cscale}
Cw_bot   bot   VSS {cwire*cscale}

.ends band_cap
