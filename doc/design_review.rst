Design review
=============

Before design work, the plan of the converter was broken against concrete cases by readers who had only the requirements and the plan. Each finding below is a case that fails in the plan as first written, with the fix that the plan now carries. The findings R1 to R26 and their figures come from the Design review of the plan, cited by section, and the decks and models of that review are not part of this repository. A second reading of the plan added cases S1 to S3. Later rounds read the plan again after the first signed-off comparator (R10 to R15), on the comparator's topology and the converter's remaining cells (R16 to R21), before the layout (R22 to R26), on the drawn DAC drivers and OR gates (R27 to R31), and on the sampling switch, the common mode and the clock generator (R32 to R39). A row whose test is not built yet says so, and its part keeps its ``unbuilt:`` row in signoff/pending.

Findings of the first review
----------------------------

The figures of these cases come from the hand calculations, short ngspice runs on the kits and small Python models of the first review (Design review of the plan, R1 to R9).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Calibration at the full rate: through a 2.7 kohm S0 the top plates still differ by 12.6 mV 250 ps after the 8 Cu step, and near-zero inputs make the six decisions about 700 ps longer at ss_hot, so the trims settle on residues and unfinished conversions (Design review of the plan, R1).
     - High
     - Calibration runs at fs/8 or slower with VB at its calibration setting, so every OR delay exceeds eight S0 time constants. The calibration bench prints the top-plate difference at each firing.
     - The comparator alone calibrates at a 2 ns clock in both forms (doc/comparator.md). The sizer takes the least power of two from fs/8 whose period holds the longest calibration conversion with a tenth to spare (designs/KIT/report.md, OR gates). The converter's calibration mode is not built yet (``unbuilt:bench:calibration``).
   * - R2
     - A 64-point FFT record: an ideal 6-bit quantiser gives 40.8 to 46.9 dB SFDR depending on the input phase, so a perfect converter can fail the sfdr row (Design review of the plan, R2).
     - High
     - The record is 128 points with 61 cycles, and the Python FFT step is held to an ideal quantiser over 16 phases.
     - src/catkin_sizer/spectrum.py takes the 128-point record. tests/test_behaviour.py holds an ideal 6-bit quantiser over 16 input phases spread across one sample step at or above 44.45 dB SFDR (the 44.5 dB of the Design review of the plan, R2, is rounded, and the least found is 44.49 dB) and its SNDR within 1.5 dB of 6.02 N + 1.76 dB less the back-off. The sizer predicts the figures of the design point (designs/KIT/report.md). The fft testbench is not built yet (``catkin_sg13g2:spec:sfdr``).
   * - R3
     - The shaper rests at mid-code, so every charge above 10 to 13 fC reads code 63 (Design review of the plan, R3).
     - High
     - The shaper's output rests near the converter's negative end, and peak_over_fs is the swing from that level. See also S2.
     - Not built yet (``unbuilt:csa:sizing``, ``unbuilt:bench:chain``).
   * - R4
     - The Vcm predictions had no bench that prints a Vcm.
     - Medium
     - The settling bench prints vcm_c5_mv to vcm_c0_mv and kickback_mv.
     - Not built yet (``unbuilt:predictions:vcm``).
   * - R5
     - CI over 60 minutes: the plan's own figures add to 55 minutes on 8 cores and 100 on 2 (Design review of the plan, R5).
     - High
     - Budgets are kept in CPU-minutes with a 2-core column, searches are noise-free bisections, noise changes once a conversion, and CI prints the wall and CPU time of every step.
     - .ci/run prints each step's times. The comparator's offset, trim, calibration and mismatch searches in CI are noise-free bisections (benches/comparator.sp, benches/trim.sp, benches/mismatch.sp), and the noise bench sizes the sources once. The full calibration with noise runs outside CI (``make calibrate``), as does the 300-sample mismatch run (``make mc``).
   * - R6
     - At Vcm_in = VDD/2, comparator 5 sits at 0.54 V at VDD - 10% and takes 593 ps at ss_hot and 1192 ps at the ss, -40 C crossing (Design review of the plan, R6).
     - High
     - Vcm_in has a floor of 0.70 V, set by comparator 5 at ss and -40 C, and the sampling pulse is 800 ps.
     - Comparator 5 is sized at 0.70 V and 1.08 V. Its decision time against Vcm is printed by the comparator bench at every corner, and the stretch row decision_c5 holds it (met at tt and ff_cold, missed at ss_hot with 533 ps). doc/comparator.md gives the crossing runs.
   * - R7
     - A trim search past the trim range finds no crossing, which voids the run and turns the skewed-pair fault into a crash.
     - Medium to high
     - Every search ends at its limits and prints the offset left, and measures that may find no crossing are listed in the bench's may_fail.
     - benches/comparator.sp, benches/trim.sp, benches/mismatch.sp and benches/calibration.sp end at their windows or trim limits and print the offset left, and the decision measure is in may_fail. tests/test_benches.py plants offsets just past each window and past the trim reach in both directions, and the fault skewed_pair is caught by the row cal_residual with 80.8 to 89.3 mV left (signoff run).
   * - R8
     - The smallest MIM leaves Cp over budget: with 33 fF of fixed top-plate load, beta falls to 0.51 and the full scale to 1.23 V (Design review of the plan, R8).
     - High
     - The unit capacitor gets a fourth bound from the fixed Cp at the fast-capacitor corner, and a MIM to ground makes up the rest of Cp.
     - ``catkin-sizer size`` takes the bound from the fixed load at ff_cold and reports each bound with the binding one (designs/KIT/report.md). tests/test_sizer.py puts the full-scale bound one grid step above and below the smallest MIM and checks which binds, and holds every corner's full scale at or above the one the testbench drives. Each comparator's load on the top plates comes from benches/loading.sp on the extracted layout.
   * - R9
     - Kickback of about 40 mV a firing on 60 fF top plates, of which a gate-drain model predicts only two thirds (Design review of the plan, R9).
     - High
     - Kickback is modelled as the input pair's whole gate-charge change, and its differential part enters the behavioural loop.
     - The sizer's trajectory takes each firing pair's gate charge from the tables, and tests/test_sizer.py holds each comparator's charge at its own Vcm within 10% of what benches/loading.sp draws from a 60 fF source with the extracted comparator. benches/vcm.sp fires six extracted comparators on the sized DAC, sampled by the drawn switches, and the goals vcm_error_CORNER_cN hold the predicted Vcm within 20 mV at tt, ss_hot and ff_cold (signoff run, doc/converter.md). The differential part of the kick in the behavioural loop is not built yet.

