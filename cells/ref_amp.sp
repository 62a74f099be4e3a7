* reference buffer amplifier
.subckt ref_amp VDD VSS PD IB INP INN OUT

* power-down inverter
XMPI pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in power-down, 0.03 nA at ff_hot against 410 nA at L 0.15, tables/leakage.csv
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diode and tail
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.25 uA/um at 5 uA, vdsat 0.10 V at ss_cold, tables/mos.csv
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4x XMB0, 20 uA

* NMOS bias and cascode gate
XMB1 vcn IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1x XMB0
XRCN vcn vbn VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ 50 kOhm, 0.25 V above vbn so the sinks keep 0.2 V
XMB2 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um, gm/ID 17 at L 1, tables/mos.csv

* PMOS cascode gate
XMB3 pcd pcd VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as XM10, 0.5 uA/um
XRCP pcd vcp VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kOhm, 0.2 V across the top mirror
XMB4 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1x XMB2

* input pair, bulk on the tail to drop the body effect
XM1 fa INP tail tail sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.31 uA/um, gm/ID 16, |VGS| 1.13 V at ss_cold, tables/mos.csv
XM2 fb INN tail tail sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ short L keeps INN near 70 fF against the 60 kOhm string
* Headroom at ss_cold, 1.62 V, VCM 0.25 V, from tables/mos.csv: 1.62 - 0.25 - 1.13 (pair) - 0.10 (tail vdsat) = 0.14 V.
* The testbench reads 0.137 V at 5 uA and 0.162 V at 3.75 uA.

* folded cascode
XM3 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4x XMB2, 20 uA
XM4 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4x XMB2, 20 uA
XM12 x vcn fa VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at the XMB2 density
XM13 pg vcn fb VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at the XMB2 density
XM10 pg vcp pa VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, gm/ID 15, tables/mos.csv
XM11 x vcp pb VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, gm/ID 15, tables/mos.csv
XM8 pa pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ |VGS| 1.16 V at ss_cold leaves pg at 0.46 V for the NMOS stack
XM9 pb pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM8

* output stage
XM6 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ 0.6 to 1.3 uA/um, gm/ID 11 to 15, tables/mos.csv
XM7 OUT vbn VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 18x XMB2, 90 uA holds VREF under 4.4 Ohm at ff, 1.62 V, 125 C and the loop near 60 deg

* Miller compensation
* Set RZ well above 1/gm of XM6. The resulting left-half-plane zero near 18 MHz makes up for about 25 deg
* that the distributed capacitance of the trim string costs at the crossover.
XRZ x cz VSS sky130_fd_pr__res_high_po w=1.41 l=42.3 $ 10 kOhm
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, loop crossover 5 to 15 MHz

* power-down clamps
* The PMOS clamps are 1 um long, because while running each one leaks into a bias or gain node.
* A 2 um wide clamp leaks up to 410 nA at L 0.15 and 0.03 nA at L 1 at ff, 1.98 V, 125 C (tables/leakage.csv).
XMP1 IB pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 x pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 pcd pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF reservoir
* The ladder switches draw about 3 pC from VREF on a full-scale step, faster than the loop answers.
* 5 pF holds VREF within about 70 mV at tt and costs 7 deg of loop margin; 10 pF would cost 18 deg.
XCRES OUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF at 2 fF/um2

* wire estimate
CW1 x VSS 20f
CW2 OUT VSS 50f
.ends ref_amp
