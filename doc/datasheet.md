# toprung datasheet

toprung is an 8-bit voltage-output DAC for SKY130, delivered as a hard macro for analog use beside digital logic. You use it to set offset-correction and threshold voltages in a sensor interface. It drives 0 to 1.195 V in steps of 4.6875 mV into a load of 10 kOhm and 10 pF, from a 1.62 to 1.98 V supply and from -40 to 125 C, after a single gain trim at 27 C. The macro contains its own resistorless sub-threshold MOS reference, so it needs no external reference, bias current or clock. A reference buffer sets VREF = 0.600 V on a res_high_po R-2R ladder, and an output buffer with a gain of 2 drives OUT. The code, the gain trim and the power-down input are static CMOS pins, and the macro holds no register.

Every figure in this datasheet comes from ngspice simulation of the transistor-level circuit with junction areas and estimated wire loads. Each figure names the run that made it and whether the R-2R ladder was simulated as its schematic or as extracted from its layout. No part has been measured on silicon.

## Pins

| Pin | Direction | Description |
|---|---|---|
| D[7:0] | input | Code, D7 is the MSB. CMOS levels of the macro's own supply |
| T[5:0] | input | Gain trim code. 0 gives about -15% and 63 about +15% of gain, and gain rises with the code |
| PD | input | 1 powers the macro down and pulls OUT to VSS, 0 runs it |
| OUT | output | 0 to 1.195 V into 10 kOhm and 10 pF to VSS |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | Ground, also the return of the load |

The inputs drive transistor gates only, so they draw no DC current. The testbenches drive them through 1 kOhm with edges of 1 to 2 ns. T[5:0] and PD must be held by your own logic, for example by trim fuses or a register, because the macro does not store them.

## Transfer function

OUT is the code times a full scale FS of 1.200 V divided by 256, so code 255 gives 1.1953 V once the macro is trimmed. FS is defined as 256 V(255) / 255, so an output offset counts as full-scale error and the trim removes it at code 255.

Linearity is judged against the endpoint line through codes 8 and 255. Codes 0 to 7 lie within 37.5 mV of VSS, where an output offset of either sign can hold OUT on the rail, so their error is reported apart and is not part of DNL or INL.

## Absolute maximum ratings

The macro is built from the kit's 1.8 V devices only (nfet_01v8, nfet_01v8_lvt, pfet_01v8), so its ratings are theirs. The kit documentation gives, for these transistors, the terminal voltages over which their SPICE models are valid, and no separate absolute maximum ("SkyWater SKY130 PDK documentation", "Device details", 1.8V NMOS and PMOS FET).

| Parameter | Rating | Source |
|---|---|---|
| VDD to VSS | 0 to 1.95 V | model range of the kit's 1.8 V devices (drain-source and gate-source) |
| Any pin | VSS to VDD | gate-source and drain-source range of the same devices, which connect to every pin |
| Body-source forward bias | at most 0.3 V | model range of the kit's 1.8 V NMOS (V_BS up to +0.3 V) |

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

Each figure is taken at the five corners below unless its condition names fewer. The minimum and maximum are the extremes over those corners, and the typical value is the one at tt. Every testbench first trims the part at 1.8 V and 27 C with the rule of the next section, and then moves to its corner's supply and temperature, as a part trimmed once on a tester would. The specification's limits are in the configuration signoff/toprung.limits.toml of the project.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_cold | slow | 1.62 | -40 | high |
| ss_hot | slow | 1.62 | 125 | high |
| ff_cold | fast | 1.98 | -40 | low |
| ff_hot | fast | 1.98 | 125 | low |

<!-- characteristics: written by scripts/datasheet_table.py; do not edit by hand -->
<!-- end of characteristics -->

## Production trim

The gain of the reference buffer is set by T[5:0] over about ±15% in steps of 0.41% to 0.56%, so a single trim at 27 C takes out the spread of the reference and the output offset. Trim every part once on the tester at 1.8 V and 27 C, as follows.

1. Hold PD at 0 and the code at 255.
2. Read OUT at every trim code from 0 to 63. The rule needs all 64 readings.
3. Compute FS = 256 V(255) / 255 for each reading.
4. Ignore the reading of the first trim code whose V(255) lies within 0.25 V of VDD (1.55 V at 1.8 V), and every reading above it, because the output buffer clips there.
5. Check every step between neighbouring remaining readings. Each must raise FS by 0.3% to 0.7%, or the part fails.
6. Find two neighbouring remaining readings whose FS brackets 1.200 V, and keep the trim code whose FS is nearer to 1.200 V. On an exact tie keep the lower code.
7. Program that code into the trim source of T[5:0].

A part fails trim with a reason when a reading is missing or not a number, when fewer than two readings remain below the clip level, when a step lies outside 0.3% to 0.7%, or when no two neighbouring readings bracket 1.200 V. Together these checks reject a repeated reading, a sweep read at another code, and a trim input that does not reach the macro.

The module toprung/trim.py implements this rule, and its tests hold known answers, ties broken both ways and garbled readings that must fail. You can call it from a tester script:

```python
from toprung import trim

readings = {code: read_out_at_code_255(code) for code in range(64)}
choice = trim.choose(readings, vdd=1.8)   # raises trim.TrimError with the reason when the part fails
program_trim(choice.code)
```

At tt the nominal part is trimmed to code 36. Note that the trim takes the error of your tester's reading into FS one for one, so the tester must resolve OUT to well below one trim step (about 6 mV at 1.2 V).

## Power-down

With PD at 1 the reference core, both buffers and their bias are switched off, and VREF and OUT are pulled to VSS. The code and trim inputs may stay driven. After PD returns to 0, or after the supply ramps up, the reference starts by itself and OUT reaches its final value within the start-up time of the table above. The supply current in power-down has not been simulated yet.

## Curves

Each curve below was plotted by scripts/plot_datasheet.py (`make datasheet`) from a fresh run of its testbench, and its caption names that run.

<!-- curves: written by scripts/plot_datasheet.py (make datasheet); do not edit by hand -->
<!-- end of curves -->
