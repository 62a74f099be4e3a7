# Design notes

These notes keep every design failure met while the first whole circuit was built, with its cause and its fix. Block figures quoted here come from the block testbenches named in each entry, run with ngspice at the corner given.

## Reference core

The first start-up device never turned off. A single 0.42/20 pull-up and a 1/1 sense device left the kick node at 0.58 V, so it kept forcing current into the core. The pull-up is now two 0.42/20 pfets in series, gated by PD, and the sense device is stronger.

The core locked at 13 nA when the triode device XMR had the same size as the diode XMD. In weak inversion the triode conductance cannot carry the core current, so a second low state exists. XMR now has twice the W/L of XMD, both at L = 8.

The VCORE sink first copied XMD, whose saturation voltage of about 0.25 V is above VCORE, so it sat in triode. It now copies the weak-inversion device XM1.

VCORE first came from two stacked differences between a regular and an lvt nfet gate-source voltage on their own branch, so the PTAT step of the unequal pair only set the current and never reached VCORE. The diode stack now sits on the drain of the triode device XMR itself, whose drain-source voltage is the step n VT ln 8 (57 to 89 mV from -40 to 125 C). Two regular diodes up and two lvt diodes down add drops that fall by about 0.2 mV/K, so VCORE = VDS(XMR) + 2 (VGS,regular - VGS,lvt). XMR is 6/8 instead of 4/8, because it now carries 1.5 times the core current. ref_core_dc reads VCORE of 0.215 to 0.233 V and a drift of at most 0.41% from -40 to 125 C at ss, tt and ff, and the drift bench of the whole DAC reads 0.42% at tt, 0.41% at ss_cold and 0.44% at ff_hot.

A replica of XMR with the same gate was tried first, as the plan suggests. Its current was the difference of two mirrors, so their supply tracking reached VCORE through its drain-source voltage (1.5 %/V at tt and 2.8 %/V at ss_cold), and its step read 4 mV high. A single regular/lvt pair on the step cannot reach 0.20 V at zero temperature coefficient, because at equal current density the threshold difference hardly moves with temperature, so two pairs are stacked.

Adding the step raised the top of the stack to 1.41 V at a 1.62 V supply, and the supply sensitivity at ss_cold rose to 1.1 %/V because XMP4 came close to triode. XMP4 went from two pfet units to one, the VCORE sink from one copy of XM1 to half of one, and the regular diodes to 128/1, which brings it to 0.53 %/V. With regular and lvt devices both at L = 0.5 the temperature curve was bowl-shaped (about ±1%); regular at L = 1 with lvt at L = 0.6 keeps the bow near 1 mV.

The supply sensitivity of VCORE was 4 to 25 %/V at first. The drain of XM2 followed VDD one for one through DIBL, and XMP4 was close to triode at ss_cold. A cascode XMC2 on XM2, a 32 um pfet unit and wider stack devices bring it to 0.62 %/V at ss.

A leaky low state appeared at ff, 1.98 V, above 97 C, where IB fell to about 20 nA. An lvt sense device switched the start-up off too early, and 0.15 um power-down clamps leaked. A regular-VTH 1/1 sense device and 0.42/0.5 clamps removed it; the 1 C temperature sweep of ref_core_dc found it.

## Reference buffer

The Miller zero resistor was 1.5 kOhm at first, which gave 44.9 deg at tt with a stand-in string. The string's distributed capacitance costs 25 to 29 deg at 9 MHz. RZ = 10 kOhm puts a left-half-plane zero near 18 MHz and restores the margin.

A feed-forward capacitor from OUT to INN inside ref_amp was tried and dropped, because it bypasses the series injection point of the loop-gain measurement and so hides the real margin.

A self-biased PMOS cascode did not fit, because the stack needs 1.7 V at ss_cold. A separate bias branch now sets the cascode gate.

With the real trim string (561 units, about 285 kOhm) the reference loop had only 32 to 39 deg at every corner and VREF took up to 320 ns to recover from a 0 to 255 step. The string's distributed RC and its pass tree cost 53 to 57 deg at the 7 to 8 MHz crossover. Two MIM capacitors now bridge the string at its middle tap, in the inverse ratio of the resistance they bridge, so the divider is flat in frequency. The ref_amp_loop bench then gives 73 deg worst case and 97 ns recovery at tt.

The ladder loaded by out_gain draws up to 71 uA from VREF (code 213), not the 30 uA of the plan, because the out_gain input divider loads the ladder output. ref_amp sources it from a PMOS stage with no limit, and its closed-loop output resistance is 1 to 4.4 Ohm (ref_amp_loop, all five corners, before the VREF reservoir was added).

With 1 ns gate edges a full-scale step pulled VREF from -654 to +306 mV at tt, because the switches draw about 3 pC from it within 2 ns. The ladder_driver edges of 13 to 27 ns alone brought this to -126/+82 mV on the rising step and -156/+102 mV on the falling one (settling bench, tt). A 5 pF MIM reservoir at the ref_amp output, with the VREF gate's fall slowed to 27 ns, holds VREF within 69 mV at tt and recovers within 131 ns, and costs about 7 deg of reference-loop margin (58 deg at tt, 55.6 deg at ff_cold). 10 pF held the excursion near 50 mV but left 47 deg, and 10 pF behind 1 kOhm gave 109 mV, so 5 pF was kept. The 60 mV and 60 deg design targets are both missed by a few units at tt.

The closed-loop output resistance was 4.71 Ohm at ff, 1.62 V, 125 C against the 4.4 Ohm target, and the reference-loop margin 59.2 to 62.9 deg on ref_amp_loop and 55.4 deg at ss with low R and -40 C. The worst output resistance is at code 0, where XM6 carries only the XM7 sink current, so its gm sets the loop's output resistance. The worst margin is at trim 0 and code 255 at every corner. Three changes to the output stage were run on ref_amp_loop, single runs without mismatch, at tt, ff_hot at 1.62 V, ss_cold and ff_cold, against these figures of commit 89724e9.

