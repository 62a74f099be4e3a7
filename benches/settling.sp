* toprung settling from code 0 to 255 and back

.include ../cells/toprung_dac.sp
.include dut.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac
VRAMP vramp 0 0
VPD pds 0 0

* codes 0, 255, 0, 8, 255 and 8, 1.5 us each after 2 us at code 0, 1 ns edges, in the 1.2 V range,
* then code 0 for 2 us and the same steps in the 0.6 V range
VP0 d0p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)
VP1 d1p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)
VP2 d2p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)
VP3 d3p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 5u 0 5.001u {vdd} 9.5u {vdd} 9.501u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 14.5u 0 14.501u {vdd})
VP4 d4p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)
VP5 d5p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)
VP6 d6p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)
VP7 d7p 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd} 8u {vdd} 8.001u 0 11.5u 0 11.501u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17.5u {vdd} 17.501u 0)

.include codes_held.inc
.include trim.inc
.include codes_released.inc

.control
* step the range pin at the corner's logic level, which the trim search keeps
alter @vg[pwl] = [ 0 0 9.5u 0 9.501u $corner_vdd ]
save v(out) v(xdut.vref)
tran 1n 19u
wrdata settling.txt v(out) v(xdut.vref)
.endc
.end
