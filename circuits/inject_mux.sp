* ----------------------------------------------------------------------------
* inject_mux.sp  transmission-gate select of the reset edge
* ----------------------------------------------------------------------------

.subckt inject_mux VREG VSS CMP REFL SEL P

* select inverter, lvt 1 fin: drives two gates
Nns  selb SEL  VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nps  selb SEL  VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------
* lvt, 1 fin each: P carries one gate load, and the off gate leaks a tenth of
* an slvt one
Nnc  P    selb CMP  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npc  P    SEL  CMP  VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnr  P    SEL  REFL VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npr  P    selb REFL VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* local wiring
Cw_selb selb VSS {cwire*cscale}
Cw_p    P    VSS {cwire*cscale}

.ends inject_mux