Cases of the second review
--------------------------

These cases were found by reading the plan. Each was run in the shortest simulation that could show it where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - With the shaper connected in calibration mode, the input is about -0.6 V and not zero. S1, S2 and S0 leave about 0.27 V between the top plates when sampling ends, and S0 removes it with a time constant of about 80 ps. Comparator 5 fires straight after sampling, so it always gives the same decision and its trim runs to a limit.
     - High
     - In calibration mode, comparator 5 is clocked at least eight S0 time constants after S1 and S2 open, like the other five. The calibration bench runs once with the shaper's resting voltage at the input.
     - In calibration mode catkin_clkgen clocks comparator 5 from clkse and a second bit-5 OR gate whose delay at the calibration vb current is at least eight S0 time constants with three sigmas of mismatch (src/catkin_sizer/clock.py, or_gate.py), and benches/clock.sp prints that wait (calibration_wait_ps). Not built yet: the converter and its calibration bench (``unbuilt:bench:calibration``).
   * - S2
     - The shaper can rest at the bottom of code 4 (6.25% of full scale) and swing 100% for 20 fC, so it clips from 18.75 fC while the full_scale row passes. At 1.08 V the converter's full scale falls to 1.26 V, so dividing by the row's 1.4 V hides a further 10%.
     - Medium
     - The resting level plus the 20 fC swing must stay at or below code 62 at every corner, with the full scale scaled by VDD. The chain bench fails otherwise.
     - Not built yet (``unbuilt:csa:sizing``, ``unbuilt:bench:chain``).
   * - S3
     - Each d pin is a bare comparator output that also drives the DAC switches and the OR gate, and no bench loads it.
     - Medium
     - The comparator has matched inverters on both outputs, so an uneven load barely reaches the latch. With 20 fF more on outp than on outn at ss_hot, on the extracted layout (``signoff sim ... comparator --corner ss_hot --at extra_load=20f``), the offset moved by at most 0.6 mV, but the decision seen at outp slowed from 533 ps to 691 ps. The converter must drive d through its own matched buffers, apart from the DAC drive, with a stated maximum load on d and ready that every converter bench applies.
     - The comparator part: benches/comparator.sp loads both outputs equally. The load run is in doc/comparator.md. The converter part is not built yet (``unbuilt:adc:clock_ready``).

Findings of the review after the first comparator
-------------------------------------------------

