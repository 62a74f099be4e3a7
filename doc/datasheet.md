# toprung datasheet

toprung is an 8-bit voltage-output DAC for SKY130, delivered as a hard macro for analog use beside digital logic. You use it to set offset-correction and threshold voltages in a sensor interface. It drives 0 to 1.195 V in steps of 4.6875 mV, or 0 to 0.598 V in steps of 2.34375 mV, into a load of 10 kOhm and 10 pF, from a 1.62 to 1.98 V supply and from -40 to 125 C, after a single offset and gain trim at 27 C. The macro contains its own resistorless sub-threshold MOS reference, so it needs no external reference, bias current or clock. A reference buffer sets VREF = 0.600 V on a res_high_po R-2R ladder, and an output buffer with a gain of 2, or 1 in the 0.6 V range, drives OUT. The code, the two trims, the range and the power-down input are static CMOS pins, and the macro holds no register.

Every figure in this datasheet comes from ngspice simulation of the transistor-level circuit with junction areas and estimated wire loads, except the yield over mismatch, which comes from the Verilog-A model and says so. Each figure names the run that made it and whether the R-2R ladder was simulated as its schematic or as extracted from its layout. Only capacitance is extracted from the ladder's layout, so a DC figure of the extracted ladder (DNL, INL, full scale) equals the schematic's to every digit. The wire resistance of the drawn tracks, computed from their geometry, adds 0.004 LSB of DNL and 0.011 LSB of INL. No part has been measured on silicon. Only the ladder core is drawn so far (the last figure), and the other blocks have no layout yet, so the macro has no outline or pin placement.

## Pins

| Pin | Direction | Description |
|---|---|---|
| D[7:0] | input | Code, D7 is the MSB. CMOS levels of the macro's own supply |
| T[5:0] | input | Gain trim code. 0 gives about -15% and 63 about +15% of gain, and gain rises with the code |
| O[4:0] | input | Offset trim code, offset binary. 16 adds nothing, each step moves OUT by about 1.5 mV, and OUT rises with the code |
| G | input | Range. 0 gives 0 to 1.195 V, 1 gives 0 to 0.598 V |
| PD | input | 1 powers the macro down and pulls OUT to VSS, 0 runs it |
| OUT | output | The range's voltage into 10 kOhm and 10 pF to VSS |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | Ground, also the return of the load |

The inputs drive transistor gates only, so they draw no DC current. The testbenches drive them through 1 kOhm with edges of 1 to 2 ns. T[5:0], O[4:0], G and PD must be held by your own logic, for example by trim fuses or a register, because the macro does not store them.

## Modes

| PD | G | O[4:0] | OUT |
|---|---|---|---|
| 0 | 0 | trimmed code | code x 1.200 V / 256, LSB 4.6875 mV |
| 0 | 1 | trimmed code | code x 0.600 V / 256, LSB 2.34375 mV |
| 0 | either | 16 | untrimmed offset, about ±5 mV at OUT (sigma) |
| 1 | either | any | pulled to VSS, supply current in nanoamps |

G selects which tap of the output buffer's input divider feeds the buffer, so both ranges share one feedback network, one loop and one compensation, and the ratio of the ranges rests on matched resistor units. The offset trim acts at the buffer's input, so the same trim codes serve both ranges. Trim in the 1.2 V range, and switch G afterwards as often as you need. A change of G is a code change for the output, which settles like a step of the code.

## Transfer function

OUT is the code times a full scale FS of 1.200 V divided by 256 in the 1.2 V range, so code 255 gives 1.1953 V once the macro is trimmed, and the code times 0.600 V divided by 256 in the 0.6 V range. FS is defined as 256 V(255) / 255, so an output offset counts as full-scale error. The offset trim sets the intercept at code 0 to +0.5 LSB of the 1.2 V range (+2.34 mV), and the gain trim then sets FS at code 255, so the residual error is largest at the ends of the range. The total unadjusted error (TUE) is the largest error of any code against code x 1.200 V / 256 (or 0.600 V) after both trims, at the supply and temperature of use.

Linearity is judged against the endpoint line through codes 8 and 255. Codes 0 to 7 lie within 37.5 mV of VSS, where an output offset of either sign can hold OUT on the rail, so their error is reported apart and is not part of DNL or INL.

