* ----------------------------------------------------------------------------
* divider.sp  mod-N counter and trial control on VREG
* ----------------------------------------------------------------------------

.subckt divider VREG VSS PGB REFL EN_OSC TRIAL INJ_EN ARM N0 N1 N2 N3 SEL NTH PARK

* ----------------------------------------------------------------------------
* Clocks and ratio bits
* ----------------------------------------------------------------------------

* PGB buffer
Nckbp         ckb        PGB        VREG       VREG  pmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: eighteen gates, edge far inside the 3 ns pulse at ss
Nckbn         ckb        PGB        VSS        VSS   nmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: eighteen gates, edge far inside the 3 ns pulse at ss
Nckp          ck         ckb        VREG       VREG  pmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: eighteen gates, edge far inside the 3 ns pulse at ss
Nckn          ck         ckb        VSS        VSS   nmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: eighteen gates, edge far inside the 3 ns pulse at ss

* REFL complement
Nrbp          rb         REFL       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: six latch gates, 1.5 us half period
Nrbn          rb         REFL       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: six latch gates, 1.5 us half period

* ratio bits to VREG, inverted
Nn0bp         n0b        N0         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn0bn         n0b        N0         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn1bp         n1b        N1         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn1bn         n1b        N1         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn2bp         n2b        N2         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn2bn         n2b        N2         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn3bp         n3b        N3         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only
Nn3bn         n3b        N3         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static, 0.7 V on gates only

* ----------------------------------------------------------------------------
* Samples of ARM, TRIAL and INJ_EN
* ----------------------------------------------------------------------------
* Latches transparent while REFL is low. The logic moves these inputs just
* after a REF rising edge, while the latches are closed, so every input seen
* by the counter changes at the falling edge of REFL. Each latch holds through
* a clocked inverter that is off while it is open.

* arm: arm_l = NOT ARM_s
Narm_ip       arm_i      ARM        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 0.7 V input on gates only
Narm_in       arm_i      ARM        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 0.7 V input on gates only
Narm_tn       arm_i      rb         arm_l      VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Narm_tp       arm_i      REFL       arm_l      VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Narm_op       arm_s      arm_l      VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives two or three gates
Narm_on       arm_s      arm_l      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives two or three gates
Narm_kp1      arm_kp     arm_s      VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Narm_kp2      arm_l      rb         arm_kp     VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Narm_kn2      arm_l      REFL       arm_kn     VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Narm_kn1      arm_kn     arm_s      VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only

* mode: mode_l = NOT (INJ_EN_s OR TRIAL_s)
Nmode_ip0     mode_p     INJ_EN     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 0.7 V inputs on gates only
Nmode_ip1     mode_i     TRIAL      mode_p     VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 0.7 V inputs on gates only
Nmode_in0     mode_i     INJ_EN     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 0.7 V inputs on gates only
Nmode_in1     mode_i     TRIAL      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 0.7 V inputs on gates only
Nmode_tn      mode_i     rb         mode_l     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nmode_tp      mode_i     REFL       mode_l     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nmode_op      mode_s     mode_l     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives two or three gates
Nmode_on      mode_s     mode_l     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives two or three gates
Nmode_kp1     mode_kp    mode_s     VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nmode_kp2     mode_l     rb         mode_kp    VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nmode_kn2     mode_l     REFL       mode_kn    VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nmode_kn1     mode_kn    mode_s     VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only

* stay: stay_l = NOT (TRIAL_s AND NOT ARM_s)
Nstay_ip0     stay_i     TRIAL      VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nstay_ip1     stay_i     arm_i      VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nstay_in0     stay_i     TRIAL      stay_n     VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nstay_in1     stay_n     arm_i      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nstay_tn      stay_i     rb         stay_l     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nstay_tp      stay_i     REFL       stay_l     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nstay_op      stay_s     stay_l     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives two or three gates
Nstay_on      stay_s     stay_l     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives two or three gates
Nstay_kp1     stay_kp    stay_s     VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nstay_kp2     stay_l     rb         stay_kp    VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nstay_kn2     stay_l     REFL       stay_kn    VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nstay_kn1     stay_kn    stay_s     VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only

* ----------------------------------------------------------------------------
* State flops, rising edge of PGB
* ----------------------------------------------------------------------------
* Each master opens only for the reset pulse. Its keeper is a clocked inverter
* that is off while the master is open, so a write never fights it. The slave is open whenever PGB is high and holds its node on its
* own capacitance for the 3 ns pulse, so only the slave's inverter output
* (and static gates) may drive data into a master.
* The counter d runs N, N-1 .. 2 while last is low and each flop c<k> holds
* NOT d<k>. last marks cnt = N-1. EN_OSC low presets last and the park flop,
* so NTH is high until a REF edge fires the first reset.

