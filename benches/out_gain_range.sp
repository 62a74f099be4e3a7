* out_gain range taps
.include ../cells/out_gain.sp

* supplies and range pin
VDD VDD 0 {vdd}
VSS VSS 0 0
VG G VSS DC 0

* ladder stand-in: 0.6 V for the operating points, a 0 to 0.6 V step at 20 ns for the transients
VLAD LADSRC VSS DC 0.6 PWL(0 0 20n 0 21n 0.6)
XRLAD LADSRC LAD VSS sky130_fd_pr__res_high_po w=5.73 l=175

* dividers with OUT held at VSS, the hold capacitor and a test current on TAPPED
XGAIN VDD VSS G LAD TAPPED OUT FB out_gain
VOUT OUT VSS 0
XCH TAPPED VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
ITEST TAPPED VSS DC 0

.control
set noaskquit
let logic = @vdd[dc]
set levels = ( 0 "$&logic" )
set names = ( g0 g1 )
set ons = ( xms3 xms6 )
set offs = ( xms6 xms3 )
set taps = ( tap3 tap6 )
set nominals = ( 3 6 )
set index = 1
foreach name $names
  alter vg dc = $levels[$index]
  set on = $ons[$index]
  set off = $offs[$index]
  set tap = $taps[$index]

  * tap ratio at 0.6 V
  alter vlad dc = 0.6
  op
  let ratio = v(tapped) / v(ladsrc)
  let ppm = 1e6 * ($nominals[$index] * ratio - 1)
  set error_{$name} = "$&ppm"
  echo "tap_ratio_{$name} = $&ratio"
  echo "tap_error_{$name}_ppm = $&ppm"
  set tapped0 = "$&v(tapped)"
  let drop = v(xgain.{$tap}) - v(tapped)
  set drop0 = "$&drop"

  * leakage out of TAPPED: the off switch's channel and drain junction, and the on switch's drain junction
  * Their magnitudes are summed, so the figure bounds the real sum, whose parts can have either sign.
  let leak = abs(@m.xgain.{$off}.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xgain.{$off}.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xgain.{$on}.msky130_fd_pr__nfet_01v8[ibd])
  set leak = "$&leak"

  * source resistance at TAPPED and the on switch's share, from 1 uA drawn out of TAPPED
  alter itest dc = 1u
  op
  let rout = ($tapped0 - v(tapped)) / 1u
  let ron = (v(xgain.{$tap}) - v(tapped) - $drop0) / 1u
  alter itest dc = 0
  let pa = 1e12 * $leak
  let mv = 1000 * $leak * rout
  echo "ron_{$name}_ohm = $&ron"
  echo "rout_{$name}_ohm = $&rout"
  echo "leak_{$name}_pa = $&pa"
  echo "leak_{$name}_mv = $&mv"

  * settle to 0.1 mV of the 0.6 V level after the step
  alter vlad dc = 0
  tran 0.1n 400n
  let error = abs(v(tapped) - $tapped0)
  meas tran errorend find error at=399n
  if errorend > 0.1m
    echo "out_gain_range: TAPPED not within 0.1 mV of its level 380 ns after the step at $name"
    quit 1
  end
  meas tran tsettle when error=0.1m cross=last from=20n
  let ns = (tsettle - 20n) * 1e9
  echo "settle_{$name}_ns = $&ns"
  destroy all

  let next = $index + 1
  set index = "$&next"
end

* range ratio from the tap errors, which keep their digits through the string variables
let ppm = 1e6 * ((1 + $error_g1 / 1e6) / (1 + $error_g0 / 1e6) - 1)
let range = 0.5 * (1 + ppm / 1e6)
echo "range_ratio = $&range"
echo "range_error_ppm = $&ppm"
.endc
.end
