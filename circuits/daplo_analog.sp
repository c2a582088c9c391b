* ----------------------------------------------------------------------------
* daplo_analog.sp  analog top level: regulator, oscillator, divider, interface
* ----------------------------------------------------------------------------
* Included by the decks, not listed as a cell, so that signoff keeps judging
* the leaf blocks. Needs dclo.sp and the leaf blocks.

.subckt daplo_analog VDD VSS VREFIN EN_REG REF EN_OSC TRIAL INJ_EN ARM BAND
+ N0 N1 N2 N3
+ CC0 CC1 CC2 CC3 CC4 CC5 CC6 CC7 CC8 CC9 CC10 CC11 CC12
+ CF0 CF1 CF2 CF3 CF4 CF5
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 CT16
+ CT17 CT18 CT19 CT20 CT21 CT22 CT23 CT24 CT25 CT26 CT27 CT28 CT29 CT30 CT31
+ CKOUT EARLY NTH

* Regulated rail
Xldo      VDD VSS VREFIN EN_REG VREG ldo

* Reference input
Xref      VREG VSS REF REFL ref_in

* Oscillator
Xosc      VREG VSS
+ CC0 CC1 CC2 CC3 CC4 CC5 CC6 CC7 CC8 CC9 CC10 CC11 CC12
+ CF0 CF1 CF2 CF3 CF4 CF5
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 CT16
+ CT17 CT18 CT19 CT20 CT21 CT22 CT23 CT24 CT25 CT26 CT27 CT28 CT29 CT30 CT31
+ BAND PARK NTHL EN_OSC REFL SEL X CMP P PGB dclo

* Divider and phase detector
Xdiv      VREG VSS PGB REFL EN_OSC TRIAL INJ_EN ARM N0 N1 N2 N3 SEL NTHL PARK divider
Xbbpd     VREG VSS CMP SEL REFL EARLYL bbpd

* Level shifters to the 0.7 V logic
Xup_early VDD VREG VSS EARLYL EARLY level_up
Xup_nth   VDD VREG VSS NTHL NTH level_up
Xup_clock VDD VREG VSS PGB CKL level_up

* Output clock, rising at the end of every reset
Xbuf      VDD VSS CKL CKOUT out_buffer

* Wire loads of the nets between blocks
Cw_vreg   VREG   VSS {cwire*cscale}
Cw_refl   REFL   VSS {cwire*cscale}
Cw_sel    SEL    VSS {cwire*cscale}
Cw_nthl   NTHL   VSS {cwire*cscale}
Cw_park   PARK   VSS {cwire*cscale}
Cw_earlyl EARLYL VSS {cwire*cscale}
Cw_ckl    CKL    VSS {cwire*cscale}
.ends daplo_analog