| Corner | Margin (deg) | Output resistance (Ohm) | Step recovery (ns) | Tail headroom (mV) |
|---|---|---|---|---|
| tt | 61.8 | 1.03 | 130 | 440.5 |
| ff_hot, 1.62 V | 59.7 | 4.71 | 157 | 441.1 |
| ss_cold | 62.9 | 1.12 | 129 | 136.5 |
| ff_cold | 59.2 | 0.72 | 113 | 529.3 |

The first change raised the XM7 sink from 60 to 90 uA (18 copies of XMB2). The margin rose to 65.4, 63.1, 66.3 and 62.4 deg and the output resistance fell to 0.78, 3.69, 1.02 and 0.56 Ohm at tt, ff_hot at 1.62 V, ss_cold and ff_cold. Step recovery fell to 87, 138, 124 and 98 ns, and the tail headroom did not move. The recovery after a 1 pC draw rose from 80.5 to 81.0 ns at ss_cold and fell at the other corners. The supply current of the buffer bench rose from 116 to 146 uA at tt, and the line sensitivity of VREF at ss_cold from 0.082 to 0.143 %/V. On a copy of the ss_cold deck with the low-R files, run with ngspice, the margin rose from 55.4 to 58.3 deg, the output resistance fell from 1.35 to 1.11 Ohm and the step recovery from 95 to 85 ns. The stability bench reads 61.5 deg for the reference loop at tt and 58.9 deg at ff_cold, against 58 and 55.6 deg before, so the 60 deg target is still missed at ff_cold. On the settling bench at tt the VREF excursion fell from 69.1 to 64.2 mV and the VREF recovery from 131 to 102 ns. This change is kept.

The second change raised the sink to 120 uA (24 copies). It gave 68.0, 65.6, 68.8 and 64.8 deg and 0.65, 3.12, 1.13 and 0.46 Ohm, with step recovery of 84, 100, 121 and 73 ns. At ss_cold the output resistance rose above that of commit 89724e9 and the line sensitivity to 0.229 %/V. The likely cause, not measured apart, is that the larger gate drive of XM6 pulls the first-stage output down towards the NMOS cascode XM12 and lowers the first-stage gain. It was dropped because it loses output resistance at ss_cold.

The third change kept the 90 uA sink and widened XM6 from 100 to 150 um, which lowers its gate drive and gives back the first-stage headroom. It gave 64.9, 62.6, 65.6 and 61.7 deg and 0.70, 3.26, 0.76 and 0.50 Ohm, with step recovery of 84, 136, 120 and 94 ns, and a line sensitivity of 0.053 %/V at ss_cold. The margin is 0.5 to 0.7 deg below that of the first change at every corner, the recovery after a 1 pC draw at ss_cold was 82.8 ns, and the margin target is the one still missed, so it was dropped.

## Output buffer

A simple PMOS pair with a cascoded NMOS mirror load gave a code-8 error of 0.64 mV at tt against 0.70 mV allowed. The first-stage gain was only about 480, while the Miller node moves about 70 mV across codes because the pull-down is in triode at 37.5 mV. A folded cascode brings the error below 0.03 mV.

The systematic offset reached 4.4 mV at ss_cold, and the fall to code 0 took 1.1 us. The folding sinks sat near their saturation voltage, L = 0.5 cascodes added drain-induced offset, and the diode-side cascode went into triode. L = 1 NMOS cascodes, wider PMOS loads and a longer bias diode bring the offset to 1.2 mV or less at nominal bias.

With the real out_gain divider the margin was only 46 to 57 deg, because each res_high_po unit carries about 0.1 pF to substrate. A 0.2 pF MIM lead capacitor from OUT to INN inside out_amp restored it on paper, but it sat on the amplifier side of the loop break and hid the real margin. The lead capacitor now sits in out_gain across the top feedback arm, and the loop is measured with both injections at the out_amp output. Measured that way the crossover was 12 to 26 MHz and the margin 39 to 65 deg (40 deg at ss_cold, code 0), because the lead zero raised the feedback factor near crossover. A 0.58 pF Miller capacitor and a 0.39 pF lead capacitor give 56 to 79 deg (out_amp_loop, every corner).

OUT overshot by about 400 mV on a step from code 8 to 255. The pull-down switched off during the up-slew, its gate fell to about 0.14 V, and the pull-up stayed at full current for about 27 ns after OUT reached its target. A floor (XMPF, XMN9, XMNF) now holds the idle pull-down near 4 uA while OUT slews up. It cut the overshoot from 420 to 200 mV, and the new compensation removed the rest (out_amp_step, at most 32 mV over every corner). A pull-up floor for the falling edge was tried and dropped, because it fought the pull-down at code 0 and stretched the fall to code 0 from 139 to 410 ns.

The output offset was set by the PMOS loads and the input pair, not the folding sinks. Seeded device pairs at tt gave 1.0 mV of VGS mismatch for the 80/1 pair, 1.22 mV for the 40/1 loads and 0.25 mV for the 80/4 sinks, which count 2.25 times at the input. The pair is now 160/1, the loads 80/2 and the sinks 80/8, and the offset at OUT is 6.92 mV sigma over 30 samples at tt (out_amp_loop), against 12.0 mV before. A 160/2 pair cut the margin to 47 deg and the crossover at ss_hot and minimum bias to 4.04 MHz.

The crossover was 4.1 MHz at ss_hot and minimum bias. The tail went from 4 to 5 times IB, the pair from 60 to 80 um, and the Miller capacitor from 0.4 to 0.24 pF.

The supply current was close to 300 uA at tt and code 255. The class-AB replica ratio K/N went from 4 to 6.

