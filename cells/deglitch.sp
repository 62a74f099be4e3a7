* Output buffer input hold

* edge detector for one code bit
* Each edge opens a stack for 4.5 to 16 ns: D with the delayed DB on a rising edge, DB with the delayed D
* on a falling one. The fast input sits next to the output node, so the node falls one device after the edge.
* The stacks are small and long, so H and T fall over a few ns. Sharper stacks raced the drivers by 0.25 ns
* at ff_cold and doubled the cost of a transient through every code.
* H and T get stacks of their own, because a shared stack would tie T to H while H is held low.
.subckt deglitch_edge VDD VSS D H T FH FT
XMDN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ H falls 1.7 to 3.4 ns after a falling edge, the drivers wait 4.2 ns or more

* delay the bit
XMEN DD DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the falling edge's pulse empties T through the weak stacks
XMEP DD DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMFN DBD DD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ its gate area loads DD and sets the falling edge's pulse
XMFP DBD DD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull the switch gate down
XMHR1 H D HR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ still far stronger than XMHP, the hold opens 3.4 ns or more before a driver gate moves
XMHR2 HR DBD FH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHF1 H DB HF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHF2 HF DD FH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset the timing node
XMTR1 T D TR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the 0.2 pF within the shorter pulse
XMTR2 TR DBD FT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF1 T DB TF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF2 TF DD FT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends deglitch_edge

.subckt deglitch VDD VSS PD D0 D1 D2 D3 D4 D5 D6 D7 IN OUT
* edge detectors
XE0 VDD VSS D0 H T FH FT deglitch_edge
XE1 VDD VSS D1 H T FH FT deglitch_edge
XE2 VDD VSS D2 H T FH FT deglitch_edge
XE3 VDD VSS D3 H T FH FT deglitch_edge
XE4 VDD VSS D4 H T FH FT deglitch_edge
XE5 VDD VSS D5 H T FH FT deglitch_edge
XE6 VDD VSS D6 H T FH FT deglitch_edge
XE7 VDD VSS D7 H T FH FT deglitch_edge

* stack footers, off in power-down
* Eight stacks of each kind sit with one device off in power-down. With the footers off their
* common node rises and the stacks cut off.
XMPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFH FH PDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries one stack's current with little drop
XMFT FT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold timer
* Every edge empties CT and the resistor refills it, so the hold ends a fixed time after the last edge.
* RC tracks the ladder drivers over the corners (longer at ss, shorter at ff).
XRT VDD T VSS sky130_fd_pr__res_high_po w=0.35 l=255 $ 255 kOhm, hold 56 ns at ff_cold to 117 ns at ss_hot
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, small enough for the 2/0.5 reset stacks

* hold while T is low, never in power-down
XMON HOLD T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOD HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP1 HM PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP2 HOLD T HM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch gate and its complement
XMHP H HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak against the edge stacks, closes in a few ns
XMHN H HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP HB H VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN HB H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold switch, its dummy and the hold capacitor
* IN stays below 0.2 V, so a PMOS half would never conduct. The dummy turns on after the switch
* is off, so it draws its channel charge from OUT only.
XMS IN H OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 kOhm at ss_hot, tables/switch.csv
XMD OUT HB OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of XMS
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* wire estimates
CH H VSS 20f
CT T VSS 20f
CFH FH VSS 20f
CFT FT VSS 20f
.ends deglitch
