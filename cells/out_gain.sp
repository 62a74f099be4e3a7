* Output gain dividers

* Every arm is made of the ladder's own 10 kOhm unit. The input divider's top arm is one unit,
* because the ladder's output resistance (one unit) completes it, so INP is one third of the
* ladder's open-circuit voltage and the gain of 6 around out_amp gives OUT = 2 x that voltage.
.subckt out_gain LAD INP OUT FB VSS
* input divider, 1/3
XRI1 LAD INP VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRI2 INP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=175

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
CINP INP VSS 30f
CFB FB VSS 30f
.ends out_gain
