# toprung

toprung is an 8-bit voltage-mode R-2R DAC hard macro for SKY130. It sets offset-correction and threshold voltages in sensor-interface chips, from 0 to 1.195 V (LSB 4.6875 mV) or from 0 to 0.598 V (LSB 2.34375 mV) into 10 kOhm and 10 pF, on a 1.62 to 1.98 V supply from -40 to 125 C, after one offset and gain trim at 27 C.

A resistorless sub-threshold MOS reference makes VCORE (about 0.225 V) and the bias currents of both op-amps. The reference buffer amplifies VCORE to VREF = 0.600 V through a tapped res_high_po string, whose 6-bit trim code moves the gain over about ±15%. VREF drives a res_high_po R-2R ladder whose legs are switched between VREF and VSS by the code. The output buffer takes one third of the ladder voltage and amplifies it by 6, so OUT is twice the ladder voltage, or one sixth of it in the 0.6 V range, so OUT equals the ladder voltage. A 5-bit offset trim in the output buffer takes out its input offset, which reaches OUT six times.

```
 ref_core --VCORE--> ref_amp --VREF--> r2r_ladder --LAD--> out_gain --TAPPED--> deglitch --INP--> out_amp --OUT--> 10 kOhm || 10 pF
    |                 ^  |     (sensed     ^                  ^  ^ G            ^                 ^ O[4:0] |
    |                 |  +-- trim_string   ladder_driver x9   |                 D[7:0]                     |
    |                 +----- TAP <- T[5:0]   ^ D[7:0]         +---------------- FB ------------------------+
    +-- IBREF to ref_amp, IBOUT to out_amp
```
Every block is a hand-written ngspice subcircuit in cells/, except cells/trim_string.sp, which scripts/gen_trim_string.py writes. The top level cells/toprung_dac.sp only connects the blocks. Nine ladder_driver cells give the ladder's 18 switches break-before-make gate edges of 13 to 27 ns, starting at least 5 ns after a code edge, the ninth holding the termination leg. deglitch holds out_amp's input on 1 pF from any code edge until the ladder and VREF have settled, 56 to 117 ns over the corners, so the switching transient of a major carry stays off OUT. The ladder core (resistors and switches) is drawn by layout/r2r_ladder.py with gdstk.

## Pins

| Pin | Direction | Description |
|---|---|---|
| D[7:0] | input | Code, 1.8 V CMOS, D7 is the MSB |
| T[5:0] | input | Gain trim, 0 is about -15% and 63 about +15%, gain rises with the code |
| O[4:0] | input | Offset trim, offset binary, 16 adds nothing, OUT rises with the code |
| G | input | Range, 0 for 0 to 1.195 V, 1 for 0 to 0.598 V |
| PD | input | 1 powers the macro down and pulls OUT to VSS, 0 runs it |
| OUT | output | The range's voltage into 10 kOhm and 10 pF to VSS |
| VDD, VSS | supply | 1.62 to 1.98 V |

The [datasheet](doc/datasheet.md) gives the ratings, the characteristics over the corners, the production trim procedure and the curves.

## Results

