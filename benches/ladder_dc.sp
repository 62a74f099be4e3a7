* r2r_ladder systematic linearity from a fixed reference

.include ../cells/r2r_ladder.sp
.include ../cells/out_gain.sp
.include code_dc.inc

VSUP vdd 0 {vdd}
VREF vref 0 0.6
XLADDER vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 lad r2r_ladder
XGAIN lad inp out fb 0 out_gain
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