Three attempts aimed the output loop at the 60 deg design target at its two short cases, ss with low R at -40 C (a crossing) and ff_cold. Each was run with out_amp_loop at tt, ss_cold, ss_hot, ff_cold and ff_hot, on a copy of the ss_cold deck with the kit's low resistor and capacitor corner files, and with out_amp_step at tt and ff_cold, all single runs without mismatch on commit 89724e9 plus the change. The sizes came from sweeps on copies of the crossing and ff_cold decks. Before the attempts the crossing read 52.5 deg at code 0 (crossover 3.69 MHz) and ff_cold 58.0 deg at code 255 (out_amp_loop). The stability bench of the whole DAC read 56.4 deg at ff_cold on commit 3a40e27. Settling read 144 ns at tt and 109 ns at ff_cold (out_amp_step), and 216 ns on the falling step at ss_hot (out_amp_loop).

| Attempt | Crossing | ff_cold | tt | Lowest crossover | out_amp_step settling, tt / ff_cold |
|---|---|---|---|---|---|
| none | 52.5 deg | 58.0 deg | 68.6 deg | 6.20 MHz, ss_hot | 144 / 109 ns |
| 6 kOhm nulling resistor, 0.58 pF lead capacitor | 60.2 deg | 61.8 deg | 72.5 deg | 9.5 MHz, ff_hot | 235 / 174 ns |
| 2 kOhm nulling resistor | 53.4 deg | 62.3 deg | 71.3 deg | 6.22 MHz, ss_hot | 170 / 116 ns |
| 0.88 pF Miller capacitor | 59.4 deg | 71.8 deg | 75.4 deg | 3.95 MHz, ss_hot | 214 / 140 ns |

The first attempt put a 6 kOhm res_high_po in series with the Miller capacitor, for a zero near 46 MHz that adds phase at codes 8 to 255, and raised the lead capacitor from 0.39 to 0.58 pF, because only the lead zero lifts code 0 at the crossing. It met the target at both cases, and the five corners read at least 61.8 deg. It was dropped because the larger lead capacitor cut the up slew at tt from 22.9 to 15.6 V/us and slowed settling to 235 ns at tt and 327 ns on the falling step at ss_hot. The resistor alone settled in 167 ns (out_amp_step at tt, run by hand). A nulling resistor near 12 kOhm made the loop gain come back above 1 near 50 MHz (4 deg at code 85 in the sweep), so any later attempt should keep it well below that.

The second attempt kept the lead capacitor and used a 2 kOhm nulling resistor alone, for a zero near 140 MHz. ff_cold rose to 62.3 deg and ff_cold overshoot fell from 28.7 to 23.4 mV, but code 0 at the crossing moved only to 53.4 deg. The fall to code 0 settled in 170 ns at tt instead of 139 ns, and in 136 ns instead of 70 ns at the crossing, so it was dropped.

The third attempt raised the Miller capacitor from 17 to 21 um square (0.58 to 0.88 pF). The crossing read 59.4 deg, still short, and ff_cold 71.8 deg. The crossover at ss_hot fell from 6.20 to 3.95 MHz, below the 4.5 MHz the capacitor was sized for, and settling grew to 214 ns at tt, so it was dropped. None of the three moved the mid-scale offset or the code-8 error. The cells are as before the attempts, and the 60 deg target stays missed at both cases.

### Source limit of the pull-up

In the first records through the model (made on commit ea7b0ad), draw 60 at ff_cold could not carry the chain run's 100 uA probe, and OUT fell by 99 mV at the trim0 point. The probe was swept on a copy of that draw's chain deck at the trim0 settings (ngspice, 1.8 V, 27 C). OUT fell by 1 mV once the outside load reached 198 uA, with XMP7 at 224 uA. The same deck without mismatch reached 282 uA outside and 309 uA in XMP7. The shortfall of that draw splits into four factors, as the table shows.

| Factor | Draw 60 | Without mismatch | Share of the limit |
|---|---|---|---|
| IB from ref_core | 3.96 uA | 4.80 uA | 0.825 |
| XMBN to XMB0 current ratio | 0.538 | 0.580 | 0.928 |
| XMP7 to XMPZ current ratio (K) | 16.40 | 17.25 | 0.951 |
| XMNI to XMNB current ratio | 6.95 | 6.94 | 1.00 |

XMPZ's threshold was 3.0 mV lower and XMP7's 0.7 mV higher than without mismatch, which costs 5% of K. XMBN's threshold was 5.6 mV higher, which costs 7% of I0, so the NB mirror took more than the pull-up mirror. The sizing itself left no room for either. XMPZ sits at VSD 1.2 V and XMP7 near 0.7 V, so K reads 17 instead of 20, and I0 reads about 4 x IB. With IB at its minimum of 3.75 uA and no mismatch, a deck of out_amp and out_gain from out_amp_loop's netlists (full scale, 10 kOhm) sourced only 212 to 218 uA outside before OUT fell by 1 mV, 234 to 243 uA in XMP7, at all five corners. The feedback divider takes about 20 uA and the pull-down floor about 4 uA on top of the 220 uA load.

Three attempts were run with signoff sim, no mismatch, the extracted ladder and the other blocks' schematics, at commit 4ba1ddb plus the change. Each was run with out_amp_loop and out_amp_step at tt, ss_cold, ss_hot, ff_cold and ff_hot, stability at tt and ff_cold, and settling and power at tt, and these runs were compared with the same runs of commit 4ba1ddb. The drop is OUT's fall at trim0 on a copy of the draw 60 deck at ff_cold (ngspice), and the limit is the lowest outside current of the five corners at IB 3.75 uA.

| Attempt | Drop, draw 60 | Limit | out_amp_loop margin | stability tt / ff_cold | out_amp_step settling, tt | settling tt, rise / fall | Power, tt |
|---|---|---|---|---|---|---|---|
| none | 99.0 mV | 212 uA, ss_cold | 58.0 deg at ff_cold, 59.1 at ss_cold | 67.9 / 56.6 deg | 144 ns | 156 / 181 ns | 0.848 mW |
| XMNI 64 um, I0 4 x IB | 0.06 mV | 252 uA, ss_cold | 60.3 at ff_cold, 62.2 at ss_cold | 70.1 / 59.5 deg | 163 ns | 157 / 199 ns | 0.874 mW |
| XMP7 76.8 um, K 24 | 0.06 mV | 257 uA, ss_cold | 60.4 at ff_cold, 56.2 at ss_cold | 70.4 / 59.7 deg | 143 ns | 158 / 174 ns | 0.859 mW |
| XMNI 64 um and XMN8 8.2 um | 0.06 mV | 250 uA, ss_cold | 60.4 at ff_cold, 61.4 at ss_cold | 70.2 / 59.6 deg | 143 ns | 157 / 200 ns | 0.866 mW |

