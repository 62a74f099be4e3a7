* toprung full-scale drift over temperature

.include ../cells/toprung_dac.sp
.include dut.inc
.include code_dc.inc
XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac
VRAMP vramp 0 0
VPD pds 0 0

.include trim.inc

.control
set trimmed = $trim_code
alter vcode dc = 255

* keep every point for the datasheet curves, one row each
set appendwrite
set wr_singlescale

* at the trimmed code (-1 below), then with the trim forced to 0, 31 and 63, step through
* temperature from 27 C; each point is a full operating point, so the list is kept short
foreach forced -1 0 31 63
  set applied = $forced
  if $forced < 0
    set applied = $trimmed
  end
  foreach bit 0 1 2 3 4 5
    let level = $corner_vdd * (floor($applied / 2^$bit) - 2 * floor($applied / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  set worst = 0
  foreach celsius 27 -40 -20 0 50 75 100 125
    option temp = $celsius
    op
    * record the operating point: every switch gate, VREF and OUT, read from their drivers
    let state_gr0 = @m.xdut.xdrv0.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg0 = @m.xdut.xdrv0.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr1 = @m.xdut.xdrv1.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg1 = @m.xdut.xdrv1.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr2 = @m.xdut.xdrv2.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg2 = @m.xdut.xdrv2.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr3 = @m.xdut.xdrv3.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg3 = @m.xdut.xdrv3.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr4 = @m.xdut.xdrv4.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg4 = @m.xdut.xdrv4.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr5 = @m.xdut.xdrv5.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg5 = @m.xdut.xdrv5.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr6 = @m.xdut.xdrv6.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg6 = @m.xdut.xdrv6.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr7 = @m.xdut.xdrv7.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg7 = @m.xdut.xdrv7.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_gr8 = @m.xdut.xdrv8.xma7.msky130_fd_pr__nfet_01v8[vds]
    let state_gg8 = @m.xdut.xdrv8.xmb7.msky130_fd_pr__nfet_01v8[vds]
    let state_vref = @m.xdut.xrefamp.xm7.msky130_fd_pr__nfet_01v8[vds]
    let state_out = @m.xdut.xoutamp.xmn6.msky130_fd_pr__nfet_01v8[vds]
    let state_code = 255
    wrdata state.txt state_code state_vref state_out state_gr0 state_gg0 state_gr1 state_gg1 state_gr2 state_gg2 state_gr3 state_gg3 state_gr4 state_gg4 state_gr5 state_gg5 state_gr6 state_gg6 state_gr7 state_gg7 state_gr8 state_gg8
    let drift_trim = $applied
    let drift_temp = $celsius
    wrdata drift.txt drift_trim drift_temp v(out)
    if $celsius = 27
      let reference = v(out)
      set out_27 = "$&reference"
    end
    let change = 100 * (v(out) / $out_27 - 1)
    if abs(change) > abs($worst)
      set worst = "$&change"
    end
  end
  if $forced < 0
    echo "fs_drift_pct = $worst"
    let fs_27 = 256 / 255 * $out_27
    echo "fs_27_v = $&fs_27"
  else
    echo "fs_drift_pct_trim$forced = $worst"
  end
end
option temp = $corner_temp
.endc
.end
