* output buffer op-amp
.subckt out_amp VDD VSS PD IB INP INN OUT O0 O1 O2 O3 O4

* power-down inverter
* L 1 on both devices, because an off 0.15 um pfet leaks about 145 nA at ff, 1.98 V, 125 C
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diode and voltage references
* Sized at the minimum IB of 3.75 uA, 3.75e-7 A/um at L 1 keeps vdsat near 0.1 V (tables/mos.csv)
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMBN NB IB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.31e-6 A/um at L 8, the sinks' reference
XMBC VBC IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ IB into XMNC
* XMNC puts the folding nodes 0.22 V up at both ss_cold and ff_cold and 0.34 V at ff_hot, so XMC1 keeps
* 69 mV of margin at ss_cold and the sinks 102 mV at ff_cold (IB 5 uA). A shorter XMNC moved F1 further at
* ss than at ff, and lower folding nodes at ff_cold cost output loop margin there (sweep over W, L and IB).
XMNC VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.9 l=16 ad=0.84 as=0.84 pd=6.38 ps=6.38
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ VBP 0.2 V at ss_cold, cascode VSG plus 0.25 V
XMNP VBP NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of XMNB, 2.5 uA into the VBP diode
CBIAS VBC VSS 5f $ wire estimate

* input pair and tail
* Tail 5 x IB, 5e-7 A/um at L 1, vdsat 0.105 V at ss_cold (tables/mos.csv).
* Headroom at ss_cold and IB 5 uA is 193 mV at 0.20 V in, 172 mV at IB 6.25 uA (out_amp_loop).
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
* Pair in its own n-well tied to TAIL, 7.7e-8 A/um at L 1 and gm/ID 17 at tt (tables/mos.csv).
* At 160/1 its VTH mismatch is 0.66 mV sigma, against 1.0 mV at 80/1.
XM1 F1 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=24.4 as=24.4 pd=196 ps=196
XM2 F2 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=24.4 as=24.4 pd=196 ps=196

* offset trim pair
* A second pair at the main pair's current density and a fifth of its tail works on the same folding
* nodes, so a voltage between AUXP and AUXN moves the input offset by a fifth of it whatever gm/ID the
* pairs share at the corner. AUXP acts as INP, so OUT rises with it.
XMTA TA IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ copy of XMB0, IB
XMA1 F1 AUXN TA TA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 7.8e-8 A/um, as XM1
XMA2 F2 AUXP TA TA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* trim current units
* The units copy IB / 64 each. Every bit steers its units to AUXP when set and to AUXN when clear,
* and one more unit always goes to AUXN, so code 16 puts equal current into both resistors.
* A code step moves AUXP - AUXN by two units into one resistor, 1.2 mV at tt and 1.47 mV at OUT.
XMTN TG NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of XMNB, IB / 8
* The units are repeated instances rather than fingers, because the kit's model takes its VTH shift
* from the whole width and a 16-finger device then carried 2.7 % more than 16 units at ss_cold.
* At 1/16 a unit's current varies by 1.3 % sigma at tt against 2.3 % at 1/8, with VSG 1.26 V at ss_cold,
* which leaves XMTN 0.36 V (scripts/sweep_offset_trim.py).
XMTG0 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG1 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG2 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG3 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG4 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG5 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG6 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTG7 TG TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU0_0 U0 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_0 U1 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 U1 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_0 U2 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 U2 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 U2 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 U2 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_0 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 U3 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_0 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_1 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 U4 TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX UX TG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
* 6.2e-7 A/um on the MSB at L 0.5 keeps VSG at 1.17 V at ss_cold, which leaves its unit 0.43 V (tables/mos.csv)
XMWP0 AUXP OB0 U0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN0 AUXN OT0 U0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP1 AUXP OB1 U1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN1 AUXN OT1 U1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP2 AUXP OB2 U2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN2 AUXN OT2 U2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP3 AUXP OB3 U3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN3 AUXN OT3 U3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP4 AUXP OB4 U4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN4 AUXN OT4 U4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWX AUXN VSS UX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, so XMUX sees the drain voltage of the others

* trim resistors
* Nine short segments a side. The kit's model gives the contact head no temperature coefficient,
* so with the head near 45 % of each segment the step moves by at most 6 % from 27 C to -40 or
* 125 C, against 8 % with one long resistor (scripts/sweep_offset_trim.py, out_amp_offset).
XRP0 AUXP RP1 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP1 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP2 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP3 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP4 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP5 RP5 RP6 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP6 RP6 RP7 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP7 RP7 RP8 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRP8 RP8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN0 AUXN RN1 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN1 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN2 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN3 RN3 RN4 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN4 RN4 RN5 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN5 RN5 RN6 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN6 RN6 RN7 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN7 RN7 RN8 VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
XRN8 RN8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=0.8
CAUXP AUXP VSS 5f $ wire estimate
CAUXN AUXN VSS 5f $ wire estimate
CTG TG VSS 5f $ wire estimate