## Code changes

A code change first opens a hold switch in front of the output buffer, within a nanosecond of the first edge on D[7:0], and the ladder switches start to move only 5 ns or more after the edge. The buffer then keeps its old input on 1 pF while the ladder and VREF settle, 56 ns at ff, 1.98 V, -40 C to 117 ns at ss, 1.62 V, 125 C, and a later edge restarts the hold. OUT therefore starts its step that long after the code, and the settling time in the table includes it. The switching transient of a major carry (63 to 64, 127 to 128, 191 to 192) stays off OUT, so OUT moves past the band between the old and new level by a few LSB at most, while VREF inside the macro still dips by 55 to 89 mV. Change the code bits together, within a few nanoseconds. A bit that arrives while the hold is open extends it, but one that arrives after the hold has closed moves OUT a second time.

## Absolute maximum ratings

The macro is built from the kit's 1.8 V transistors only (nfet_01v8, nfet_01v8_lvt and pfet_01v8), so its ratings are theirs. The kit's documentation gives no separate absolute maximum for these devices. It states the terminal voltages over which their SPICE models are valid, 0 to 1.95 V between drain and source and between gate and source ("SkyWater SKY130 PDK documentation", "Device details", 1.8V NMOS FET and 1.8V PMOS FET), and that range is taken as the rating here.

| Parameter | Rating | Source |
|---|---|---|
| VDD to VSS | 0 to 1.95 V | model range of the kit's 1.8 V transistors |
| Any other pin | VSS to VDD | the same range, for the gates and drains that the pins reach |

Note that the recommended supply reaches 1.98 V, 30 mV above the range where the kit's models are valid. The figures at 1.98 V (the ff corners) are simulated there all the same. The macro has no ESD protection, so its pins must connect only to on-chip nets.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Load resistance, OUT to VSS | | 10 | | kOhm |
| Load capacitance, OUT to VSS | | 10 | | pF |
| Input high level (D, T, PD) | | VDD | | V |
| Input low level (D, T, PD) | | VSS | | V |

The characteristics below hold for the rated load of 10 kOhm in parallel with 10 pF. Other loads have not been simulated, and a larger capacitance lowers the phase margin of the output buffer.

## Electrical characteristics

Each figure is taken at the five corners below unless its condition names fewer. The minimum and maximum are the extremes over those corners, and the typical value is the one at tt. Every testbench first trims the part at 1.8 V and 27 C with the rule of the next section, and then moves to its corner's supply and temperature, as a part trimmed once on a tester would.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_cold | slow | 1.62 | -40 | high |
| ss_hot | slow | 1.62 | 125 | high |
| ff_cold | fast | 1.98 | -40 | low |
| ff_hot | fast | 1.98 | 125 | low |

<!-- characteristics: written by scripts/datasheet_table.py; do not edit by hand -->

Generated by scripts/datasheet_table.py from the runs listed below the table, made on commit f7e89cd. A figure that no run gave is marked pending or not run.

