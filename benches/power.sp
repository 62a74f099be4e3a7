* toprung supply power at code 255

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac
VRAMP vramp 0 0
VPD pds 0 0

.include trim.inc

.control
alter vcode dc = 255
tran 2n 2u
let supply_power = -v(vdd) * i(vsup)
meas tran power_mean avg supply_power from=1u to=2u
meas tran out_mean avg v(out) from=1u to=2u
let total_mw = 1000 * power_mean
echo "total_mw = $&total_mw"
.endc
.end
