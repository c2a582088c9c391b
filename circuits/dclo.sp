* ----------------------------------------------------------------------------
* dclo.sp  leakage relaxation oscillator core
* ----------------------------------------------------------------------------

.subckt dclo VREG VSS CCB0 CCB1 CCB2 CCB3 CCB4 CCB5 CCB6 CCB7 CCB8 CCB9 CCB10 CCB11 CCB12
+ CFB0 CFB1 CFB2 CFB3 CFB4 CFB5 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 CTB8 CTB9 CTB10 CTB11 CTB12
+ CTB13 CTB14 CTB15 CTB16 CTB17 CTB18 CTB19 CTB20 CTB21 CTB22 CTB23 CTB24 CTB25 CTB26 CTB27
+ CTB28 CTB29 CTB30 CTB31 BAND PARK HOLD EN_OSC REFL SEL X CMP P PGB

Xarray VREG VSS CCB0 CCB1 CCB2 CCB3 CCB4 CCB5 CCB6 CCB7 CCB8 CCB9 CCB10 CCB11 CCB12
+ CFB0 CFB1 CFB2 CFB3 CFB4 CFB5 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 CTB8 CTB9 CTB10 CTB11 CTB12
+ CTB13 CTB14 CTB15 CTB16 CTB17 CTB18 CTB19 CTB20 CTB21 CTB22 CTB23 CTB24 CTB25 CTB26 CTB27
+ CTB28 CTB29 CTB30 CTB31 PARK X leak_array
Xband  VREG VSS BAND X band_cap
Xcmp   VREG VSS X CMP comparator
Xmux   VREG VSS CMP REFL SEL P inject_mux
Xpulse VREG VSS P EN_OSC HOLD X PGB pulse_gen

* X runs through the three arrays to the comparator, band switch and reset
* device, about 40 um of route: 60 local wire loads
Cw_x   X   VSS {60*cwire*cscale}

.ends dclo
