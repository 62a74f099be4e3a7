* toprung supply rejection at mid-code

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac
VRAMP vramp 0 0
VPD pds 0 0

.include trim.inc

.control
alter vcode dc = 128
alter vsup ac = 1
ac dec 10 1 100meg
wrdata psrr.txt vdb(out)

meas ac gain_dc find vdb(out) at=1
meas ac gain_1mhz find vdb(out) at=1e6
let dc_db = -gain_dc
let at_1mhz_db = -gain_1mhz
echo "dc_db = $&dc_db"
echo "at_1mhz_db = $&at_1mhz_db"

* record the operating point: every switch gate, VREF and OUT, read from their drivers
* in a plot of its own, so the record is one row
setplot new
let state_gr0 = @m.xdut.xdrv0.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg0 = @m.xdut.xdrv0.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr1 = @m.xdut.xdrv1.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg1 = @m.xdut.xdrv1.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr2 = @m.xdut.xdrv2.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg2 = @m.xdut.xdrv2.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr3 = @m.xdut.xdrv3.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg3 = @m.xdut.xdrv3.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr4 = @m.xdut.xdrv4.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg4 = @m.xdut.xdrv4.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr5 = @m.xdut.xdrv5.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg5 = @m.xdut.xdrv5.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr6 = @m.xdut.xdrv6.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg6 = @m.xdut.xdrv6.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr7 = @m.xdut.xdrv7.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg7 = @m.xdut.xdrv7.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_gr8 = @m.xdut.xdrv8.xma7.msky130_fd_pr__nfet_01v8[vds]
let state_gg8 = @m.xdut.xdrv8.xmb7.msky130_fd_pr__nfet_01v8[vds]
let state_vref = @m.xdut.xrefamp.xm7.msky130_fd_pr__nfet_01v8[vds]
let state_out = @m.xdut.xoutamp.xmn6.msky130_fd_pr__nfet_01v8[vds]
let state_code = 128
set appendwrite
set wr_singlescale
wrdata state.txt state_code state_vref state_out state_gr0 state_gg0 state_gr1 state_gg1 state_gr2 state_gg2 state_gr3 state_gg3 state_gr4 state_gg4 state_gr5 state_gg5 state_gr6 state_gg6 state_gr7 state_gg7 state_gr8 state_gg8
unset appendwrite
unset wr_singlescale
.endc
.end
