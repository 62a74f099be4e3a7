* out_amp large-signal steps
.include ../cells/out_gain.sp
.include ../cells/out_amp.sp

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD VSS 0
IBIAS IB VSS 5u

* ladder stand-in: codes 8, 255, 8, 0, 255, 0 with 1 ns edges
VLAD LADSRC VSS PWL(0 0.01875 2u 0.01875 2.001u 0.59766 3.5u 0.59766 3.501u 0.01875
+ 5u 0.01875 5.001u 0 7u 0 7.001u 0.59766 8.5u 0.59766 8.501u 0)
XRLAD LADSRC LAD VSS sky130_fd_pr__res_high_po w=5.73 l=175

* buffer with its dividers and the rated load, offset trim at code 16
XGAIN VDD VSS VSS LAD INP OUT FB out_gain
XAMP VDD VSS PD IB INP FB OUT VSS VSS VSS VSS VDD out_amp
RLOAD OUT VSS 10k
CLOAD OUT VSS 10p

.control
set noaskquit
save v(out) v(xamp.x) v(xamp.z)
tran 0.2n 10u

* measure each edge against the level held over the last 200 ns of its dwell
set edges = ( rise8 fall8 rise0 fall0 )
set starts = ( 2u 3.5u 7u 8.5u )
set stops = ( 3.5u 5u 8.5u 10u )
let worstshoot = 0
let worstsettle = 0
let index = 1
foreach edge $edges
  set start = $starts[$&index]
  set stop = $stops[$&index]
  let holdfrom = $stop - 200n
  meas tran final avg v(out) from=$&holdfrom to=$stop
  meas tran peak max v(out) from=$start to=$stop
  meas tran dip min v(out) from=$start to=$stop

  * rising edges on odd entries, falling edges on even ones
  if index % 2 = 1
    let shoot = 1000 * (peak - final)
  else
    let shoot = 1000 * (final - dip)
  end
  let error = abs(v(out) - final)
  meas tran tsettle when error=2.34m cross=last from=$start to=$stop
  let settle = (tsettle - $start) * 1e9
  echo "{$edge}_overshoot_mv = $&shoot"
  echo "{$edge}_settle_ns = $&settle"
  if shoot > worstshoot
    let worstshoot = shoot
  end
  if settle > worstsettle
    let worstsettle = settle
  end
  let index = index + 1
end
echo "overshoot_mv = $&worstshoot"
echo "settle_ns = $&worstsettle"
.endc
.end
