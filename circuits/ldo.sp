* ----------------------------------------------------------------------------
* ldo.sp  regulator for the 0.45 V oscillator rail
* ----------------------------------------------------------------------------
* The 20 pF decoupling of VREG is placed inside this cell, so the level above
* adds none.

.subckt ldo VDD VSS VREFIN EN VREG

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* 1 fin each: ENB only switches the bias, nothing fast hangs on it
Ninvp ENB EN VDD VDD pmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninvn ENB EN VSS VSS nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* rvt, 1 fin: holds the pass gate at VDD while disabled. When VDD steps
* above EN an slvt device here leaked tens of nA into the gate at ff and
* moved VREG by 2.7 mV, and rvt leaks about 60 times less. An sram device
* left the disabled operating point at ss without a solution.
Npullup GATE EN VDD VDD pmos_rvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* 1 fin: grounds the tail mirror while disabled
Nbiasoff NBIAS ENB VSS VSS nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* The fixed part is the off-state leakage of a PMOS into a mirror diode, so
* it needs no start-up circuit. A second diode takes 1/32 of the pass current
* from a sense device and adds twice that to the tail, which speeds the OTA
* up at high load.

* 1 fin: series switch, stacks with the leaker when disabled
Nbiassw LEAKTOP ENB VDD VDD pmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* 10 fins: about 15 nA of leakage at tt, 30 nA of tail after the mirror
Nleak NBIAS VDD LEAKTOP VDD pmos_slvt l=21n nfin=10 asej={10*8.9e-16} adej={10*8.9e-16} psej={10*5.4e-8} pdej={10*5.4e-8}
* 1 fin, 2-stack: mirror diode, the tail device doubles it
Nbiasdiode1 NBIAS NBIAS BIASDIODE_MID VSS nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbiasdiode2 BIASDIODE_MID NBIAS VSS VSS nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* 1 fin against 32 of the pass device: sense ratio 1/32
Nsense SENSE GATE VDD VDD pmos_lvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* 1 fin, 2-stack: sense diode, its tail device doubles it
Nsensediode1 SENSE SENSE SENSEDIODE_MID VSS nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsensediode2 SENSEDIODE_MID SENSE VSS VSS nmos_slvt l=21n nfin=1 asej={1*8.9e-16} adej={1*8.9e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* The sense path is positive feedback around the pass gate above the mirror
* pole. With 50 fF here a 10 to 20 uA step rang at 240 MHz at ff, and at ss
* under a few hundred nA the output impedance peaked 10 dB above the
* decoupling at 2.5 MHz, so the periodic reset of the oscillator rang it.
* 400 fF holds the sense pole near 100 kHz at that load, which leaves the
* sense share of the tail to follow the load within a few us. It sits on its
* own diode to leave the leakage bias fast at start-up.
Cfilter SENSE VSS {400f*cscale}

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
* 2 fins, 2-stack: twice the leakage diode, about 30 nA at tt
Ntail1 TAIL NBIAS TAIL_MID VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ntail2 TAIL_MID NBIAS VSS VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* 2 fins, 2-stack: twice the sense diode, 6 uA at 100 uA of load
Ntailsense1 TAIL SENSE TAILSENSE_MID VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ntailsense2 TAILSENSE_MID SENSE VSS VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* 2 fins, 2-stack: output resistance for gain at a few nA a fin
Ninfb1 MIRROR VREG INFB_MID VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ninfb2 INFB_MID VREG TAIL VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ninref1 GATE VREFIN INREF_MID VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ninref2 INREF_MID VREFIN TAIL VSS nmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* 2 fins, 2-stack: mirror load, same length as the pair for gain
Nmirdiode1 MIRROR MIRROR MIRDIODE_MID VDD pmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nmirdiode2 MIRDIODE_MID MIRROR VDD VDD pmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nmirout1 GATE MIRROR MIROUT_MID VDD pmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nmirout2 MIROUT_MID MIRROR VDD VDD pmos_slvt l=21n nfin=2 asej={2*8.9e-16} adej={2*8.9e-16} psej={2*5.4e-8} pdej={2*5.4e-8}

* ----------------------------------------------------------------------------
* Pass device and bleeder
* ----------------------------------------------------------------------------
* lvt, 32 fins: 100 uA at ss with the gate at 0.30 V, 0.12 V above the tail
* node. lvt leaks a fifth of what slvt leaks at equal drive
Npass VREG GATE VDD VDD pmos_lvt l=21n nfin=32 asej={32*8.9e-16} adej={32*8.9e-16} psej={32*5.4e-8} pdej={32*5.4e-8}
* slvt, 16 fins, gate at source: sinks several times the off leakage of the lvt
* pass device at every corner, so VREG cannot float up at a 10 nA load
Nbleed VSS VREG VREG VREG pmos_slvt l=21n nfin=16 asej={16*8.9e-16} adej={16*8.9e-16} psej={16*5.4e-8} pdej={16*5.4e-8}

Cdecouple VREG VSS {20p*cscale}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_enb              ENB              VSS {cwire*cscale}
Cw_gate             GATE             VSS {cwire*cscale}
Cw_nbias            NBIAS            VSS {cwire*cscale}
Cw_sense            SENSE            VSS {cwire*cscale}
Cw_leaktop          LEAKTOP          VSS {cwire*cscale}
Cw_tail             TAIL             VSS {cwire*cscale}
Cw_mirror           MIRROR           VSS {cwire*cscale}
Cw_vreg             VREG             VSS {cwire*cscale}
Cw_biasdiode_mid    BIASDIODE_MID    VSS {cwire*cscale}
Cw_sensediode_mid   SENSEDIODE_MID   VSS {cwire*cscale}
Cw_tail_mid         TAIL_MID         VSS {cwire*cscale}
Cw_tailsense_mid    TAILSENSE_MID    VSS {cwire*cscale}
Cw_infb_mid         INFB_MID         VSS {cwire*cscale}
Cw_inref_mid        INREF_MID        VSS {cwire*cscale}
Cw_mirdiode_mid     MIRDIODE_MID     VSS {cwire*cscale}
Cw_mirout_mid       MIROUT_MID       VSS {cwire*cscale}

.ends ldo