* c0
Nc0_tn        c0_d       ckb        c0_m       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc0_tp        c0_d       ck         c0_m       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc0_fp        c0_mb      c0_m       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc0_fn        c0_mb      c0_m       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc0_kp1       c0_kp      c0_mb      VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc0_kp2       c0_m       ckb        c0_kp      VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc0_kn2       c0_m       ck         c0_kn      VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc0_kn1       c0_kn      c0_mb      VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc0_un        c0_mb      ck         d0         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc0_up        c0_mb      ckb        d0         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc0_op        d0b        d0         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Nc0_on        d0b        d0         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic

* c1
Nc1_tn        c1_d       ckb        c1_m       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc1_tp        c1_d       ck         c1_m       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc1_fp        c1_mb      c1_m       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc1_fn        c1_mb      c1_m       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc1_kp1       c1_kp      c1_mb      VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc1_kp2       c1_m       ckb        c1_kp      VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc1_kn2       c1_m       ck         c1_kn      VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc1_kn1       c1_kn      c1_mb      VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc1_un        c1_mb      ck         d1         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc1_up        c1_mb      ckb        d1         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc1_op        d1b        d1         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Nc1_on        d1b        d1         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic

* c2
Nc2_tn        c2_d       ckb        c2_m       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc2_tp        c2_d       ck         c2_m       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc2_fp        c2_mb      c2_m       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc2_fn        c2_mb      c2_m       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc2_kp1       c2_kp      c2_mb      VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc2_kp2       c2_m       ckb        c2_kp      VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc2_kn2       c2_m       ck         c2_kn      VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc2_kn1       c2_kn      c2_mb      VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc2_un        c2_mb      ck         d2         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc2_up        c2_mb      ckb        d2         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc2_op        d2b        d2         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Nc2_on        d2b        d2         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic

* c3
Nc3_tn        c3_d       ckb        c3_m       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc3_tp        c3_d       ck         c3_m       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nc3_fp        c3_mb      c3_m       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc3_fn        c3_mb      c3_m       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nc3_kp1       c3_kp      c3_mb      VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc3_kp2       c3_m       ckb        c3_kp      VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc3_kn2       c3_m       ck         c3_kn      VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nc3_kn1       c3_kn      c3_mb      VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nc3_un        c3_mb      ck         d3         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc3_up        c3_mb      ckb        d3         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nc3_op        d3b        d3         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Nc3_on        d3b        d3         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic

* last
Nlast_tn      last_d     ckb        last_m     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nlast_tp      last_d     ck         last_m     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Nlast_fp      last_mb    last_m     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nlast_fn      last_mb    last_m     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nlast_kp1     last_kp    last_mb    VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Nlast_kp2     last_m     ckb        last_kp    VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nlast_kn2     last_m     ck         last_kn    VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Nlast_kn1     last_kn    last_mb    VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage, loses to the EN_OSC preset
Nlast_un      last_mb    ck         lastb      VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nlast_up      last_mb    ckb        lastb      VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Nlast_op      last       lastb      VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Nlast_on      last       lastb      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Nlast_set     last_m     EN_OSC     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: EN_OSC low presets, beats the keeper

* pk
Npk_tn        pk_d       ckb        pk_m       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Npk_tp        pk_d       ck         pk_m       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens for the 3 ns pulse
Npk_fp        pk_mb      pk_m       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Npk_fn        pk_mb      pk_m       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Npk_kp1       pk_kp      pk_mb      VREG       VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage only
Npk_kp2       pk_m       ckb        pk_kp      VREG  pmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Npk_kn2       pk_m       ck         pk_kn      VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: feedback off while the latch is open
Npk_kn1       pk_kn      pk_mb      VSS        VSS   nmos_sram  l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin sram: holds against leakage, loses to the EN_OSC preset
Npk_un        pk_mb      ck         pkb        VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Npk_up        pk_mb      ckb        pkb        VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: opens after the pulse
Npk_op        NTH        pkb        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Npk_on        NTH        pkb        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives the next-state logic
Npk_set       pk_m       EN_OSC     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: EN_OSC low presets, beats the keeper

* ----------------------------------------------------------------------------
* Next state
* ----------------------------------------------------------------------------

* true bits for the data paths
Nd0rp         d0r        d0b        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one TG data input
Nd0rn         d0r        d0b        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one TG data input
Nd1rp         d1r        d1b        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one TG data input
Nd1rn         d1r        d1b        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one TG data input
Nd2rp         d2r        d2b        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one TG data input
Nd2rn         d2r        d2b        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one TG data input

