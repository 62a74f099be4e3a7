Design review
=============

The plan of toprung was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below gives the failing case they worked out, its severity, the fix that the plan took, and the test or run in this project that covers it, with the result of that run. A second review of the plan added the cases at the end. The results of findings 1 to 14 and of the second review's cases come from the first whole run (commit 71eaf7b); where a later finding changed the same figure, its row below gives the newer one. Results name the bench, the corner and whether the figure is from the schematic (every block in transistors) or from a block testbench.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 22 20 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - ref_amp input common mode out of range: VCORE of 0.40 V at ss, 1.62 V, -40 C leaves the PMOS pair's tail in triode.
     - serious
     - VCORE between 0.20 and 0.25 V, ref_amp gain 2.4 to 3, headroom rule for every pair.
     - ref_amp_loop at ss_cold prints the tail margin; stability and psrr at ss_cold.
     - ref_amp_loop at ss_cold (real trim string and ladder, schematic of the block): tail margin 137 mV against the rule's 50 mV, phase margin 71 deg, VREF line sensitivity 0.084 %/V. Whole-circuit stability and psrr at ss_cold: ss_cold reference loop 64.9 deg and output loop 43.8 deg (below 45, pending), supply rejection 57.1 dB.
   * - 2
     - out_amp input common mode out of range: no pair covers a 0 to 0.6 V input at 1.62 V, -40 C.
     - blocking
     - out_gain divides the ladder voltage by 3 into a PMOS pair and the loop gain is 6.
     - out_amp_loop at ss_cold at codes 8 and 255 prints the pair's tail margin.
     - out_amp_loop at ss_cold: tail margin 160 mV with the input at full scale, pull-up margin 255 mV at code 255.
   * - 3
     - A class-A pull-down loses the bottom codes at ss_hot and ff_hot.
     - serious
     - Class-AB output, and the error at code 8 limited directly to 0.15 LSB.
     - out_amp_loop prints the code-8 error at every corner and at ff, 1.62 V, 125 C; linearity prints the error of codes 0 to 7 at every corner.
     - out_amp_loop, error of code 8 against the line through codes 128 and 255: 0.002 mV at tt, 0.001 at ss_cold, 0.003 at ss_hot, -0.002 at ff_cold, -0.005 at ff_hot and 0.0003 mV at ff, 1.62 V, 125 C, against 0.70 mV; OUT at code 0 is 1.1 mV or less. Whole-circuit error of codes 0 to 7: up to 5.1 LSB with mismatch, because a negative output offset clips the lowest codes at 0 V; codes 8 to 255 keep DNL within 0.148 LSB at every corner.
   * - 4
     - Single-pole settling budget with no overload recovery reaches about 455 ns at ss_hot.
     - serious
     - Two-pole budget, 70 deg design target at ss_hot, recovery from code 0 as its own line.
     - settling at ss_hot and ss_cold after code 0 held 2 us, beside stability at the same corner.
     - Settling: rise 176 ns at ss_hot and 159 ns at ss_cold (211 ns worst, ff_hot) against 400 ns, with output-loop margins of 59.2 and 43.8 deg at the same corners; the 70 deg design target is not met at ss_hot.
   * - 5
     - Switch, routing and VREF bus resistance cost 0.06 to 0.08 LSB of DNL each on the MSB leg.
     - serious
     - At most 0.02% systematic error per element at every corner, VREF sensed at the ladder, one VSS return.
     - ladder_dc with mismatch off at ss_hot, ff_cold and the crossing ss, 125 C, low R.
     - ladder_dc, mismatch off, largest DNL: 0.020 LSB at tt, 0.033 at ss_hot and 0.044 at ss, 1.62 V, 125 C with low R, after the VREF switch went from 200 to 300 um (0.058 LSB at that crossing before, see doc/design-notes.md). ff_cold was 0.017 LSB with the 200 um switch; its rerun with 300 um was stopped after 9 minutes, because each point of that DC sweep falls back to a transient operating point at ff, -40 C.
   * - 6
     - An op-amp bias that follows a sub-threshold exponential moves by 0.05 to 14 times over temperature.
     - blocking
     - The core current is set by a triode MOS driven by the VT ln K step, so it goes as mobility times VT squared.
     - ref_core_dc temperature sweep at ss, tt and ff printing IBREF and IBOUT; settling at ss_cold and power at tt.
     - ref_core_dc: IBREF and IBOUT stay between 4.46 and 6.00 uA (-11% to +20% of 5 uA) over -40 to 125 C at ss, tt and ff and both supply crossings. Settling at ss_cold and power at tt: 159 ns settling at ss_cold and 0.80 mW at tt.
   * - 7
     - Split series resistors carry two heads against one per leg, 0.51 LSB of DNL at the carry.
     - serious
     - Every element is a string of two units; each series R is two strings in parallel (46 units).
     - ladder_dc with mismatch off at tt, ss_hot and ff_cold.
     - As finding 5; the carry codes are not the largest DNL of ladder_dc at any corner run.
   * - 8
     - A0 alone does not set the VREF output resistance, which can reach 34 Ohm at trim code 63.
     - serious
     - Closed-loop output resistance at most 8 Ohm at trim code 63 and ss_hot.
     - ref_amp_loop at ss_hot, trim code 63, ladder codes 0 and 85.
     - ref_amp_loop at ss_hot, trim code 63: 1.7 Ohm at ladder codes 0 and 85; the first runs of the block read 1.0 Ohm at tt and 4.4 Ohm at ff_hot. Codes 127 and 128 were not run separately.
   * - 9
     - Sampling every row 30 times with a separate trim costs about 1500 CPU minutes.
     - serious
     - Mismatch only on the matching rows, trim inside each bench's own ngspice run.
     - Every bench timed once at tt, then one whole run, both recorded in doc/runs.md.
     - Whole run 57 minutes for the sign-off checks on 8 cores (doc/runs.md); linearity takes most of it, and its ff_cold runs several minutes each. The 30-minute aim is not met.
   * - 10
     - A 1.8 V trim hides a supply sensitivity of 20 mV/V at 1.62 V.
     - serious
     - Each bench trims at 1.8 V and 27 C and then moves to its corner; FS supply sensitivity at most 0.8 %/V.
     - The trim bench prints full-scale error at 1.62 and 1.98 V after the 1.8 V trim at every corner.
     - Full-scale error after the 1.8 V trim, 10 samples at each corner: -0.25% to +0.16% at 1.62 V and -0.18% to +0.26% at 1.98 V.
   * - 11
     - VREF has no charge reservoir, and recovery from a 1 pC draw takes about 300 ns.
     - serious
     - VREF back within 1.17 mV within 150 ns at every trim code and corner.
     - settling prints vref_recovery_ns at every corner; ref_amp_loop steps the real ladder from 0 to 255 at trim codes 0 and 63.
     - ref_amp_loop, VREF back within 1.17 mV after a real 0 to 255 step: 144 ns at ss_hot, 71 ns at ff_cold, 106 ns at ss_cold, worst of trim codes 0 and 63. Settling bench, trimmed code: 68 ns at tt, 139 ns at ss_hot, 165 ns at ff_hot (over the 150 ns target), 93 ns at ff_cold and 92 ns at ss_cold.
   * - 12
     - The trim procedure trusts a clipped top, a repeated reading and a sweep read at half scale.
     - serious
     - Step window of 0.3% to 0.7%, clip detection near VDD, two bracketing readings, the lower code only on an exact tie.
     - tests/test_trim.py with the cases in tests/cases/; the trim bench with 10 mismatch samples at every corner.
     - tests/test_trim.py passes all eleven cases, including the four that must fail. Trim bench: -0.18% to +0.24% after trim over 50 samples at five corners, trim codes 16 to 49 chosen.
   * - 13
     - Short tap sections carry heads with no TC, so the gain TC depends on the trim code.
     - serious
     - Every section of the string is the same short device.
     - drift with the trim code forced to 0, 31 and 63 at tt, ss_cold and ff_hot (the bench sweeps -40 to 125 C itself).
     - Drift 0.96% at tt, 0.92% at ss_cold, 0.98% at ff_hot; with the trim code forced to 0, 31 and 63 the drift spread is 0.003%, 0.009% and 0.032% of full scale at those corners, against 0.1%.
   * - 14
     - out_amp loop gain at code 8 is near 1 in the output stage.
     - minor
     - Merged into finding 3.
     - As finding 3.
     - As finding 3.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run, and result
   * - 1
     - The start-up row passes when the reference never starts, because OUT is timed against its own final value of 0 V.
     - The startup bench times OUT against the trimmed operating point at code 128 and requires that value to lie within 30 mV of 0.600 V. Both the supply ramp and the power-down release must reach it and stay within 0.5 LSB, or the bench fails.
     - tests/test_post.py holds a dead-reference case that must fail. The own row startup_target holds the target between 0.57 and 0.63 V. In the whole run the target read 0.600 to 0.606 V at four corners. At ff_cold the operating point failed to converge and its fallback read 0 V, so the bench failed there, as intended for an output that is not near 0.600 V; that corner stands in signoff/pending.
   * - 2
     - Full scale taken from the slope hides an output offset that the gain of 6 multiplies, so the user gets it.
     - Full scale is 256 V(255)/255 in the trim procedure and in the trim and drift benches. Linearity keeps the endpoint line and prints the offset.
     - The trim bench and the drift bench use the new definition; linearity prints offset_mv. Trimmed full-scale error within ±0.25% at every corner with the offset included; offsets of -24 to +22 mV are printed by linearity.

