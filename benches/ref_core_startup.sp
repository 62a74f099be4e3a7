* ref_core start-up testbench

.include ../cells/ref_core.sp

* ramp the supply with power-down held low
Vramp vdd_ramp 0 PWL(0 0 10u {vdd})
Vpd_ramp pd_ramp_drive 0 0
Rpd_ramp pd_ramp_drive pd_ramp 1k
XRAMP vdd_ramp 0 pd_ramp vcore_ramp ibref_ramp ibout_ramp ref_core
XLREF_RAMP ibref_ramp ibref_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOUT_RAMP ibout_ramp ibout_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_ramp vcore_ramp 0 0.8p

* release power-down at 2 us on a steady supply
Vsupply vdd 0 {vdd}
Vpd pd_drive 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Rpd pd_drive pd 1k
XREL vdd 0 pd vcore_rel ibref_rel ibout_rel ref_core
XLREF_REL ibref_rel ibref_rel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOUT_REL ibout_rel ibout_rel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_rel vcore_rel 0 0.8p

* hold a third copy at its operating point for comparison
XHOLD vdd 0 0 vcore_hold ibref_hold ibout_hold ref_core
XLREF_HOLD ibref_hold ibref_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOUT_HOLD ibout_hold ibout_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_hold vcore_hold 0 0.8p

.control
* run both start-ups together
tran 5n 40u

* find the last exit from 1 % of the final value
let last = length(time) - 1
let final_ramp = v(vcore_ramp)[last]
let final_rel = v(vcore_rel)[last]
let error_ramp = abs(v(vcore_ramp) - final_ramp) / final_ramp
let error_rel = abs(v(vcore_rel) - final_rel) / final_rel
let settle_ramp = 1e-3
let settle_rel = 1e-3
meas tran settle_ramp when error_ramp=0.01 cross=last
meas tran settle_rel when error_rel=0.01 cross=last
let startup_ramp_us = settle_ramp * 1e6
let startup_pd_us = (settle_rel - 2u) * 1e6

* flag a start-up that missed the operating point by more than 2 %
let hold = v(vcore_hold)[last]
if abs(final_ramp / hold - 1) > 0.02 or hold < 0.15
  let startup_ramp_us = 1000
end
if abs(final_rel / hold - 1) > 0.02 or hold < 0.15
  let startup_pd_us = 1000
end
print hold final_ramp final_rel startup_ramp_us startup_pd_us
.endc

.end