| Figure | Condition | Min | Typ (tt) | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Error of visited codes 8 to 255 | 26 codes with 1 ns edges, endpoint line through codes 8 and 255 |  | 0.004 | 0.012 | LSB | A |
| Error of visited codes 8 to 255, 0.6 V range | the same codes with G high, in that range's LSB |  | 0.003 | 0.015 | LSB | A |
| DNL, codes 8 to 255 | 30 mismatch samples a corner |  | 0.052 | 0.223 | LSB | A |
| INL, endpoint line | 30 mismatch samples a corner |  | 0.038 | 0.135 | LSB | A |
| Monotonic, codes 8 to 255 | 30 mismatch samples a corner, 1 when every step rises | 1 | 1 |  |  | A |
| DNL without mismatch | every code, endpoint line through codes 8 and 255 | not run | | | LSB | |
| INL without mismatch | every code, endpoint line through codes 8 and 255 | not run | | | LSB | |
| Total unadjusted error | after both trims, every code against code x 1.2 V / 256, 30 mismatch samples a corner |  | 0.55 | 2.58 | LSB | A |
| Output at code 255 | after trim, at the corner's supply and temperature | 1.1931 | 1.1931 | 1.2014 | V | A |
| Output at code 255, 0.6 V range | after trim, at the corner's supply and temperature | 0.5980 | 0.5980 | 0.6016 | V | A |
| Full-scale error after trim | trimmed at 1.8 V and 27 C, read at 27 C and the corner's supply, 50 mismatch samples | -0.349 | 0.045 | 0.237 | % | A |
| Full-scale error after trim, 1.62 V | trimmed at 1.8 V and 27 C, read at 27 C, 50 mismatch samples | -0.349 | -0.035 | 0.165 | % | A |
| Full-scale error after trim, 1.98 V | trimmed at 1.8 V and 27 C, read at 27 C, 50 mismatch samples | -0.192 | 0.112 | 0.300 | % | A |
| Full-scale error untrimmed | gain code 32 and offset code 16, 27 C, 50 mismatch samples | -8.791 | -2.204 | 5.710 | % | A |
| Intercept untrimmed | line through codes 16 and 255 at 1.8 V and 27 C, offset code 16, 50 mismatch samples | -4.23 | 1.76 | 8.05 | mV | A |
| Intercept after trim | the same line at the chosen offset code, target +2.34 mV, 50 mismatch samples | 1.55 | 2.14 | 3.09 | mV | A |
| Offset trim code chosen | production trim at 1.8 V and 27 C, 50 mismatch samples | 12 | 16 | 21 |  | A |
| Gain trim code chosen | production trim at 1.8 V and 27 C, 50 mismatch samples | 19 | 38 | 50 |  | A |
| Offset trim at code 0 | correction at OUT against code 16, out_amp with ref_core's bias | -27.4 | -23.6 | -21.8 | mV | A |
| Offset trim at code 31 | the same | 20.5 | 22.2 | 25.8 | mV | A |
| Offset trim step | largest step over codes 0 to 31 |  | 1.49 | 1.73 | mV | A |
| Offset trim drift | largest change of the correction at any code from 27 C to the corner's temperature |  | 0 | 1.65 | mV | A |
| Full-scale drift | -40 to 125 C against 27 C, after trim, at tt, ss_cold, ff_hot | 0.431 | 0.434 | 0.452 | % | A |
| Supply rejection, DC | code 128, VDD to OUT | 52.1 | 53.6 |  | dB | A |
| Supply rejection, 1 MHz | code 128, VDD to OUT | 16.9 | 19.6 |  | dB | A |
| Settling, 0 to 255 | to within 0.5 LSB, after code 0 held 2 us |  | 205 | 288 | ns | A |
| Settling, 0 to 255, 0.6 V range | to within 0.5 LSB of that range, after code 0 held 2 us |  | 211 | 293 | ns | A |
| Settling, 255 to 0 | to within 0.5 LSB |  | 243 | 334 | ns | A |
| Overshoot of OUT | steps 0 to 255, 255 to 0, 0 to 8, 8 to 255 and 255 to 8 |  | 0.4 | 24.0 | mV | A |
| Glitch on the major carries | 63/64, 127/128 and 191/192 both ways, OUT outside the band between the two levels |  | 0.75 | 2.88 | LSB | A |
| Glitch impulse on the major carries | the same carries, area outside that band |  | 187 | 632 | mV ns | A |
| VREF dip on the major carries | the same carries, from VREF's level before the edge |  | 55.0 | 89.4 | mV | A |
| Glitch on the major carries, 0.6 V range | the same carries with G high, in that range's LSB |  | 1.12 | 2.90 | LSB | A |
| Glitch impulse, 0.6 V range | the same carries with G high |  | 141 | 324 | mV ns | A |
| Step out of code 0 | code 0 held 2 us, then 1, 2, 4 or 8, to within 0.5 LSB, 30 mismatch samples a corner |  | 152 | 221 | ns | A |
| VREF excursion | the same steps |  | 63 | 100 | mV | A |
| VREF recovery | the same steps, to within 0.25 LSB |  | 149 | 199 | ns | A |
| Supply power | code 255, at tt |  | 0.91 |  | mW | A |
| Phase margin, reference loop | trim codes 0, 31 and 63, ladder codes 0, 85 and 255 | 57.8 | 60.5 |  | deg | A |
| Phase margin, output loop | trim codes 0, 31 and 63, ladder codes 8, 85 and 255 | 63.0 | 72.5 |  | deg | A |
| Phase margin, output loop, 0.6 V range | trimmed codes, ladder codes 8 and 255 | 65.3 | 74.6 |  | deg | A |
| Start-up after the supply ramp | from the start of a 0 to VDD ramp of 10 us, to within 0.5 LSB at code 128 |  | 11.2 | 11.2 | us | A |
| Start-up after PD release | to within 0.5 LSB at code 128 |  | 4.0 | 4.0 | us | A |
| Supply current in power-down | PD high, OUT pulled to VSS into the rated load |  | 1.258 | 20.027 | nA | A |
| Model full-scale agreement | Verilog-A model against the transistors | -0.01 | 0 | 0 | % | A |
| Model full-scale agreement, 0.6 V range | the same, G high, at the transistors' trim codes | -0.03 | 0 | 0 | % | A |

