* out_amp steps out of code 0
.include ../cells/out_gain.sp
.include ../cells/out_amp.sp

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD VSS 0
IBIAS IB VSS 5u

* ladder stand-in: code 0 for 2 us before each of codes 1, 2, 4 and 8, each held 2 us
VLAD LADSRC VSS DC 0 PWL(0 0 2u 0 2.001u 0.00234375 4u 0.00234375 4.001u 0
+ 6u 0 6.001u 0.0046875 8u 0.0046875 8.001u 0
+ 10u 0 10.001u 0.009375 12u 0.009375 12.001u 0
+ 14u 0 14.001u 0.01875 16u 0.01875)
XRLAD LADSRC LAD VSS sky130_fd_pr__res_high_po w=5.73 l=175

* residual offset, an ideal source in series with the input
VRES INP TAPPED DC 0

* buffer with its dividers and the rated load, offset trim at code 16
XGAIN VDD VSS VSS LAD TAPPED OUT FB out_gain
XAMP VDD VSS PD IB INP FB OUT VSS VSS VSS VSS VDD out_amp
RLOAD OUT VSS 10k
CLOAD OUT VSS 10p

.control
set noaskquit
set codes = ( 1 2 4 8 )
set ladders = ( 0.00234375 0.0046875 0.009375 0.01875 )
set starts = ( 2u 6u 10u 14u )
set stops = ( 4u 8u 12u 16u )
save v(out) v(xamp.x)

* take out the part's own offset on the intercept of codes 16 and 255, as the offset trim does
alter vlad dc = 0.0375
op
set v16 = "$&v(out)"
alter vlad dc = 0.5976563
op
let intercept = (255 * $v16 - 16 * v(out)) / 239
let mv = 1000 * intercept
echo "intercept_untrimmed_mv = $&mv"
let correction = -intercept / 6
set correction = "$&correction"

* run without and with a residual of -0.5 LSB at OUT (-0.39 mV at INP)
set names = ( zero minus )
set residuals = ( 0 -0.390625e-3 )
set pass = 1
foreach name $names
  let vres = $correction + $residuals[$pass]
  alter vres dc = $&vres

  * read X at code 1, its working point, and each code's final level
  alter vlad dc = 0.00234375
  op
  set xwork = "$&v(xamp.x)"
  set finals = ( )
  foreach lad $ladders
    alter vlad dc = $lad
    op
    set finals = ( $finals "$&v(out)" )
  end

  tran 0.5n 16u
  meas tran xzero find v(xamp.x) at=1.99u
  let mv = 1000 * (xzero - $xwork)
  echo "x_working_{$name}_v = $xwork"
  echo "x_code0_{$name}_v = $&xzero"
  echo "x_code0_above_working_{$name}_mv = $&mv"

  * settle to within 0.5 LSB (2.34 mV) of each code's final level
  set index = 1
  set settles = ( )
  foreach code $codes
    set start = $starts[$index]
    set stop = $stops[$index]
    let error = abs(v(out) - $finals[$index])
    let end = $stop - 2n
    meas tran errorend find error at=$&end
    meas tran errormax max error from=$start to=$stop
    if errorend > 2.34375m
      echo "code $code ($name): not within 0.5 LSB at the end of its dwell"
      let settle = ($stop - $start) * 1e9
    else
      let settle = 0
      if errormax > 2.34375m
        meas tran tsettle when error=2.34375m cross=last from=$start to=$stop
        let settle = (tsettle - $start) * 1e9
      end
    end
    echo "low_step_{$code}_{$name}_ns = $&settle"
    set settles = ( $settles "$&settle" )
    let next = $index + 1
    set index = "$&next"
  end
  set settles_{$name} = ( $settles )
  let next = $pass + 1
  set pass = "$&next"
end

* report each code's worse pass and the worst of all
set worst = 0
set index = 1
foreach code $codes
  set settle = $settles_zero[$index]
  if $settles_minus[$index] > $settle
    set settle = $settles_minus[$index]
  end
  echo "low_step_{$code}_ns = $settle"
  if $settle > $worst
    set worst = $settle
  end
  let next = $index + 1
  set index = "$&next"
end
echo "low_step_worst_ns = $worst"
.endc
.end
