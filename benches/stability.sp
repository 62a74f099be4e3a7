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
XGAIN vdd 0 g lad tapped out fb out_gain
XHOLD vdd 0 pd d0 d1 d2 d3 d4 d5 d6 d7 tapped inp deglitch
XOUTAMP vdd 0 pd ibout inp fb oa_out o0 o1 o2 o3 o4 out_amp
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

* Every ac analysis solves its own operating point, which at ss_cold can end in ngspice's transient
* fallback, so each one's state is recorded and judged by the post script.
foreach trim 0 31 63
  foreach bit 0 1 2 3 4 5
    let level = $corner_vdd * (floor($trim / 2^$bit) - 2 * floor($trim / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  * The output loop is taken at codes 8, 85 and 255. Code 0, where since the offset trim the loop is
  * closed with less margin, is not run.
  foreach code 0 8 85 255
    alter vcode dc = $code
    * passes 1 and 2 inject at the reference buffer, 3 and 4 at the output buffer
    foreach pass 1 2 3 4
      set measured = 1
      if $pass < 3
        if $code = 8
          set measured = 0
        end
      else
        if $code = 0
          set measured = 0
        end
      end
      if $measured = 1
        if $pass = 1
          alter vinjr ac = 1
        end
        if $pass = 2
          alter iinjr ac = 1
        end
        if $pass = 3
          alter vinjo ac = 1
        end
        if $pass = 4
          alter iinjo ac = 1
        end
        ac dec 20 100 1g
        if $pass = 1
          wrdata loop_ref_t{$trim}_c{$code}_v.txt v(ra_out) v(vref)
          alter vinjr ac = 0
        end
        if $pass = 2
          let from_driver = -i(vinjr)
          let into_load = from_driver + 1
          wrdata loop_ref_t{$trim}_c{$code}_i.txt from_driver into_load
          alter iinjr ac = 0
        end
        if $pass = 3
          wrdata loop_out_t{$trim}_c{$code}_v.txt v(oa_out) v(out)
          alter vinjo ac = 0
        end
        if $pass = 4
          let from_driver = -i(vinjo)
          let into_load = from_driver + 1
          wrdata loop_out_t{$trim}_c{$code}_i.txt from_driver into_load
          alter iinjo ac = 0
        end
        * record the operating point: every switch gate, VREF and OUT, read from their drivers
        setplot new
        let state_gr0 = @m.xdrv0.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg0 = @m.xdrv0.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr1 = @m.xdrv1.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg1 = @m.xdrv1.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr2 = @m.xdrv2.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg2 = @m.xdrv2.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr3 = @m.xdrv3.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg3 = @m.xdrv3.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr4 = @m.xdrv4.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg4 = @m.xdrv4.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr5 = @m.xdrv5.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg5 = @m.xdrv5.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr6 = @m.xdrv6.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg6 = @m.xdrv6.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr7 = @m.xdrv7.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg7 = @m.xdrv7.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_gr8 = @m.xdrv8.xma7.msky130_fd_pr__nfet_01v8[vds]
        let state_gg8 = @m.xdrv8.xmb7.msky130_fd_pr__nfet_01v8[vds]
        let state_vref = @m.xrefamp.xm7.msky130_fd_pr__nfet_01v8[vds]
        let state_out = @m.xoutamp.xmn6.msky130_fd_pr__nfet_01v8[vds]
        let state_code = $code
        set appendwrite
        set wr_singlescale
        wrdata state.txt state_code state_vref state_out state_gr0 state_gg0 state_gr1 state_gg1 state_gr2 state_gg2 state_gr3 state_gg3 state_gr4 state_gg4 state_gr5 state_gg5 state_gr6 state_gg6 state_gr7 state_gg7 state_gr8 state_gg8
        unset appendwrite
        unset wr_singlescale
      end
    end
  end
end

* the output loop in the 0.6 V range at the trimmed codes and ladder codes 8 and 255
alter @vg[pwl] = [ 0 $corner_vdd ]
foreach bit 0 1 2 3 4 5
  let level = $corner_vdd * (floor($trimmed / 2^$bit) - 2 * floor($trimmed / 2^($bit + 1)))
  alter vt$bit dc = $&level
end
foreach code 8 255
  alter vcode dc = $code
  alter vinjo ac = 1
  ac dec 20 100 1g
  wrdata loop_outg1_c{$code}_v.txt v(oa_out) v(out)
  alter vinjo ac = 0
  alter iinjo ac = 1
  ac dec 20 100 1g
  let from_driver = -i(vinjo)
  let into_load = from_driver + 1
  wrdata loop_outg1_c{$code}_i.txt from_driver into_load
  alter iinjo ac = 0
  * record the operating point: every switch gate, VREF and OUT, read from their drivers
  setplot new
  let state_gr0 = @m.xdrv0.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg0 = @m.xdrv0.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr1 = @m.xdrv1.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg1 = @m.xdrv1.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr2 = @m.xdrv2.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg2 = @m.xdrv2.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr3 = @m.xdrv3.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg3 = @m.xdrv3.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr4 = @m.xdrv4.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg4 = @m.xdrv4.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr5 = @m.xdrv5.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg5 = @m.xdrv5.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr6 = @m.xdrv6.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg6 = @m.xdrv6.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr7 = @m.xdrv7.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg7 = @m.xdrv7.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_gr8 = @m.xdrv8.xma7.msky130_fd_pr__nfet_01v8[vds]
  let state_gg8 = @m.xdrv8.xmb7.msky130_fd_pr__nfet_01v8[vds]
  let state_vref = @m.xrefamp.xm7.msky130_fd_pr__nfet_01v8[vds]
  let state_out = @m.xoutamp.xmn6.msky130_fd_pr__nfet_01v8[vds]
  * codes from 256 up mark the 0.6 V range in the record
  let state_code = $code + 256
  set appendwrite
  set wr_singlescale
  wrdata state.txt state_code state_vref state_out state_gr0 state_gg0 state_gr1 state_gg1 state_gr2 state_gg2 state_gr3 state_gg3 state_gr4 state_gg4 state_gr5 state_gg5 state_gr6 state_gg6 state_gr7 state_gg7 state_gr8 state_gg8
  unset appendwrite
  unset wr_singlescale
end
.endc
.end
