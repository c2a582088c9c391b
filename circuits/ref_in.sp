* ----------------------------------------------------------------------------
* ref_in.sp  reference clock input to the regulated rail
* ----------------------------------------------------------------------------

.subckt ref_in VREG VSS REF REFL

* lvt, 1 fin: REF at 0.7 V turns the pull-up hard off, so no junction is
* forward biased
Nn1  refb REF  VSS  VSS  nmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np1  refb REF  VREG VREG pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* lvt, 2 fins: drives the mux gate and the bbpd flop clock
Nn2  REFL refb VSS  VSS  nmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Np2  REFL refb VREG VREG pmos_lvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}

* local wiring
Cw_refb refb VSS {cwire*cscale}
Cw_refl REFL VSS {cwire*cscale}

.ends ref_in
