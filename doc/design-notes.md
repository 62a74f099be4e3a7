# Design notes

These notes keep every design failure met while the first whole circuit was built, with its cause and its fix. Block figures quoted here come from the block testbenches named in each entry, run with ngspice at the corner given.

## Reference core

The first start-up device never turned off. A single 0.42/20 pull-up and a 1/1 sense device left the kick node at 0.58 V, so it kept forcing current into the core. The pull-up is now two 0.42/20 pfets in series, gated by PD, and the sense device is stronger.

The core locked at 13 nA when the triode device XMR had the same size as the diode XMD. In weak inversion the triode conductance cannot carry the core current, so a second low state exists. XMR now has twice the W/L of XMD, both at L = 8.

The VCORE sink first copied XMD, whose saturation voltage of about 0.25 V is above VCORE, so it sat in triode. It now copies the weak-inversion device XM1.

Stacked drain-source drops with a negative temperature coefficient could not be made to work at a few microamps and 0.2 V. With their gates at VCORE the devices need a W/L in the thousands, and with their gates at a higher bias the drops rise with temperature. VCORE is instead two stacked differences between a regular and an lvt nfet gate-source voltage, VCORE = 2 (VGS,regular - VGS,lvt). The threshold difference falls by about 0.2 mV/K and the PTAT term of the current-density ratio rises, so VCORE stays within 0.96% of its 27 C value from -40 to 125 C (ref_core_dc bench, tt, ss and ff). The PTAT step of the unequal pair and the triode current source are as planned. This departs from the specification's description of the core and stands in signoff/pending.

One regular/lvt pair gave only 0.12 to 0.16 V at its zero-TC point. Two pairs are stacked, with short lvt devices (L = 0.5), to reach about 0.225 V.

The supply sensitivity of VCORE was 4 to 25 %/V at first. The drain of XM2 followed VDD one for one through DIBL, and XMP4 was close to triode at ss_cold. A cascode XMC2 on XM2, a 32 um pfet unit and wider stack devices bring it to 0.62 %/V at ss.

A leaky low state appeared at ff, 1.98 V, above 97 C, where IB fell to about 20 nA. An lvt sense device switched the start-up off too early, and 0.15 um power-down clamps leaked. A regular-VTH 1/1 sense device and 0.42/0.5 clamps removed it; the 1 C temperature sweep of ref_core_dc found it.

## Reference buffer

The Miller zero resistor was 1.5 kOhm at first, which gave 44.9 deg at tt with a stand-in string. The string's distributed capacitance costs 25 to 29 deg at 9 MHz. RZ = 10 kOhm puts a left-half-plane zero near 18 MHz and restores the margin.

A feed-forward capacitor from OUT to INN inside ref_amp was tried and dropped, because it bypasses the series injection point of the loop-gain measurement and so hides the real margin.

A self-biased PMOS cascode did not fit, because the stack needs 1.7 V at ss_cold. A separate bias branch now sets the cascode gate.

With the real trim string (561 units, about 285 kOhm) the reference loop had only 32 to 39 deg at every corner and VREF took up to 320 ns to recover from a 0 to 255 step. The string's distributed RC and its pass tree cost 53 to 57 deg at the 7 to 8 MHz crossover. Two MIM capacitors now bridge the string at its middle tap, in the inverse ratio of the resistance they bridge, so the divider is flat in frequency. The ref_amp_loop bench then gives 73 deg worst case and 97 ns recovery at tt.

The ladder loaded by out_gain draws up to 71 uA from VREF (code 213), not the 30 uA of the plan, because the out_gain input divider loads the ladder output. ref_amp sources it from a PMOS stage with no limit, and its closed-loop output resistance is 1 to 4.4 Ohm (ref_amp_loop, all five corners).

## Output buffer

A simple PMOS pair with a cascoded NMOS mirror load gave a code-8 error of 0.64 mV at tt against 0.70 mV allowed. The first-stage gain was only about 480, while the Miller node moves about 70 mV across codes because the pull-down is in triode at 37.5 mV. A folded cascode brings the error below 0.03 mV.

The systematic offset reached 4.4 mV at ss_cold, and the fall to code 0 took 1.1 us. The folding sinks sat near their saturation voltage, L = 0.5 cascodes added drain-induced offset, and the diode-side cascode went into triode. L = 1 NMOS cascodes, wider PMOS loads and a longer bias diode bring the offset to 1.2 mV or less at nominal bias.

With the real out_gain divider the margin was only 46 to 57 deg, because each res_high_po unit carries about 0.1 pF to substrate. A 0.2 pF MIM lead capacitor from OUT to INN inside out_amp restores it. If out_gain ever gets its own lead capacitor, this one must go.