A: `signoff run signoff/toprung.toml` (OPEN), every bench, at tt, ss_cold, ss_hot, ff_cold, ff_hot, with mismatch samples, on the extracted ladder and the other blocks' schematics, folder build/signoff/toprung.

<!-- end of characteristics -->

## Production trim

Every part is trimmed once on the tester, at 27 C and 1.8 V in the 1.2 V range (G = 0). Two trims are set in turn. The offset trim O[4:0] shifts OUT at every code, and the gain trim T[5:0] sets the gain of the reference buffer. The offset is trimmed first, because a pure gain change leaves the intercept at code 0 where the offset trim put it, whereas an offset change moves the reading at code 255.

| Trim | Codes | Untrimmed code | Step | Step accepted by the trim |
|---|---|---|---|---|
| O[4:0], offset | 0 to 31, offset binary, OUT rises with the code | 16, which adds nothing | 1.34 to 1.73 mV at OUT | 0.9 to 2.7 mV |
| T[5:0], gain | 0 to 63, gain rises with the code | 32 | 0.415% to 0.558% of FS | 0.3% to 0.7% of FS |

The gain step comes from the trim testbench on the ladder schematic (commit 037fdcb), and it rises with the code because the taps of the trim string are evenly spaced. The same testbench at tt on the extracted ladder (`signoff sim`, no mismatch, commit c009c52) reads FS from 1.021 V at gain code 0 to 1.379 V at code 63, and an intercept from -23.6 mV at offset code 0 to +22.2 mV at code 31. The offset step is the range of out_amp_offset over the five corners without mismatch (commit 96d053f). The offset trim's range is about ±21 mV at ff, 1.98 V, -40 C and ±27 mV at ss, 1.62 V, 125 C, which covers about 3.5 sigma of the untrimmed offset.

The trim testbench runs this whole procedure. Every other testbench finds the same two codes in its own run with fewer readings: the intercept at offset codes 0 and 31, an interpolation between them, and the two codes around the result, which must bracket the target, then the same for the gain at codes 0 and 63.

### Offset sweep

1. Hold PD at 0, G at 0 and T[5:0] at 32.
2. At every offset code from 0 to 31, read OUT at code 16 (V16) and at code 255 (V255). The rule needs all 32 pairs.
3. Compute the intercept at code 0 of the line through the two readings, I = (255 V16 - 16 V255) / 239.
4. Check every step between neighbouring offset codes. Each must move I, V16 and V255 by 0.9 to 2.7 mV, or the part fails.
5. Find two neighbouring offset codes whose intercepts bracket +2.34375 mV (+0.5 LSB), and keep the code whose intercept is nearer. On an exact tie keep the lower code.

The offset is judged on the intercept of a line rather than on a single reading, so that the untrimmed gain does not bias it. Code 0 is not read, and the target is slightly positive, because a negative residual offset holds OUT on VSS at code 0 and keeps the output buffer in saturation after it.

### Gain sweep