* borrow terms
Nz1p0         z1_p       d0         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nz1p1         z1         d1         z1_p       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nz1n0         z1         d0         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nz1n1         z1         d1         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nz1bp         z1b        z1         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: TG gates and one decode
Nz1bn         z1b        z1         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: TG gates and one decode

* NOT (d-1), bit by bit
Nx1an         d1b        d0         x1         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xor, 300 ns to settle
Nx1ap         d1b        d0b        x1         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xor, 300 ns to settle
Nx1bn         d1r        d0b        x1         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xor, 300 ns to settle
Nx1bp         d1r        d0         x1         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xor, 300 ns to settle
Nx2an         d2r        z1         x2         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xnor, 300 ns to settle
Nx2ap         d2r        z1b        x2         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xnor, 300 ns to settle
Nx2bn         d2b        z1b        x2         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xnor, 300 ns to settle
Nx2bp         d2b        z1         x2         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: xnor, 300 ns to settle
Nx3p0         x3         d3         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nx3p1         x3_p       z1b        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nx3p2         x3         d2         x3_p       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nx3n0         x3         d3         x3_n       VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nx3n1         x3_n       z1b        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nx3n2         x3_n       d2         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode

* load NOT N on the last cycle
Nl0n          n0b        last       c0_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl0p          n0b        lastb      c0_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk0n          d0r        lastb      c0_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk0p          d0r        last       c0_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl1n          n1b        last       c1_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl1p          n1b        lastb      c1_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk1n          x1         lastb      c1_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk1p          x1         last       c1_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl2n          n2b        last       c2_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl2p          n2b        lastb      c2_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk2n          x2         lastb      c2_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk2p          x2         last       c2_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl3n          n3b        last       c3_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nl3p          n3b        lastb      c3_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk3n          x3         lastb      c3_d       VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nk3p          x3         last       c3_d       VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle

* d = 2 ends the count
Ne2p0         e2_p0      d0         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Ne2p1         e2_p1      d2         e2_p0      VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Ne2p2         e2         d3         e2_p1      VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Ne2n0         e2         d0         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Ne2n1         e2         d2         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Ne2n2         e2         d3         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode

* last: stay parked, or d = 2
Nlsn          stay_s     last       last_d     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nlsp          stay_s     lastb      last_d     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nlen          e2         lastb      last_d     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle
Nlep          e2         last       last_d     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: mux, 300 ns to settle

* parked: last AND stay
Npk_dp0       pk_dp      lastb      VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Npk_dp1       pk_d       stay_l     pk_dp      VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Npk_dn0       pk_d       lastb      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Npk_dn1       pk_d       stay_l     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Each output is a static gate of one flop and one REFL latch, which never
* change together, so none of them can glitch.

* SEL = last AND mode
Nselp0        sel_p      lastb      VREG       VREG  pmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: mux select and its inverter
Nselp1        SEL        mode_l     sel_p      VREG  pmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: mux select and its inverter
Nseln0        SEL        lastb      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: against a 2-stack pull-up
Nseln1        SEL        mode_l     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: against a 2-stack pull-up

