# Runs

## Sixth round

This round added the offset trim O[4:0] in out_amp, the 0.6 V range pin G in out_gain, the two-point production trim, TUE in the linearity run, the 0.6 V range in the function, settling and stability runs, and the pins in the Verilog-A model.

### Whole run

`.ci/run` was started at 13:50 UTC on a fresh clone of commit f7e89cd with an empty HOME, on this project's 8-core machine. It exited with 0 after 110 minutes wall and 666 CPU minutes (661 user, 5 system). The tests passed (426), `signoff run signoff/r2r_ladder.toml` ended with SIGNOFF PASS, and `signoff run signoff/toprung.toml` with SIGNOFF OPEN: the spec group passed all 21 items in 5,445 s, the faults group caught all four planted faults in 879 s (offset_bits_swapped fails offset_trim_step), and the goals that failed are spec.glitch_vref, spec.glitch_vref_g1, spec.vref_excursion, spec.vref_recovery, spec.ref_loop_pm, spec.offset_range_low and spec.offset_range_high, each on the pending list. For its first 38 minutes it shared the machine with the end of the whole run of commit 44745f1 (Fifth round), so its wall time is high. The later commits change only documents, the datasheet table and one test's form. The figures of this run are the ones quoted in README.md, doc/datasheet.md, doc/design_review.rst and signoff/pending.

The time of its spec group's runs, from their folders (first to last file written):

| Bench | Runs | Median run (s) | Longest run (s) | Time of all runs (min) |
|---|---|---|---|---|
| linearity | 150 | 190 | 535 | 567 |
| trim | 50 | 46 | 62 | 38 |
| function | 5 | 309 | 354 | 26 |
| stability | 5 | 159 | 532 | 19 |
| settling | 5 | 168 | 187 | 14 |
| drift | 3 | 176 | 240 | 9 |
| startup | 5 | 74 | 83 | 6 |
| model | 5 | 59 | 82 | 5 |
| out_amp_offset | 5 | 10 | 60 | 2 |
| psrr | 5 | 17 | 26 | 1 |
| power | 1 | 24 | 24 | 0 |

The run is 3.3 times over the 200 CPU minutes and 3.7 times over the 30 minutes of the architecture, and stays in signoff/pending as run_time. At 666 CPU minutes a two-core CI machine would need about 5.5 hours, far past its 120 minutes, so this sign-off cannot land there as it stands. signoff does not record the CPU time of each run, so the table gives each bench's wall time with eight runs sharing eight cores, and the CPU seconds of each bench alone are the single runs below. Linearity is still most of it. The 0.6 V range doubled the function and settling transients, and the offset search and its two crossings of the range added to every bench that trims.

In the 50 mismatch draws that the trim bench and the other benches share (samples 1 to 10 at each corner), the quick search chose the trim bench's offset code every time and its gain code 46 times. In draws 1 and 2 at ss_cold and ss_hot (the same draws at 27 C) it chose one gain code higher, 39 for 38 and 44 for 43. Operating points at 1.8 V and 27 C, on copies of the linearity decks of ss_cold samples 1 and 2 after their trim search, settle the question. In draw 1 code 38 reads -2.868 mV and code 39 +3.049 mV from the target, so 38 is right and the quick search erred. In draw 2 code 43 reads -3.099 mV and code 44 +2.956 mV, so 44 is right and the trim bench's own staircase, 0.5 us a gain code, erred. With 3 us for the two readings of the bracketing gain pair the quick search chose 38 and 44 (ngspice alone, 12.4 s against 12.6 s of CPU for the search), and it kept the codes of tt sample 1, ss_hot sample 1 and ff_cold sample 1 unchanged or right. Both readings thus lie within about 0.2 mV of the settled output at ss, which decides near ties wrongly (doc/design-notes.md, Trim search).

### Whole run of commit 277f23d

`.ci/run` was started at 05:04 UTC on a fresh clone of commit 277f23d with an empty HOME, on this project's 8-core machine, with nothing else of this project's running. Against commit f7e89cd it changes only documents, one comment of the stability bench and a row of signoff/pending. It exited with 0 after 82 minutes wall and 569 CPU minutes (564 user, 5 system). The tests passed (426), `signoff run signoff/r2r_ladder.toml` ended with SIGNOFF PASS, and `signoff run signoff/toprung.toml` with SIGNOFF OPEN: the spec group passed all 21 items in 4,127 s, the faults group caught all four planted faults in 675 s, and the same seven goals as in the run of commit f7e89cd failed, each on the pending list. Every figure of the spec group and the goals read as in that run to the digits quoted in README.md.

