* ref_amp loop testbench
.include ../cells/ref_amp.sp
.include ../cells/trim_string.sp
.include ../cells/ladder_driver.sp
.include ../cells/r2r_ladder.sp
.include ../cells/out_gain.sp

.param trim=32 code=85 code2=85 vcore=0.225 ib=5u qdraw=50u

* supply, power-down and bias sink
Vsup vsupply 0 {vdd}
Vline vdd vsupply 0
Vpd pd 0 0
Iib ib 0 {ib}

* VCORE stand-in
Vcore core 0 {vcore}
Rcore core inp 10k

XDUT vdd 0 pd ib inp inn out ref_amp

* loop break in series with the sense line
Vinj top out dc 0 ac 1

* trim string and its code
XTRIM vdd 0 top inn t0 t1 t2 t3 t4 t5 trim_string
Vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt5 t5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}

* ladder with its code, stepping from code to code2 at 20 ns
Vladder out vref 0
XDRV0 vdd 0 d0 gr0 gg0 ladder_driver
XDRV1 vdd 0 d1 gr1 gg1 ladder_driver
XDRV2 vdd 0 d2 gr2 gg2 ladder_driver
XDRV3 vdd 0 d3 gr3 gg3 ladder_driver
XDRV4 vdd 0 d4 gr4 gg4 ladder_driver
XDRV5 vdd 0 d5 gr5 gg5 ladder_driver
XDRV6 vdd 0 d6 gr6 gg6 ladder_driver
XDRV7 vdd 0 d7 gr7 gg7 ladder_driver
XDRV8 vdd 0 0 gr8 gg8 ladder_driver
XLADDER 0 vref gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8 gg0 gg1 gg2 gg3 gg4 gg5 gg6 gg7 gg8 lad r2r_ladder
XGAIN vdd 0 0 lad gain_inp 0 0 out_gain
CVREF vref 0 200f
Vd0 d0 0 pwl(0 {vdd*(floor(code/1)-2*floor(code/2))} 20n {vdd*(floor(code/1)-2*floor(code/2))} 20.1n {vdd*(floor(code2/1)-2*floor(code2/2))})
Vd1 d1 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} 20n {vdd*(floor(code/2)-2*floor(code/4))} 20.1n {vdd*(floor(code2/2)-2*floor(code2/4))})
Vd2 d2 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} 20n {vdd*(floor(code/4)-2*floor(code/8))} 20.1n {vdd*(floor(code2/4)-2*floor(code2/8))})
Vd3 d3 0 pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} 20n {vdd*(floor(code/8)-2*floor(code/16))} 20.1n {vdd*(floor(code2/8)-2*floor(code2/16))})
Vd4 d4 0 pwl(0 {vdd*(floor(code/16)-2*floor(code/32))} 20n {vdd*(floor(code/16)-2*floor(code/32))} 20.1n {vdd*(floor(code2/16)-2*floor(code2/32))})
Vd5 d5 0 pwl(0 {vdd*(floor(code/32)-2*floor(code/64))} 20n {vdd*(floor(code/32)-2*floor(code/64))} 20.1n {vdd*(floor(code2/32)-2*floor(code2/64))})
Vd6 d6 0 pwl(0 {vdd*(floor(code/64)-2*floor(code/128))} 20n {vdd*(floor(code/64)-2*floor(code/128))} 20.1n {vdd*(floor(code2/64)-2*floor(code2/128))})
Vd7 d7 0 pwl(0 {vdd*(floor(code/128)-2*floor(code/256))} 20n {vdd*(floor(code/128)-2*floor(code/256))} 20.1n {vdd*(floor(code2/128)-2*floor(code2/256))})

* load step and 1 pC draw
Istep out 0 dc 0
Idraw out 0 pwl(0 0 20n 0 20.5n {qdraw} 40n {qdraw} 40.5n 0)