The figures below come from the whole sign-off run of `.ci/run` on a fresh clone of commit f7e89cd (doc/runs.md, Sixth round), with every block in transistors and the R-2R ladder extracted from its layout. Rows with samples carry the kit's mismatch, 30 draws a corner for linearity and 10 for the trim. Each bench trims the part at 1.8 V and 27 C first, the offset and then the gain, and then moves to its corner. Full scale is 256 V(255)/255, so an output offset counts as full-scale error, and linearity uses the line through codes 8 and 255. The rows of the 0.6 V range and the offset trim are the project's own. Every row passed, and the run ended with SIGNOFF OPEN, because the goals that failed all stand in signoff/pending. The whole run of commit 277f23d, which changes only documents, a bench comment and the pending list, read every figure of the two tables below again to the digits given (doc/runs.md, Sixth round).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Function, error of visited codes 8 to 255 | at most 1 LSB | 0.0120 LSB | ss_hot (0.0038 at tt) | met at every corner |
| Function in the 0.6 V range (own row) | at most 1 LSB of that range | 0.0151 LSB | ss_hot (0.0029 at tt) | met at every corner |
| DNL, codes 8 to 255 | at most 0.5 LSB | 0.223 LSB | ss_hot, sample 20 of 150 | met at every corner |
| Monotonic | every step rises | 1 in every sample | 150 samples | met |
| INL, endpoint line | at most 1.0 LSB (stretch 0.5) | 0.135 LSB | ss_hot, sample 5 | met, stretch met |
| Full-scale error at 27 C after trim | within ±0.5% | -0.349% | ss_cold, sample 2 of 50 | met at every corner |
| Full-scale drift, -40 to 125 C | within ±2% | 0.452% | ss_cold (tt, ss_cold, ff_hot) | met |
| Supply rejection at code 128, DC | at least 26 dB (stretch 36) | 52.1 dB | ss_hot | met, stretch met |
| Settling 0 to 255, ±0.5 LSB | at most 400 ns | 288 ns | ss_hot (205 at tt) | met at every corner |
| Settling 0 to 255 in the 0.6 V range (own row) | at most 400 ns | 293 ns | ss_hot (211 at tt) | met at every corner |
| Power at code 255 | at most 2 mW | 0.908 mW | tt | met |
| Reference loop phase margin | at least 45 deg | 57.8 deg | ff_cold (60.5 at tt) | met at every corner |
| Output loop phase margin, ladder codes 8, 85 and 255 | at least 45 deg | 63.0 deg | ff_cold (72.5 at tt) | met at every corner at these codes; ladder code 0 has a lower margin, which the stability bench does not run |
| Output loop margin in the 0.6 V range (own row) | at least 45 deg | 65.3 deg | ff_cold (74.6 at tt) | met at every corner |
| Start-up from supply ramp and power-down release | at most 50 us | 11.2 us | tt | met at every corner |
| Model full-scale agreement | within ±0.5% | -0.012% | ff_cold | met at every corner |
| Trim accepted (own row) | 1 in every sample | 1 in every sample | 50 samples | met |
| Offset trim step, smallest and largest (own rows) | 0.9 to 2.7 mV | 1.34 to 1.73 mV | ff_cold, ss_hot | met at every corner |

| Design target | Bound | Worst figure | Where | Status |
|---|---|---|---|---|
| TUE after both trims at 27 C and 1.8 V, with mismatch | at most 1 LSB | 0.66 LSB | tt, sample 18 | met |
| TUE after both trims at every corner, with mismatch | at most 3 LSB | 2.58 LSB | ff_cold, sample 21 | met |
| OUT outside the band on the carries 63/64, 127/128, 191/192, both ways | at most 10 LSB | 2.88 LSB, 2.90 in the 0.6 V range | ff_hot | met |
| Glitch impulse on the same carries | at most 1000 mV ns | 632 mV ns, 324 in the 0.6 V range | ff_hot | met |
| VREF move on the same carries | at most 60 mV | 89.4 mV, 89.5 in the 0.6 V range | ff_cold (55.0 at tt) | missed, pending |
| Steps out of code 0 to codes 1, 2, 4, 8, with mismatch | at most 400 ns | 221 ns | ss_hot, sample 5 of 150 | met |
| Supply current in power-down | at most 100 nA | 20.0 nA | ff_hot (1.3 at tt) | met |
| Overshoot of OUT | at most 60 mV | 24.0 mV | ff_cold | met |
| VREF excursion on code edges | at most 60 mV | 100.5 mV | ss_cold (63.0 at tt) | missed, pending |
| VREF recovery to 0.25 LSB | at most 150 ns | 199 ns | ss_hot (149 at tt) | missed, pending |
| Reference loop margin | at least 60 deg | 57.8 deg | ff_cold | missed, pending |
| Output loop margin, both ranges | at least 60 deg | 63.0 deg, 65.3 in the 0.6 V range | ff_cold | met at ladder codes 8 to 255; missed at ladder code 0 at ff_cold, pending |
| Offset trim range at codes 0 and 31 | -27 and +27 mV or beyond | -21.8 and +20.5 mV | ff_cold (-27.4 and +25.8 at ss_hot) | missed, pending |
| Largest offset trim step | at most 1.8 mV | 1.73 mV | ss_hot | met |
| Drift of the offset correction, 27 C to the corner | at most 2.34 mV | 1.65 mV | ss_hot | met |