Findings of the review of the first whole circuit and of the revised plan
--------------------------------------------------------------------------

The results below come from single bench runs with ``signoff sim signoff/toprung.toml BENCH --corner CORNER`` on the schematic with every block in transistors (no mismatch unless stated), made on the commits that carry each fix, and from ``signoff run signoff/r2r_ladder.toml`` for the drawn ladder. Findings 23 and 27 are judged by the whole run recorded in doc/runs.md.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 15
     - A rail-held termination switch stops every operating point of the macro at ff_cold.
     - blocking
     - Drivers moved to the cell ladder_driver, nine instances; the termination is a ninth leg built like the others.
     - psrr, startup and stability at ff_cold.
     - psrr 61.8 dB, startup 8.7 us (target 0.603 V), stability 55.6 deg (reference) and 56.4 deg (output), all at ff_cold with converged operating points. In the whole run of commit 9b60603 with the extracted ladder every bench has its value at ff_cold: stability 57.7 and 59.6 deg, start-up 8.8 us.
   * - 16
     - The output lead capacitor inside out_amp bypasses the loop break.
     - serious
     - Lead capacitor in out_gain across the top feedback arm; both injections at the out_amp output; loop recompensated.
     - stability at every corner; out_amp_loop at every corner and at ff, 1.62 V, 125 C.
     - Output loop 70.2 deg at tt, 68.6 at ss_cold, 76.4 at ss_hot, 59.6 at ff_cold and 66.2 at ff_hot, reference loop 57.7 to 61.2 deg (stability, whole run of commit 9b60603, extracted ladder). The 60 deg target is missed at ff_cold by both loops, and by the reference loop at ff_hot; three recorded attempts on the output loop, the kept rise of out_amp's pull-up current (56.6 to 59.6 deg at ff_cold) and one kept change on the reference loop are in doc/design-notes.md. The output loop is taken at ladder codes 8, 85 and 255; since the offset trim, code 0 has a closed loop with less margin, reported above the 45 deg limit; the stability bench does not run it.
   * - 17
     - The PTAT step of the unequal pair does not reach VCORE.
     - serious
     - The diode stack sits on the triode device, so VCORE = VDS(XMR) + 2 (VGS,regular - VGS,lvt).
     - ref_core_dc at every corner and at ff, 1.62 V; drift at tt, ss_cold and ff_hot.
     - ref_core_dc prints the step (56 to 90 mV), the drops (126 to 177 mV) and VCORE (0.215 to 0.233 V) at -40, 27 and 125 C; VCORE drift at most 0.41%; drift bench 0.42% at tt, 0.41% at ss_cold, 0.44% at ff_hot.
   * - 18
     - Switch resistance not compensated in the 2R legs.
     - serious
     - Leg units 0.045 um shorter, taking out 5.1 ohm at tt.
     - ladder_dc, mismatch off, every corner and the crossings.
     - Systematic DNL 0.0008 LSB at tt, 0.0012 ss_cold, 0.011 ss_hot, 0.0077 ff_cold, 0.0034 ff_hot; crossings 0.022 (ss, 125 C, low R), 0.011 (ff, -40 C, high R), 0.013 (ff, 1.62 V, 125 C).
   * - 19
     - The output offset is multiplied by 6 and clips code 8 at 3.5 sigma.
     - serious
     - Larger pair, longer loads and sinks in out_amp.
     - out_amp_loop at tt, 30 samples; linearity prints offset_mv at every corner.
     - Offset at OUT 6.92 mV sigma against the 7 mV target (12.0 mV before).
   * - 20
     - Full-scale step glitch: VREF swings -654/+306 mV and OUT overshoots 410 mV.
     - serious
     - Controlled gate edges, VREF reservoir, pull-down floor in out_amp.
     - settling prints overshoot_mv and vref_excursion_mv over 0 to 255, 255 to 0, 0 to 8, 8 to 255 and 255 to 8.
     - Overshoot 0.6 mV at tt, 0.2 at ss_cold, 0.4 at ss_hot, 23.0 at ff_cold, 21.3 at ff_hot. VREF excursion 64.7 mV at tt, 100.5 at ss_cold, 84.8 at ss_hot, 98.4 at ff_cold, 75.9 at ff_hot, against the 60 mV target (missed). Settling bench, whole run of commit 9b60603, extracted ladder.
   * - 21
     - The trim accepts an incomplete sweep and the quick search never fails.
     - serious
     - trim.choose needs all 64 readings; the quick search in benches/trim.inc stops the run unless codes N and N + 1 bracket the target.
     - tests/cases/trim_missing_* and tests/test_trim.py; the quick search runs in every bench.
     - The missing-reading cases fail as required. A part forced out of the trim range (450 units above the top tap, scratch copy of commit 7ec53ec) stopped the function bench's search and the trim bench with an error, so both rows had no value (doc/runs.md, Crossings). Since commit 48142b5 the trim bench prints trim_accepted = 0 for a part that the rule refuses, and the row trim_accepted catches the planted trim tap fault with 0 in all 50 samples (whole run of commit 9b60603).
   * - 22
     - Tests too loose to catch single-line changes.
     - serious
     - Cases on both sides of every limit, worst-of picks in both orders, staircase dwells that drift, garbled inputs for every post command.
     - tests/ (244 tests at commit a1a11d3).
     - 119 of 128 one-line changes to toprung/ made by hand were caught; the 9 not caught do not change a result. The tests found two faults in the measurement code: read_table accepted nan, and the stability post script did not list the loops it expects. Both are fixed (commits 52b38d5 and 4ac8187).
   * - 23
     - The sign-off run takes twice its time.
     - serious
     - ff_cold cured, KLU, code-8 output loop.
     - whole run, doc/runs.md.
     - The whole run of ``.ci/run`` on commit 9b60603 took 40 minutes wall and 283 CPU minutes on 8 cores (37 and 259 in a repeat on commit b84f462), inside CI's 120 minutes but not within the 30 minutes and 200 CPU minutes asked for, and stays pending as run_time. Linearity takes 216 of those CPU minutes (150 runs). No operating point falls back to a failure at ff_cold, but several still converge only by gmin stepping or ngspice's transient fallback.
   * - 24
     - A ninth leg with rail-tied gates still stops ff_cold.
     - serious
     - Ninth ladder_driver with D on VSS; no gate in the core is tied to a rail.
     - As finding 15.
     - As finding 15.
   * - 25
     - VREF excursion cannot be answered by the amplifier.
     - serious
     - Gate edges of 13 to 27 ns at tt, low-threshold break-before-make, 5 pF MIM reservoir in ref_amp.
     - settling at every corner; ref_amp_loop.
     - As finding 20; VREF recovery 122 ns at tt, 126 at ss_cold, 172 at ss_hot, 73 at ff_cold, 174 at ff_hot (whole run of commit 9b60603), so the 150 ns target is missed at the hot corners. ref_amp_loop margin 65.2 deg at ss_hot and 62.1 at ff_hot after the 90 uA output sink (commit 7685cea).
   * - 26
     - Output overshoot is a large-signal fault.
     - serious
     - Floor current in the idle pull-down while slewing.
     - out_amp_step at every corner and at ff, 1.62 V, 125 C.
     - Overshoot at most 0.11 mV at tt, ss_cold and ss_hot, 28 mV at ff_cold, 23 mV at ff_hot and 23 mV at ff, 1.62 V, 125 C, against 60 mV (out_amp_step, schematic of the block, commit abb3742 after the pull-up change; 29, 24 and 32 mV before).
   * - 27
     - Run time stays near 40 minutes with a 14-point trim search.
     - serious
     - As finding 23, with the nine-point search kept.
     - whole run.
     - As finding 23. The nine-point trim search costs about 8 s of each 100 s linearity run at tt.
   * - 28
     - Trim range crowded at the top.
     - medium
     - 311 units above the highest tap instead of 319.
     - trim at tt.
     - Trim code 36 at tt, 44 at ss, 28 at ff; trimmed error +0.05% and untrimmed (code 32) -1.86% at tt.
   * - 29
     - VREF resistance budget.
     - minor
     - ref_amp closed-loop output resistance at most 4.4 ohm.
     - ref_amp_loop at tt, ss_hot and ff_hot.
     - 1.03 ohm at tt, 1.69 at ss_hot, 4.33 at ff_hot with the reservoir in place, 1.12 at ss_cold (commit 7ec53ec) and 0.73 at ff_cold (commit 652945d, extracted ladder). The crossing ff, 1.62 V, 125 C read 4.71 ohm, over the budget, before the ref_amp output sink was raised to 90 uA. After it (ref_amp_loop, commit 7685cea) the crossing reads 3.69 ohm and every other corner and 125 C crossing at most 3.38 ohm, so the budget is met.