* trim bit buffers
* These stay powered in power-down. The pfets are 0.5 um long and the nfets 0.18 um, which leak
* 0.016 and 0.028 nA/um at ff_hot against 206 and 0.22 nA/um at 0.15 um (tables/leakage.csv).
XBP0 OB0 O0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN0 OB0 O0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP0 OT0 OB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN0 OT0 OB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP1 OB1 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN1 OB1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP1 OT1 OB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN1 OT1 OB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 OB2 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN2 OB2 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP2 OT2 OB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN2 OT2 OB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP3 OB3 O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN3 OB3 O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP3 OT3 OB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN3 OT3 OB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP4 OB4 O4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN4 OB4 O4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP4 OT4 OB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN4 OT4 OB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* folding sinks and cascodes
* Each sink is 11 x the NB diode and carries the whole tail current of both pairs. At L 8 its gm/ID falls
* from 16 to 12, so a sink's mismatch reaches the input scaled by 1.65 instead of 2.25 (tables/mos.csv).
XMS1 F1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=88 l=8 nf=11 ad=16 as=16 pd=113 ps=113
XMS2 F2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=88 l=8 nf=11 ad=16 as=16 pd=113 ps=113
* L 1 to hold down the offset from the drain swing at X
XMC1 D1 VBC F1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC2 X VBC F2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cascoded mirror load
* 2e-7 A/um at L 2 keeps D1 near 0.4 V at ss_cold, so the cascode on the diode side stays saturated.
* The loads' mismatch reaches the input about one for one, so they are as large as the pair. Their
* gate capacitance puts the mirror pole near 20 MHz, which costs about 8 deg against 40/1 loads.
XML1 P1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=14.5 as=14.5 pd=103 ps=103
XML2 P2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=14.5 as=14.5 pd=103 ps=103
XMP1 D1 VBP P1 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMP2 X VBP P2 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2
CX X VSS 5f $ wire estimate

* Miller node clamp
* At code 0 a negative residual offset opens the loop, and X would rise to about 1.5 V with the pull-down
* hard on. XMPK copies half the replica current of XMN8 and meets 0.69 I0 from XMNK at CMP, so the clamp
* holds X where XMN8 carries about 1.3 I0. That tracks X's working point at codes 1 to 8 and sits 12 to
* 20 mV above it at every corner (out_amp_low_step), where a fixed bound cannot serve.
* XMKL limits the clamp to 0.25 uA, a few percent of what the first stage drives into X while OUT slews
* down. CMP follows the loop signal, so XMNK and XMKL take their gate from their own diode NCL. On NB,
* XMNK's gate to drain capacitance moved the crossover at code 8 by 8%.
XMBL NCL IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8 $ two XMBN
XMNL NCL NCL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=18.9 ps=37.8 $ two XMNB
XMPK CMP R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK CMP NCL VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=8 nf=5 ad=7.98 as=7.98 pd=57.6 ps=57.6
XMDK CMP CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK X CMP LIM VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKL LIM NCL VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 0.25 uA at IB 5 uA

* Miller capacitor
XCC X OUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, crossover 4.5 MHz at ss_hot and IB 3.75 uA

* pull-down and its replica
XMN6 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7
XMN8 R X VSS VSS sky130_fd_pr__nfet_01v8 w=8.2 l=0.5 ad=2.38 as=2.38 pd=17 ps=17 $ N = 2.9, so the pull-up still cuts off at N I0 = 11.7 IB
XMPR R R VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPRB Z R VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up driven by I0 minus the replica current
* I0 is 4 x IB and the pull-up is K = 20 x MPZ, about 17 at the drain voltages they sit at, so it sources
* 250 uA outside at IB 3.75 uA, above the 220 uA of 10 V/us into the rated load, with room for mismatch.
* K / N = 6.8 sets the quiescent pull-down current near (K I0 - ILOAD) / 7.8.
XMNI Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=8 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMPZ Z Z VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
* 4e-6 A/um at L 0.5 gives vdsat 0.20 V at ss_cold (tables/mos.csv)
XMP7 OUT Z VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
CZ Z VSS 5f $ wire estimate

* pull-down floor
* XMN9 copies half the pull-down current and meets a 2 uA source at Q, so Q rises only when
* the pull-down falls below about 4 uA. XMNF then lifts X and holds the idle pull-down on while
* OUT slews up, which keeps X near its working point and stops the overshoot at the end of the slew.
XMPF Q IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN9 Q X VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=14.6 ps=29.2
XMNF VDD Q X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down switches
* The pfet clamps are 1 um long, because at 0.15 um they leak 30 to 55 nA into D1, Z and IB while running.
XMSB IB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST TG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD D1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSZ Z PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL NCL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP CMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ else XMNK kicks CMP to -0.37 V as NCL falls
XMSC VBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQ Q PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends out_amp
