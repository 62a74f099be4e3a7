* ladder_driver timing on the major carry

.include ../cells/toprung_dac.sp
.include dut.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac
VRAMP vramp 0 0
VPD pds 0 0

* code 127, 128 at 2 us, 127 at 3.5 us, 1 ns edges
VP0 d0p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP1 d1p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP2 d2p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP3 d3p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP4 d4p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP5 d5p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP6 d6p 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd})
VP7 d7p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0)

.include codes_held.inc
.include trim.inc
.include codes_released.inc

.control
save v(d0) v(d6) v(d7) v(xdut.gr0) v(xdut.gg0) v(xdut.gr6) v(xdut.gg6) v(xdut.gr7) v(xdut.gg7) v(xdut.vref)
tran 0.2n 5u
let high = $corner_vdd * 0.9
let middle = $corner_vdd * 0.5
let low = $corner_vdd * 0.1

* Time each leg from its D pin. A rising D makes GG leave VDD and GR arrive, a falling D the reverse.
* The first movement is whichever gate leaves its rail first, and the time on neither rail runs
* from the leaving gate's 50 % crossing to the arriving gate's.
foreach edge 1 2
  set start = 2e-6
  if $edge = 2
    set start = 3.5e-6
  end
  foreach bit 0 6 7
    unlet pin leave_high leave_middle leave_low arrive_low arrive_middle arrive_high overlap
    set leave = gr$bit
    set arrive = gg$bit
    set direction = fall
    set label = down$bit
    if ($bit = 7 and $edge = 1) or ($bit < 7 and $edge = 2)
      set leave = gg$bit
      set arrive = gr$bit
      set direction = rise
      set label = up$bit
    end
    meas tran pin when v(d$bit)=$&middle $direction=1 td=$start
    meas tran leave_high when v(xdut.$leave)=$&high fall=1 td=$start
    meas tran leave_middle when v(xdut.$leave)=$&middle fall=1 td=$start
    meas tran leave_low when v(xdut.$leave)=$&low fall=1 td=$start
    meas tran arrive_low when v(xdut.$arrive)=$&low rise=1 td=$start
    meas tran arrive_middle when v(xdut.$arrive)=$&middle rise=1 td=$start
    meas tran arrive_high when v(xdut.$arrive)=$&high rise=1 td=$start
    meas tran overlap find v(xdut.$leave) when v(xdut.$arrive)=$&low rise=1 td=$start

    * figures in ns, and the leaving gate's voltage in mV as the arriving one leaves VSS
    let delay = (min(leave_high, arrive_low) - pin) * 1e9
    let fall = (leave_low - leave_high) * 1e9
    let rise = (arrive_high - arrive_low) * 1e9
    let neither = (arrive_middle - leave_middle) * 1e9
    let overlap_mv = overlap * 1e3
    echo "delay_ns_$label = $&delay"
    echo "fall_ns_$label = $&fall"
    echo "rise_ns_$label = $&rise"
    echo "neither_ns_$label = $&neither"
    echo "leaving_gate_mv_$label = $&overlap_mv"
  end
end

* VREF excursion over both edges
meas tran vref_before avg v(xdut.vref) from=1.9u to=2u
meas tran vref_min min v(xdut.vref) from=2u to=5u
meas tran vref_max max v(xdut.vref) from=2u to=5u
let vref_dip_mv = (vref_before - vref_min) * 1e3
let vref_peak_mv = (vref_max - vref_before) * 1e3
echo "vref_dip_mv = $&vref_dip_mv"
echo "vref_peak_mv = $&vref_peak_mv"
.endc
.end
