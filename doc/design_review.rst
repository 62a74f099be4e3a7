Design review
=============

The plan of toprung was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below gives the failing case they worked out, its severity, the fix that the plan took, and the test or run in this project that covers it, with the result of that run. A second review of the plan added the cases at the end. Results name the bench, the corner and whether the figure is from the schematic (every block in transistors) or from a block testbench.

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
     - F1_RESULT
   * - 2
     - out_amp input common mode out of range: no pair covers a 0 to 0.6 V input at 1.62 V, -40 C.
     - blocking
     - out_gain divides the ladder voltage by 3 into a PMOS pair and the loop gain is 6.
     - out_amp_loop at ss_cold at codes 8 and 255 prints the pair's tail margin.
     - F2_RESULT
   * - 3
     - A class-A pull-down loses the bottom codes at ss_hot and ff_hot.
     - serious
     - Class-AB output, and the error at code 8 limited directly to 0.15 LSB.
     - out_amp_loop prints the code-8 error at every corner and at ff, 1.62 V, 125 C; linearity prints the error of codes 0 to 7 at every corner.
     - F3_RESULT
   * - 4
     - Single-pole settling budget with no overload recovery reaches about 455 ns at ss_hot.
     - serious
     - Two-pole budget, 70 deg design target at ss_hot, recovery from code 0 as its own line.
     - settling at ss_hot and ss_cold after code 0 held 2 us, beside stability at the same corner.
     - F4_RESULT
   * - 5
     - Switch, routing and VREF bus resistance cost 0.06 to 0.08 LSB of DNL each on the MSB leg.
     - serious
     - At most 0.02% systematic error per element at every corner, VREF sensed at the ladder, one VSS return.
     - ladder_dc with mismatch off at ss_hot, ff_cold and the crossing ss, 125 C, low R.
     - F5_RESULT
   * - 6
     - An op-amp bias that follows a sub-threshold exponential moves by 0.05 to 14 times over temperature.
     - blocking
     - The core current is set by a triode MOS driven by the VT ln K step, so it goes as mobility times VT squared.
     - ref_core_dc temperature sweep at ss, tt and ff printing IBREF and IBOUT; settling at ss_cold and power at tt.
     - F6_RESULT
   * - 7
     - Split series resistors carry two heads against one per leg, 0.51 LSB of DNL at the carry.
     - serious
     - Every element is a string of two units; each series R is two strings in parallel (46 units).
     - ladder_dc with mismatch off at tt, ss_hot and ff_cold.
     - F7_RESULT
   * - 8
     - A0 alone does not set the VREF output resistance, which can reach 34 Ohm at trim code 63.
     - serious
     - Closed-loop output resistance at most 8 Ohm at trim code 63 and ss_hot.
     - ref_amp_loop at ss_hot, trim code 63, ladder codes 0 and 85.
     - F8_RESULT
   * - 9
     - Sampling every row 30 times with a separate trim costs about 1500 CPU minutes.
     - serious
     - Mismatch only on the matching rows, trim inside each bench's own ngspice run.
     - Every bench timed once at tt, then one whole run, both recorded in doc/runs.md.
     - F9_RESULT
   * - 10
     - A 1.8 V trim hides a supply sensitivity of 20 mV/V at 1.62 V.
     - serious
     - Each bench trims at 1.8 V and 27 C and then moves to its corner; FS supply sensitivity at most 0.8 %/V.
     - The trim bench prints full-scale error at 1.62 and 1.98 V after the 1.8 V trim at every corner.
     - F10_RESULT
   * - 11
     - VREF has no charge reservoir, and recovery from a 1 pC draw takes about 300 ns.
     - serious
     - VREF back within 1.17 mV within 150 ns at every trim code and corner.
     - settling prints vref_recovery_ns at every corner; ref_amp_loop steps the real ladder from 0 to 255 at trim codes 0 and 63.
     - F11_RESULT
   * - 12
     - The trim procedure trusts a clipped top, a repeated reading and a sweep read at half scale.
     - serious
     - Step window of 0.3% to 0.7%, clip detection near VDD, two bracketing readings, the lower code only on an exact tie.
     - tests/test_trim.py with the cases in tests/cases/; the trim bench with 10 mismatch samples at every corner.
     - F12_RESULT
   * - 13
     - Short tap sections carry heads with no TC, so the gain TC depends on the trim code.
     - serious
     - Every section of the string is the same short device.
     - drift with the trim code forced to 0, 31 and 63 at tt, ss_cold and ff_hot (the bench sweeps -40 to 125 C itself).
     - F13_RESULT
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
     - tests/test_post.py holds a dead-reference case that must fail. The own row startup_target holds the target between 0.57 and 0.63 V. C1_RESULT
   * - 2
     - Full scale taken from the slope hides an output offset that the gain of 6 multiplies, so the user gets it.
     - Full scale is 256 V(255)/255 in the trim procedure and in the trim and drift benches. Linearity keeps the endpoint line and prints the offset.
     - The trim bench and the drift bench use the new definition; linearity prints offset_mv. C2_RESULT
