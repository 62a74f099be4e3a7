* Output gain dividers

* Every arm is made of the ladder's own 10 kOhm unit. The input divider's top arm is one unit,
* because the ladder's output resistance (one unit) completes it, so TAP3 is one third of the
* ladder's open-circuit voltage and the gain of 6 around out_amp gives OUT = 2 x that voltage.
* Its bottom unit is split into two halves of two units in parallel, so TAP6 is one sixth and the
* ratio of the two ranges rests on four matched units alone.
* G selects the tap (0 for TAP3, 1 for TAP6) and the feedback stays at 1/6, so the loop does not
* change with the range. VDD feeds only the G buffer, which gives the switches G and its complement.
.subckt out_gain VDD VSS G LAD TAPPED OUT FB
* input divider, 1/3 and 1/6
* The four bottom units put about 0.2 pF of their own on TAP6, which lengthens the tap's settling into
* the hold's 1 pF by 5 to 9 ns over the corners. The switch adds only 1 to 3 ns.
XRI1 LAD TAP3 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRI2 TAP3 TAP6 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRI3 TAP3 TAP6 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRI4 TAP6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRI5 TAP6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=175

* G buffer
* It stays powered in power-down, so both devices are 1 um long: 14 pA (pfet) and 11 pA (nfet) off-state
* leakage at ff, 1.98 V, 125 C (tables/leakage.csv). G is static, so speed does not matter.
XMGN1 GN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP1 GN G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN2 GP GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP2 GP GN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap switches
* The taps stay below 0.2 V, so NMOS alone conducts well. No DC current flows through the switch, so its
* on resistance only adds to the tap's 6.7 kOhm (1/3) or 4.2 kOhm (1/6) while the hold's 1 pF settles.
XMS3 TAPPED GN TAP3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 372 Ohm at ss_hot and 0.2 V, 5.6% of the tap's own resistance (tables/switch.csv)
XMS6 TAPPED GP TAP6 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMS3, so TAPPED sees the same junctions in both ranges

* feedback divider, 1/6, 60 kOhm on OUT
XRF1 OUT F1 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRF2 F1 F2 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRF3 F2 F3 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRF4 F3 F4 VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRF5 F4 FB VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRF6 FB VSS VSS sky130_fd_pr__res_high_po w=5.73 l=175

* lead capacitor across the top arm
* Each unit carries about 0.1 pF to substrate, which costs 25 to 30 deg at crossover without it.
XCF OUT FB sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, lead zero near 8 MHz against the 50 kOhm top arm

* wire estimates
CTAP3 TAP3 VSS 10f
CTAP6 TAP6 VSS 10f
CTAPPED TAPPED VSS 30f
CFB FB VSS 30f
.ends out_gain
