* ----------------------------------------------------------------------------
* bbpd.sp  bang-bang phase detector and SEL flops on REFL
* ----------------------------------------------------------------------------

.subckt bbpd VREG VSS CMP SEL REFL EARLY SELD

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
* EARLY flop, rising edge of REFL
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
* SELD flop, rising edge of REFL
* ----------------------------------------------------------------------------
* SELD is SEL at the REF edge, which the logic needs to tell an edge that ended
* cycle N from one that came while the divider was short of its last cycle.
* The flop copies the EARLY flop, with its own REFL complement so that the
* EARLY flop's clock node keeps its load. SEL falls only after the reset that
* the edge fires has ended, well after the master has closed.

* REFL complement and SEL complement
Nsrbp         sel_rb     REFL       VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: two TG gates, two feedback gates
Nsrbn         sel_rb     REFL       VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: two TG gates, two feedback gates
Nsip          selb       SEL        VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one gate pair of load on SEL
Nsin          selb       SEL        VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one gate pair of load on SEL

* master, open while REFL is low
Nsmtn         selb       sel_rb     sel_ma     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nsmtp         selb       REFL       sel_ma     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nsmfp         sel_mb     sel_ma     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nsmfn         sel_mb     sel_ma     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: master output
Nsmkp1        sel_mk_p   sel_mb     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only
Nsmkp2        sel_ma     sel_rb     sel_mk_p   VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is high
Nsmkn2        sel_ma     REFL       sel_mk_n   VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is high
Nsmkn1        sel_mk_n   sel_mb     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only

* slave, open while REFL is high
Nsstn         sel_mb     REFL       sel_sa     VSS   nmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nsstp         sel_mb     sel_rb     sel_sa     VREG  pmos_lvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: write within 1 ns
Nssfp         sel_sb     sel_sa     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: slave output
Nssfn         sel_sb     sel_sa     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: slave output
Nsskp1        sel_sk_p   sel_sb     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only
Nsskp2        sel_sa     REFL       sel_sk_p   VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is low
Nsskn2        sel_sa     sel_rb     sel_sk_n   VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: feedback on while REFL is low
Nsskn1        sel_sk_n   sel_sb     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: hold against leakage only
Nsop          SELD       sel_sb     VREG       VREG  pmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one level_up input
Nson          SELD       sel_sb     VSS        VSS   nmos_rvt   l=21n   nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one level_up input

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_rb        rb        VSS {cwire*cscale}
Cw_seen_n    seen_n    VSS {cwire*cscale}
Cw_seenb     seenb     VSS {cwire*cscale}
Cw_ma        ma        VSS {cwire*cscale}
Cw_mb        mb        VSS {cwire*cscale}
Cw_mk_p      mk_p      VSS {cwire*cscale}
Cw_mk_n      mk_n      VSS {cwire*cscale}
Cw_sa        sa        VSS {cwire*cscale}
Cw_sb        sb        VSS {cwire*cscale}
Cw_sk_p      sk_p      VSS {cwire*cscale}
Cw_sk_n      sk_n      VSS {cwire*cscale}
Cw_EARLY     EARLY     VSS {cwire*cscale}
Cw_selb      selb      VSS {cwire*cscale}
Cw_sel_rb    sel_rb    VSS {cwire*cscale}
Cw_sel_ma    sel_ma    VSS {cwire*cscale}
Cw_sel_mb    sel_mb    VSS {cwire*cscale}
Cw_sel_mk_p  sel_mk_p  VSS {cwire*cscale}
Cw_sel_mk_n  sel_mk_n  VSS {cwire*cscale}
Cw_sel_sa    sel_sa    VSS {cwire*cscale}
Cw_sel_sb    sel_sb    VSS {cwire*cscale}
Cw_sel_sk_p  sel_sk_p  VSS {cwire*cscale}
Cw_sel_sk_n  sel_sk_n  VSS {cwire*cscale}
Cw_SELD      SELD      VSS {cwire*cscale}

.ends bbpd
