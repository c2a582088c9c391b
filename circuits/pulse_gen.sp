* ----------------------------------------------------------------------------
* pulse_gen.sp  one-shot reset of the charging node
* ----------------------------------------------------------------------------

.subckt pulse_gen VREG VSS P EN_OSC HOLD X PGB

* ----------------------------------------------------------------------------
* Edge capture
* ----------------------------------------------------------------------------
* The reset itself (rstp) holds the NOR low, so the pulse runs its full
* width even when the comparator drops P as soon as X falls.
* lvt, 1 fin: drives one inverter and the delay line
Nnor1 arm  P    VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnor2 arm  rstp VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnor3 nors P    VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnor4 arm  rstp nors VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* lvt, 1 fin: one NAND input
Nfire1 fire arm VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nfire2 fire arm VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Width delay
* ----------------------------------------------------------------------------
* Two sram inverters, each a 3-stack into 4.8 fF, set the width (about 4 ns
* at tt, as the four l=168n inverters they replace). sram devices slow down at
* ss together with the sram reset device.
* sram, 1 fin, 3-stack: 0.8 uA at tt into 4.8 fF, 2 ns a stage
Nd1p1 d1p1  arm  VREG  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1p2 d1p2  arm  d1p1  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1p3 d1    arm  d1p2  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1n1 d1    arm  d1n1  VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1n2 d1n1  arm  d1n2  VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1n3 d1n2  arm  VSS   VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* sram, 1 fin, 3-stack: as the first stage
Nd2p1 d2p1  d1   VREG  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2p2 d2p2  d1   d2p1  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2p3 late  d1   d2p2  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2n1 late  d1   d2n1  VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2n2 d2n1  d1   d2n2  VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2n3 d2n2  d1   VSS   VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Cd1   d1   VSS  {4.8f*cscale}
Cd2   late VSS  {4.8f*cscale}

* ----------------------------------------------------------------------------
* Pulse and its hold
* ----------------------------------------------------------------------------
* lvt, 1 fin: PGB drives the divider clock and two gates here
Nna1  PGB  fire nand VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nna2  nand late VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nna3  PGB  fire VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nna4  PGB  late VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* lvt, 1 fin: feeds back into the NOR
Nrp1  rstp PGB  VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nrp2  rstp PGB  VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* lvt, 1 fin: HOLD is static
Nhb1  holdb HOLD VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nhb2  holdb HOLD VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Reset drive
* ----------------------------------------------------------------------------
* rst is high while PGB is low, HOLD is high or EN_OSC is low. EN_OSC comes at
* 0.7 V and turns its pull-up hard off when high.
* lvt, 2 fins: raises the 128-fin reset gate in 0.07 ns (10 to 90 %, ff)
Nr1   rst  PGB   VREG VREG pmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nr2   rst  holdb VREG VREG pmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nr3   rst  EN_OSC VREG VREG pmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* lvt, 2 fins in a stack of three: trailing edge within 0.3 ns
Nr4   rst  PGB   rs1  VSS  nmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nr5   rs1  holdb rs2  VSS  nmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nr6   rs2  EN_OSC VSS VSS  nmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* sram, 128 fins: 134 Ohm at ff, so X and the band capacitor (1.1 pF at ff)
* fall below 1 % of V_trip within the 2 ns pulse. sram leaks least for its
* on-resistance, 36 pA from X at tt and 1.2 nA at ff (0.2 coarse LSB).
Nrst  X    rst   VSS  VSS  nmos_sram l=21n nfin=128 asej={128*8.9e-16} adej={128*8.9e-16} psej={128*5.4e-8} pdej={128*5.4e-8}

* local wiring
Cw_arm   arm   VSS {cwire*cscale}
Cw_nors  nors  VSS {cwire*cscale}
Cw_fire  fire  VSS {cwire*cscale}
Cw_nand  nand  VSS {cwire*cscale}
Cw_pgb   PGB   VSS {cwire*cscale}
Cw_rstp  rstp  VSS {cwire*cscale}
Cw_holdb holdb VSS {cwire*cscale}
Cw_rst   rst   VSS {cwire*cscale}
Cw_rs1   rs1   VSS {cwire*cscale}
Cw_rs2   rs2   VSS {cwire*cscale}
Cw_d1    d1    VSS {cwire*cscale}
Cw_late  late  VSS {cwire*cscale}
Cw_d1p1  d1p1  VSS {cwire*cscale}
Cw_d1p2  d1p2  VSS {cwire*cscale}
Cw_d1n1  d1n1  VSS {cwire*cscale}
Cw_d1n2  d1n2  VSS {cwire*cscale}
Cw_d2p1  d2p1  VSS {cwire*cscale}
Cw_d2p2  d2p2  VSS {cwire*cscale}
Cw_d2n1  d2n1  VSS {cwire*cscale}
Cw_d2n2  d2n2  VSS {cwire*cscale}

.ends pulse_gen