.control
* figures live in the const plot across analyses
setplot const
let vref = 0
let idd_ua = 0
let iout_ua = 0
let tail_headroom_mv = 0
let vref_line_pct_per_v = 0
let pm_deg = 999
let ugf_mhz = 0
let rout_ohm = 0
let recovery_ns = 0
let step_recovery_ns = 0

* operating point at mid trim and code 85
op
if abs(v(out)) < 1e-6
  echo "error: operating point failed"
end
let const.vref = v(out)
let const.idd_ua = 1e6 * (-i(vsup) - i(vladder) - i(vinj))
let const.iout_ua = 1e6 * (i(vladder) + i(vinj))
let beta = v(inn) / v(out)
echo "case trim 32 code 85: beta $&beta, ladder and string draw $&const.iout_ua uA"

* tail headroom at the highest VCORE
alterparam vcore=0.25
reset
op
let const.tail_headroom_mv = 1000 * (v(vdd) - v(xdut.tail) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
alterparam vcore=0.225

* line sensitivity
reset
dc Vline -0.05 0.05 0.1
let const.vref_line_pct_per_v = 100 * (v(out)[1] - v(out)[0]) / 0.1 / v(out)[0]

* output resistance at trim 63, beta 0.32
alterparam trim=63
foreach c 0 85
  alterparam code=$c
  alterparam code2=$c
  reset
  dc Istep 0 10u 10u
  let rout = (v(out)[0] - v(out)[1]) / 10u
  echo "case trim 63 code $c: rout $&rout ohm"
  if rout > const.rout_ohm
    let const.rout_ohm = rout
  end
end

* loop gain, broken at the output
foreach t 63 0
  alterparam trim=$t
  foreach c 0 85 255
    alterparam code=$c
    alterparam code2=$c
    reset
    ac dec 50 1k 1g
    let loop = -v(out) / v(top)
    let loop_db = db(loop)
    let loop_ph = 180 / pi * cph(loop)
    let ugf = 0
    let ph = 0
    meas ac ugf when loop_db=0 fall=1
    meas ac ph find loop_ph when loop_db=0 fall=1
    let pm = 180 + ph
    let dc_db = loop_db[0]
    echo "case trim $t code $c: pm $&pm deg at $&ugf Hz, low-frequency loop gain $&dc_db dB"
    if pm < const.pm_deg
      let const.pm_deg = pm
      let const.ugf_mhz = ugf / 1e6
    end
  end
end

* recovery after a 1 pC draw
foreach t 63 0
  alterparam trim=$t
  foreach c 0 85
    alterparam code=$c
    alterparam code2=$c
    reset
    tran 0.1n 400n
    meas tran vbefore find v(out) at=19n
    meas tran vafter find v(out) at=400n
    let err = abs(v(out) - vbefore)
    let dip = 1000 * vecmax(err)
    let tlast = 20n
    meas tran tlast when err=1.17m cross=last
    let rec = (tlast - 20n) * 1e9
    let drift = 1000 * (vafter - vbefore)
    echo "case trim $t code $c: recovery $&rec ns, peak $&dip mV, end drift $&drift mV"
    if rec > const.recovery_ns
      let const.recovery_ns = rec
    end
  end
end

* recovery after a real code step from 0 to 255
alterparam qdraw=0
alterparam code=0
alterparam code2=255
foreach t 63 0
  alterparam trim=$t
  reset
  tran 0.1n 400n
  meas tran vfinal avg v(out) from=350n to=400n
  let err = abs(v(out) - vfinal)
  let dip = 1000 * vecmax(err)
  let tlast = 20n
  meas tran tlast when err=1.17m cross=last
  let rec = (tlast - 20n) * 1e9
  echo "case trim $t code 0 to 255: recovery $&rec ns, peak $&dip mV"
  if rec > const.step_recovery_ns
    let const.step_recovery_ns = rec
  end
end

setplot const
print vref tail_headroom_mv pm_deg ugf_mhz rout_ohm recovery_ns step_recovery_ns idd_ua vref_line_pct_per_v
.endc
.end
