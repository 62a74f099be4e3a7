* toprung DAC top level

.include ref_core.sp
.include ref_amp.sp
.include trim_string.sp
.include ladder_driver.sp
.include r2r_ladder.sp
.include out_gain.sp
.include deglitch.sp
.include out_amp.sp

.subckt toprung_dac VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 O0 O1 O2 O3 O4 G PD OUT
XCORE VDD VSS PD VCORE IBREF IBOUT ref_core
XREFAMP VDD VSS PD IBREF VCORE TAP VREF ref_amp
XTRIM VDD VSS VREF TAP T0 T1 T2 T3 T4 T5 trim_string

* switch drivers, the ninth for the termination leg with its input on VSS
XDRV0 VDD VSS D0 GR0 GG0 ladder_driver
XDRV1 VDD VSS D1 GR1 GG1 ladder_driver
XDRV2 VDD VSS D2 GR2 GG2 ladder_driver
XDRV3 VDD VSS D3 GR3 GG3 ladder_driver
XDRV4 VDD VSS D4 GR4 GG4 ladder_driver
XDRV5 VDD VSS D5 GR5 GG5 ladder_driver
XDRV6 VDD VSS D6 GR6 GG6 ladder_driver
XDRV7 VDD VSS D7 GR7 GG7 ladder_driver
XDRV8 VDD VSS VSS GR8 GG8 ladder_driver
XLADDER VSS VREF GR0 GR1 GR2 GR3 GR4 GR5 GR6 GR7 GR8 GG0 GG1 GG2 GG3 GG4 GG5 GG6 GG7 GG8 LAD r2r_ladder

XGAIN VDD VSS G LAD TAPPED OUT FB out_gain
XHOLD VDD VSS PD D0 D1 D2 D3 D4 D5 D6 D7 TAPPED INP deglitch
XOUTAMP VDD VSS PD IBOUT INP FB OUT O0 O1 O2 O3 O4 out_amp

* wire estimates between blocks
CVCORE VCORE VSS 50f
CIBREF IBREF VSS 50f
CIBOUT IBOUT VSS 100f
CVREF VREF VSS 200f
CLAD LAD VSS 50f
COUT OUT VSS 100f
.ends toprung_dac