1. Apply the chosen offset code and hold the code at 255.
2. Read OUT at every trim code from 0 to 63. The rule needs all 64 readings.
3. Check that the reading at trim code 32 agrees within 0.5 mV with V255 of the offset sweep at the chosen offset code. Otherwise the gain sweep was read at the wrong code or offset, and the part fails.
4. Compute FS = 256 V(255) / 255 for each reading.
5. Ignore the reading of the first trim code whose V(255) lies within 0.25 V of VDD (1.55 V at 1.8 V), and every reading above it, because the output buffer clips there.
6. Check every step between neighbouring remaining readings. Each must raise FS by 0.3% to 0.7%, or the part fails.
7. Find two neighbouring remaining readings whose FS brackets 1.200 V, and keep the trim code whose FS is nearer to 1.200 V. On an exact tie keep the lower code.
8. Program both codes into the trim sources of O[4:0] and T[5:0].

### Failures

A part that fails trim is rejected with a reason. The checks and what they reject are listed below.

| Check | The part fails when | Rejects |
|---|---|---|
| Readings | a reading is missing or is not a finite number | an incomplete or garbled sweep |
| Offset steps | a step of I, V16 or V255 lies outside 0.9 to 2.7 mV | a stale or repeated reading, an offset bit that is stuck or does not reach the macro, two swapped offset bits |
| Offset range | no two neighbouring offset codes bracket +2.34375 mV | an offset beyond the reach of O[4:0] |
| Sweep agreement | the gain sweep at trim code 32 and the offset sweep at the chosen code differ by more than 0.5 mV | a gain sweep read at another code (254 or 128, for example) or at another offset code |
| Clip level | fewer than two gain readings lie below the clip level | a part whose output clips |
| Gain steps | a step lies outside 0.3% to 0.7% of FS | a repeated reading, a trim input that does not reach the macro |
| Gain range | no two neighbouring readings bracket 1.200 V | a gain beyond the reach of T[5:0], a sweep read from another node |

When an offset step fails, the reason also names the offset bit at fault if the readings show it. The change of I when a single bit is set, averaged over the 16 pairs of codes that differ in that bit alone, is below 0.45 mV for a stuck bit, negative for an inverted one, and out of binary order for swapped bits.

The module toprung/trim.py implements these rules, and its tests hold known answers, ties broken both ways and garbled readings that must fail. You can call it from a tester script, where `read_out` and `program` stand for your tester's own calls:

```python
from toprung import trim

# offset sweep at gain code 32
offset_readings = {offset: (read_out(code=16, offset=offset, gain=32), read_out(code=255, offset=offset, gain=32))
                   for offset in range(trim.OFFSET_CODES)}
offset = trim.choose_offset(offset_readings)

# gain sweep at the chosen offset code
gain_readings = {gain: read_out(code=255, offset=offset.code, gain=gain) for gain in range(trim.CODES)}

# raises trim.TrimError with the reason when the part fails
result = trim.two_point(offset_readings, gain_readings, vdd=1.8)
program(offset=result.offset.code, gain=result.gain.code)
```

Note that the trim takes the error of your tester's reading one for one into FS, and the error of V16 255/239 times into the intercept, so the tester must resolve OUT to well below the smallest offset step (0.9 mV). Its readings must also repeat to within 0.5 mV between the two sweeps.

## Yield over mismatch (model)

The sign-off runs 30 mismatch draws a corner through the transistors. For the spread of a larger population, the records in [records.md](records.md) fit the Verilog-A model to each mismatch draw's block runs (the extracted ladder and the reference chain with the output buffer), trim the model by the production rule, the offset and then the gain, and judge it against the limits of the electrical characteristics. These figures come from the model, not from the transistors, and were made by `make records` on commit d3b378c. TUE is read at 27 C and the corner's supply.

| Corner | Draws | Largest abs(DNL), LSB | Largest abs(INL), LSB | Full-scale error after trim, % | Full-scale drift, % | Largest TUE, LSB | Within every limit |
|---|---|---|---|---|---|---|---|
| tt | 500 | 0.183 | 0.095 | -0.249 to 0.243 | 0.364 to 1.164 | 0.68 | 499 |
| ss_cold | 100 | 0.163 | 0.085 | -0.338 to 0.184 | 0.386 to 1.000 | 0.86 | 100 |
| ss_hot | 100 | 0.172 | 0.087 | -0.341 to 0.181 | 0.376 to 1.041 | 0.87 | 100 |
| ff_cold | 100 | 0.158 | 0.084 | -0.178 to 0.294 | 0.331 to 1.049 | 0.75 | 100 |
| ff_hot | 100 | 0.175 | 0.088 | -0.179 to 0.291 | 0.329 to 1.047 | 0.74 | 100 |

