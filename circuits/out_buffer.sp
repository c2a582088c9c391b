* ----------------------------------------------------------------------------
* out_buffer.sp  CKOUT driver on VDD
* ----------------------------------------------------------------------------

.subckt out_buffer VDD VSS A CKOUT

Nap           ab        A         VDD       VDD   pmos_rvt   l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one level_up output load
Nan           ab        A         VSS       VSS   nmos_rvt   l=21n  nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-08 pdej=5.4e-08  $ 1 fin: one level_up output load
Nop           CKOUT     ab        VDD       VDD   pmos_rvt   l=21n  nfin=3 asej=2.67e-15 adej=2.67e-15 psej=1.62e-07 pdej=1.62e-07  $ 3 fins: 11 fF in 60 ps at ss
Non           CKOUT     ab        VSS       VSS   nmos_rvt   l=21n  nfin=3 asej=2.67e-15 adej=2.67e-15 psej=1.62e-07 pdej=1.62e-07  $ 3 fins: 11 fF in 60 ps at ss

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_ab         ab         VSS {cwire*cscale}
Cw_CKOUT      CKOUT      VSS {cwire*cscale}

.ends out_buffer
