* ----------------------------------------------------------------------------
* comparator.sp  inverter-chain trip detector on the charging node
* ----------------------------------------------------------------------------

.subckt comparator VREG VSS X CMP

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The slvt pull-down against an rvt pull-up puts the trip near 0.16 V at all
* three corners (0.162 to 0.164 V in a DC sweep). X ramps through the stage's
* high-gain region for much of a cycle, so both sides are 3-stacks. They keep
* the trip of a single pair and cut the mean crowbar current at tt from 74 to
* 22 nA, with 0.3 fF of gate on X.
* slvt and rvt, 1 fin, 3-stacks: a third of the current of one pair at the trip
Nn1a x1   X   x1n1 VSS  nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nn1b x1n1 X   x1n2 VSS  nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nn1c x1n2 X   VSS  VSS  nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np1a x1   X   x1p1 VREG pmos_rvt  l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np1b x1p1 X   x1p2 VREG pmos_rvt  l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Np1c x1p2 X   VREG VREG pmos_rvt  l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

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
Cw_x1   x1   VSS {cwire*cscale}
Cw_x1n1 x1n1 VSS {cwire*cscale}
Cw_x1n2 x1n2 VSS {cwire*cscale}
Cw_x1p1 x1p1 VSS {cwire*cscale}
Cw_x1p2 x1p2 VSS {cwire*cscale}
Cw_x2   x2   VSS {cwire*cscale}
Cw_x3   x3   VSS {cwire*cscale}
Cw_cmp  CMP  VSS {cwire*cscale}

.ends comparator