The time of its spec group's runs, from their folders (first to last file written). Each ngspice run has one thread, and at most eight ran on the eight cores with nothing else beside them, so each run's wall time stands close to its CPU time; the runs add up to 514 minutes of the run's 569 CPU minutes, and the rest went outside the spec group's ngspice runs (the tests, the ladder's sign-off, the planted faults and the post scripts, which were not timed one by one).

| Bench | Runs | Median run (s) | Longest run (s) | Time of all runs (min) |
|---|---|---|---|---|
| linearity | 150 | 159 | 268 | 422 |
| trim | 50 | 44 | 61 | 37 |
| stability | 5 | 119 | 469 | 16 |
| settling | 5 | 146 | 152 | 12 |
| drift | 3 | 172 | 201 | 8 |
| function | 5 | 91 | 109 | 7 |
| model | 5 | 49 | 80 | 5 |
| startup | 5 | 51 | 59 | 4 |
| out_amp_offset | 5 | 9 | 54 | 1 |
| psrr | 5 | 12 | 22 | 1 |
| power | 1 | 16 | 16 | 0 |

The run is 2.8 times over the 200 CPU minutes and 2.7 times over the 30 minutes of the architecture. At 569 CPU minutes a two-core CI machine would need about 4.7 hours, far past its 120 minutes, so the sign-off still cannot land there; it stays in signoff/pending as run_time. The wall times are lower than in the run of commit f7e89cd, which shared the machine for its first 38 minutes; the circuit and benches are the same.

### Single runs

Single bench runs with `signoff sim` at tt, no mismatch, the extracted ladder, on commit c009c52, CPU seconds of the whole command. They ran beside the whole run of commit 44745f1 (doc/runs.md, Fifth round) and up to two other simulations, on a machine loaded to about 10 runs on 8 cores, so each figure is high against the same run alone.

| Bench | CPU (s) | Before this round | Note |
|---|---|---|---|
| linearity | 176 | 119 (step D) | the offset search in the trim search |
| trim | 63 | 17 (step A) | the offset sweep, then the gain sweep |
| settling | 180 | 38 (step A) | the 0.6 V range's edges after the 1.2 V range's |
| function | 114 | 36 (step D, ff_hot) | the sequence again in the 0.6 V range |
| stability | 140 | 100 (step D) | four ac analyses of the output loop in the 0.6 V range |
| drift | 228 | | |
| startup | 67 | 40 (step D, ff_hot) | |
| model | 64 | 40 (step A) | the block runs at offset codes 0 and 31 and with G high |
| power | 28 | | |
| psrr | 24 | 11 (step A) | |
| out_amp_offset | 11 | | new, out_amp with ref_core's bias |

## Fifth round

This round added the input hold (deglitch), the Miller-node clamp and lower folding nodes of out_amp, long channels on the logic that stays powered in power-down, a 5 ns start delay in ladder_driver, the carries in the function run, the steps out of code 0 in the linearity run, state records of the AC and DC operating points, and the trim search read from one transient.

### Steps of this round

This round's work was committed in steps in a session whose commits did not land when it ended; all of it landed together in commit f6b4e31. The runs of this round name the step they were made on, here and in the other documents:

- step A: the trim search read from one transient, abstol 1e-10 with noopiter, the carries in the function run and the steps out of code 0 in the linearity run, before the input hold;
- step B: the first input hold;
- step C: the deglitch cell with its 255 kOhm, 0.2 pF timer, run alone;
- step D: the softer hold behind ladder_driver's 5 ns start delay, and 1 us dwell after steps of bit 3 and up;
- step E: the hold's stack devices at 1/0.5;
- step F: the deglitch_carry and driver_timing benches;
- step G: the state records of the AC and DC operating points;
- step H: long channels on the logic that stays powered in power-down;
- step I: out_amp's clamps lengthened;
- step J: out_amp's Miller-node clamp and lower folding nodes;
- step K: all of the above, the first whole run;
- step L: the mends of that whole run (design targets as stretch rows with goals, the 0.3 to 0.9 V VREF window), which is the circuit and benches of commit f6b4e31.

### Whole runs

`.ci/run` was started at 09:22 UTC on a fresh clone of the commit of step K of the fifth round with an empty HOME, on this project's 8-core machine, with nothing else of this project's running beyond light document edits. It took 72 minutes wall (4,337 s) and 509 CPU minutes (505 user, 4 system) and exited with 2. The tests passed (303) and `signoff run signoff/r2r_ladder.toml` ended with SIGNOFF PASS (worst DNL 0.153 LSB of the extracted ladder, tt sample 9). `signoff run signoff/toprung.toml` passed all 16 rows of the spec group in 3,711 s, but ended with SIGNOFF FAIL for two reasons, both mended in step L of the fifth round:

- The goals check stopped with an error on every goal, because the goals named bench figures (function.glitch_peak_lsb and others), while a goal bounds only a figure of a row (spec.ROW). Each design target is now a stretch row with its goal.
- The planted fault ref_core_stack_device_doubled was not counted as caught. Its drift runs stopped in the new state check, because VREF at forced trim code 63 read 0.755 V, above the first window of 0.45 to 0.75 V, so fs_drift had no value. The window is now 0.3 to 0.9 V, which only tells a working reference from its zero-current state. The faults ref_amp_without_zero_resistor and trim_tap_on_wrong_node were caught.

`.ci/run` was started again at 12:38 UTC on a fresh clone of commit 44745f1, which holds the work of steps A to L, with an empty HOME. It exited with 0 after 106.5 minutes wall and 575 CPU minutes (571 user, 4 system). The tests passed (306), `signoff run signoff/r2r_ladder.toml` ended with SIGNOFF PASS, and `signoff run signoff/toprung.toml` with SIGNOFF OPEN: the spec group passed all 16 items in 5,496 s, the faults group caught all three planted faults in 756 s, and the goals spec.glitch_vref (89.1 mV at ff_cold), spec.low_steps (18 of 150 samples not settled within their 1 us dwell, 33 outside 400 ns), spec.vref_excursion (100.5 mV at ss_cold), spec.vref_recovery (199 ns at ss_hot) and spec.ref_loop_pm (57.8 deg at ff_cold) failed, each on the pending list. Every figure of the spec group read as in the run of step K. This run shared the machine with the design runs of the sixth round, up to three simulations beside it, and for its last 38 minutes with the whole run of commit f7e89cd, so its times are not a measure of the run. Its spec group's runs, from their folders:

| Bench | Runs | Median run (s) | Longest run (s) | Time of all runs (min) |
|---|---|---|---|---|
| linearity | 150 | 201 | 508 | 546 |
| trim | 50 | 69 | 114 | 55 |
| stability | 5 | 286 | 692 | 30 |
| drift | 3 | 288 | 521 | 18 |
| settling | 5 | 209 | 229 | 18 |
| startup | 5 | 122 | 156 | 10 |
| model | 5 | 76 | 107 | 7 |
| function | 5 | 55 | 72 | 5 |
| psrr | 5 | 28 | 70 | 3 |
| power | 1 | 33 | 33 | 1 |

The figures of this run are the ones quoted in README.md, doc/design_review.rst and signoff/pending. The time of its spec group's runs, from their folders (first to last file written), 8 runs sharing 8 cores:

| Bench | Runs | Median run (s) | Longest run (s) | Time of all runs (min) |
|---|---|---|---|---|
| linearity | 150 | 148 | 264 | 400 |
| trim | 50 | 27 | 47 | 23 |
| stability | 5 | 119 | 407 | 14 |
| drift | 3 | 100 | 193 | 6 |
| settling | 5 | 76 | 88 | 6 |
| function | 5 | 55 | 72 | 5 |
| startup | 5 | 51 | 77 | 5 |
| model | 5 | 38 | 46 | 3 |
| psrr | 5 | 10 | 19 | 1 |
| power | 1 | 13 | 13 | 0 |

The faults group took 466 s wall. The run is 2.5 times over the 200 CPU minutes and 2.4 times over the 30 minutes of the architecture, and stays in signoff/pending as run_time. Linearity is four fifths of it, and the input hold about doubled each linearity run (single runs below). The trim search of the benches chose the trim bench's code in all 50 mismatch draws that the two benches share (samples 1 to 10 at each corner), so the quick search lands on the procedure's codes.

### Single runs

Single bench runs with `signoff sim`, no mismatch, the extracted ladder, CPU seconds of the whole command, beside up to seven other simulations, so a figure can be a third higher than the same run alone:

| Bench | Corner | Commit or step | CPU (s) | Note |
|---|---|---|---|---|
| linearity | tt | 077be2e | 55 | before this round, alone |
| linearity | tt | step A | 53 | trim search from one transient, abstol 1e-10, steps out of code 0 |
| linearity | ss_cold, ss_hot, ff_hot, ff_cold | step A | 55, 51, 54, 72 | |
| linearity | tt | step B | 139 | with the first input hold |
| linearity | tt | step D | 119 | softer hold behind the driver start delay, 1 us dwell after steps of bit 3 and up |
| function | tt, ff_hot | step A, step D | 26, 36 | carries added; the second with the hold |
| stability | tt | step A, step D | 47, 100 | the second with the hold and the state record |
| stability | ss_cold | step G | 382 | 22 of 36 operating points through the transient fallback |
| drift | ss_cold | step G | 207 | 10 of 32 operating points through the transient fallback |
| psrr | tt, ss_cold | step A, step G | 11, 32 | |
| settling | tt | step A | 38 | |
| startup | ff_hot | step D | 40 | |
| trim | tt | step A | 17 | |
| model | tt | step A | 40 | |

ngspice's own counters on copies of the linearity decks (ngspice alone, rusage) give the Newton iterations behind these times. At tt the trim search from one transient took a run from 48,800 to 42,700 iterations. At ff_cold abstol 1e-10 with noopiter took it from 71,700 to 45,900. The first input hold took tt to 73,300, because its edge detectors switched within 0.25 ns of each code edge; with the softer detectors behind the driver start delay tt took 65,900 and ff_cold 113,600 against 285,200 (doc/design-notes.md, Run time).

## Fourth round

This round built the records through the model, let the trim bench report a refused part as a figure, and raised the source limit of the out_amp pull-up after the records found a mismatch draw that could not carry the model bench's probe current.

### Whole runs

`.ci/run` was started at 01:47 UTC on a fresh clone of commit 9b60603 with an empty HOME, on this project's 8-core machine, with nothing else running. It took 40 minutes wall and 283 minutes of CPU (280 user, 3 system) and exited with 0. The tests passed (262), `signoff run signoff/r2r_ladder.toml` ended with SIGNOFF PASS, and `signoff run signoff/toprung.toml` with SIGNOFF PASS: the spec group passed all 16 items in 2,039 s with the extracted ladder, and the faults group caught all three planted faults in 256 s. trim_tap_on_wrong_node now fails trim_accepted with 0 in all 50 samples, ref_core_stack_device_doubled fails fs_drift with 2.15 to 2.88%, and ref_amp_without_zero_resistor fails ref_loop_pm with 34.7 to 44.2 deg. The figures of this run are the ones quoted in README.md, doc/datasheet.md, doc/design_review.rst and signoff/pending.

A last `.ci/run` on a fresh clone of commit b84f462, which changes only documents against commit 9b60603, was started at 02:33 UTC with an empty HOME and nothing else running. It exited with 0 in 37 minutes wall and 259 CPU minutes (256 user, 3 system), with SIGNOFF PASS on both configurations, the spec group in 1,872 s and the faults group in 249 s, and every one of the 16 spec items read the same figure as on commit 9b60603. The 3 minutes between the two runs of the same circuit show how much the wall time of a run varies on this machine.

An earlier `.ci/run` on a fresh clone of commit 1cd8d40 (before the pull-up change), started at 00:18 UTC, also ended with SIGNOFF PASS on both configurations and exited with 0. It ran beside `make records` on 6 cores for most of its time, so its 62 minutes are not a measure of the run.

The time of the spec group's runs on commit 9b60603, from their folders:

| Bench | Runs | Median run (s) | Longest run (s) | CPU time of all runs (min) |
|---|---|---|---|---|
| linearity | 150 | 78 | 182 | 216 |
| trim | 50 | 17 | 25 | 14 |
| stability | 5 | 60 | 224 | 8 |
| settling | 5 | 50 | 57 | 4 |
| startup | 5 | 38 | 53 | 3 |
| drift | 3 | 56 | 76 | 3 |
| function | 5 | 34 | 34 | 3 |
| model | 5 | 25 | 39 | 2 |
| psrr | 5 | 15 | 21 | 1 |
| power | 1 | 14 | 14 | 0 |

The run is still outside the 30 minutes and 200 CPU minutes of review findings 23 and 27, and stays in signoff/pending as run_time.

### Crossings after the pull-up change

out_amp_loop and out_amp_step were run again at the crossings after out_amp's I0 rose to 4 x IB (commit abb3742), schematic of out_amp and out_gain, no mismatch, in the same way as under "Crossings" below: `signoff sim` at ff_hot with `--at vdd=1.62`, and ngspice on copies of the ss_cold, ss_hot, ff_cold and ff_hot decks with only the kit's resistor and capacitor corner files exchanged.

| Bench | Crossing | Figures |
|---|---|---|
| out_amp_loop | ff, 1.62 V, 125 C | margin 61.7 deg (59.7 before), slew 25.7 V/us down |
| out_amp_loop | ss, low R, -40 / 125 C | margin 55.1 / 67.5 deg (52.5 / 65.3 before), slew 27.3 / 27.3 V/us up |
| out_amp_loop | ff, high R, -40 / 125 C | margin 69.4 / 69.5 deg (67.4 / 67.7 before), slew 22.8 / 18.6 V/us down |
| out_amp_step | ff, 1.62 V, 125 C | overshoot 22.9 mV (31.8 before), settling 118 ns (125 before) |
| out_amp_step | ss, low R, -40 / 125 C | overshoot 28.7 / 23.0 mV, settling 104 / 118 ns (109 / 123 before) |
| out_amp_step | ff, high R, -40 / 125 C | overshoot 0.12 / 0.07 mV, settling 164 / 215 ns (165 / 214 before) |

Every figure that is a row of the specification stays inside its limit, and the output loop's 60 deg target is still missed at ss with low R and -40 C (signoff/pending, margin_target_crossing).

### Records

`make records` ran twice, each time alone apart from the runs named here. On commit ea7b0ad it took 42 minutes on 6 cores, beside a helper's trim bench runs on at most two more. On commit abb3742 it took 57 minutes, 36 of them for the 500 draws at tt while the `.ci/run` of commit 1cd8d40 shared the cores. doc/records.md holds the second record. A draw takes about 20 s of CPU, of which 15 s are the reference chain's operating points.

## Third round

This round put the extracted ladder into every whole-DAC row, raised the ref_amp output sink to 90 uA, and cut the Newton work of the linearity staircase. `make extracted` has Magic extract the drawn ladder and merges each switch's fingers into one transistor (doc/design-notes.md, Layout), and both configurations sign off on that netlist.

### Whole run

`.ci/run` was started at 19:47 UTC on a fresh clone of commit ddf3554 with an empty HOME, on this project's 8-core machine, with nothing else running. It took 41 minutes wall and 292 minutes of CPU (289 user, 3 system). The tests passed, `signoff run signoff/r2r_ladder.toml` ended with SIGNOFF PASS in about 2 minutes, and in `signoff run signoff/toprung.toml` the spec group passed all 15 items in 2,107 s with the extracted ladder. The faults group failed in 226 s, because the trim tap fault makes the trim bench refuse the part, which signoff counts as a crash rather than a catch. That fault is now a listed miss in signoff/pending, and a second circuit fault, ref_core_stack_device_doubled, fails fs_drift with values (see doc/design-notes.md, Model). The figures of this run are the ones quoted in README.md, doc/design_review.rst and signoff/pending.

A second `.ci/run` on a fresh clone of commit fb77233 with an empty HOME, started at 21:09 UTC, took 41 minutes wall and 294 CPU minutes and exited with 0. It read the same figures in all 15 spec items, r2r_ladder ended with SIGNOFF PASS, and toprung with SIGNOFF OPEN, its only failure being the listed miss trim_tap_on_wrong_node. The planted faults ref_amp_without_zero_resistor and ref_core_stack_device_doubled were both caught, the second with fs_drift outside its limit at all three of its corners.

The run is inside CI's 120 minutes but not inside the 30 minutes on 8 cores and 200 CPU minutes of review findings 23 and 27. The time of the spec group's runs, summed from their folders:

| Bench | Runs | Median run (s) | Longest run (s) | CPU time of all runs (min) |
|---|---|---|---|---|
| linearity | 150 | 85 | 165 | 227 |
| trim | 50 | 17 | 26 | 14 |
| stability | 5 | 70 | 219 | 8 |
| settling | 5 | 49 | 61 | 4 |
| startup | 5 | 36 | 42 | 3 |
| model | 5 | 32 | 41 | 3 |
| drift | 3 | 52 | 58 | 3 |
| function | 5 | 31 | 38 | 3 |
| psrr | 5 | 12 | 17 | 1 |
| power | 1 | 15 | 15 | 0 |

Linearity is four fifths of the CPU time. ngspice's own counters on a copy of its tt deck (commit 89724e9 with the merged extraction, ngspice alone, 2 ns edges) show where a run goes. Of 108 s, 8 s are the nine-point trim search, whose eight operating points each take about 1,000 Newton iterations of gmin stepping, and 98 s are the staircase. The staircase took 7,520 accepted and 1,723 rejected time points and 51,764 Newton iterations over 3,585 equations, and loading the matrix, the evaluation of about 430 transistor models, took 72 s of it. The time therefore goes with the Newton iterations, which the 10 ns edges cut by a quarter at tt and a sixth at ff_cold. Initial guesses for the trim search's operating points are the next step, at about a tenth of each run.

### Single runs

Single bench runs with `signoff sim`, no mismatch, the extracted ladder, beside at most three other runs:

| Bench | Corner | Wall time (s) | Note |
|---|---|---|---|
| linearity | tt | 97 | 2 ns edges; 80 s with the ladder's schematic, run beside it |
| linearity | ff_cold | 121 | 2 ns edges |
| stability | ff_cold | 76 | reference loop 53.2 deg and output loop 56.7 deg, before the 90 uA sink |
| settling | tt | 54 | |
| model | tt | 35 | |
| ref_amp_loop | ff_cold | 119 | |

`signoff run signoff/r2r_ladder.toml` took 92 s wall and 491 s of CPU on 8 cores with the merged extraction, against about 9 minutes with Magic's own netlist, and read a worst DNL of 0.141 LSB over its 90 samples (ff_hot).

## Second round

This round split the switch drivers into ladder_driver, drove the termination leg, compensated the switches in the 2R legs, rebuilt the reference core, the output loop and the trim rule, added the VREF reservoir, and drew the ladder core. Its whole run of `.ci/run`, in a fresh clone of commit 3c441dd with an empty HOME on this project's 8-core machine, is recorded below under "Whole run of the second round".

Single bench runs with `signoff sim`, schematic, no mismatch, each run alone or beside up to seven others:

| Bench | Corner | Wall time (s) | Note |
|---|---|---|---|
| ladder_dc | tt | 6.5 | schematic ladder; the extracted ladder takes 29 s |
| psrr | ff_cold | 40 | operating points converge by dynamic gmin stepping, no transient fallback |
| trim | tt | 31 | |
| settling | ss_hot, ss_cold | 85, 102 | 9.5 us with five edges |
| linearity | tt | 167 | KLU, run beside seven others |
| linearity | tt | 283 | the same with the extracted ladder, run beside seven others |
| linearity | ff_cold | 150 | KLU, run beside three others; 533 s in the first whole run |

`signoff run signoff/r2r_ladder.toml` took 98 s on 8 cores before the layout existed, and 1130 s for its spec group on two cores with the extracted ladder (90 runs of ladder_dc).

The crossings were run on ladder_dc (ss at 125 C with low R, ff at -40 C with high R, ff at 1.62 V and 125 C) with a configuration that added those corners and was not kept: systematic DNL 0.022, 0.011 and 0.013 LSB. The other blocks' shortest benches were run at the crossings on commit 7ec53ec, as recorded under "Crossings" below.


## Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, schematic, no mismatch, on commit 7ec53ec. ss at 1.62 V and -40 C is the ss_cold corner itself. ff at 1.62 V and 125 C is `signoff sim signoff/toprung.toml BENCH --corner ff_hot --at vdd=1.62`. ss with low R and ff with high R (at 1.62 V and 1.98 V, at -40 and 125 C) were run with ngspice on copies of the ss_cold and ff_hot decks that signoff wrote, with only the kit's resistor and capacitor corner files exchanged. ref_core holds no resistor, so its R crossings repeat its process corners.

| Bench | Crossing | Figures |
|---|---|---|
| ref_core_dc | ff, 1.62 V | VCORE 0.2315 V, drift 0.40%, line 0.42 %/V, bias 4.6 to 5.1 uA |
| ref_core_dc | ss_cold | VCORE 0.2154 V, drift 0.38%, line 0.53 %/V, XMS saturation margin 171 mV |
| ref_core_startup | ff, 1.62 V, 125 C | ramp 7.5 us, power-down release 1.4 us |
| ref_core_startup | ss, low R, -40 / 125 C | ramp 8.6 / 7.7 us, release 1.0 / 1.4 us |
| ref_core_startup | ff, high R, -40 / 125 C | ramp 7.3 / 6.3 us, release 0.9 / 1.4 us |
| ref_amp_loop | ff, 1.62 V, 125 C | margin 59.7 deg, output resistance 4.71 Ohm, recovery 110 ns, step recovery 157 ns |
| ref_amp_loop | ss_cold | margin 62.9 deg, 1.12 Ohm, tail headroom 137 mV |
| ref_amp_loop | ss, low R, -40 / 125 C | margin 55.4 / 55.8 deg, 1.35 / 2.80 Ohm, step recovery 95 / 160 ns |
| ref_amp_loop | ff, high R, -40 / 125 C | margin 66.5 / 66.2 deg, 0.55 / 3.69 Ohm, step recovery 88 / 169 ns |
| out_amp_loop | ff, 1.62 V, 125 C | margin 59.7 deg, crossover 7.2 MHz, code 8 error -0.0007 mV |
| out_amp_loop | ss_cold | margin 59.1 deg, crossover 10.0 MHz, tail headroom 193 mV |
| out_amp_loop | ss, low R, -40 / 125 C | margin 52.5 / 65.3 deg, slew 22.8 / 23.2 V/us up |
| out_amp_loop | ff, high R, -40 / 125 C | margin 67.4 / 67.7 deg, slew 18.6 V/us down at 125 C |
| out_amp_step | ff, 1.62 V, 125 C | overshoot 31.8 mV, settling 125 ns |
| out_amp_step | ss_cold | overshoot 0.06 mV, settling 166 ns |
| out_amp_step | ss, low R, -40 / 125 C | overshoot 29.3 / 23.9 mV, settling 109 / 123 ns |
| out_amp_step | ff, high R, -40 / 125 C | overshoot 0.11 / 0.07 mV, settling 165 / 214 ns |

Every block works at every crossing and every figure that is a row of the specification stays inside its limit. Three figures miss the architecture's design targets. The reference buffer's closed-loop output resistance is 4.71 Ohm at ff, 1.62 V, 125 C against 4.4 Ohm, which moves VREF by 0.33 mV over the ladder's 71 uA of load change, about 0.07 LSB of INL. The output loop's margin is 52.5 deg at ss with low R at -40 C and the reference loop's 55.4 deg, against the 60 deg target and above the 45 deg limit. They are listed in signoff/pending. trim_string has no bench of its own and is run inside ref_amp_loop.

After the ref_amp output sink went from 60 to 90 uA (commit e549460), ref_amp_loop was run again at the 125 C crossings with the extracted ladder on commit 7685cea, in the same way as above. Every figure of output resistance is now inside the architecture's 4.4 Ohm.

| Bench | Crossing | Figures |
|---|---|---|
| ref_amp_loop | ff, 1.62 V, 125 C | margin 61.7 deg, output resistance 3.69 Ohm, step recovery 138 ns |
| ref_amp_loop | ss, low R, 125 C | margin 57.7 deg, 2.12 Ohm |
| ref_amp_loop | ff, high R, 125 C | margin 69.3 deg, 2.89 Ohm |
| ref_amp_loop | ss, low R, -40 C | margin 58.3 deg, 1.11 Ohm, step recovery 85 ns (schematic ladder, commit e549460) |
| ref_amp_loop | ss_hot, ff_hot | margin 65.2 / 62.1 deg, 1.30 / 3.38 Ohm |
| ref_amp_loop | ff_cold | margin 57.9 deg, 0.73 Ohm (commit 652945d, before the 90 uA sink) |

The planted fault ref_amp_without_zero_resistor, applied to a copy of commit 7685cea, still takes the reference loop to 38.0 deg at ff_cold and 40.2 deg at ss_hot (stability), below the 45 deg limit.

A part forced out of the trim range was run on a scratch copy of commit 7ec53ec whose trim string has 450 units above the top tap in place of 311, so that trim code 0 already gives 1.274 V at code 255. The function bench at tt stopped in its trim search with "trim code 0 reads 1.27386 V, not below the target 1.19531 V", and the trim bench exited with "no two neighbouring readings bracket 1.200 V (full scale 1.2789 to 1.5552 V)". Both benches gave no value, so their rows fail.

## Whole run of the second round

`.ci/run` was started at 14:25 on a fresh clone of commit 3c441dd with an empty HOME. It installed its Python packages, passed the tests (183 passed, 8 listed misses) and ran `signoff run signoff/r2r_ladder.toml` to SIGNOFF PASS in about 9 minutes: no DRC error, an LVS match, the extracted ladder's DNL within limits at its three corners with 30 samples (462 s), and the planted layout fault caught. `signoff run signoff/toprung.toml` had finished the function runs and was part way through the 150 linearity runs when the session ended, so its verdict was not seen. Linearity ran at about 195 s a run at tt with eight runs sharing the eight cores, against 119 s in the first whole run, which puts the whole run near 100 minutes (35 of the 150 linearity runs had finished 18 minutes after they began). In the 36 linearity runs that had finished (30 samples at tt, 6 at ss_cold), the largest DNL read 0.124 LSB, the largest INL 0.083 LSB, the largest output offset 11.6 mV, and the largest error of codes 0 to 7 3.5 LSB. The slower gate edges and the VREF reservoir are the likely cause; this was not measured apart.

## Whole sign-off run of the first round

The first round's figures in doc/design_review.rst (findings 1 to 14) come from one run of `.ci/run` on commit 71eaf7b, in a fresh clone with an empty HOME, on this project's 8-core machine. That run installs its Python packages, runs the tests, and then runs `signoff run signoff/toprung.toml` whole. It took 58 minutes and ended with SIGNOFF FAIL: the reference and output loop margins, the start-up time and its target got no value at ff_cold, where every operating point fails to converge, and the output loop margin was 43.8 deg at ss_cold. Those rows were not yet on the pending list and are now; every other row was met. The sign-off checks took 57 minutes of it.

An earlier whole run, on commit c968c1c, was stopped part way, because its linearity bench took 3.4 minutes a run at tt and far longer at ff, -40 C, which would have put the whole run beyond two hours. Its 57 linearity runs at tt and ss_cold led to the longer folding sinks in out_amp (see doc/design-notes.md). A second one, on commit 82e9ad0, was stopped when ff_cold runs took over 9 minutes each, which led to the faster staircase.

## Bench times

Each row gives wall times of single ngspice runs as measured in the whole run above, where eight runs shared the eight cores. A bench run alone is faster: at tt with no mismatch, `signoff sim` took 83 s for linearity and 20 to 29 s for trim.

| Bench | Runs | Wall time at tt (s) | Longest run (s) | CPU time of all runs (min) |
|---|---|---|---|---|
| drift | 3 | 79 | 149 | 5 |
| function | 5 | 52 | 70 | 5 |
| linearity | 150 | 119 | 533 | 389 |
| power | 1 | 24 | 24 | 0 |
| psrr | 5 | 17 | 28 | 2 |
| settling | 5 | 44 | 50 | 4 |
| stability | 5 | 78 | 296 | 10 |
| startup | 5 | 48 | 55 | 4 |
| trim | 50 | 21 | 30 | 17 |

Linearity needs 150 runs (30 mismatch samples at five corners), and its runs at ff, 1.98 V, -40 C take several times longer than at tt. Every operating point there falls back to gmin or source stepping, and the ladder's gates need about ten Newton iterations for each time point of the staircase.

## Block testbenches

The block testbenches (ref_core_dc, ref_core_startup, ref_amp_loop, out_amp_loop, ladder_dc) are not rows of the specification. They were run with `signoff sim signoff/toprung.toml BENCH --corner CORNER --samples 0`, and ladder_dc also by hand with ngspice at the crossings ss at 1.62 V with low R and ff at 1.98 V with high R, both at -40 and 125 C. Their figures are quoted in doc/design_review.rst with the corner of each.