* PARK = parked AND NOT ARM_s
Nparkp0       park_p     pkb        VREG       VREG  pmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: 51 driver gates within 300 ns
Nparkp1       PARK       arm_s      park_p     VREG  pmos_rvt   l=21n   nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-07 pdej=1.08e-07  $ 2 fins: 51 driver gates within 300 ns
Nparkn0       PARK       pkb        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: against a 2-stack pull-up
Nparkn1       PARK       arm_s      VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: against a 2-stack pull-up

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_ckb     ckb     VSS {cwire*cscale}
Cw_ck      ck      VSS {cwire*cscale}
Cw_rb      rb      VSS {cwire*cscale}
Cw_n0b     n0b     VSS {cwire*cscale}
Cw_n1b     n1b     VSS {cwire*cscale}
Cw_n2b     n2b     VSS {cwire*cscale}
Cw_n3b     n3b     VSS {cwire*cscale}
Cw_arm_i   arm_i   VSS {cwire*cscale}
Cw_arm_l   arm_l   VSS {cwire*cscale}
Cw_arm_s   arm_s   VSS {cwire*cscale}
Cw_mode_p  mode_p  VSS {cwire*cscale}
Cw_mode_i  mode_i  VSS {cwire*cscale}
Cw_mode_l  mode_l  VSS {cwire*cscale}
Cw_mode_s  mode_s  VSS {cwire*cscale}
Cw_stay_n  stay_n  VSS {cwire*cscale}
Cw_stay_i  stay_i  VSS {cwire*cscale}
Cw_stay_l  stay_l  VSS {cwire*cscale}
Cw_stay_s  stay_s  VSS {cwire*cscale}
Cw_c0_m    c0_m    VSS {cwire*cscale}
Cw_c0_mb   c0_mb   VSS {cwire*cscale}
Cw_d0      d0      VSS {cwire*cscale}
Cw_d0b     d0b     VSS {cwire*cscale}
Cw_c1_m    c1_m    VSS {cwire*cscale}
Cw_c1_mb   c1_mb   VSS {cwire*cscale}
Cw_d1      d1      VSS {cwire*cscale}
Cw_d1b     d1b     VSS {cwire*cscale}
Cw_c2_m    c2_m    VSS {cwire*cscale}
Cw_c2_mb   c2_mb   VSS {cwire*cscale}
Cw_d2      d2      VSS {cwire*cscale}
Cw_d2b     d2b     VSS {cwire*cscale}
Cw_c3_m    c3_m    VSS {cwire*cscale}
Cw_c3_mb   c3_mb   VSS {cwire*cscale}
Cw_d3      d3      VSS {cwire*cscale}
Cw_d3b     d3b     VSS {cwire*cscale}
Cw_last_m  last_m  VSS {cwire*cscale}
Cw_last_mb last_mb VSS {cwire*cscale}
Cw_lastb   lastb   VSS {cwire*cscale}
Cw_last    last    VSS {cwire*cscale}
Cw_pk_m    pk_m    VSS {cwire*cscale}
Cw_pk_mb   pk_mb   VSS {cwire*cscale}
Cw_pkb     pkb     VSS {cwire*cscale}
Cw_NTH     NTH     VSS {cwire*cscale}
Cw_d0r     d0r     VSS {cwire*cscale}
Cw_d1r     d1r     VSS {cwire*cscale}
Cw_d2r     d2r     VSS {cwire*cscale}
Cw_z1_p    z1_p    VSS {cwire*cscale}
Cw_z1      z1      VSS {cwire*cscale}
Cw_z1b     z1b     VSS {cwire*cscale}
Cw_x1      x1      VSS {cwire*cscale}
Cw_x2      x2      VSS {cwire*cscale}
Cw_x3_p    x3_p    VSS {cwire*cscale}
Cw_x3_n    x3_n    VSS {cwire*cscale}
Cw_x3      x3      VSS {cwire*cscale}
Cw_c0_d    c0_d    VSS {cwire*cscale}
Cw_c1_d    c1_d    VSS {cwire*cscale}
Cw_c2_d    c2_d    VSS {cwire*cscale}
Cw_c3_d    c3_d    VSS {cwire*cscale}
Cw_e2_p0   e2_p0   VSS {cwire*cscale}
Cw_e2_p1   e2_p1   VSS {cwire*cscale}
Cw_e2      e2      VSS {cwire*cscale}
Cw_last_d  last_d  VSS {cwire*cscale}
Cw_pk_dp   pk_dp   VSS {cwire*cscale}
Cw_pk_d    pk_d    VSS {cwire*cscale}
Cw_sel_p   sel_p   VSS {cwire*cscale}
Cw_SEL     SEL     VSS {cwire*cscale}
Cw_park_p  park_p  VSS {cwire*cscale}
Cw_PARK    PARK    VSS {cwire*cscale}
Cw_arm_kp  arm_kp  VSS {cwire*cscale}
Cw_arm_kn  arm_kn  VSS {cwire*cscale}
Cw_mode_kp mode_kp VSS {cwire*cscale}
Cw_mode_kn mode_kn VSS {cwire*cscale}
Cw_stay_kp stay_kp VSS {cwire*cscale}
Cw_stay_kn stay_kn VSS {cwire*cscale}
Cw_c0_kp   c0_kp   VSS {cwire*cscale}
Cw_c0_kn   c0_kn   VSS {cwire*cscale}
Cw_c1_kp   c1_kp   VSS {cwire*cscale}
Cw_c1_kn   c1_kn   VSS {cwire*cscale}
Cw_c2_kp   c2_kp   VSS {cwire*cscale}
Cw_c2_kn   c2_kn   VSS {cwire*cscale}
Cw_c3_kp   c3_kp   VSS {cwire*cscale}
Cw_c3_kn   c3_kn   VSS {cwire*cscale}
Cw_last_kp last_kp VSS {cwire*cscale}
Cw_last_kn last_kn VSS {cwire*cscale}
Cw_pk_kp   pk_kp   VSS {cwire*cscale}
Cw_pk_kn   pk_kn   VSS {cwire*cscale}

.ends divider
