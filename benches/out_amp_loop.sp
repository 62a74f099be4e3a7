* out_amp loop testbench
.include ../cells/out_gain.sp
.include ../cells/out_amp.sp

* supplies, power-down and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDSRC VSS DC 0 PWL(0 0 6u 0 6.001u {vdd})
RPD PDSRC PD 1k
* The reference turns its sink off in power-down, so the bias current stops with PD.
IBIAS IB VSS DC 5u PWL(0 5u 6u 5u 6.001u 0)

* ladder stand-in: code 0 for 2 us, 255, 0, then 128
VLAD LADSRC VSS DC 0 PWL(0 0 2u 0 2.001u 0.59766 3.5u 0.59766 3.501u 0 5u 0 5.001u 0.3)
XRLAD LADSRC LAD VSS sky130_fd_pr__res_high_po w=5.73 l=175

* dividers, INP = LAD / 3 (G = 0) or LAD / 6 (G = 1) and FB = OUT / 6
VG G VSS DC 0
XGAIN VDD VSS G LAD INP OUT FB out_gain

* amplifier with the loop broken at its output, where all feedback crosses, offset trim at code 16
XAMP VDD VSS PD IB INP FB OUTA VSS VSS VSS VSS VDD out_amp
VINJ OUT OUTA DC 0 AC 0
IINJ VSS OUT DC 0 AC 0

* rated load
RLOAD OUT VSS 10k
CLOAD OUT VSS 10p

.control
set noaskquit

* transfer at codes 0, 4, 8, 16, 128 and 255, with the smallest cascode margin of XMC1 and XMC2
set ladders = ( 0 0.0093750 0.0187500 0.0375000 0.3 0.5976563 )
set outs = ( )
set cascode = 1e3
foreach lad $ladders
  alter vlad dc = $lad
  op
  set outs = ( $outs "$&v(out)" )
  let margin1 = @m.xamp.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin2 = @m.xamp.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = 1000 * min(margin1, margin2)
  if margin < $cascode
    set cascode = "$&margin"
  end
end
set out0 = $outs[1]
set out4 = $outs[2]
set out8 = $outs[3]
set out16 = $outs[4]
set out128 = $outs[5]
set out255 = $outs[6]
set tail255 = "$&v(xamp.tail)"
set vddop = "$&v(vdd)"
set tailsat = "$&@m.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat]"
set pullsat = "$&@m.xamp.xmp7.msky130_fd_pr__pfet_01v8[vdsat]"

* report the transfer against the line through codes 128 and 255
let slope = ($out255 - $out128) / (0.1992188 - 0.1)
let line8 = $out128 + slope * (0.00625 - 0.1)
let mv = 1000 * $out0
echo "out_code0_mv = $&mv"
let mv = 1000 * $out4
echo "out_code4_mv = $&mv"
let mv = 1000 * $out8
echo "out_code8_mv = $&mv"
let mv = 1000 * $out16
echo "out_code16_mv = $&mv"
echo "out_code128_v = $out128"
echo "out_code255_v = $out255"
let mv = 1000 * ($out8 - line8)
echo "out_code8_error_mv = $&mv"
let mv = 1000 * (($out8 - 6 * 0.00625) - ($out128 - 6 * 0.1))
echo "out_code8_offset_error_mv = $&mv"
let mv = 1000 * ($out128 - 6 * 0.1)
echo "out_offset_mid_mv = $&mv"
let mv = 1000 * (255 * $out16 - 16 * $out255) / 239
echo "out_intercept_mv = $&mv"
echo "cascode_margin_mv = $cascode"
let mv = 1000 * ($vddop - $tail255 - abs($tailsat))
echo "tail_headroom_mv = $&mv"
let mv = 1000 * ($vddop - $out255 - abs($pullsat))
echo "pullup_margin_mv = $&mv"

