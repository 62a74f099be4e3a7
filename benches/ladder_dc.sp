* r2r_ladder systematic linearity from a fixed reference

.include ../cells/ladder_driver.sp
.include ../cells/r2r_ladder.sp
.include ../cells/out_gain.sp
.include code_dc.inc

VSUP vdd 0 {vdd}
VREF vref 0 0.6
XDRV0 vdd 0 d0 gr0 gg0 ladder_driver
XDRV1 vdd 0 d1 gr1 gg1 ladder_driver
XDRV2 vdd 0 d2 gr2 gg2 ladder_driver
XDRV3 vdd 0 d3 gr3 gg3 ladder_driver
XDRV4 vdd 0 d4 gr4 gg4 ladder_driver
XDRV5 vdd 0 d5 gr5 gg5 ladder_driver
XDRV6 vdd 0 d6 gr6 gg6 ladder_driver
XDRV7 vdd 0 d7 gr7 gg7 ladder_driver
XDRV8 vdd 0 0 gr8 gg8 ladder_driver
XLADDER 0 vref gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8 gg0 gg1 gg2 gg3 gg4 gg5 gg6 gg7 gg8 lad r2r_ladder
XGAIN vdd 0 0 lad inp out fb out_gain
RD0 d0p d0 1k
RD1 d1p d1 1k
RD2 d2p d2 1k
RD3 d3p d3 1k
RD4 d4p d4 1k
RD5 d5p d5 1k
RD6 d6p d6 1k
RD7 d7p d7 1k

* out_amp's feedback holds OUT at twice the ladder voltage; here OUT is grounded and INP is read
VOUT out 0 0

.control
dc vcode 0 255 1
wrdata ladder.txt v(inp)
.endc
.end
