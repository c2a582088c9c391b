* ----------------------------------------------------------------------------
* bbpd.sp  bang-bang phase detector flop on REFL
* ----------------------------------------------------------------------------

.subckt bbpd VREG VSS CMP SEL REFL EARLY

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------

* REFL complement
Nrbp          rb         REFL       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: four TG gates
Nrbn          rb         REFL       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: four TG gates

* Nth trip seen, inverted
Nseenp0       seenb      CMP        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nseenp1       seenb      SEL        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nseenn0       seenb      CMP        seen_n     VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nseenn1       seen_n     SEL        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode

* ----------------------------------------------------------------------------
* Flop, rising edge of REFL
* ----------------------------------------------------------------------------
* CMP falls a few ns after a REF edge that fires the reset, well after the
* master has closed. Both latches hold for half a REF period, so both keep
* their node with a weak keeper.

* master, open while REFL is low
Nmtn          seenb      rb         ma         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nmtp          seenb      REFL       ma         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nmfp          mb         ma         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nmfn          mb         ma         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nmkp          ma         mb         VREG       VREG  pmos_rvt   l=500n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ l=500n: 1/25 of an lvt TG path, 1e3 above its leakage
Nmkn          ma         mb         VSS        VSS   nmos_rvt   l=500n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ l=500n: 1/25 of an lvt TG path, 1e3 above its leakage

* slave, open while REFL is high
Nstn          mb         REFL       sa         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nstp          mb         rb         sa         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: 1.5 us to settle
Nsfp          sb         sa         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: slave output
Nsfn          sb         sa         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: slave output
Nskp          sa         sb         VREG       VREG  pmos_rvt   l=500n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ l=500n: 1/25 of an lvt TG path, 1e3 above its leakage
Nskn          sa         sb         VSS        VSS   nmos_rvt   l=500n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ l=500n: 1/25 of an lvt TG path, 1e3 above its leakage
Neop          EARLY      sb         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one level_up input
Neon          EARLY      sb         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one level_up input

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_rb     rb     VSS {cwire*cscale}
Cw_seen_n seen_n VSS {cwire*cscale}
Cw_seenb  seenb  VSS {cwire*cscale}
Cw_ma     ma     VSS {cwire*cscale}
Cw_mb     mb     VSS {cwire*cscale}
Cw_sa     sa     VSS {cwire*cscale}
Cw_sb     sb     VSS {cwire*cscale}
Cw_EARLY  EARLY  VSS {cwire*cscale}

.ends bbpd
