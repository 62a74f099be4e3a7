* Ladder switch driver

.subckt ladder_driver VDD VSS D GR GG
* delay the code bit
* Every pfet of the driver is at least 0.5 um long, because the driver stays powered in power-down.
* An off pfet_01v8 leaks 206 nA/um at L 0.15 and 0.016 nA/um at L 0.5 at ff, 1.98 V, 125 C (tables/leakage.csv).
* The start delay keeps every switch gate still for at least 5 ns after a D edge (ff_cold), so the hold
* in deglitch is open first without fast edge detectors there.
XMSN DX D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall of DX sets the rising-edge delay, 5.1 ns at ff_cold
XMSP DX D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the falling edge already starts 2.5 ns later through DB
XMTN DL DX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its gate area is the delay's load
XMTP DL DX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* invert the code bit
XMIN DB DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP DB DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two gates only

* NOR for the VREF gate, held off until GG has fallen
* Each NOR senses the other gate with a low threshold. At the mid-supply threshold of a plain NOR, both
* switches of a leg conducted together at ff, 125 C and pulled VREF 480 mV low.
XMA1 RA DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA2 RA GG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against XMA4, so RA waits for GG near 0.4 V
XMA3 AM DB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.42 ps=7.42 $ 8x XMA4, so XMA4 alone sets the NOR threshold
XMA4 RA GG AM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR for the VSS gate, held off until GR has fallen
XMB1 RB DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 RB GR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against XMB4, so RB waits for GR near 0.4 V
XMB3 BM DL VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.42 ps=7.42
XMB4 RB GR BM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer the NOR outputs
XMA5 RAB RA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA6 RAB RA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, because the weak NOR pull-up charges its gate
XMB5 RBB RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6 RBB RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* slow gate drivers
* Long, narrow output devices give the switch gates 13 to 27 ns edges at tt (7 to 49 ns over the corners),
* so the switches' charge reaches VREF over a time that ref_amp and the VREF reservoir can answer.
* The VREF gate falls slowest, because its gate-drain charge pulled VREF 120 mV low with a 14 ns fall.
XMA7 GR RAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 27 ns fall into the 300 um switch, about 0.5 pF
XMA8 GR RAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 14 ns rise
XMB7 GG RBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 13 ns fall into the 120 um switch, about 0.2 pF
XMB8 GG RBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.8 ad=0.17 as=0.17 pd=1.98 ps=1.98 $ 17 ns rise, after GR has fallen

* wire estimates
CGR GR VSS 20f
CGG GG VSS 20f
.ends ladder_driver