The first attempt raised I0 to 4 x IB. The margin rose at every corner, but the fall to code 0 settled in 163 ns at tt instead of 139 ns (out_amp_loop). X must now rise further before the replica cuts off the pull-up, and with the replica widened by the same ratio (third attempt) the fall read 139 ns again. It was dropped.

The second attempt raised K to 24 and left I0 and N alone. The larger gate of XMP7 cut the margin by 2.9 deg at ss_cold and 2.4 deg at ff_hot, and out_amp_step settled in 124 ns at ff_cold instead of 109 ns, so it was dropped.

The third attempt raised I0 to 4 x IB and widened the replica XMN8 by the same ratio, so the pull-up is still cut off at N x I0 = 11.7 x IB. The margin rose at every corner (the least rise 0.9 deg at ss_hot), and settling in out_amp_loop and out_amp_step was faster or within 3 ns, the worst 2.6 ns later on the rise at ss_hot (out_amp_loop). The settling bench of the whole DAC at tt read 157 ns on the rise instead of 156 ns and 200 ns on the fall instead of 181 ns. On the fall both runs approach code 0 through a slow tail just above 0.5 LSB. Before and after the change OUT reads 0.70 LSB from its final value 170 ns after the edge, 0.50 and 0.61 LSB at 180 ns, 0.44 and 0.49 LSB at 200 ns, and 0.28 and 0.25 LSB at 220 ns, so a tenth of an LSB in that tail moves the crossing of the band by 19 ns. The fall is not a row of the specification, and the rise that is grew by 1 ns. This attempt is kept (cells/out_amp.sp), because it gives the source limit room for mismatch, lifts the output loop's margin and fixes draw 60.

## Input hold

deglitch holds out_amp's input on 1 pF of MIM across every code change, so the ladder's switching transient never reaches OUT. Each code bit has an edge detector whose two nfet stacks conduct for 6 to 17 ns after a rising or a falling edge. They pull the hold switch's gate H low and empty the timing capacitor at T. A 255 kOhm res_high_po refills the 0.2 pF at T, so the hold ends a fixed time after the last edge, and a later edge extends it. The switch is a 0.84/0.15 nfet, since IN stays below 0.2 V, with a half-size dummy on the complementary phase that turns on after the switch is off and takes its charge from OUT only. Footer devices under the stacks turn off in power-down.

The cell alone (deglitch_carry, step C of the fifth round, trim code 36, no mismatch) held for 55 ns at ff_cold to 113 ns at ss_hot. The carries 63/64, 127/128 and 191/192 both ways read at most 3.76 LSB and 886 mV ns at ff_hot, against 57 LSB and 11,378 mV ns without the hold at tt (function, step A of the fifth round). The pedestal at INP was at most 0.28 mV. The ff_hot impulse is VREF's overshoot after its dip, which outlasts the hold.

These failures were met on the way:

- A sum of all sixteen gate deviations crossed 50 mV within 0.2 ns of an edge, because every gate couples a few mV at once, so the bench measured a negative lead. The bench now takes the earliest single gate to move 50 mV.
- ngspice read an edge label such as `63_64` as the number 63, so two edges printed under one name. The labels start with a letter.
- The hold time barely followed the timing resistor (84 to 83 ns at tt from 180 to 160 kOhm), because a 0.42/1 H pull-up charged the stacks' drains slowly. It is now 1/1.
- With the delay nfet at L = 2 the falling-edge pulse at ss_cold was too short to empty T, and the hold shrank to 75 ns. L = 4 restored it.
- The sixteen off 4/0.15 stacks leaked 53 nA at ff_hot. The power-down footers bring the cell to 6.6 nA.

The first cut raced the ladder drivers. The hold opened 0.25 to 0.45 ns after a rising edge, while the first switch gate moved 0.5 ns after it at ff_cold, and its sub-ns edges doubled the cost of a linearity run (73,000 against 39,000 Newton iterations at tt). With the stack devices at 1/0.5 the same deck took 51,500 iterations (ngspice on copies of the tt deck, step E of the fifth round). The drivers now start at least 5.2 ns after a code edge (two long-channel inverters ahead of each), the hold stacks are 1/0.5 and the reset stacks 2/0.5, and the hold opens at least 3.4 ns before the first gate moves at every corner (deglitch_carry and driver_timing, step F of the fifth round). On the way, weak 1/0.5 reset stacks on the old 0.4 pF left T partly charged, and the hold shrank to 4 to 26 ns with a 20 mV pedestal, which the 2/0.5 reset stacks, the 0.2 pF capacitor and a longer falling-edge delay device (L = 10) cured. A 280 kOhm timer held for 120 to 125 ns at ss_hot, and 255 kOhm brings it to 112 to 117 ns. The carry bench itself stopped under signoff where a gate that did not move failed its measurement, and now takes one running maximum over all sixteen gates.

## Power-down leakage

In power-down the first release drew 3,120 nA at ff_hot, almost all through off pfet_01v8 devices at L = 0.15 in static logic that stays powered. The ladder drivers' inverter, NOR pull-ups and buffers, the trim bit buffers and the PD inverters now use L = 0.5, and the PMOS power-down clamps L = 1 (tables/leakage.csv, written by scripts/sweep_tables.py, gives 206 nA/um off at L = 0.15 against 0.016 nA/um at L = 0.5 at ff_hot). The four blocks then drew 11.5 nA at ff_hot and the macro 223 nA, 211 of them in out_amp (startup bench and a copy with a probe in each block's supply, step H of the fifth round). With out_amp's clamps lengthened too the macro read 23.2 nA at ff_hot (startup, step I of the fifth round).

