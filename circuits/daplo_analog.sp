* ----------------------------------------------------------------------------
* daplo_analog.sp  analog top level: regulator, oscillator, divider, interface
* ----------------------------------------------------------------------------
* Included by the decks, not listed as a cell, so that signoff keeps judging
* the leaf blocks. Needs dclo.sp and the leaf blocks.

.subckt daplo_analog VDD VSS VREFIN EN_REG REF EN_OSC TRIAL INJ_EN ARM BAND
+ N0 N1 N2 N3
+ CCB0 CCB1 CCB2 CCB3 CCB4 CCB5 CCB6 CCB7 CCB8 CCB9 CCB10 CCB11 CCB12
+ CFB0 CFB1 CFB2 CFB3 CFB4 CFB5
+ CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 CTB8 CTB9 CTB10 CTB11 CTB12 CTB13 CTB14 CTB15 CTB16
+ CTB17 CTB18 CTB19 CTB20 CTB21 CTB22 CTB23 CTB24 CTB25 CTB26 CTB27 CTB28 CTB29 CTB30 CTB31
+ CKOUT EARLY NTH SELD

* Regulated rail
Xldo      VDD VSS VREFIN EN_REG VREG ldo

* Reference input
Xref      VREG VSS REF REFL ref_in

* Oscillator
Xosc      VREG VSS
+ CCB0 CCB1 CCB2 CCB3 CCB4 CCB5 CCB6 CCB7 CCB8 CCB9 CCB10 CCB11 CCB12
+ CFB0 CFB1 CFB2 CFB3 CFB4 CFB5
+ CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 CTB8 CTB9 CTB10 CTB11 CTB12 CTB13 CTB14 CTB15 CTB16
+ CTB17 CTB18 CTB19 CTB20 CTB21 CTB22 CTB23 CTB24 CTB25 CTB26 CTB27 CTB28 CTB29 CTB30 CTB31
+ BAND PARK NTHL EN_OSC REFL SEL X CMP P PGB dclo

* Divider and phase detector
Xdiv      VREG VSS PGB REFL EN_OSC TRIAL INJ_EN ARM N0 N1 N2 N3 SEL NTHL PARK divider
Xbbpd     VREG VSS CMP SEL REFL EARLYL SELDL bbpd

* Level shifters to the 0.7 V logic
Xup_early VDD VREG VSS EARLYL EARLY level_up
Xup_nth   VDD VREG VSS NTHL NTH level_up
Xup_seld  VDD VREG VSS SELDL SELD level_up
Xup_clock VDD VREG VSS PGB CKL level_up

* Output clock, rising at the end of every reset
Xbuf      VDD VSS CKL CKOUT out_buffer

* Wire loads of the nets between blocks
Cw_vreg   VREG   VSS {cwire*cscale}
Cw_vrefin VREFIN VSS {cwire*cscale}
Cw_refl   REFL   VSS {cwire*cscale}
Cw_sel    SEL    VSS {cwire*cscale}
Cw_nthl   NTHL   VSS {cwire*cscale}
Cw_park   PARK   VSS {cwire*cscale}
Cw_earlyl EARLYL VSS {cwire*cscale}
Cw_seldl  SELDL  VSS {cwire*cscale}
Cw_ckl    CKL    VSS {cwire*cscale}
.ends daplo_analog