After comparator 5 was laid out, extracted and characterised, the rest of the converter was worked through again against its figures, with short ngspice runs on the extracted comparator and a small Python model (R10 to R14), and a study of the comparator's speed over 120 sizings on the schematic (R15). These runs, the model and the study are those of the Design review of the plan (Second round), and the repository holds none of their decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R10
     - Six extracted comparators load each top plate with 5.5 fF in reset, so the fixed top-plate load is 42.7 fF a side with the off switch and the wiring. With a 3.2 fF unit the full scale is 1.31 V at tt and 1.37 V at ff_cold against the 1.40 V and 1.54 V that the testbench drives, and an ideal quantiser gives 29.8 dB SNDR at ff_cold. The larger total capacitance also leaves a 1.8 kohm switch 1160 ps to settle in an 800 ps pulse (Design review of the plan, R10).
     - High
     - The sizer takes the fixed load from the extracted input capacitance and solves the unit capacitor (at least 4.15 fF) together with the sampling switch's width, whose off capacitance adds to the load. Smaller pairs on comparators 4 to 0 may lower the bound.
     - ``catkin-sizer size`` solves the unit with the switch width from the extracted comparators' load to ground and coupling (designs/sg13g2/comparator_extracted.toml) and prints the full scale of every corner. tests/test_sizer.py holds each corner's full scale at or above vfs vdd / vdd_nom, holds the switch's on-resistance to its own ngspice run, and holds the committed design points to what the sizer writes. The fft testbench's per-corner full scale is not built yet.
   * - R11
     - Under the converter's loads comparator 5 takes 671 ps at ss_hot (floating plate, 100 ps clock edge, 15 fF on each output) against 530 ps on the testbench, and the six decisions along the trajectory take 3543 ps, which leaves 51 ps for each of five DAC and OR waits (Design review of the plan, R11).
     - High
     - Each comparator output drives only its OR gate's input. The DAC switch drivers and the d pin hang on buffers of their own with a stated largest load, and each OR gate ends in a driver that sharpens the next clock. The sizer prints the per-cycle budget at ss_hot.
     - The OR gates, the DAC buffers and drivers and the d buffers are drawn (doc/dac.md). Each comparator output carries its OR gate's input, its DAC buffer's NAND and a d buffer, 8.13 fF from the tables at tt, and benches/comparator.sp and benches/decision.sp load both outputs with it (doc/comparator.md, Output loads). The DAC testbench measures the charge that each comparator-like edge draws (doc/dac.md, Results). Each OR gate ends in three inverters sized for a clock edge of 60 ps at ss_hot, and benches/dac.sp prints the edge at every corner (clock_edge_b5_ps to b1). The sizer's timing budget (designs/KIT/report.md, Timing) takes each cycle as the decision plus the longer of the drawn settling and the drawn OR delay at ss_hot and at the crossing. tests/test_timing.py holds the decision model to the extracted comparator testbench within 10% at tt, ss_hot and ff_cold and its pair current and tail node to benches/integrating_stage.sp, and the goals decision_ratio_tt_c5 to c0 and decision_ratio_ss_hot_c5 to c0 hold the decision testbench within 30% of the model (doc/comparator.md, Decision times). Not built yet: the clock generator, the ready NOR and the ready buffer (``unbuilt:adc:clock_ready``), and the settling testbench with the d pins loaded by 20 fF that holds the table (``catkin_sg13g2:spec:settling``).
   * - R12
     - At ss, -40 C and 1.08 V comparator 5 takes 712 to 796 ps between 0.70 and 0.87 V, so six decisions take 4388 ps on the testbench and 5097 ps under real loads, over the 3800 ps for six cycles (Design review of the plan, R12).
     - High for the crossing study
     - The sizer chooses Vcm_in between 0.70 and 0.80 V and the comparators from the budget at this crossing. A crossing that stays out of reach is listed with its best figure.
     - The comparator testbench runs at the crossing on the extracted comparator (doc/comparator.md). The sizer's budget at the crossing and its trials of Vcm_in up to the ceiling and of wider pairs are in designs/KIT/report.md (Timing), with the slack and the metastability rate, and tests/test_timing.py holds the regeneration constant at the crossing above that at ss_hot. With the decision model held to the six extracted comparators, the sizer's budget at the crossing is 60 ps over the 3800 ps (``make size``, designs/sg13g2/report.md, Timing); Vcm_in sits at its ceiling, and pairs and inverters twice as wide do not close it (Trials). The converter's crossing study is not built yet (``unbuilt:study:corner_crossings``).
   * - R13
     - Fired, reset for 500 ps and fired again at ss_hot, comparator 5 keeps +3.9 or -4.0 mV of offset after a 1 or a 0, about 0.18 LSB of DNL that tracks the signal near Nyquist. After 300 ps it repeats its last decision (Design review of the plan, R13).
     - High
     - Wider reset devices or equalising devices across the drains and the latch nodes, and a reset window of at least 700 ps at ss_hot inside the sampling pulse.
     - benches/memory.sp fires each of the six comparators twice with a 700 ps reset at ss_hot. On the extracted layout comparator 5 left -0.95 mV with the first 0.5 um reset devices (`signoff sim signoff/catkin_sg13g2.toml memory --corner ss_hot`, 2026-12-20), so they are now 0.75 um, and the rows memory_c5 to memory_c0 of signoff/catkin_sg13g2.toml hold each memory within 0.5 mV. tests/test_benches.py checks the sense of the figure and that a 300 ps reset leaves more than 5 mV. The clock generator's delay line is sized so that its pulse covers the OR gates' reset path plus 700 ps at ss_hot (src/catkin_sizer/clock.py), and benches/clock.sp measures the window from an OR gate's clock falling to clkse rising; the row reset_window of signoff/catkin_KIT.toml holds it at 700 ps or more at ss_hot, and a goal holds its schematic item.
   * - R14
     - The charge that the fired pair moves rises with the common mode, from 4.0 fC at 0.70 V to 5.2 fC at 1.05 V, so a flat kick model is 21 to 38 mV off at comparator 0, past the 20 mV tolerance of the Vcm predictions. Most of the kick arrives before the comparator's own decision (Design review of the plan, R14).
     - High
     - The kick is the input pair's whole gate-charge change at each cycle's Vcm, from cgg in the gm/ID tables scaled with the pair's width, and the fired pair's input capacitance adds to the total. A cycle's Vcm is read at the rising edge of its comparator's clock, and each comparator is sized at its cycle's least Vcm, a full-scale input's, less its own kick.
     - The sizer integrates each cycle's gate charge from the tables at that cycle's Vcm (designs/KIT/report.md). tests/test_sizer.py holds each comparator's charge at its own Vcm within 10% of the loading testbench on the extracted comparators and checks that it grows with Vcm, and that a cycle's Vcm is read before its own kick. benches/vcm.sp, with six extracted comparators firing in turn on the sized DAC, holds the predicted Vcm of every cycle within 20 mV at tt, ss_hot and ff_cold through the goals vcm_error_CORNER_cN (signoff run).
   * - R15
     - A budget of six decisions at 1 mV is the wrong worst case. In a binary search at most one residue of a conversion is near zero, so six decisions at 1 mV (4210 ps at ss and -40 C) overstate one at 1 mV and five at 10 mV (2824 ps), while the metastability rate goes unstated. Widening the tail, latch or reset devices moves the decision by at most 2% (Design review of the plan, R15).
     - High for the plan
     - The budget takes one decision at 1 mV in the worst cycle and the smallest possible residue in the other five, and prints the metastability rate that the slack leaves. Faster decisions come from the input pair and the output inverter, traded against the unit capacitor through the input capacitance.
     - The sizer's budget puts the 1 mV decision in each cycle in turn, the others at the smallest residue a binary search leaves them, and reports the worst with the metastability rate of its slack (designs/KIT/report.md, Timing). tests/test_timing.py checks those residues, the picks of the worst and least in both orders, a slack just either side of zero, and the regeneration constant against the 58 ps of the Design review of the plan (R15). Not built yet: the settling testbench that puts the near-zero residue in each cycle in turn (``catkin_sg13g2:spec:settling``).

