* ----------------------------------------------------------------------------
* pulse_gen.sp  one-shot reset of the charging node
* ----------------------------------------------------------------------------

.subckt pulse_gen VREG VSS P EN_OSC HOLD X PGB

* ----------------------------------------------------------------------------
* Edge capture
* ----------------------------------------------------------------------------
* The reset itself (rstp) holds the NOR low, so the pulse runs its full
* width even when the comparator drops P as soon as X falls.
* lvt, 1 fin: drives one inverter
Nnor1 arm  P    VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnor2 arm  rstp VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnor3 nors P    VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnor4 arm  rstp nors VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* lvt, 1 fin: one NAND input and the width delay
Nfire1 fire arm VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nfire2 fire arm VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Width delay
* ----------------------------------------------------------------------------
* One sram inverter from fire into 13 fF sets the width (4.6 ns at tt, 10.6 ns
* at ss, 2.1 ns at ff), and only its nmos stack times it. A second delay node
* costs the transient 30 to 50 time points a cycle for its two slow edges.
* sram devices slow down at ss together with the sram reset device.
* sram, 1 fin: late is back above VREG/2 within 0.25 ns of the pulse end. A
* stack here leaves its inner nodes floating, and the rising fire lifted them
* 62 mV above VREG at ff.
Ndp   late  fire VREG  VREG pmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* sram, 1 fin, 3-stack: about 0.7 uA at tt into 13 fF
Ndn1  late  fire dn1   VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndn2  dn1   fire dn2   VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndn3  dn2   fire VSS   VSS  nmos_sram l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Cd    late  VSS  {13f*cscale}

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
Cw_late  late  VSS {cwire*cscale}
Cw_dn1   dn1   VSS {cwire*cscale}
Cw_dn2   dn2   VSS {cwire*cscale}

.ends pulse_gen
