* ----------------------------------------------------------------------------
* level_up.sp  0.45 V to 0.7 V level shifter, one bit
* ----------------------------------------------------------------------------

.subckt level_up VDD VREG VSS A Y

* input complement on VREG
Nabp          ab        A         VREG      VREG  pmos_rvt   l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one pull-down gate
Nabn          ab        A         VSS       VSS   nmos_rvt   l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: drives one pull-down gate

* ----------------------------------------------------------------------------
* Cross-coupled stage on VDD
* ----------------------------------------------------------------------------
* The pull-downs see only 0.45 V of gate drive against pull-ups with the full
* rail, so the pull-ups are 4-stacks and the pull-downs wide. At ss (-20 C,
* 0.665 V) three rvt fins sink 17 uA against 4 uA from a 4-stack of sram
* pull-ups.
Ndl           lo        A         VSS       VSS   nmos_rvt   l=21n  nfin=3 asej=2.67e-15 adej=2.67e-15 psej=1.62e-07 pdej=1.62e-07  $ 3 fins: beats the pull-up 4x at ss, 46 pA off at tt
Ndr           hi        ab        VSS       VSS   nmos_rvt   l=21n  nfin=3 asej=2.67e-15 adej=2.67e-15 psej=1.62e-07 pdej=1.62e-07  $ 3 fins: beats the pull-up 4x at ss, 46 pA off at tt
Nul1          ul_s1     hi        VDD       VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram: 4 uA at ss like the rvt device of eight gate lengths it replaces
Nul2          ul_s2     hi        ul_s1     VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram
Nul3          ul_s3     hi        ul_s2     VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram
Nul4          lo        hi        ul_s3     VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram
Nur1          ur_s1     lo        VDD       VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram: 4 uA at ss like the rvt device of eight gate lengths it replaces
Nur2          ur_s2     lo        ur_s1     VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram
Nur3          ur_s3     lo        ur_s2     VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram
Nur4          hi        lo        ur_s3     VDD   pmos_sram  l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 4-stack sram

* ----------------------------------------------------------------------------
* Output on VDD
* ----------------------------------------------------------------------------
Nyp           Y         lo        VDD       VDD   pmos_rvt   l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one logic input or the output buffer
Nyn           Y         lo        VSS       VSS   nmos_rvt   l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one logic input or the output buffer

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_ab         ab         VSS {cwire*cscale}
Cw_lo         lo         VSS {cwire*cscale}
Cw_hi         hi         VSS {cwire*cscale}
Cw_Y          Y          VSS {cwire*cscale}
Cw_ul_s1      ul_s1      VSS {cwire*cscale}
Cw_ul_s2      ul_s2      VSS {cwire*cscale}
Cw_ul_s3      ul_s3      VSS {cwire*cscale}
Cw_ur_s1      ur_s1      VSS {cwire*cscale}
Cw_ur_s2      ur_s2      VSS {cwire*cscale}
Cw_ur_s3      ur_s3      VSS {cwire*cscale}

.ends level_up