Findings on the comparator's topology and the converter's remaining cells
-------------------------------------------------------------------------

The review drew a double-tail comparator at transistor level at the slow-cold crossing (R16), and read the plan of the DAC drivers, OR gates, bootstrapped switch, clock generator and calibration mode with hand calculations and short ngspice runs on the SG13G2 models (R17 to R21). These studies and runs are those of the Design review of the plan (Third round and Fourth round), and their decks are not part of the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R16
     - A double-tail comparator with comparator 5's input pair decides only 1.37 to 1.64 times faster than the StrongARM at ss, -40 C and 1.08 V, and no faster at tt, at about six times the energy and a tenth of the trim reach. The sizer's model had put it at 1.9 times (Design review of the plan, R16).
     - High for the plan
     - The StrongARM stays. The crossing is closed, or shown out of reach, by the clock generator, which states the margin that d and ready need and sets the sampling pulse at each corner. The sizer's double-tail trial is dropped.
     - The double-tail model and its trial are gone from the decision model (src/catkin_sizer/comparator.py) and from designs/KIT/report.md (Trials). catkin_clkgen and catkin_ready are drawn for both kits (doc/sampling.md). The sizer takes the pulse, comparator 5's start and ready's delay from the clock generator in place of the 400 ps margin, and states the timing at ss_hot and at the crossing (designs/KIT/report.md, Timing); benches/clock.sp prints the pulse, the gap, comparator 5's start, ready's delay and d's lead on ready at every corner. Not built yet: the settling testbench at ss, -40 C and 1.08 V with the near-zero residue in each cycle in turn (``unbuilt:study:corner_crossings``).
   * - R17
     - The OR delay is sized from the bare comparator output, while the DAC driver sits behind a buffer of about 101 ps at ss_hot. With an OR delay of 1.2 times the RC settling, bit 5's OR fires when about 9 of its 16 LSB are still to settle (Design review of the plan, R17).
     - High
     - Each bit's settling is measured from its comparator's output edge, through the buffer and the driver, and its OR delay is sized above that with margin. The settling goals and the or_delay_b3 patch use the same edge.
     - benches/dac.sp drives each bit's DAC buffer and its OR gate from the same comparator-like edge and prints each bit's settling to a quarter LSB (t_b5_ps to t_b1_ps) and each OR delay from that edge. The rows or_after_settling_b5 to b1 (signoff/catkin_KIT.toml) hold every OR delay above its bit's settling at every corner, and the goals settling_ratio_tt_b5 to b1 and settling_ratio_ss_hot_b5 to b1 hold the sizer's settling within 30% of the testbench (doc/dac.md). tests/test_dac.py holds bit 5's settling to a hand calculation and to an ngspice run of its drawn driver, and the sizer's OR delays above 1.2 times the settling at ss_hot and at the crossing. Not built yet: the settling testbench on the converter (``catkin_sg13g2:spec:settling``) and the fault (``unbuilt:fault:or_delay_b3``).
   * - R18
     - The sampling switch's channel charge and gate feedthrough drop the top plates by 140 to 210 mV over the corners (168 to 176 mV at tt on 96 fF), so comparator 5 works below its 0.70 V floor and every Vcm prediction is 7 to 10 times its 20 mV tolerance off. The pedestal's slope of -39 to -53 mV/V shrinks the sampled difference by 3.9 to 5.3% (Design review of the plan, R18).
     - High
     - The sizer takes the pedestal from the tables as the first step of the trajectory, chooses Vcm_in for the top plates after it, and sizes S0 at that level. The slope enters the full-scale bound.
     - The sizer takes the pedestal from the tables as step zero (src/catkin_sizer/bootstrap.py), puts the inputs at the highest common mode that the supply allows, and lifts the plates with a MIM on clkse where comparator 5 would fall below its floor; the ways out are sized and timed in designs/KIT/report.md (Trials). benches/bootstrap.sp prints the pedestal at three inputs on the drawn switch at every corner, and tests/test_bootstrap.py holds the sizer's within 20 mV of that testbench's second sampling phase at tt, ss_hot and ff_cold: SKY130 lies within 15 mV, and SG13G2 lies 19 to 40 mV beyond, before its boost MIM holds its steady charge (``misses:sg13g2:pedestal_model``). The row switch_sfdr holds the switch alone 12 dB above the converter's SFDR row. benches/vcm.sp samples the plates through the drawn switches at steady charge, and its common mode before the lift lies within 15 mV of the sizer's. Not built yet: the settling testbench that reads vcm_c5 on the converter (``catkin_sg13g2:spec:settling``).
   * - R19
     - The converter's full scale differs from the testbench's by several percent at every corner, so INL against the testbench's LSB is 0.92 to 1.71 LSB at codes 16 and 48 for a perfect converter, and an input set at a nominal transition gives comparator 4 a residue of 28 to 37 mV instead of 1 mV (Design review of the plan, R19).
     - High
     - INL is taken against the end-point line of the measured transitions T(1) and T(63), and every near-zero residue is found by bisection of the input on the converter.
     - The behavioural loop already takes INL against the end-point line (src/catkin_sizer/behaviour.py, tests/test_behaviour.py). Not built yet: the carry and settling testbenches (``catkin_sg13g2:spec:carry_inl``, ``catkin_sg13g2:spec:settling``).
   * - R20
     - Three corners of the fft, settling and carry testbenches take about 42 CPU-minutes against the converter's line of 22, and CI then needs 115 to 120 CPU-minutes, 60 to 62 minutes on 2 cores (Design review of the plan, R20).
     - High
     - One extracted fft run is timed before the testbenches are written and the line is set from it. The comparator testbenches stay within their 18 CPU-minutes, each fault simulates only the row that it must fail, and bisections stop at the resolution the row needs.
     - .ci/run prints each step's wall and CPU time. The comparator testbenches' print steps are set from recorded comparisons at a fine and a coarse step, each named in its testbench. The converter's testbenches and their timed run are not built yet (``catkin_sg13g2:spec:sndr``).
   * - R21
     - A fixed VB near threshold cannot serve calibration at cold: a starving device at 0.45 V carries 3.2 uA at ff_cold and 0.09 uA at ss and -40 C, so five OR delays take about 90 ns against the 40 ns period at fs/8, and in normal mode they grow by about 670 ps at the crossing (Design review of the plan, R21).
     - High
     - The OR delays of both modes come from a bias that tracks the corner, or from switched load capacitance. The sizer computes both modes' delays at every corner and at the crossing, with at least eight S0 time constants and a conversion within the calibration period in calibration mode.
     - Every starving device copies one replica (catkin_or_bias) that the vb pin's current biases, so the delays follow that current and not a gate voltage. The sizer computes both modes' OR delays at every corner and at the crossing (designs/KIT/report.md, OR gates) and sets the calibration current so that the shortest calibration OR delay is at least eight S0 time constants everywhere, with every calibration conversion within the calibration period. tests/test_dac.py holds both bounds, that 5% more current breaks the first, and that the delay falls with more current in the model and in an ngspice run of the drawn OR gate. Not built yet: the short calibration of the converter at ss and -40 C in the corner study (``unbuilt:study:corner_crossings``).

