* out_amp offset trim
.include ../cells/ref_core.sp
.include ../cells/out_gain.sp
.include ../cells/out_amp.sp

* supplies and power-down
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD VSS 0

* bias from the reference, with its other sink loaded like ref_amp's bias diode
XREF VDD VSS PD VCORE IBREF IB ref_core
XLREF IBREF IBREF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
CCORE VCORE VSS 0.8p

* ladder stand-in at code 16
VLAD LADSRC VSS DC 0.0375
XRLAD LADSRC LAD VSS sky130_fd_pr__res_high_po w=5.73 l=175

* trim code from one source
VCODE CODE VSS 0
BO0 O0 VSS V = vdd * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
BO1 O1 VSS V = vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BO2 O2 VSS V = vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BO3 O3 VSS V = vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BO4 O4 VSS V = vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

* buffer with its dividers and the rated load
XGAIN VDD VSS VSS LAD INP OUT FB out_gain
XAMP VDD VSS PD IB INP FB OUT O0 O1 O2 O3 O4 out_amp
RLOAD OUT VSS 10k
CLOAD OUT VSS 10p

.control
set noaskquit
set corner_temp = $temp
save v(out)

* sweep the trim at the corner temperature, then at 27 C
dc vcode 0 31 1
let corner = v(out)
set cornerplot = $curplot
option temp = 27
dc vcode 0 31 1
let room = v(out)
let corner = {$cornerplot}.corner
option temp = $corner_temp

* correction against code 16, and the steps between neighbouring codes
let correction = corner - corner[16]
let correction27 = room - room[16]
let steps = correction[1,31] - correction[0,30]
let mv = 1000 * correction[0]
echo "offset_range_low_mv = $&mv"
let mv = 1000 * correction[31]
echo "offset_range_high_mv = $&mv"
let mv = 1000 * vecmax(steps)
echo "offset_step_max_mv = $&mv"
let mv = 1000 * vecmin(steps)
echo "offset_step_min_mv = $&mv"
let mv = 1000 * vecmax(abs(correction - correction27))
echo "offset_drift_mv = $&mv"

* offset with the trim at code 16, where OUT should be twice the ladder voltage
let mv = 1000 * (corner[16] - 2 * 0.0375)
echo "offset_untrimmed_mv = $&mv"
let mv = 1000 * (room[16] - 2 * 0.0375)
echo "offset_untrimmed_27_mv = $&mv"
.endc
.end
