* toprung start-up from a supply ramp and from power-down

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 pd out toprung_dac

* supply from 0 over 10 us; power-down from 60 us, released at 70 us
VRAMP vramp 0 dc 0 pwl(0 {-vdd} 10u 0)
VPD pds 0 dc 0 pwl(0 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0)

.include trim.inc

.control
* the trimmed operating point at code 128 is the target
alter vcode dc = 128
op
let final = v(out)
wrdata startup_final.txt final
save v(out)
tran 20n 120u
wrdata startup.txt v(out)
.endc
.end
