* R-2R ladder core

* one element: a string of two 10 kOhm units, 1000 um2 each for 0.065% sigma
.subckt r2r_pair A B VSS
XRA A M VSS sky130_fd_pr__res_high_po w=5.73 l=175
XRB M B VSS sky130_fd_pr__res_high_po w=5.73 l=175
.ends r2r_pair

* one 2R leg with its two switches
* The leg units are 0.045 um shorter (56.6 ohm/um at tt) than the series units, which takes 5.1 ohm
* out of the leg for the mean on-resistance of its switches at tt (4.2 and 6.3 ohm, tables/switch.csv).
.subckt r2r_leg VSS VREF GR GG NODE
XRA NODE M VSS sky130_fd_pr__res_high_po w=5.73 l=174.955
XRB M LEG VSS sky130_fd_pr__res_high_po w=5.73 l=174.955
XMREF VREF GR LEG VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=318 ps=318 $ source near 0.6 V: 1265 ohm um at tt, 2855 at ss_hot
XMGND LEG GG VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 761 ohm um at tt, 1171 at ss_hot, equal to XMREF there
.ends r2r_leg

.subckt r2r_ladder VSS VREF GR0 GR1 GR2 GR3 GR4 GR5 GR6 GR7 GR8 GG0 GG1 GG2 GG3 GG4 GG5 GG6 GG7 GG8 LAD
* switched legs, LSB first, and the termination leg
XL0 VSS VREF GR0 GG0 N0 r2r_leg
XL1 VSS VREF GR1 GG1 N1 r2r_leg
XL2 VSS VREF GR2 GG2 N2 r2r_leg
XL3 VSS VREF GR3 GG3 N3 r2r_leg
XL4 VSS VREF GR4 GG4 N4 r2r_leg
XL5 VSS VREF GR5 GG5 N5 r2r_leg
XL6 VSS VREF GR6 GG6 N6 r2r_leg
XL7 VSS VREF GR7 GG7 LAD r2r_leg
XL8 VSS VREF GR8 GG8 N0 r2r_leg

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
.ends r2r_ladder