The crossover was 4.1 MHz at ss_hot and minimum bias. The tail went from 4 to 5 times IB, the pair from 60 to 80 um, and the Miller capacitor from 0.4 to 0.24 pF.

The supply current was close to 300 uA at tt and code 255. The class-AB replica ratio K/N went from 4 to 6.

## Ladder and trim string

The plan asked for 64 geometric taps built from one short device, which cannot both hold. The taps are evenly spaced instead, one unit per step, so every section is the same device and the gain's temperature coefficient does not depend on the trim code. The gain steps then run from 0.41% at code 0 to 0.56% at code 63 (mean 0.48%), inside the trim procedure's window of 0.3% to 0.7%.

The taps sit near VCORE, where a pfet_01v8 never conducts, so the tree is NMOS pass gates only instead of transmission gates.

The first VREF switches (nfet_01v8_lvt, 200 um) left 0.058 LSB of systematic DNL at ss, 1.62 V, 125 C with low resistors, against a budget of 0.05 LSB (ladder_dc bench, mismatch off). At the slow hot corner the lvt switch, with its source at 0.6 V, was 14 Ohm against 10 Ohm for the VSS switch. A 300 um VREF switch makes the two equal there. The same bench then reads 0.044 LSB at that crossing and 0.020 LSB at tt. The termination leg carries an always-on switch of the VSS switch's size.

## Simulation

ngspice runs the sky130 models in HSPICE compatibility mode (ngbehavior hsa), and in that mode every point of a .dc sweep is solved from scratch. For these high-gain loops each point then falls back to gmin stepping and costs about a thousand Newton iterations, so a 256-point sweep of the whole DAC took 12 minutes. The linearity bench therefore steps through the codes in a transient, 0.5 us a code, which carries each solution to the next. Its readings agree with operating points within 0.005 LSB on codes 0 to 31 at tt, with one reading at code 24 off by 0.017 LSB. Operating points (trim search, drift, the first point of every AC run) still cost about 2 s each.

With trapezoidal integration and 100 ns steps this staircase misread single codes by up to 0.33 LSB against operating points (codes 64 to 127, tt), because the method rings on this stiff circuit. Gear integration with the same steps agrees within 0.004 LSB, so the linearity and trim staircases use it. Trapezoidal integration with 20 ns steps also agrees (0.0095 LSB) but takes longer.

At ff, 1.98 V, -40 C the staircase took three times as long as at tt, and the first whole run would have needed well over two hours. The ladder's gates there need about 17 Newton iterations a time point with 20 ns input edges and about 10 with 2 ns edges, so the staircases now use 2 ns edges. A trtol of 30 thins the time points between codes. With both, 16 codes take 17 s at ff_cold and 3 s at tt, and codes 64 to 127 still agree with operating points within 0.01 LSB at tt.

## Mismatch

In the first whole run the output offset at code 0 spread from -39 to +31 mV over the 30 mismatch samples at tt (linearity bench). The out_amp input offset is multiplied by 6, because the input divider of 1/3 and the gain of 6 stand where a plain gain of 2 would multiply it by 2. One sample with -39 mV clipped code 8 at 0 V, so the endpoint line was wrong and its DNL and INL read 1.77 LSB. The folding sinks of out_amp were the main contributor. At the same W/L, 80/4 in place of 20/1 brings the output offset of out_amp alone from 19 to 10.6 mV sigma (24 seeds at tt, offset at code 128). A wider pair or longer loads would bring it to 5 to 8 mV but cost 7 to 25 deg of margin and up to 1.5 us of settling at ff_cold, so they were not taken. The trim takes the offset into full scale, so code 255 is right after trim and the error lands at the bottom codes; linearity prints it as offset_mv and the error of codes 0 to 7 as low_code_error_lsb.

## Open failures of the whole run

At ff, 1.98 V, -40 C every operating point of the whole macro fails both gmin and source stepping, and so does the ladder alone; ngspice then falls back to a transient operating point. In the stability and start-up benches that fallback lands in the reference's zero-current state, so their rows get no value there, while the transient benches at the same corner (function, linearity, settling) work. The ladder's gates at that corner also need about ten Newton iterations a time point. The cause is not found yet, and the rows stand in signoff/pending.

The output loop has 43.8 deg at 4.9 MHz at ss_cold with the ladder at code 0, where OUT sits at 0 V and the class-AB stage is at the end of its range. At code 255 the same corner gives 59.8 deg. The cause is not analysed yet, and the row stands in signoff/pending.
