* ref_core dc testbench

.include ../cells/ref_core.sp

* drive supply and power-down
Vsupply vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

XDUT vdd 0 pd vcore ibref ibout ref_core

* load the sinks like the op-amp bias diodes
Vmref ibref_load ibref 0
Vmout ibout_load ibout 0
XLREF ibref_load ibref_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOUT ibout_load ibout_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load VCORE with the ref_amp input gate and its wire
Cload vcore 0 0.8p

.control
* solve the operating point at the corner temperature
op
let vcore = v(vcore)
let ibref_ua = i(Vmref) * 1e6
let ibout_ua = i(Vmout) * 1e6
let idd_ua = -i(Vsupply) * 1e6
print vcore ibref_ua ibout_ua idd_ua

* report mirror saturation margins
let sat_mp1_mv = (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let sat_mp3_mv = (@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let sat_mp4_mv = (@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let sat_ms_mv = (@m.xdut.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let sat_mo1_mv = (@m.xdut.xmo1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmo1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let sat_mo2_mv = (@m.xdut.xmo2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmo2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
print sat_mp1_mv sat_mp3_mv sat_mp4_mv sat_ms_mv sat_mo1_mv sat_mo2_mv

* sweep temperature at the corner supply
dc temp -40 125 1
meas dc vcore_m40 find v(vcore) at=-40
meas dc vcore_27 find v(vcore) at=27
meas dc vcore_125 find v(vcore) at=125
meas dc step_m40 find v(xdut.triode) at=-40
meas dc step_27 find v(xdut.triode) at=27
meas dc step_125 find v(xdut.triode) at=125
let vcore_drift_pct = vecmax(abs(v(vcore) / vcore_27 - 1)) * 100
let ib_low = vecmin(i(Vmref)) + vecmin(i(Vmout)) - abs(vecmin(i(Vmref)) - vecmin(i(Vmout)))
let ib_min_ua = ib_low / 2 * 1e6
let ib_high = vecmax(i(Vmref)) + vecmax(i(Vmout)) + abs(vecmax(i(Vmref)) - vecmax(i(Vmout)))
let ib_max_ua = ib_high / 2 * 1e6
print vcore_drift_pct ib_min_ua ib_max_ua

* split VCORE into the step across XMR and the stacked drops
let step_m40_mv = step_m40 * 1e3
let step_27_mv = step_27 * 1e3
let step_125_mv = step_125 * 1e3
let drops_m40_mv = (vcore_m40 - step_m40) * 1e3
let drops_27_mv = (vcore_27 - step_27) * 1e3
let drops_125_mv = (vcore_125 - step_125) * 1e3
print step_m40_mv step_27_mv step_125_mv drops_m40_mv drops_27_mv drops_125_mv

* sweep the supply at the corner temperature
dc Vsupply 1.62 1.98 0.01
meas dc vcore_162 find v(vcore) at=1.62
meas dc vcore_198 find v(vcore) at=1.98
let vcore_line_pct_per_v = (vcore_198 - vcore_162) / ((vcore_198 + vcore_162) / 2) / 0.36 * 100
print vcore_line_pct_per_v
.endc

.end
