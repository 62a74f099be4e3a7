* toprung loop gain of both buffers, broken at their outputs

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc

* the macro's blocks as in toprung_dac, with a break at each op-amp output
XCORE vdd 0 pd vcore ibref ibout ref_core
XREFAMP vdd 0 pd ibref vcore tap ra_out ref_amp
XTRIM vdd 0 vref tap t0 t1 t2 t3 t4 t5 trim_string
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
XGAIN lad inp out fb 0 out_gain
XOUTAMP vdd 0 pd ibout inp fb oa_out out_amp
CVCORE vcore 0 50f
CIBREF ibref 0 50f
CIBOUT ibout 0 100f
CVREF vref 0 200f
CLAD lad 0 50f
COUT out 0 100f
VRAMP vramp 0 0
VPD pds 0 0

* injection: series voltage from the amp side to the load side, shunt current into the load side
VINJR vref ra_out dc 0 ac 0
IINJR 0 vref dc 0 ac 0
VINJO out oa_out dc 0 ac 0
IINJO 0 out dc 0 ac 0

.include trim.inc

.control
set trimmed = $trim_code
foreach trim 0 31 63
  foreach bit 0 1 2 3 4 5
    let level = $corner_vdd * (floor($trim / 2^$bit) - 2 * floor($trim / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  * The output loop is taken at code 8, the lowest code the linearity rows judge, in place of code 0,
  * because with a negative offset OUT rests on VSS at code 0 and no loop exists there (ff_cold).
  foreach code 0 8 85 255
    alter vcode dc = $code

    * reference buffer loop
    if $code <> 8
      alter vinjr ac = 1
      ac dec 20 100 1g
      wrdata loop_ref_t{$trim}_c{$code}_v.txt v(ra_out) v(vref)
      alter vinjr ac = 0
      alter iinjr ac = 1
      ac dec 20 100 1g
      let from_driver = -i(vinjr)
      let into_load = from_driver + 1
      wrdata loop_ref_t{$trim}_c{$code}_i.txt from_driver into_load
      alter iinjr ac = 0
    end

    * output buffer loop
    if $code <> 0
      alter vinjo ac = 1
      ac dec 20 100 1g
      wrdata loop_out_t{$trim}_c{$code}_v.txt v(oa_out) v(out)
      alter vinjo ac = 0
      alter iinjo ac = 1
      ac dec 20 100 1g
      let from_driver = -i(vinjo)
      let into_load = from_driver + 1
      wrdata loop_out_t{$trim}_c{$code}_i.txt from_driver into_load
      alter iinjo ac = 0
    end
  end
end
.endc
.end