* loop gain at ladder codes 0, 8, 85 and 255 with G = 0, then 0, 8 and 255 with G = 1
* Middlebrook's series voltage and shunt current injections are combined, because the
* amplifier's output impedance is not small against the load near crossover.
let logic = @vdd[dc]
set gates = ( 0 0 0 0 "$&logic" "$&logic" "$&logic" )
set ranges = ( g0 g0 g0 g0 g1 g1 g1 )
set codes = ( 0 8 85 255 0 8 255 )
set ladders = ( 0 0.0187500 0.1992188 0.5976563 0 0.0187500 0.5976563 )
set pmmin = 180
set fcmin = 1e12
set pmmin1 = 180
set fcmin1 = 1e12
set index = 1
foreach code $codes
  set range = $ranges[$index]
  set lad = $ladders[$index]
  alter vg dc = $gates[$index]
  alter vlad dc = $lad
  alter vinj ac = 1
  ac dec 40 1k 1g
  let tv = -v(outa) / v(out)
  set vplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 1g
  let fromamp = -i(vinj)
  let ti = -fromamp / (fromamp + 1)
  let tvi = {$vplot}.tv
  let loop = (tvi * ti - 1) / (tvi + ti + 2)
  alter iinj ac = 0
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)

  * skip a code whose output sits on the rail, where the loop gain never reaches 1
  meas ac peakdb max loopdb
  if peakdb < 0
    echo "loop at ladder $lad V, $range: loop gain below 1 at every frequency, output on the rail"
  else
    meas ac fcross when loopdb=0 fall=1
    meas ac phcross find loopph at=fcross
    let pm = 180 + phcross
    let fmhz = fcross / 1e6
    echo "loop at ladder $lad V, $range: crossover $&fmhz MHz, margin $&pm deg"
    echo "pm_{$range}_code{$code}_deg = $&pm"

    * crossover over codes 8 to 255, since at code 0 the output rests near the rail
    if $index <= 4
      if pm < $pmmin
        set pmmin = "$&pm"
      end
      if fmhz < $fcmin and $lad > 0
        set fcmin = "$&fmhz"
      end
    else
      if pm < $pmmin1
        set pmmin1 = "$&pm"
      end
      if fmhz < $fcmin1 and $lad > 0
        set fcmin1 = "$&fmhz"
      end
    end
  end
  let next = $index + 1
  set index = "$&next"
end
alter vg dc = 0
echo "pm_deg = $pmmin"
echo "crossover_mhz = $fcmin"
echo "pm_g1_deg = $pmmin1"
echo "crossover_g1_mhz = $fcmin1"

* steps 0 to 255 and back, then code 128 and power-down
tran 0.5n 9u

* slew between 20 and 80 % of full scale
meas tran vhigh avg v(out) from=3.3u to=3.5u
meas tran vlow avg v(out) from=4.8u to=5u
meas tran trise20 when v(out)=0.24 rise=1 from=2u
meas tran trise80 when v(out)=0.96 rise=1 from=2u
meas tran tfall80 when v(out)=0.96 fall=1 from=3.5u
meas tran tfall20 when v(out)=0.24 fall=1 from=3.5u
let slewup = 0.72 / (trise80 - trise20) / 1e6
let slewdown = 0.72 / (tfall20 - tfall80) / 1e6
echo "slew_up_v_per_us = $&slewup"
echo "slew_down_v_per_us = $&slewdown"

* settle to within 0.5 LSB (2.34 mV) of the level held at the end of each step
let errhigh = abs(v(out) - vhigh)
let errlow = abs(v(out) - vlow)
meas tran tsetrise when errhigh=2.34m cross=last from=2u to=3.5u
meas tran tsetfall when errlow=2.34m cross=last from=3.5u to=5u
let setrise = (tsetrise - 2u) * 1e9
let setfall = (tsetfall - 3.5u) * 1e9
echo "settle_rise_ns = $&setrise"
echo "settle_fall_ns = $&setfall"

* supply current at codes 255 and 128, and in power-down 2.5 us after PD rises
meas tran idd255 avg i(vdd) from=3.3u to=3.5u
meas tran idd128 avg i(vdd) from=5.8u to=6u
meas tran iddoff avg i(vdd) from=8.5u to=9u
meas tran outoff find v(out) at=9u
let ua = -1e6 * idd128
echo "idd_code128_ua = $&ua"
let ua = -1e6 * idd255
echo "idd_code255_ua = $&ua"
let na = -1e9 * iddoff
echo "idd_pd_na = $&na"
let mv = 1000 * outoff
echo "out_pd_mv = $&mv"

* output swing with INP forced high
alter vlad dc = 0.9
op
echo "out_max_v = $&v(out)"
.endc
.end
