* toprung supply rejection at mid-code

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 pd out toprung_dac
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
.endc
.end
