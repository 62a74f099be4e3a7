* resistorless sub-threshold reference
.subckt ref_core VDD VSS PD VCORE IBREF IBOUT

* invert power-down
XMI1 PD_B PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, 0.016 nA at ff_hot against 206 nA at L 0.15, tables/leakage.csv
XMI2 PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror the core current
XMP1 NSUB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 2.3 uA, gm/ID 15 and gds/ID 0.012 at L 4, tables/mos.csv
XMP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ weak inversion keeps VSD,sat near 0.1 V at ss, 1.62 V
XMP3 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
XMP4 STACK2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ one unit, split between the two halves of the stack

* sub-threshold pair, K = 8
XM1 NSUB NSUB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 21 at L 1, tables/mos.csv
XM2 CASC NSUB TRIODE VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=13 as=13 pd=92.6 ps=92.6 $ 8 units of XM1, step n VT ln 8 near 70 mV
XMC2 PBIAS NBIAS CASC VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ holds the XM2 drain, whose DIBL set most of the line sensitivity

* triode device and its gate bias
XMR TRIODE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ carries 1.5 I, core current near beta_R^2 / beta_D (n VT ln 8)^2, which goes as mu VT^2
XMD NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 7 at L 8, tables/mos.csv
* Keep XMR at least twice as wide as XMD per unit of its current. At equal size a second
* weak-inversion state at tens of nA survives, because the triode conductance then cannot
* carry the core current.

* output stack on the triode device
XMA1 STACK1 STACK1 TRIODE VSS sky130_fd_pr__nfet_01v8 w=128 l=1 nf=4 ad=23.2 as=23.2 pd=162 ps=162 $ gm/ID 25 at L 1, tables/mos.csv, low VGS leaves XMP4 headroom
XMA2 STACK2 STACK2 STACK1 VSS sky130_fd_pr__nfet_01v8 w=128 l=1 nf=4 ad=23.2 as=23.2 pd=162 ps=162
XMB2 STACK2 STACK2 LVT_MID VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 nf=2 ad=13.1 as=13.1 pd=90.9 ps=90.9 $ gm/ID 25 at L 0.5, width sets the PTAT part
XMB1 LVT_MID LVT_MID VCORE VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 nf=2 ad=13.1 as=13.1 pd=90.9 ps=90.9
XMS VCORE NSUB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ half of XM1, weak inversion saturates at 0.2 V
* VCORE is the drain-source voltage of XMR, which is the step n VT ln 8 of the pair, plus
* two regular-minus-lvt drops that fall with temperature. The stack returns its current
* into XMR rather than into a replica of it, because the pair holds the step across XMR
* whatever current it carries, while a replica fed by the difference of two mirrors
* copies their supply dependence into VCORE.
* Tune the slope with the XMB width, which moves VCORE by about 0.9 mV and its rise from
* -40 to 125 C by about 0.4 mV per um. Set the level with the XMB length. L = 1 for XMA
* and 0.6 for XMB keep the curvature near 1 mV.

* bias sinks for the op-amps
XMO1 IBREF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=8 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 2.2x XMD for 5 uA at tt
XMO2 IBOUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=8 ad=1.33 as=1.33 pd=9.78 ps=9.78

* start-up
XMU0 PULLUP PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.2 uA pull-up
XMU1 KICK PD PULLUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU2 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular VTH, so a leaky low state at ff, 125 C still kicks
XMU3 PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4 KICK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps
XMX1 PBIAS PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 keeps its leakage out of PBIAS while running, tables/leakage.csv
XMX2 NSUB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5 keeps hot leakage out of the core
XMX3 NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX4 STACK2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX5 VCORE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

CPBIAS PBIAS VSS 0.02p $ wire estimate
CNSUB NSUB VSS 0.02p $ wire estimate
CNBIAS NBIAS VSS 0.02p $ wire estimate
CSTACK2 STACK2 VSS 0.02p $ wire estimate
.ends
