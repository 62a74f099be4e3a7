# toprung

toprung is an 8-bit voltage-mode R-2R DAC hard macro for SKY130. It sets offset-correction and threshold voltages in sensor-interface chips, from 0 to 1.195 V (LSB 4.6875 mV) into 10 kOhm and 10 pF, on a 1.62 to 1.98 V supply from -40 to 125 C, after one gain trim at 27 C.

A resistorless sub-threshold MOS reference makes VCORE (about 0.225 V) and the bias currents of both op-amps. The reference buffer amplifies VCORE to VREF = 0.600 V through a tapped res_high_po string, whose 6-bit trim code moves the gain over about ±15%. VREF drives a res_high_po R-2R ladder whose legs are switched between VREF and VSS by the code. The output buffer takes one third of the ladder voltage and amplifies it by 6, so OUT is twice the ladder voltage.

```
 ref_core --VCORE--> ref_amp --VREF--> r2r_ladder --LAD--> out_gain --INP--> out_amp --OUT--> 10 kOhm || 10 pF
    |                 ^  |     (sensed     ^                  ^                  |
    |                 |  +-- trim_string   D[7:0]             +------- FB -------+
    |                 +----- TAP <- T[5:0]
    +-- IBREF to ref_amp, IBOUT to out_amp
```

Every block is a hand-written ngspice subcircuit in cells/, except cells/trim_string.sp, which scripts/gen_trim_string.py writes. The top level cells/toprung_dac.sp only connects the blocks.

## Pins

| Pin | Direction | Description |
|---|---|---|
| D[7:0] | input | Code, 1.8 V CMOS, D7 is the MSB |
| T[5:0] | input | Gain trim, 0 is about -15% and 63 about +15%, gain rises with the code |
| PD | input | 1 powers the macro down and pulls OUT to VSS, 0 runs it |
| OUT | output | 0 to 1.195 V into 10 kOhm and 10 pF to VSS |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from the schematic, with all blocks in transistors, junction areas and estimated wire loads, simulated by `signoff run signoff/toprung.toml` on commit 71eaf7b, the run recorded in doc/runs.md. Each bench trims the part at 1.8 V and 27 C first, then moves to its corner. Full scale is 256 V(255)/255, so an output offset counts as full-scale error; linearity uses the line through codes 8 and 255.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Function, error of visited codes 8 to 255 (function_tt, function) | at most 1 LSB | 0.020 LSB | ss_hot (0.011 at tt) | met |
| DNL, codes 8 to 255, 30 samples | at most 0.5 LSB | 0.148 LSB | ss_hot sample 11 | met |
| Monotonic, 30 samples | 1 | 1 | every sample | met |
| INL, endpoint line, 30 samples | at most 1.0 LSB (stretch 0.5) | 0.103 LSB | ff_hot sample 23 | met, stretch met |
| Full-scale error at 27 C after trim, 10 samples | within ±0.5% | +0.243% | ff_cold sample 9 | met |
| Full-scale error untrimmed (trim code 32), 10 samples | printed | -8.3% to +7.6% | ss and ff | printed |
| Full-scale drift, -40 to 125 C | within ±2% | 0.98% | ff_hot | met |
| Supply rejection at code 128, DC | at least 26 dB (stretch 36) | 54.3 dB | ss_hot | met, stretch met |
| Supply rejection at code 128, 1 MHz | printed | 16.6 dB | ss_hot | printed |
| Settling 0 to 255, ±0.5 LSB | at most 400 ns | 211 ns | ff_hot | met |
| Power at code 255 | at most 2 mW | 0.80 mW | tt | met |
| Reference loop phase margin | at least 45 deg | 63.3 deg at four corners, no value at ff_cold | ff_hot | pending |
| Output loop phase margin | at least 45 deg | 43.8 deg, no value at ff_cold | ss_cold | pending |
| Start-up from supply ramp and power-down release | at most 50 us | 10.0 us at four corners, no value at ff_cold | ss_hot | pending |
| Model full-scale agreement | within ±0.5% | model not built | | pending |

The error of codes 0 to 7 is printed by the linearity bench. With mismatch the output offset at code 0 spreads from -24 to +22 mV, and a negative offset clips the lowest codes at 0 V, so that error reaches 5.1 LSB (see doc/design-notes.md).

Rows that are not met, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons.

## Getting started

You need the SKY130 kit under $PDK_ROOT, ngspice 45, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine these two commands do all of the set-up:

```
make run      # the whole DAC at typical: every bench at tt without mismatch, with its figures
make test     # the tests, then signoff run on each configuration in signoff/ (what .ci/run calls)
```

`make run CORNER=ss_hot` runs the benches at another corner. `make tables` sweeps the sizing tables in tables/ again from the kit's models.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | The blocks and the top level |
| benches/ | ngspice testbenches; function.sp and linearity.sp are written by scripts/gen_code_benches.py |
| toprung/ | Measurements, the production trim procedure and the trim testbench |
| scripts/ | Table sweeps and netlist generators |
| tables/ | gm/ID, switch and inverter tables, written by scripts/sweep_tables.py |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurements and the trim procedure, with their cases |
| doc/ | Design notes, the design review and the record of runs |

## Trim

The production trim reads the output at code 255 for every trim code at 27 C and 1.8 V. It ignores readings from the first one within 0.25 V of VDD, requires every step to raise full scale by 0.3% to 0.7%, needs two neighbouring readings that bracket 1.200 V, and keeps the code nearer to 1.200 V (the lower one on an exact tie). Anything else fails the part with a reason. toprung/trim.py implements the rule and toprung/trim_bench.py runs it against ngspice.
