* ----------------------------------------------------------------------------
* comparator.sp  inverter-chain trip detector on the charging node
* ----------------------------------------------------------------------------

.subckt comparator VREG VSS X CMP

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The slvt pull-down against an rvt pull-up puts the trip near 0.16 V at all
* three corners (0.162 to 0.164 V in a DC sweep). One fin each keeps the load
* on X near 0.1 fF and the crowbar peak at 0.35 uA (tt).
Nn1  x1  X   VSS  VSS  nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np1  x1  X   VREG VREG pmos_rvt  l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Gain and output stages
* ----------------------------------------------------------------------------
* lvt, 1 fin: x1 falls slowly with the ramp, so the smallest current here
* keeps the second crowbar short
Nn2  x2  x1  VSS  VSS  nmos_lvt  l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np2  x2  x1  VREG VREG pmos_lvt  l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slvt, 1 fin: sharpens the edge
Nn3  x3  x2  VSS  VSS  nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np3  x3  x2  VREG VREG pmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slvt, 2 fins: drives the mux and the bbpd data input
Nn4  CMP x3  VSS  VSS  nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Np4  CMP x3  VREG VREG pmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}

* local wiring
Cw_x1  x1  VSS {cwire*cscale}
Cw_x2  x2  VSS {cwire*cscale}
Cw_x3  x3  VSS {cwire*cscale}
Cw_cmp CMP VSS {cwire*cscale}

.ends comparator