Every accepted draw was monotonic. The trim refused one draw at tt, whose untrimmed intercept of about -21.8 mV lay beyond the reach of the offset trim, so that draw counts as outside every limit. In the first records (commit ea7b0ad) one draw at ff could not source the 100 uA beyond the rated load with which the model's output resistance is fitted, which led to the larger pull-up current of the output buffer.

## Power-down

With PD at 1 the reference core, both buffers and their bias are switched off, and VREF and OUT are pulled to VSS. The code and trim inputs may stay driven. After PD returns to 0, or after the supply ramps up, the reference starts by itself and OUT reaches its final value within the start-up time of the table above. The supply current in power-down is in the table above, from the start-up bench, where PD is held high from 60 to 70 us and the current is the mean from 65 to 70 us.

## Curves

Each curve below was plotted by scripts/plot_datasheet.py (`make datasheet`) from a fresh run of its testbench, and its caption names that run.

<!-- curves: written by scripts/plot_datasheet.py (make datasheet); do not edit by hand -->

![DNL, INL and unadjusted error against code](linearity.png)

*DNL and INL against the endpoint line through codes 8 and 255, and the error of every code against code x 1.2 V / 256 after both trims, from the linearity bench (`signoff sim` at tt, 1.8 V and 27 C, extracted ladder and the other blocks' schematics, no mismatch, commit c009c52). The largest |DNL| is 0.0099 LSB, the largest |INL| 0.0101 LSB and the TUE 0.64 LSB, most of it the intercept of +0.5 LSB that the offset trim aims at. These are systematic errors only, because the run has no mismatch.*

![Full scale against temperature](drift.png)

*Change of full scale from its value at 27 C, from the drift bench (`signoff sim` at tt, 1.8 V and 27 C, extracted ladder and the other blocks' schematics, no mismatch, commit c009c52). The part is trimmed at 27 C (trim code 35, FS 1.1978 V) and then swept from -40 to 125 C, where it moves by at most +0.43%. The dashed curves force trim codes 0, 31 and 63.*

![Step from code 0 to 255 in both ranges](settling.png)

*OUT and VREF after a step from code 0 (held 2 us) to code 255 into 10 kOhm and 10 pF in each range, from the settling bench (`signoff sim` at tt, 1.8 V and 27 C, extracted ladder and the other blocks' schematics, no mismatch, commit c009c52). OUT stays within 0.5 LSB of its range after 205 ns in the 1.2 V range and 211 ns in the 0.6 V range, and VREF moves by at most 65 mV on these edges.*

![Supply rejection against frequency](psrr.png)

*Rejection of a small signal on VDD at OUT, code 128, from the psrr bench (`signoff sim` at tt, 1.8 V and 27 C, extracted ladder and the other blocks' schematics, no mismatch, commit c009c52): 53.6 dB at DC and 19.6 dB at 1 MHz.*

![Loop gain and phase of both buffers](stability.png)

*Loop gain of the reference buffer and of the output buffer, each broken where all of its feedback crosses, from the stability bench (`signoff sim` at tt, 1.8 V and 27 C, extracted ladder and the other blocks' schematics, no mismatch, commit c009c52). The worst case of each loop is drawn in red: 60.5 deg at 7.8 MHz for the reference loop (trim code 0, ladder code 255) and 72.4 deg at 9.5 MHz for the output loop (trim code 63, ladder code 255). In the 0.6 V range, not drawn, the output loop has 74.6 deg at 10.1 MHz (trimmed codes, ladder code 255).*

![Ladder core layout](r2r_ladder_layout.png)

*The drawn ladder core (resistor array with its ring of dummies, and the 18 switches), plotted by layout/plot_r2r_ladder.py from the GDS that layout/r2r_ladder.py draws.*

<!-- end of curves -->
