* R-2R ladder with switches

* one bit: break-before-make driver and the two leg switches
.subckt r2r_bit VDD VSS VREF D LEG
* input inverter
XMIN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR for the VREF side, held off until the VSS gate has fallen
XMA1 RA DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA2 RA GGND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA3 AM DB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, so twice the single width
XMA4 RA GGND AM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* NOR for the VSS side, held off until the VREF gate has fallen
XMB1 RB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 RB GREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 BM D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMB4 RB GREF BM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* gate buffers, FO4 taper into about 0.3 pF of switch gate
XMA5 RAB RA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6 RAB RA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA7 GREF RAB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA8 GREF RAB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMB5 RBB RB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 RBB RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 GGND RBB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 GGND RBB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* leg switches, 4 to 10 ohm (tables/switch.csv), at most 0.05% of a 20 kOhm leg; the two are
* equal at ss_hot, where both are largest, because the 200 um first cut left 0.058 LSB of DNL at ss, 125 C, low R
XMREF VREF GREF LEG VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=318 ps=318 $ source near 0.6 V: 1265 ohm um at tt, 2855 at ss_hot
XMGND LEG GGND VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 761 ohm um at tt, 1171 at ss_hot

* wire estimates
CGREF GREF VSS 20f
CGGND GGND VSS 20f
.ends r2r_bit

* one element: a string of two 10 kOhm units, 1000 um2 each for 0.065% sigma
.subckt r2r_pair A B VSS
XRA A M VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRB M B VSS sky130_fd_pr__res_high_po w=5.73 l=175
.ends r2r_pair

.subckt r2r_ladder VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 LAD
* switched legs, LSB first
XB0 VDD VSS VREF D0 S0 r2r_bit
XB1 VDD VSS VREF D1 S1 r2r_bit
XB2 VDD VSS VREF D2 S2 r2r_bit
XB3 VDD VSS VREF D3 S3 r2r_bit
XB4 VDD VSS VREF D4 S4 r2r_bit
XB5 VDD VSS VREF D5 S5 r2r_bit
XB6 VDD VSS VREF D6 S6 r2r_bit
XB7 VDD VSS VREF D7 S7 r2r_bit
XL0 N0 S0 VSS r2r_pair
XL1 N1 S1 VSS r2r_pair
XL2 N2 S2 VSS r2r_pair
XL3 N3 S3 VSS r2r_pair
XL4 N4 S4 VSS r2r_pair
XL5 N5 S5 VSS r2r_pair
XL6 N6 S6 VSS r2r_pair
XL7 LAD S7 VSS r2r_pair

* termination leg with an always-on switch, so it matches the others
XLT N0 ST VSS r2r_pair
XMT ST VDD VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=17.4 pd=127 ps=127

* series elements, two strings in parallel
XS0A N0 N1 VSS r2r_pair
XS0B N0 N1 VSS r2r_pair
XS1A N1 N2 VSS r2r_pair
XS1B N1 N2 VSS r2r_pair
XS2A N2 N3 VSS r2r_pair
XS2B N2 N3 VSS r2r_pair
XS3A N3 N4 VSS r2r_pair
XS3B N3 N4 VSS r2r_pair
XS4A N4 N5 VSS r2r_pair
XS4B N4 N5 VSS r2r_pair
XS5A N5 N6 VSS r2r_pair
XS5B N5 N6 VSS r2r_pair
XS6A N6 LAD VSS r2r_pair
XS6B N6 LAD VSS r2r_pair

* wire estimates
CVREF VREF VSS 0.3p
CLAD LAD VSS 50f
.ends r2r_ladder