The drawn ladder alone is signed off by `signoff run signoff/r2r_ladder.toml` with SIGNOFF PASS in the same `.ci/run`: no DRC error in Magic and KLayout, an LVS match in netgen, and DNL of the extracted ladder at most 0.153 LSB over 30 mismatch samples at each of tt, ss_cold and ff_hot (limit 0.5 LSB). `make extracted` has Magic extract the drawn ladder and merges each switch's fingers into one transistor, and every whole-DAC row simulates that netlist in place of the ladder's schematic. Only capacitance is extracted, so a DC figure of the extracted ladder equals the schematic's to every digit. The wire resistance of the drawn tracks, computed from the geometry, adds 0.004 LSB of DNL and 0.011 LSB of INL.

The untrimmed intercept at code 0 spread from -4.2 to +8.1 mV over the trim bench's 50 draws, and after both trims it lay between +1.55 and +3.09 mV against its target of +2.34 mV, with offset codes 12 to 21 and gain codes 19 to 50. The trim search of the other benches chose the trim bench's offset code in all 50 draws that they share and its gain code in 46. In draws 1 and 2 at ss they differ by one gain code on near ties, and operating points showed the search wrong in one and the trim bench's own staircase in the other, a fault listed in signoff/pending with its cause. The model agreed with the transistors within 0.030% in the 0.6 V range, at the same trim codes. At ss_cold most AC and DC operating points still end in ngspice's transient fallback; every such point of the whole-DAC benches is recorded and was the working one. The run is far over the aim of 30 minutes and 200 CPU minutes (doc/runs.md). Rows, goals and parts of the specification that are not met or not built are listed in signoff/pending with their reasons.

![Ladder core layout](doc/r2r_ladder_layout.png)

## Getting started

You need the SKY130 kit under $PDK_ROOT, ngspice 45, OpenVAF, Magic, netgen, KLayout, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine these two commands do all of the set-up:

```
make run      # the whole DAC at typical: every bench at tt without mismatch, with its figures
make test     # the tests, then signoff run on each configuration in signoff/ (what .ci/run calls)
```

`make run CORNER=ss_hot` runs the benches at another corner. `make tables` sweeps the sizing tables in tables/ again from the kit's models. `make datasheet` plots the datasheet's curves from fresh runs at tt, and `make records` writes doc/records.md, the long records through the model (about 40 minutes on 6 cores).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | The blocks and the top level |
| benches/ | ngspice testbenches; function.sp and linearity.sp are written by scripts/gen_code_benches.py |
| toprung/ | Measurements, the production trim procedure, the trim, model and records testbenches |
| models/ | The Verilog-A model of the macro, compiled by `make model` |
| scripts/ | Table sweeps, netlist generators, the datasheet's table and curves, and the records |
| layout/ | The gdstk script that draws the ladder core, and its plot |
| tables/ | gm/ID, switch, inverter and off-state leakage tables, written by scripts/sweep_tables.py |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurements and the trim procedure, with their cases |
| doc/ | The datasheet, design notes, the design review, the record of runs and the records through the model |

## Trim

The production trim is done once, at 27 C and 1.8 V in the 1.2 V range, in two steps. The offset comes first: with the gain trim at its untrimmed code 32, the output is read at codes 16 and 255 at every offset code, and each pair gives the intercept at code 0 of the line through them, (255 V16 - 16 V255) / 239, so the untrimmed gain does not bias it. The offset code whose intercept is nearest +0.5 LSB (+2.34 mV) is kept, because a negative residual offset holds the output buffer in saturation at code 0. The gain comes second: at that offset code the output is read at code 255 at every gain code, readings from the first one within 0.25 V of VDD are ignored, and the code whose full scale 256 V(255) / 255 is nearest 1.200 V is kept. Each step must move its figure within its window (0.9 to 2.7 mV for the offset, 0.3% to 0.7% for the gain), two neighbouring readings must bracket the target, the lower code wins an exact tie, the gain sweep must agree with the offset sweep within 0.5 mV at gain code 32, and anything else fails the part with a reason. toprung/trim.py implements the rule and toprung/trim_bench.py runs it against ngspice.

