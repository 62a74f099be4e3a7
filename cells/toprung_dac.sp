* toprung DAC top level

.include ref_core.sp
.include ref_amp.sp
.include trim_string.sp
.include r2r_ladder.sp
.include out_gain.sp
.include out_amp.sp

.subckt toprung_dac VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 PD OUT
XCORE VDD VSS PD VCORE IBREF IBOUT ref_core
XREFAMP VDD VSS PD IBREF VCORE TAP VREF ref_amp
XTRIM VDD VSS VREF TAP T0 T1 T2 T3 T4 T5 trim_string
XLADDER VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 LAD r2r_ladder
XGAIN LAD INP OUT FB VSS out_gain
XOUTAMP VDD VSS PD IBOUT INP FB OUT out_amp

* wire estimates between blocks
CVCORE VCORE VSS 50f
CIBREF IBREF VSS 50f
CIBOUT IBOUT VSS 100f
CVREF VREF VSS 200f
CLAD LAD VSS 50f
COUT OUT VSS 100f
.ends toprung_dac
