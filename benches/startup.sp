* toprung start-up from a supply ramp and from power-down

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac

* supply from 0 over 10 us, set after the operating point; power-down from 60 us, released at 70 us
* Keep the ramp flat until the target is taken: where that point falls back to a transient,
* ngspice starts it from each source's value at time 0.
VRAMP vramp 0 dc 0 pwl(0 0 10u 0)
VPD pds 0 dc 0 pwl(0 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0)

.include trim.inc

.control
* the trimmed operating point at code 128 is the target
alter vcode dc = 128
op
let final = v(out)
wrdata startup_final.txt final

* ramp the supply from 0
let ramp_start = -$corner_vdd
alter @vramp[pwl] = [ 0 $&ramp_start 10u 0 ]
save v(out) i(vsup)
tran 20n 120u
wrdata startup.txt v(out)

* supply current in power-down, once the release of PD at 60 us has died away
meas tran powerdown_current avg i(vsup) from=65u to=70u
let pd_current_na = -1e9 * powerdown_current
echo "pd_current_na = $&pd_current_na"
.endc
.end