The trim bench reads the offset sweep as one staircase in time, every offset code at code 16 going up and then at code 255 coming down, so the code crosses the range only once, then the gain sweep as a second staircase, and judges the part with operating points. It prints the ends of both sweeps (offset_sweep_code0_mv, offset_sweep_code31_mv, sweep_code0_v and sweep_code63_v) and the untrimmed intercept. For a part that the trim accepts it then prints trim_accepted = 1, both codes, the intercept and the full-scale errors. For a part that it refuses it prints trim_accepted = 0 and the reason, and exits with 0, because a refused part is a result of production test. The row trim_accepted asks for 1 at every corner and mismatch sample. A failed simulation or a sweep with missing or unreadable readings still ends the bench with an error.

Every other bench that judges a row after trim finds both codes itself, in benches/trim.inc, before it moves to its corner. It reads the intercept at offset codes 0 and 31, interpolates, and reads the code found and the next one up, which must bracket the target, then reads code 255 at gain codes 0 and 63, interpolates the reciprocal of the output, and reads the bracketing pair in the same way. A pair that does not bracket moves by one code and is read again, twice at most, and the part fails the run if none brackets. The readings are the ends of 1 and 2 us segments of one transient that is stopped and resumed at each new trial, because each operating point of the whole DAC costs a gmin-stepped solution.

## Model

models/toprung_dac.va is a behavioural model of the macro with the pins of toprung_dac. `make model` compiles it with OpenVAF into build/models/toprung_dac.osdi, and a deck loads it with `pre_osdi` and places it as an N device whose parameters are set on its instance line. The model has no events. Each code, trim, range and power-down input passes through a tanh threshold at half the supply, and the buffer's two poles are two internal nodes with `ddt`.

| Part | Equation | Parameters |
|---|---|---|
| Ladder | V(LAD) = VREF (weight0 D0 + ... + weight7 D7) + ladder_offset | weight0 to weight7, ladder_offset |
| Reference | VREF = vcore string_units / (tap_units - T) (1 + drift), T the trim code | vcore, string_units, tap_units |
| Drift | t1 dt + t2 dt² + s1 dv + s2 dv² + c dt dv, with dt and dv from 27 C and 1.8 V | vref_\* (relative), offset_\* (in volts) |
| Buffer | gain range V(LAD) + offset + offset_step (O - 16) + drift, through two poles, range 1 or range_ratio while G is high | gain, range_ratio, offset, offset_step, pole_frequency, pole_q |
| Output | that voltage behind output_resistance, or VSS behind powerdown_resistance while PD is high | output_resistance, powerdown_resistance |

The testbench `model` (toprung/model_bench.py) fits every parameter from block runs at the corner it runs at, and keeps nothing between runs.

| Block run | Circuit | Parameters |
|---|---|---|
| Ladder | r2r_ladder with its nine ladder_driver cells, loaded by out_gain, from an ideal 0.6 V VREF, at code 0, each single bit and code 255 | weights, ladder_offset |
| Reference | ref_core, ref_amp and trim_string loaded by the ladder at code 255; trim codes 0 and 63 at 27 C and 1.8 V, trim code 36 at -40, 27 and 125 C, at 1.62 and 1.98 V, and at the corner | vcore, tap_units, vref drift |
| Buffer | out_gain, deglitch (held closed) and out_amp biased by ref_core, LAD fed through 10 kOhm, into the rated load; at the levels of codes 255 and 8, at offset codes 0 and 31, with G high, with 100 uA more load, in power-down, and an AC sweep | gain, offset drift, offset_step, range_ratio, output_resistance, powerdown_resistance, pole_frequency, pole_q |