The 0.15 um clamp on ref_core's PBIAS had leaked into the core branch at 125 C. Without it VCORE at ff_hot rose by 1.41 mV and the trimmed output at code 128 by 3.7 mV, so this is a real shift of the reference.

A first try widened the driver buffers to 1.68/0.5. Their gates then loaded the weak NOR pull-up 6.7 times more, and the time a leg sat on neither rail grew by 0.8 to 1.6 ns. The buffers stay 0.84/0.5, which adds 0.1 to 0.7 ns.

## Recovery from code 0

At code 0 a negative residual offset opens the output loop, and the Miller node X integrated to 1.0 to 1.5 V, so a step to code 1 took 5 to 9 us (out_amp_low_step with -0.5 LSB of residual, commit 077be2e's out_amp). A clamp now holds X 12 to 20 mV above its working point at every corner. XMPK copies half of the replica current of XMN8 and meets 0.69 I0 from XMNK at node CMP, so the clamp tracks the pull-down's own operating point. XMKL limits its current to 0.25 uA, and its bias comes from its own copies (NCL) built at the same lengths as NB. With -0.5 LSB of residual the worst step out of code 0 took 118 ns at ff_cold to 246 ns at ss_hot, and at most 325 ns over six mismatch samples at ss_hot (step J of the fifth round).

These failures were met on the way:

- A replica nfet with its source on OUT put 8.7 uA into OUT. The pull-down then needed a higher X, the clamp engaged at code 0 and code 1 at ss_hot, and OUT sat at 4 to 7 mV at code 0.
- Sensing the pull-up gate Z matched the class-AB comparator, but X and Z then formed two integrators in one loop, which oscillated at code 0 with a period near 0.75 us.
- XMNK on NB coupled CMP into the folding sinks' bias. The crossover at code 8 moved by 8% and slew fell by 10%. The separate NCL bias cured it.
- A first NCL diode at another length than NB did not track over the corners and gave 10 mV of offset at ff_cold.
- When PD rose, NCL falling kicked CMP to -0.37 V through XMNK. XMSP now clamps CMP in power-down.

The diode-side cascode XMC1 had 7 mV of margin at ss_cold. XMNC went from 0.5/4 to 2.9/16, which moves the folding nodes down together at every corner, and XMBC doubled. The margin at ss_cold with the bench's 5 uA bias is 69 mV, 63 to 86 mV over eight mismatch samples, but at ref_core's own 5.67 uA it is 40 mV. Lower folding nodes cost output loop margin at ff_cold, and three sizes were run: XMNC 1.2/4.5 (73 mV, 57.9 deg), 3/16 (47 mV, 60.16 deg) and 2.9/16 (40 mV, 60.51 deg, kept), out_amp_loop at ss_cold with 5.67 uA and at ff_cold. The 0.15 um clamps had also put 1.03 mV of systematic offset on OUT at ff, 1.62 V, 125 C. With L = 1 it reads -0.06 mV.

## Offset trim

out_amp's offset trim is a second PMOS pair (XMA1 and XMA2, 32/1 with a tail of IB) at the main pair's current density, on the same folding nodes. A voltage between its gates AUXP and AUXN moves the input offset by a fifth of that voltage at whatever gm/ID the two pairs share, so the trim corrects a voltage and not a current ratio. The voltage is IB / 64 a unit, steered by each bit to AUXP when set and to AUXN when clear, into two res_high_po resistors to VSS. One more unit always goes to AUXN, so code 16 adds nothing. Nothing is connected to INN.

The correction follows IB x R. With one long resistor IB x R rose 7 to 8% from 27 to 125 C, because ref_core's IB has a minimum near 50 C and the resistor's temperature coefficient is positive, and out_amp_offset read 2.16 mV of drift at ss_hot against the 2.34 mV target. Each resistor is now nine short segments, about 45% of whose resistance is the contact head, which the kit's model gives no temperature coefficient. That brings IB x R within 5 to 6% at both ends (scripts/sweep_offset_trim.py) and the drift to at most 1.65 mV (out_amp_offset, commit 96d053f).

The binary-weighted current units are repeated w=1 instances, never fingers of one device. The kit's pfet model takes its VTH shift from the whole width, so a 16-finger device carried 2.7% more than 16 units at ss_cold and 1.8% less at ff_hot, and the trim's steps at the major carries sat 10% above the mean.

The range and the step of the design targets cannot both hold. Fifteen steps of 1.8 mV make exactly 27 mV, so both hold only with a step of exactly 1.8 mV, and IB x R spreads by about 1.3 times between ss_hot and ff_cold, mostly through the resistor. Every nominal step is kept at or below 1.8 mV, so the range is about ±21 mV at ff_cold and ±27 mV at ss_hot, some 3.5 sigma of the untrimmed offset. A step that does not follow process needs a reference voltage inside out_amp (a new port for VCORE) or a sixth bit.

The offset trim was also run at the crossings, with ngspice alone on copies of the out_amp_offset decks of commit f7e89cd. Its step follows the resistor corner. With ff transistors, high R and 125 C the range is -29.2 to +27.4 mV and the largest step 1.84 mV, and with ss transistors, low R and -40 C the range is -20.5 to +19.3 mV and the smallest step 1.26 mV. Every step rises and lies within the production trim's 0.9 to 2.7 mV window, and the drift stays at or below 1.74 mV at every crossing. At ff, 1.62 V, 125 C the range is -21.6 to +20.3 mV, and at ss, 1.98 V, -40 C -27.9 to +26.2 mV.

## 0.6 V range

G selects the tap of the input divider that feeds the hold. The bottom unit of the divider is split into two halves of two units in parallel, so the 1/6 tap sits under the 1/3 tap and the ratio of the ranges rests on four matched units alone. Two 4/0.15 nfet switches pick the tap, and a long-channel buffer of G drives them. The feedback divider stays at 1/6, so the output loop and its compensation are the same in both ranges. The range ratio read 0.50000 within 2 ppm at every corner without mismatch, and 0.5000 with 0.0002 sigma over 30 mismatch draws at tt (out_gain_range, commit 3171401, and ngspice on a copy of its deck). The split arm adds about 0.2 pF to the tap, which slows its settling into the hold's 1 pF by 5 to 9 ns, to at most 92.8 ns at ss_hot, still inside the hold.

At the crossings (copies of the out_gain_range decks of commit f7e89cd) the range ratio stays within 1.5 ppm of 0.5. The tap settles within 0.1 mV in 92 ns at ff, high R and 125 C, longer than the hold at the ff corners, so there OUT finishes its step on the tap's own time constant after the hold closes. That lengthens settling but leaves no error once settled.

The first out_gain_range bench read the range ratio as 0.500002 at tt while both taps were within 0.03 ppm. It had carried the ratios between analyses in ngspice string variables, which keep six digits. It now carries each tap's error in ppm.

## Trim search

Every bench that trims reads the offset first, at gain code 32, on the intercept through codes 16 and 255 at offset codes 0 and 31, interpolates between them and reads the code found and the next one up, which must bracket +0.5 LSB. It then reads code 255 at gain codes 0 and 63, interpolates the reciprocal of the output (the tap ratio falls evenly with the code) and reads the bracketing pair in the same way. Each pair of offset codes is read at code 16, then at code 255 in the reverse order, so the code crosses the range once a pair. A crossing of the whole range behind the hold costs far more simulation time than an offset step. The trim bench's first offset sweep crossed the range 32 times, and a copy of that deck with its offset sources held took 75 s of CPU at tt, so the crossings alone cost that much. Swept once up at code 16 and once down at code 255, the whole trim bench takes 63 s (trim at tt, commit c009c52).

In the whole run of commit f7e89cd the search chose the trim bench's offset code in all 50 shared mismatch draws and its gain code in 46. In draws 1 and 2 at ss it chose one gain code higher. Operating points showed that the search erred in draw 1, where it reads the bracketing pair 1 us after a jump of about 25 gain codes from the ends and VREF has not settled to within the 0.18 mV that decided, and that the trim bench's own staircase erred in draw 2, whose target lay 0.14 mV nearer the upper code, because its 0.5 us readings lag a rising staircase at ss. With 3 us for the search's pair both draws came out right in the same CPU time. Both changes wait for a whole run to confirm them (signoff/pending).

The start-up bench at tt read 11.2 us from the start of the supply ramp and 4.0 us after PD release, against 10.0 and 1.7 us before the offset trim (startup, commit c009c52). The cause was not isolated. The offset trim's current mirror is the likely one, because its gate carries 48 long units and is charged by IB / 8 after power-down.

## Ladder and trim string

The plan asked for 64 geometric taps built from one short device, which cannot both hold. The taps are evenly spaced instead, one unit per step, so every section is the same device and the gain's temperature coefficient does not depend on the trim code. The gain steps then run from 0.41% at code 0 to 0.56% at code 63 (mean 0.48%), inside the trim procedure's window of 0.3% to 0.7%.

The taps sit near VCORE, where a pfet_01v8 never conducts, so the tree is NMOS pass gates only instead of transmission gates.

The switches were first left in series with full-length 2R legs, which left 0.020 LSB of systematic DNL at tt and 0.044 LSB at ss, 1.62 V, 125 C with low R. Each leg unit is now 0.045 um shorter than a series unit (56.6 ohm/um at tt), which takes out 5.1 ohm of the switches' mean on-resistance of 5.3 ohm at tt. ladder_dc then reads 0.0008 LSB at tt and at most 0.011 LSB at ss_hot.

The break-before-make driver first switched its gates in about 1 ns and held the termination switch on with its gate on VDD. At ff, 1.98 V, -40 C that rail-held switch stopped every operating point of the whole macro. The drivers are now the cell ladder_driver, nine of them, the ninth with its input on VSS driving a termination leg built like the others. The psrr, startup and stability benches now converge at ff_cold.

With slow gate edges the driver's cross-coupled NOR gates released each switch when the other gate passed mid-supply. At ff, 125 C both switches of a leg then conducted together and VREF fell 476 mV on the falling step. Each NOR now senses the other gate through a strong nfet and a weak pfet, so it waits for that gate to fall near 0.4 V, and the same step reads 85 mV.

The first VREF switches (nfet_01v8_lvt, 200 um) left 0.058 LSB of systematic DNL at ss, 1.62 V, 125 C with low resistors, against a budget of 0.05 LSB (ladder_dc bench, mismatch off). At the slow hot corner the lvt switch, with its source at 0.6 V, was 14 Ohm against 10 Ohm for the VSS switch. A 300 um VREF switch makes the two equal there. The same bench then reads 0.044 LSB at that crossing and 0.020 LSB at tt. The termination leg carries an always-on switch of the VSS switch's size.

## Simulation

ngspice runs the sky130 models in HSPICE compatibility mode (ngbehavior hsa), and in that mode every point of a .dc sweep is solved from scratch. For these high-gain loops each point then falls back to gmin stepping and costs about a thousand Newton iterations, so a 256-point sweep of the whole DAC took 12 minutes. The linearity bench therefore steps through the codes in a transient, 0.5 us a code, which carries each solution to the next. Its readings agree with operating points within 0.005 LSB on codes 0 to 31 at tt, with one reading at code 24 off by 0.017 LSB. Operating points (trim search, drift, the first point of every AC run) still cost about 2 s each.

With trapezoidal integration and 100 ns steps this staircase misread single codes by up to 0.33 LSB against operating points (codes 64 to 127, tt), because the method rings on this stiff circuit. Gear integration with the same steps agrees within 0.004 LSB, so the linearity and trim staircases use it. Trapezoidal integration with 20 ns steps also agrees (0.0095 LSB) but takes longer.

At ff, 1.98 V, -40 C the staircase took three times as long as at tt, and the first whole run would have needed well over two hours. The ladder's gates there need about 17 Newton iterations a time point with 20 ns input edges and about 10 with 2 ns edges, so the staircases now use 2 ns edges. A trtol of 30 thins the time points between codes. With both, 16 codes take 17 s at ff_cold and 3 s at tt, and codes 64 to 127 still agree with operating points within 0.01 LSB at tt.

The CI run of commit 55ef290 ended with SIGNOFF FAIL in its spec group, and the part of its output that was kept does not name the row. Every bench without mismatch samples was then run at every corner with signoff sim, and only the start-up row at ss_cold had no value. The trimmed operating point at code 128 read 0 V, because that point fails every kind of stepping at ss_cold and ngspice then finds it by a transient from each source's value at time 0, where the start-up bench's supply ramp holds VDD at 0 V. The trim search also read the corner's supply from such a point. The search now reads the supply from its source (@vsup[dc]), and the start-up bench keeps its ramp flat at the full supply until the target is taken and then sets the ramp with `alter @vramp[pwl]`. At ss_cold the target then reads 0.602 V and start-up takes 10.04 us (signoff sim, schematic).

In counting order, a staircase reading just after a carry through five bits (codes 48, 96, 192, 240) was still up to 0.037 LSB from its settled value, because VREF and the output buffer had not fully recovered from the larger glitch. The linearity staircase now visits the codes in Gray order, one bit changing at a time. At tt with no mismatch its DNL read 0.028 LSB against 0.043 in counting order, and the run took 77 s against 89 s (ngspice alone, 7,000 against 8,000 time points).

With the ladder_driver's controlled gate edges in place, 2 ns input edges were no longer the fastest choice. A tt staircase of the whole DAC with the extracted ladder took 51,764 transient Newton iterations with 2 ns edges, 39,142 with 10 ns and 33,416 with 30 ns. At ff_cold the same runs took 83,992, 70,488 and 121,480. The linearity staircase now uses 10 ns edges, and its readings moved by at most 30 uV at tt and 21 uV at ff_cold (ngspice on copies of the decks that signoff sim wrote, commit 89724e9 with the extracted ladder). A larger maximum time step (0.5 us) saved only 4% of the time points and moved single readings by up to 255 uV, so it was not taken. The trim staircase keeps 2 ns edges.

KLU is the matrix solver of every bench (the `options` of signoff/toprung.toml). The function bench at ss_cold read the same error with and without it, 0.0081449 LSB, and no bench runs .noise, where KLU fails.

## Run time

The sign-off must fit 200 CPU minutes, and linearity's 150 runs took 216 of them. These changes were measured on copies of single decks (ngspice alone, no mismatch):

- The trim search reads its eight points from one transient that is stopped at each reading and resumed with the next trial code, in place of eight gmin-stepped operating points. A linearity run at tt took 42,700 Newton iterations against 48,800 and read the same trim code at every corner.
- `abstol = 1e-10` in the staircases and `noopiter` everywhere cut a linearity run at ff_cold from 71,700 to 45,900 iterations, 108 to 80 s of CPU side by side. The readings moved by at most 0.004 LSB at ff_cold but by up to 0.054 LSB at ss_hot, where the readings were not yet settled (see below).
- Device bypass (`option bypass=1` before the staircase) took ff_cold from 72 to 47 s, but moved readings by up to 0.027 LSB and DNL from 0.022 to 0.057 LSB, and in operating points it made the trim search end at code 63. It was not taken.
- A 0.4 us maximum time step saved 3% of the iterations and moved readings by 0.023 LSB. It was not taken.

Several failures were met on the way:

- A bench analysis after a transient that was left stopped failed with "Too many iterations without convergence" at its first time point. The trim search now clears its stops and lets its transient run to its end.
- The trim transient runs while the code sources of the staircase benches would already step. A multiplexer of B sources in place of the series forcing sources hung the start-up bench's supply ramp for over 2.5 minutes. The staircase benches now store their PWL vectors, set them to 0 around the search (benches/codes_held.inc and benches/codes_released.inc) and restore them. Written as a foreach loop over `@vp$bit[pwl]`, ngspice 45 crashed, so the lines are unrolled.
- The first version kept each reading in a variable, which keeps six digits. At ss_cold code 44 read 1.1953120 V against the target 1.1953125 V, the comparison went the wrong way, and the stability bench stopped with a trim error. Readings are now vectors. A reading at the end of a 1 us segment is still up to 25 uV from its settled value and depends on the code before it, so where the bracketing pair disagrees with the search the pair moves one code and is read again.
- Behind the hold the output settles later, and a linearity reading 0.5 us after a step of bit 7 was 0.087 LSB from its settled value at tt (DNL 0.085 against 0.008 LSB with 1 us for every code). Steps that move bit 3 or higher now dwell 1 us, which reads within 0.004 LSB of the 1 us run.

The second release's pins cost more. The whole run of commit f7e89cd took 666 CPU minutes against 575 for commit 44745f1 (both beside other simulations). The function and settling runs now step through their sequence again in the 0.6 V range, which doubles their transients, and every trim search reads the offset as well, with two crossings of the whole range. Each crossing behind the hold costs far more than a small step, so the offset sweep of the trim bench crosses once (see Trim search), and the output loop in the 0.6 V range is taken at ladder codes 8 and 255 only, the ends of the judged codes, in four ac analyses instead of six.

## Operating points at ss_cold

At ss_cold most operating points of the AC and DC benches still fail gmin and source stepping and end in ngspice's transient fallback (psrr 1 of 1 ac analyses, drift 10 of 32 operating points, stability 22 of 36 ac analyses, step G of the fifth round). The stall needs ref_core's bias loop and out_amp together, and the cure was not found. psrr, drift and stability therefore record every operating point they solve (each switch gate from its driver's output device, VREF and OUT) and their post script fails the run unless every gate is within 50 mV of a rail, VREF lies between 0.3 and 0.9 V and OUT is within 60 mV of its code. A first window of 0.45 to 0.75 V stopped the drift bench of the planted fault ref_core_stack_device_doubled, whose VREF read 0.755 V at forced trim code 63, so the fault gave no figure and was not counted as caught (whole run of step K of the fifth round). The window now only tells a working reference from its zero-current state.

## Mismatch

In the first whole run the output offset at code 0 spread from -39 to +31 mV over the 30 mismatch samples at tt (linearity bench). The out_amp input offset is multiplied by 6, because the input divider of 1/3 and the gain of 6 stand where a plain gain of 2 would multiply it by 2. One sample with -39 mV clipped code 8 at 0 V, so the endpoint line was wrong and its DNL and INL read 1.77 LSB. The folding sinks of out_amp were the main contributor. At the same W/L, 80/4 in place of 20/1 brings the output offset of out_amp alone from 19 to 10.6 mV sigma (24 seeds at tt, offset at code 128). A wider pair or longer loads would bring it to 5 to 8 mV but cost 7 to 25 deg of margin and up to 1.5 us of settling at ff_cold with the first compensation, so they were not taken then. With the output loop recompensated they were taken (see Output buffer). The trim takes the offset into full scale, so code 255 is right after trim and the error lands at the bottom codes; linearity prints it as offset_mv and the error of codes 0 to 7 as low_code_error_lsb.

## Records

The first version of the records bench read each draw's drift against the point at 27 C of its temperature sweep, but a sweep from -40 C in 5 C steps passes 25 and 30 C and never 27 C, so every draw ended in an error (records_draw, signoff sim at tt, before commit ea7b0ad). The bench now reads code 255 at 27 C before the sweep, from the code sweep at 27 C in records_draw and from an operating point in records_temperature, and judges drift against that reading.

## Layout

The drawn ladder first failed LVS on the two wire-load capacitors of the schematic, which are ideal elements. They were removed once the layout existed, since its extraction brings its own (771 fF on VREF against the 0.3 pF estimate).

Magic extracts every finger of the switches as its own transistor, so its netlist of the ladder holds 378 transistors against 18. A ladder_dc sweep then took 29 s against 5 s, and a linearity run of the whole DAC at tt 283 s against 167 s, which would have taken the whole run past CI's time. `make extracted` therefore merges the fingers of each switch into one transistor (scripts/merge_extracted.py), summing widths, finger counts and junction areas, and sums the coupling capacitors between each pair of nets. Every resistor unit and every capacitor of Magic's extraction stays. Both configurations sign off on that netlist through their `extracted` key. A tt linearity run of the whole DAC with it took 97 s against 80 s with the ladder's schematic, run side by side (commit 89724e9 with the merge). Note that the kit's mismatch model then draws one variation per switch, scaled by its whole area, where the fingers would each have drawn their own. The switches' mismatch is a small part of the ladder's error, which the 2R units set.

## Stability at the rails

At ff_cold the systematic output offset is negative, so at ladder code 0 OUT rests on VSS and the output loop has a DC gain of 0.0002. There is no loop to measure there, and the stability bench's post script refused the run. The output loop is now measured at code 8, the lowest code that the linearity rows judge, and at codes 85 and 255. The reference loop keeps codes 0, 85 and 255.

## Model

The first model bench runs printed their readings with echo, which rounds a vector to six significant digits, and at ss_cold the agreement read exactly 0% because both outputs printed as 1.19915 V. The bench now prints each reading with `print` of a `let` vector, which carries the ten digits that numdgt sets. At ss_cold the agreement then reads 0.0008%.

The helper that runs ngspice for the trim and model benches searched only the standard output for errors, while ngspice writes some of them (an unknown vector in an echo, for example) to the standard error. The helper now searches both.


The first circuit fault planted for the model, trim_tap_on_wrong_node, wires the pass gate of trim code 36 onto the tap of code 40. In the whole run of commit ddf3554 the sign-off did not count it as caught. The production trim refused the part, because the step from code 35 to 36 reads 2.46% against its window of 0.3 to 0.7%. The trim bench then ended in an error and fs_error got no value, and a run with no value is a crash to the sign-off, not a failing figure. Every wrong tap gives such a step, so no tap fault can fail fs_error with a value.

The trim bench now treats a refusal as a result. It prints trim_accepted = 0 and the reason, no full-scale error, and exits with 0, and the fault is meant to fail the new row trim_accepted. A first version printed trim_accepted alone on a refusal. In two mismatch samples of a patched copy at tt, signoff then called the row not measured, because a count that every sample repeats shows no mismatch acting. The bench now prints the two ends of its sweep beside the count. On a patched copy of commit 48142b5 (trim, signoff sim at tt, not a whole run) it refused the part at 2.481% without mismatch and at 2.462% and 2.484% in two samples, and the row read missed with 0 in both samples. In the whole run of commit 9b60603 the sign-off caught the fault, with trim_accepted at 0 in all 50 samples of its five corners.

A second fault, ref_core_stack_device_doubled, draws XMB1 of ref_core 120 um wide, its width per finger taken for the total. On a patched copy of commit ddf3554 VCORE reads 0.2444 V against 0.2236 V at tt (ref_core_dc), the model bench reads a VREF temperature slope of 2.17e-4 /C against -2.5e-5 /C and trims to code 17 instead of 36, and fs_drift reads 2.65% at tt, 2.88% at ss_cold and 2.15% at ff_hot against its limit of 2% (drift, signoff sim). A narrower change of XMB1 (90 um) gave only 1.70% of VCORE drift, and a pair ratio of 16 took ff_hot out of the trim range.

The model bench used to trim the model by its own search and the transistors by theirs, and compare the two full scales. A gain error of the model was then trimmed away with it: with the fitted VCORE scaled by 1.02 the agreement read 0.062%, and errors from about -13% to +17% passed. The bench now trims the transistors, reads the model at the transistors' trim code, and prints the model's own code beside it. With the same 1.02 scaling planted on a copy of step A of the fifth round, the bench at tt read 2.0046% (model trim code 32, transistors 36), and without it 0.0045%.