Findings on the layout and the views
------------------------------------

Before the DAC, the other cells and the whole converter were laid out, the plan of the layout and the views was worked through with the kit's KLayout DRC deck on test arrays of cap_cmim units, short ngspice runs on the extracted comparators and a behavioural model of the switching. These arrays, runs and model are those of the Design review of the plan (Fifth round), and the repository holds none of their decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R22
     - The loading testbench holds inn on a source, so the coupling Cc between the inputs enters the sizer as load to ground, while on the converter's floating plates the differential step is Ck dV / (Cg + 2 Cc). The six comparators (0.7 to 1.1 fF each in reset), S0 and the wiring leave 4 to 7 fF uncounted, and with 6 fF the full scale falls to about 1.38 V at tt and 1.455 V at ff_cold against the 1.40 V and 1.54 V that the testbench drives (Design review of the plan, R22).
     - High
     - The sizer keeps the load to ground Cg and the coupling Cc apart, with S0 counted as coupling, and the loading testbench measures both with the other input floating. The full scale and the differential steps use Cg + 2 Cc, and the common-mode steps use Cg alone.
     - The loading testbench (benches/loading.sp, written by ``catkin-sizer testbenches`` from the design point) steps one input of each of the six extracted comparators while the other floats on 100 fF, in reset and after firing, and steps the calibration switch the same way. The PDK's models give the off calibration switch no coupling between the plates, so its off capacitance stays in Cg, and a 1 fF allowance stands in for the layout's coupling. Its figures are committed with their runs in designs/sg13g2/comparator_extracted.toml (SKY130's, from the schematic, in designs/sky130/comparator_schematic.toml). The sizer keeps each element's load to ground Cg and its coupling Cc apart, and takes the full scale and the full-scale bound from Cg + 2 Cc and the common mode from Cg (designs/KIT/report.md, Top-plate load). tests/test_sizer.py holds each corner's full scale at or above vfs vdd / vdd_nom and to a hand calculation from Cg + 2 Cc. benches/vcm.sp measures the 8 Cu capacitor's differential step on both floating plates with the six extracted comparators, and the goal step_8cu_ratio holds it within 2% of the sizer's prediction at tt (signoff run). Not built yet: the carry testbench, whose (T(63) - T(1)) 64/62 is to lie within 1% of the sizer's full scale at every corner (``catkin_sg13g2:spec:carry_inl``).
   * - R23
     - The MSB step lands on the n plate for positive inputs and on the p plate for negative ones, so unequal totals on the two plates put a step at mid-scale, which calibration at zero input cannot see. With Cu = 4.171 fF and 43.45 fF of fixed load the DNL at code 32 is 0.23 LSB for 2 fF of difference and about 0.8 LSB for 7 fF, and a floorplan with each row's logic beside its comparator lets one input stub cross it, 0.6 to 0.9 fF a row and 4 to 5 fF over six rows (Design review of the plan, R23).
     - High
     - Each row is mirrored about the column's centre line with its comparator and OR gate centred, and the clock generator is centred. A check of the project's own bounds the extracted difference between the plates' totals, and the behavioural loop takes each side's total.
     - The behavioural loop takes each plate's own load to ground and the coupling between the plates (src/catkin_sizer/behaviour.py). tests/test_behaviour.py adds 5 fF to one plate and holds the loop's DNL at code 32 within 10% of a hand calculation from charge conservation on both floating plates, with the sign following the heavier plate, and holds 5 fF and 1 fF of difference to the 0.57 and 0.11 LSB of the Design review of the plan (R23). Until the converter is laid out, the design point's two sides are equal (designs/KIT/report.md). Not built yet: the check of the project's own that holds the extracted difference between the plates' totals within 0.5 fF, and the carry testbench's case with 5 fF added to one plate (``unbuilt:layout:top``, ``catkin_sg13g2:spec:carry_dnl``).
   * - R24
     - The kit's cmim cell at 1.615 um draws a 1.26 um TopMetal1 pad, which fails TM1.a (1.64 um), and units on separate Metal5 plates at a 3.055 um pitch leave the TopMetal1 strips 1.415 um apart, which fails TM1.b. Dummies without TopVia1 and TopMetal1 fail MIM.h, 20 dummies tied to the top plate would add 83 fF a side against the 47.7 fF that the full scale allows, and the Metal5 margin and sheet edge give the edge units a systematic weight error of 0.1 to 0.2 LSB at mid-scale (Design review of the plan, R24).
     - Medium
     - The pitch across the TopMetal1 strips is 3.28 um (strip and space of 1.64 um), every strip ends the same distance past its last unit, and the dummy ring is of units tied to vss on both plates with pads of their own at the same pitch. The layout with msb_6cu fills the freed sites with vss dummies.
     - Not built yet: the DAC layout and its kit DRC at the design point and with msb_6cu, and the extracted weights of every unit within 0.5% of the mean (``unbuilt:layout:cdac``, ``unbuilt:fault:msb_6cu``).
   * - R25
     - The short calibration on the converter takes 46 conversions a corner at fs/8, and ngspice steps through the hold after ready at the print step, so a corner costs about 9.5 CPU-minutes. With cal_residual at three corners and skewed_pair repeating it, the trim testbench comes to about 57 CPU-minutes against 18 for every comparator testbench and 16 for every fault (Design review of the plan, R25).
     - High
     - One calibration conversion on the extracted converter is timed before the testbench is written, and calibration runs at the period that a calibration conversion needs (about 16 ns at ss_hot), with a deck that states that the time after ready changes no decision. The residual search stops at the resolution that the row needs, and the trim ranges stay on the six-comparator trim testbench unless the converter's run fits its line.
     - Not built yet: the converter's calibration mode and its trim testbench, and their CPU times in CI (``unbuilt:bench:calibration``).
   * - R26
     - The SG13G2 parameter library gives sg13_hv_nmos and sg13_hv_pmos 3.0 V for VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX but 1.6 V for VDB_MAX and VSB_MAX. In a classic bootstrapped switch the NMOS that pulls the boosted gate down, and any NMOS that charges the boost capacitor, has a junction at VDD plus the input (1.64 to 2.36 V at tt and up to 2.51 V at ff_cold), so the thin-oxide check fails at every corner (Design review of the plan, R26).
     - Medium
     - The check reads every limit from the model file, and the switch is drawn so that every junction stays within the file's bulk limits, through a PMOS in a well on the boosted node or a stack that divides the swing. A feasibility study after the review left one drain-bulk junction at 2.03 to 2.33 V (Design review of the plan, R26), so the item is expected to stay listed with its best figure and the file's two figures side by side after three recorded attempts.
     - src/catkin_sizer/checks/thin_oxide.py reads VGS_MAX to VSB_MAX from the kit's parameter libraries and every raw file of each run of benches/bootstrap.sp, the largest input at ff_cold among them (`make check-thin-oxide`, a step of .ci/run after signoff). tests/test_thin_oxide.py plants a drain 10 mV past and 10 mV short of the bulk limit and gate voltages either side of VGS_MAX on both device kinds, and fails a missing, empty or garbled waveform, an unknown device and a kit without limits. The drawn SG13G2 switch splits the gate's drop over a cascode and a protect device, each in an isolated p-well (isolbox), and puts the follow device in one on the bottom plate (doc/sampling.md). SKY130's model files state no such limits, so that kit's check is a listed miss (``misses:sky130:thin_oxide:limits``).

Findings on the drawn DAC drivers and OR gates
----------------------------------------------

When the DAC drivers, the OR gates, their bias and the comparator output buffers were drawn (doc/dac.md), the change to the plan went to one reader who had only the specification, the plan and the change with the netlists of the new cells. The reader broke it with short ngspice runs of those cells on the SG13G2 models and with hand calculations, and kept the decks outside the repository. The netlists that the reader had came before the fixes below, so the figures of the failing cases are those of the first drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R27
     - The drivers returned to their sampling state only when their comparator's output fell, after the OR gates' reset path (255 to 275 ps) and the comparator's own reset (207 ps into 7 fF). At ss_hot with zero input after a conversion of all ones, the left unit was still at 1.040 V and the right unit at 0.490 V at the end of the 800 ps pulse, and the sampled difference was 4.6 LSB off with an 800 ohm sampling switch and 0.18 LSB with an ideal one.
     - High
     - Each DAC buffer starts with a NAND of its decision and clkse, so every driver takes its sampling state as soon as clkse falls. Each OR gate's last inverter has its input lifted by a PMOS on clkse, so the next comparator's clock falls without waiting for the dynamic node.
     - The driver cells and the OR gates carry both (designs/KIT/catkin_drv_b*.spice, catkin_or_b*.spice), and benches/dac.sp prints each OR gate's reset path (or_reset_b5_ps to b1). The clock generator's pulse now covers the right unit's return to vrefm and a quarter LSB of the switch's lag after it, beside the switch's own settling (src/catkin_sizer/timing.py). Not built yet: the previous-code case in the settling testbench (``catkin_sg13g2:spec:settling``).
   * - R28
     - The vrefm transmission gate of 1 um a side measured 7.1 kohm at tt, 23.5 kohm at ss_hot and 169 kohm at ss, -40 C and 1.08 V, where VDD/2 leaves both devices near threshold. The right unit came back to only 0.442 V of 0.54 V in the pulse at the crossing, and the MSB step kicked the held unit to 0.65 V, so the comparators fired 0.30 to 0.45 LSB off there and 0.26 LSB off at ss_hot.
     - High at the crossing, medium at ss_hot
     - The sizer takes the narrowest gate that returns the unit within half the sampling window at every corner of the specification, which leaves the other half for the unit to hold against the first steps, and the return starts from clkse (R27). A split right unit of two half units on vrefh and ground would need no mid-supply switch, but half a SKY130 unit lies below the PDK's smallest MIM.
     - The sizer reports the gate's resistance and return at every corner and at the crossing (designs/KIT/report.md, DAC drivers). tests/test_dac.py holds the return at the crossing against the window as a listed miss (``misses:sg13g2:vrefm_switch_crossing``).
   * - R29
     - The sizer's OR delays were 27 to 42% shorter than those of the drawn gates clocking the drawn comparator, so the five waits at ss_hot took 2073 ps against the 1509 ps planned, and the bits' OR delays were 1.5 to 2.1 times their settling where 1.2 was meant.
     - Medium
     - Not fixed. The inverter model already took the input's ramp and the gate-drain capacitance, and it still runs short by a quarter to two fifths on the OR gates. The sizer's margin of 20% is taken on the model, so the drawn gates wait longer than the model says, which is safe for the settling and costs time in the budget.
     - benches/dac.sp prints each OR delay at every corner, and doc/dac.md (Results) gives them beside the model's with the budget that they leave at ss_hot. The model's OR delays are not held to a tolerance.
   * - R30
     - The reset window check failed on its own figures: 800 ps less a reset path of 220 ps leaves 580 ps against the 700 ps that comparator 5 needs at ss_hot.
     - Medium
     - The PMOS on clkse of R27 takes the reset path to the last inverter alone.
     - The sizer states the reset path and the window at ss_hot and at the crossing (designs/KIT/report.md, Timing), and benches/dac.sp prints the reset path at every corner. benches/clock.sp measures the window that the drawn clock generator and OR gate leave (row reset_window).
   * - R31
     - With a 3 sigma threshold mismatch (13 mV) between the replica and a starving device at ss, -40 C and 1.08 V, bit 4's calibration delay was 2195 ps against a bound of 2.22 ns.
     - Low
     - The calibration current is lowered until every bound holds with three sigmas of each starving device's current spread against the replica, from the PDK's Pelgrom coefficient and the replica's gm/ID at its bias.
     - tests/test_dac.py holds every calibration OR delay above its bound at every corner and at the crossing.

What this reader found sound: each bit's settling at ss_hot and tt with the drivers as drawn, a 3 sigma mismatch in normal operation (5 to 16 ps shorter OR delays), the vb line's recovery before each firing (within 3 mV), the precharge fight without a foot device, the dynamic node's leakage over a calibration conversion (80 mV in 39 ns at ff and 85 C), the comparator output loads (7.1 fF, matched on dp and dn, and a losing output that peaks at 0.148 V), and the dynamic node's lift above the supply when clkse rises (at most 1.456 V at ff_cold).

Findings on the sampling switch, the common mode and the clock generator
------------------------------------------------------------------------

When the bootstrapped switch, the clock generator, the ready gate and the calibration switch were drawn (doc/sampling.md), the change to the plan went to one reader who had only the statement of work, the limits, the plan, the change and the rendered SKY130 cells. The reader broke it with short ngspice decks, ideal gate drives on SG13G2 and the rendered cells on SKY130, and with hand calculations, and kept the decks outside the repository. The reader's cells came before the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R32
     - On the rendered SKY130 switch and a 68.7 fF plate at 1.17 V, the held plate sat 200 to 233 mV below the input over the corners, against the sizer's 62 to 107 mV, which would put comparator 5 under its 1.00 V floor at the crossing.
     - High as reported
     - Not reproduced here. With the same switch (5.2 um in two fingers) an ideal gate edge gives -112 mV at tt in a one-off ngspice deck outside the repository (2026-12-21), and the drawn switch -73 to -95 mV at mid-range in runs of benches/sky130/bootstrap.sp (CI of a220a40 and an earlier run of the same day), against the sizer's -61 to -83 mV. The reader's own device macro took the width as the total, as the project does, so the difference is not found.
     - benches/sky130/bootstrap.sp prints the pedestal at three inputs at every corner. SKY130 has no predictions file, so no goal holds its pedestal; doc/sampling.md gives both.
   * - R33
     - Comparator 5 fired while the switch was still closing: at clk5's edge 0 to 42% of an input step still reached the held plate, and only 33 to 64 mV of the pedestal had landed, because clkse rose two gates after clks.
     - High
     - The gap from clks to clkse is a chain of delay pairs, the fewest whose delay covers the time from clks rising until the gate has fallen to the input at every corner of the specification, from the switch testbench's figures. The lift MIMs hang on clkse itself, so the plates lift before comparator 5's two gates have passed.
     - benches/bootstrap.sp prints closing_max_ps, and benches/clock.sp prints the gap (gap_ps) at every corner.
   * - R34
     - At ss_hot the SG13G2 switch, started from the opposite extreme of the range, held a 23 mV differential error (1.2 LSB) after the 806 ps pulse with a 0.9 VDD boost, because the falling side slews on about 0.17 V of overdrive.
     - Medium
     - The boost capacitor keeps the whole load spare over the 0.9 VDD rule, and the near-Nyquist record of the switch testbench, whose samples swing across the range from one to the next, holds the switch 12 dB above the converter's SFDR row. The drawn SG13G2 switch meets the row at ss_hot, on a pulse that the clock generator stretches for its slow gate, and SKY130 misses it there (``misses:sky130:switch_sfdr``); doc/sampling.md gives the figures.
     - Row switch_sfdr (signoff/catkin_KIT.toml), with overdrive_min_v and the on-resistance printed at three inputs.
   * - R35
     - Calibration at fs/32 makes a calibration conversion 81 to 106 ns, so the converter's trim testbench at three corners and again in the skewed-pair fault would take 92 to 119 CPU-minutes.
     - Medium
     - Not fixed. The calibration_period testbench times calibration conversions on the wired converter at 132 to 151 ns (R41), so the trim testbench in calibration mode stays on the six comparators.
     - Not built yet: the converter's calibration mode (``unbuilt:bench:calibration``).
   * - R36
     - The model's pedestal slope, -66 mV/V, is about twice the -27 to -31 mV/V of an ideal-gate run on SG13G2, so the relief that the full-scale bound took from it overstated the full scale by 2 to 4%.
     - Low
     - The full-scale bound takes no relief from the slope.
     - tests/test_sizer.py holds each corner's full scale to the hand formula without the slope.
   * - R37
     - d0 reached 90% of VDD 9 to 31 ps after ready's 50% fall, so a register clocked by ready had no setup margin on d0.
     - Low
     - The ready gate holds ready back by two more inverters.
     - benches/clock.sp prints d_lead_ps, from a d pin's 90% rise to ready's 50% fall on the same decision.
   * - R38
     - The sampling pulse is the shortest of the delay line, clk's high time and clk's low time, so a clk duty cycle outside about 17 to 83% cuts it short.
     - Low
     - The clk duty-cycle range is stated in doc/sampling.md, for the datasheet.
     - Not tested.
   * - R39
     - If cal rises before the wait gate fires, clk5 falls, comparator 5 resets and fires again, and that conversion's code is lost.
     - Low
     - cal may change only while clk is low in the sampling phase, and the first two conversions after a change are discarded (doc/sampling.md).
     - Not tested.

What this reader found sound: the SG13G2 pedestal model against ideal-gate runs (the model is the larger by 7 to 48 mV), the lift MIMs' mismatch (about 0.35 mV sigma, an offset common to every comparator), S0's resistance at comparator 5's level (2.3 to 4.3 kohm against the sizer's 3.1 to 6.5 kohm), the SKY130 switch's settling in its pulse (at most 0.4 mV) and its pulse widths (within 5% of the sizer's), the hold of d after the next clk, and the trajectory's later cycles, all well under the supply.

Findings on the wired converter
-------------------------------

A converter wired from the drawn SG13G2 cells found these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R40
     - Vcm missed 20 mV in the converter: unfired comparators' recharging common sources push input-dependent charge.
     - High
     - Drawn drain table; steady overdrive and kick; common-source recharge from the tables.
     - Rows vcm and vcm_zero with goals, fired every period, three corners; test_common_source.
   * - R41
     - At 1/32 of the rate, calibration conversions overran the period at tt and ff_cold: the budget took comparator 5's wait as one bound.
     - High
     - Budget the bit-5 wait gate's settled delay; 1/64.
     - Rows calibration_fired, calibration_spare.