The bench then trims the whole DAC in transistors by benches/trim.inc at 1.8 V and 27 C, reads it and the model at code 255 at the corner with the transistors' trim codes, and prints fs_agreement_pct = 100 (FS model / FS transistors - 1), and beside it fs_agreement_g1_pct, the same with G high. Because the model is read at the transistors' code, a gain error of the model reads one for one (a 2% error planted in the fitted VCORE read 2.0046% at tt). It also prints the parameters, the transistors' trim codes and the codes that the model's own search would choose, VREF at trim code 36 at 27 C and 1.8 V (vref_v), the gain law's error against that reading (vref_law_error_pct), and how far the sum of the single-bit readings misses code 255 (ladder_residual_uv, -18 uV at tt). A run takes about 30 s at tt. The agreement figure in Results comes from the whole run. In a single run of `signoff sim signoff/toprung.toml model --corner tt --samples 0` on commit c009c52 both searches chose gain code 35 and offset code 18, the agreement read 0.0023% in the 1.2 V range and 0.0022% in the 0.6 V range, and the fitted offset step was 1.486 mV and the range ratio 0.49999930.

The planted fault trim_tap_on_wrong_node wires the tap of trim code 36 onto the node of code 40. On a patched copy at tt (signoff sim, not a whole signoff run) the model bench reads the transistors trimmed to code 35, vref_v of 0.6122 V instead of 0.6003 V and a gain law error of -1.94%.

The fault is meant to fail the row trim_accepted. On a patched copy of commit 48142b5, `signoff sim signoff/toprung.toml trim --corner tt` (not a whole signoff run) printed trim_accepted = 0 with the reason "trim step from code 35 to 36 moves full scale by 2.481% a code, outside 0.3% to 0.7%" and no full-scale error. With two mismatch samples it refused both parts (2.462% and 2.484%), and the row read missed with 0 in both. Without the patch, the same run on commit 48142b5 printed trim_accepted = 1, trim code 36 and a full-scale error of 0.0458%. In the whole run of `.ci/run` on commit 1cd8d40 the sign-off caught the fault, with trim_accepted at 0 in all 50 samples of its five corners.

The planted fault ref_core_stack_device_doubled draws XMB1 of ref_core at twice its width. It moves the model bench's VCORE from 0.2236 to 0.2444 V and its VREF temperature slope from -2.5e-5 to 2.17e-4 /C at tt, and fails fs_drift with 2.65% at tt, 2.88% at ss_cold and 2.15% at ff_hot (signoff sim on a patched copy of commit ddf3554).

The planted fault offset_bits_swapped gives the buffers of offset trim bits O1 and O2 each other's pin, so the correction falls by three units from offset code 3 to 4. On a patched copy at tt (`signoff sim` of out_amp_offset, not a whole run) the smallest step read -4.46 mV against 1.45 mV without it, and the whole run of commit f7e89cd caught it on the row offset_trim_step. The production trim refuses a part with a falling offset step, and names swapped bits where their weights show it (tested on other pairs of bits in tests/test_trim_offset.py).

Note the model's limits. Its two poles follow the buffer's small-signal response (10.9 MHz at a Q of 0.65 at tt), not the slewing of a large step. It does not clip at the rails, so a negative offset gives an output below VSS at code 0. VREF does not move with the ladder code, because it is read with the ladder at code 255. The ladder weights and the buffer gain are those of the corner, and are used unchanged at the trim conditions.

## Records through the model

`make records` runs the long records that CI can't afford, through the model, and writes doc/records.md with the command and commit of every run. The bench records_draw takes one mismatch draw, runs the model bench's block runs with that draw's mismatch (the extracted ladder and the reference chain with the output buffer), fits the model, trims it by the two-point production rule of toprung/trim.py, and prints DNL, INL, TUE and the full-scale error at 27 C and the drift from -40 to 125 C. scripts/records.py runs it over 500 draws at tt and 100 at each other corner, and the bench records_temperature over the five corners without mismatch, where the model and the transistors are both trimmed and swept from -40 to 125 C in 5 C steps. On commit d3b378c, with the two-point trim, 899 of 900 draws were within every limit (largest DNL 0.183 LSB and INL 0.095 LSB, both at tt, and TUE at 27 C at most 0.87 LSB at ss_hot); the trim refused one draw at tt whose untrimmed intercept of about -21.8 mV lay beyond the offset trim's reach. The model's full scale stayed within 0.14% of the transistors' over the whole temperature range, and the model and the transistors chose the same gain code at every corner. The first records, on commit ea7b0ad, found one draw whose output buffer could not source 100 uA beyond the rated load, which led to the larger pull-up current of out_amp (doc/design-notes.md, Output buffer).