Findings of the review of the first release and of the second plan
------------------------------------------------------------------

The first release was reviewed as netlists and waveforms, rerun at its corners and crossings, checked against measurement cases that its tests did not hold, and profiled for run time. The plan of the second release was then reviewed with the built netlists. Results name the bench, the corner and the commit; the whole run is recorded in doc/runs.md.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 22 20 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 30
     - Major-carry glitch: 127 to 128 at tt put 250.8 mV (53 LSB) and 10,529 mV ns on OUT outside the step.
     - serious
     - deglitch holds out_amp's input across every code change; the drivers start at least 5 ns after a code edge so the hold opens first.
     - function prints the peak, impulse and VREF dip of the carries 63/64, 127/128 and 191/192 both ways at every corner, as goals; deglitch_carry for the cell.
     - Before the hold, function at tt read 57.3 LSB and 11,378 mV ns (step A of the fifth round). With it, the whole run of step K of the fifth round reads at most 2.70 LSB and 603 mV ns (ff_hot; 0.88 LSB and 223 mV ns at tt), and deglitch_carry at most 2.60 LSB and 628 mV ns over the five corners (step F of the fifth round). VREF dips 55 to 89 mV, a miss of its 60 mV target listed in signoff/pending.
   * - 31
     - Output offset after the gain trim: TUE at code 128 up to 1.19 LSB, codes 0 and 1 on VSS.
     - serious
     - A 5-bit offset trim in out_amp, a second input pair driven by IB / 64 units in short res_high_po segments, and the two-point production trim: the offset on the intercept through codes 16 and 255, aimed at +0.5 LSB, then the gain.
     - out_amp_offset at every corner (range, steps, drift); trim runs the whole procedure over 50 draws; every other bench runs the quick search; tests/test_trim_offset.py and tests/test_trim_bench.py.
     - Whole run of commit f7e89cd: every draw trimmed, the intercept after trim +1.55 to +3.09 mV from an untrimmed -4.2 to +8.1 mV, TUE at most 0.66 LSB at tt and 2.58 LSB over the corners. The trim's range is ±21 to ±27 mV against the ±27 mV target, listed in signoff/pending.
   * - 32
     - Slow recovery from code 0: codes 1, 3 and 2 stayed at 0 V for 1.5 us after code 0 in a sample with a negative offset.
     - serious
     - A clamp on out_amp's Miller node that tracks the pull-down's working point.
     - linearity steps from code 0 (held 2 us) to 1, 2, 4 and 8 in every mismatch sample, low_step_worst_ns as a goal; out_amp_low_step with -0.5 LSB of residual.
     - out_amp_low_step with -0.5 LSB of residual: 118 to 246 ns over the corners, at most 325 ns over six samples at ss_hot (step J of the fifth round; 5.0 to 8.8 us before). In the whole run of step K of the fifth round 132 of 150 samples settle within 400 ns, and 18, all with untrimmed offsets below -5.7 mV, not within their 1 us dwell. With the offset trim, in the whole run of commit f7e89cd, all 150 samples settle within 221 ns, so the goal is met.
   * - 33
     - Power-down current of 3,120 nA at ff_hot, all logic leakage; 0.15 um clamps move out_amp's offset by 1.03 mV.
     - serious
     - L = 0.5 on static logic that stays powered, L = 1 on PMOS clamps, footers on the hold's stacks.
     - startup prints pd_current_na at every corner as a goal; out_amp_loop offset at the crossing.
     - At most 18.8 nA (ff_hot) and 1.1 nA at tt (startup, whole run of step K of the fifth round); offset -0.06 mV at the crossing.
   * - 34
     - out_amp's cascode XMC1 at the edge of triode at ss_cold.
     - minor
     - Lower folding nodes at every corner (XMNC 2.9/16, XMBC doubled).
     - out_amp_loop prints cascode_margin_mv.
     - 69 mV at ss_cold with 5 uA of bias, 63 to 86 mV over eight samples, but 40 mV at ref_core's own 5.67 uA, against 50 mV. Three sizes recorded; listed in signoff/pending.
   * - 35
     - The settling post passes a stuck or inverted output.
     - serious
     - The post takes each edge's code and fails when OUT does not end within 60 mV of the code's level or moves against the step.
     - tests/test_post.py: stuck with 10 uV of ripple, inverted, half-size, and a step the wrong way.
     - All four fail the post.
   * - 36
     - The model row cannot fail on gain, because each side is trimmed by its own search.
     - serious
     - The model is read at the transistors' trim code.
     - model bench; tests/test_model_bench.py with a model 2% high.
     - A 2% gain error planted in the fitted VCORE reads 2.0046% at tt (step A of the fifth round), 0.0045% without it.
   * - 37
     - Tests that cannot catch their bug: a 200 ns final window, VREF excursion from the level before the edge, full scale without 256/255.
     - minor
     - A case with a known answer for each.
     - tests/test_post.py and tests/test_records.py.
     - Each case fails on its bug, which was tried on a copy of the post script.
   * - 38
     - Operating points at ss_cold end in ngspice's transient fallback.
     - serious
     - Not cured. psrr, drift and stability record every operating point and fail the run unless it is the working one.
     - post scripts of psrr, drift and stability (state_gate_mv, state_vref_low_v, state_vref_high_v, state_out_mv); tests/test_post.py.
     - At ss_cold 1 of 1, 10 of 32 and 22 of 36 operating points still fall back (step G of the fifth round). In the whole run of step K of the fifth round every recorded point was the working one, every gate within 0.5 mV of its rail. Listed in signoff/pending.
   * - 39
     - The sign-off took 255 to 282 CPU minutes, too long for a two-core machine.
     - serious
     - The trim search from one transient, abstol 1e-10 and noopiter.
     - whole run.
     - Whole run of step K of the fifth round: 72 minutes and 509 CPU minutes on 8 cores, linearity 400 of them. A second run on commit 44745f1, beside other simulations, took 575 CPU minutes, and the sixth round's run 666. The input hold doubled the cost of each whole-DAC transient, so the run is over its budget; listed in signoff/pending.
   * - 40
     - The 0.6 V range made at the feedback tap loses the output loop.
     - blocking
     - The range takes its input from a 1/6 tap of the input divider made of matched units, and the feedback stays at 1/6.
     - stability prints outg1_pm_deg at every corner, function and settling run the 0.6 V range in the same transient; out_gain_range for the tap ratios.
     - Whole run of commit f7e89cd: output loop margin in the 0.6 V range at least 65.3 deg (ff_cold), function 0.015 LSB, settling 293 ns at worst (ss_hot). The range ratio is 0.5000 within 2 ppm at every corner and crossing (out_gain_range, commit 3171401 and f7e89cd).
   * - 41
     - Driver timing cannot reach the glitch target.
     - serious
     - The input hold.
     - As finding 30.
     - As finding 30.
   * - 42
     - A negative residual offset still holds out_amp at code 0.
     - serious
     - The Miller-node clamp of finding 32, and the offset trim aimed at an intercept of +0.5 LSB.
     - As finding 32.
     - Whole run of commit f7e89cd: every step out of code 0 settles within 221 ns in all 150 samples (ss_hot sample 5 the slowest), against 18 samples that did not settle within 1 us before the offset trim.
   * - 43
     - TUE of 2 LSB over the corners is out of reach.
     - serious
     - Goals of 1 LSB at 27 C and 1.8 V and 3 LSB over the corners.
     - linearity prints tue_lsb in every mismatch sample; the records bench prints it over the model's draws.
     - Whole run of commit f7e89cd: at most 0.66 LSB at tt and 2.58 LSB at ff_cold, both goals met. make records was not run with TUE (signoff/pending).
   * - 44
     - The added figures break the run-time budget.
     - blocking on two cores
     - Every new figure in a run that already trims: the carries in function, the steps from code 0 and TUE in linearity, the power-down current in startup, the 0.6 V range in function, settling and stability; the offset read in the same trim search; the trim bench's offset sweep crossing the range once.
     - whole run.
     - Only out_amp_offset, a block bench of about 10 s a corner, was added. The whole run of commit f7e89cd took 110 minutes and 666 CPU minutes on 8 cores, its first 38 minutes beside another whole run (doc/runs.md), far over the budget; listed in signoff/pending.
