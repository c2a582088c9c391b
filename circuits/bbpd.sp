* ----------------------------------------------------------------------------
* bbpd.sp  bang-bang phase detector flop on REFL
* ----------------------------------------------------------------------------

.subckt bbpd VREG VSS CMP SEL REFL EARLY

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------

* REFL complement
Nrbp          rb         REFL       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: four TG gates, two feedback gates
Nrbn          rb         REFL       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: four TG gates, two feedback gates

* Nth trip seen, inverted
Nseenp0       seenb      CMP        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nseenp1       seenb      SEL        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nseenn0       seenb      CMP        seen_n     VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode
Nseenn1       seen_n     SEL        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: static decode

* ----------------------------------------------------------------------------
* Flop, rising edge of REFL
* ----------------------------------------------------------------------------
* CMP falls a few ns after a REF edge that fires the reset, well after the
* master has closed. Each latch holds its node through a clocked inverter
* that is off while the latch is open, so a write never fights a keeper: a
* transmission gate against an always-on keeper set Newton off at the trip
* of cycle N in the closed loop.

* master, open while REFL is low
Nmtn          seenb      rb         ma         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nmtp          seenb      REFL       ma         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nmfp          mb         ma         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nmfn          mb         ma         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nmkp1         mk_p       mb         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only
Nmkp2         ma         rb         mk_p       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is high
Nmkn2         ma         REFL       mk_n       VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is high
Nmkn1         mk_n       mb         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only

* slave, open while REFL is high
Nstn          mb         REFL       sa         VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nstp          mb         rb         sa         VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nsfp          sb         sa         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: slave output
Nsfn          sb         sa         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: slave output
Nskp1         sk_p       sb         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only
Nskp2         sa         REFL       sk_p       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is low
Nskn2         sa         rb         sk_n       VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is low
Nskn1         sk_n       sb         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only
Neop          EARLY      sb         VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one level_up input
Neon          EARLY      sb         VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one level_up input

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_rb      rb     VSS {cwire*cscale}
Cw_seen_n  seen_n VSS {cwire*cscale}
Cw_seenb   seenb  VSS {cwire*cscale}
Cw_ma      ma     VSS {cwire*cscale}
Cw_mb      mb     VSS {cwire*cscale}
Cw_mk_p    mk_p   VSS {cwire*cscale}
Cw_mk_n    mk_n   VSS {cwire*cscale}
Cw_sa      sa     VSS {cwire*cscale}
Cw_sb      sb     VSS {cwire*cscale}
Cw_sk_p    sk_p   VSS {cwire*cscale}
Cw_sk_n    sk_n   VSS {cwire*cscale}
Cw_EARLY   EARLY  VSS {cwire*cscale}

.ends bbpd
