* toprung code-change glitch on the carries

.include ../cells/toprung_dac.sp
.include dut.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac
VRAMP vramp 0 0
VPD pds 0 0

* codes 63, 64, 63, 127, 128, 127, 191, 192 and 191, 1 us each, 1 ns edges
VP0 d0p 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VP1 d1p 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VP2 d2p 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VP3 d3p 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VP4 d4p 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VP5 d5p 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VP6 d6p 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
VP7 d7p 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})

.control
* set the gain trim to code 36
let logic = @vsup[dc]
alter vt2 dc = $&logic
alter vt5 dc = $&logic

save v(out) v(xdut.vref) v(xdut.inp) v(xdut.xhold.h)
save v(xdut.gr0) v(xdut.gr1) v(xdut.gr2) v(xdut.gr3) v(xdut.gr4) v(xdut.gr5) v(xdut.gr6) v(xdut.gr7)
save v(xdut.gg0) v(xdut.gg1) v(xdut.gg2) v(xdut.gg3) v(xdut.gg4) v(xdut.gg5) v(xdut.gg6) v(xdut.gg7)
tran 1n 9u

* measured edges, in the order of their names
set carries = ( up_63_64 down_64_63 up_127_128 down_128_127 up_191_192 down_192_191 )
compose edges values 1e-6 2e-6 4e-6 5e-6 7e-6 8e-6
let lsb = 1.2 / 256
let half = logic / 2
let worst_peak = 0
let worst_impulse = 0
let worst_dip = 0
let worst_pedestal = 0
let longest_hold = 0
let shortest_hold = 1e6
let least_lead = 1e6
let index = 0
foreach carry $carries
  let edge = edges[index]
  let before = edge - 1e-9
  let middle = edge + 0.5e-9
  let held = edge + 20e-9
  let after = edge + 990e-9
  let next = edge + 999e-9

  * settled levels either side of the edge
  meas tran out_before find v(out) at=$&before
  meas tran out_after avg v(out) from=$&after to=$&next
  let high = out_before
  let low = out_after
  if out_after > out_before
    let high = out_after
    let low = out_before
  end

  * peak and impulse of OUT outside the band
  let outside = (v(out) - high) * (v(out) gt high) + (low - v(out)) * (v(out) lt low)
  let peak = -1
  let impulse = -1
  meas tran peak max outside from=$&edge to=$&after
  meas tran impulse integ outside from=$&edge to=$&after

  * VREF dip from its level before the edge
  let vref_min = -1
  meas tran vref_before find v(xdut.vref) at=$&before
  meas tran vref_min min v(xdut.vref) from=$&edge to=$&after

  * pedestal at INP once the switch is open
  meas tran inp_before find v(xdut.inp) at=$&before
  meas tran inp_held find v(xdut.inp) at=$&held

  * switch opening, first ladder gate movement and switch closing
  let opened = -1
  let closed = -1
  meas tran opened when v(xdut.xhold.h)=0.6 fall=1 from=$&edge
  meas tran closed when v(xdut.xhold.h)=half rise=1 from=$&edge
  * Track the largest movement of any gate, so that one measurement finds the first gate to move
  * and a gate that stays put does not fail a measurement.
  let movement = 0 * v(xdut.gr0)
  foreach gate gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gg0 gg1 gg2 gg3 gg4 gg5 gg6 gg7
    meas tran gate_before find v(xdut.$gate) at=$&before
    let shift = abs(v(xdut.$gate) - gate_before)
    let movement = movement + (shift - movement) * (shift gt movement)
  end
  let moved = 1
  meas tran moved when movement=0.05 rise=1 from=$&edge to=$&after

  * stop on a measurement this run did not make
  if peak < 0 or impulse < 0 or vref_min < 0 or opened < 0 or closed < 0 or moved > after
    echo "error: a measurement failed on $carry"
    quit 1
  end

  let peak_lsb = peak / lsb
  let impulse_mvns = impulse * 1e12
  let dip_mv = (vref_before - vref_min) * 1e3
  let pedestal_mv = (inp_held - inp_before) * 1e3
  let hold_ns = (closed - middle) * 1e9
  let open_ns = (opened - middle) * 1e9
  let move_ns = (moved - middle) * 1e9
  let lead_ns = move_ns - open_ns
  echo "glitch_peak_lsb_$carry = $&peak_lsb"
  echo "glitch_impulse_mvns_$carry = $&impulse_mvns"
  echo "vref_dip_mv_$carry = $&dip_mv"
  echo "pedestal_mv_$carry = $&pedestal_mv"
  echo "hold_ns_$carry = $&hold_ns"
  echo "open_ns_$carry = $&open_ns"
  echo "gate_move_ns_$carry = $&move_ns"

  * keep the worst
  if peak_lsb > worst_peak
    let worst_peak = peak_lsb
  end
  if impulse_mvns > worst_impulse
    let worst_impulse = impulse_mvns
  end
  if dip_mv > worst_dip
    let worst_dip = dip_mv
  end
  if abs(pedestal_mv) > worst_pedestal
    let worst_pedestal = abs(pedestal_mv)
  end
  if hold_ns > longest_hold
    let longest_hold = hold_ns
  end
  if hold_ns < shortest_hold
    let shortest_hold = hold_ns
  end
  if lead_ns < least_lead
    let least_lead = lead_ns
  end
  let index = index + 1
end

* worst over the six edges
echo "glitch_peak_lsb = $&worst_peak"
echo "glitch_impulse_mvns = $&worst_impulse"
echo "vref_dip_mv = $&worst_dip"
echo "pedestal_mv = $&worst_pedestal"
echo "hold_ns = $&longest_hold"
echo "hold_min_ns = $&shortest_hold"
echo "open_lead_ns = $&least_lead"
.endc
.end
