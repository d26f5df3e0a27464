Design review
=============

Before design work, the plan of the converter was broken against concrete cases by readers who had only the requirements and the plan. Each finding below is a case that fails in the plan as first written, with the fix that the plan now carries. A second reading of the plan added cases S1 to S3. A row whose test is not built yet says so, and its part keeps its ``unbuilt:`` row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Calibration at the full rate: through a 2.7 kohm S0 the top plates still differ by 12.6 mV 250 ps after the 8 Cu step, and near-zero inputs make the six decisions about 700 ps longer at ss_hot, so the trims settle on residues and unfinished conversions.
     - High
     - Calibration runs at fs/8 or slower with VB at its calibration setting, so every OR delay exceeds eight S0 time constants. The calibration bench prints the top-plate difference at each firing.
     - The comparator alone calibrates at a 2 ns clock in both forms (doc/comparator.md). The converter's calibration mode is not built yet (``unbuilt:bench:calibration``).
   * - R2
     - A 64-point FFT record: an ideal 6-bit quantiser gives 40.8 to 46.9 dB SFDR depending on the input phase, so a perfect converter can fail the sfdr row.
     - High
     - The record is 128 points with 61 cycles, and the Python FFT step is held to an ideal quantiser over 16 phases.
     - src/catkin_sizer/spectrum.py takes the 128-point record. tests/test_behaviour.py holds an ideal 6-bit quantiser over 16 input phases spread across one sample step at or above 44.45 dB SFDR (the review's 44.5 dB is rounded, and the least found is 44.49 dB) and its SNDR within 1.5 dB of 6.02 N + 1.76 dB less the back-off. The sizer predicts the figures of the design point (designs/KIT/report.md). The fft testbench is not built yet (``catkin_sg13g2:spec:sfdr``).
   * - R3
     - The shaper rests at mid-code, so every charge above 10 to 13 fC reads code 63.
     - High
     - The shaper's output rests near the converter's negative end, and peak_over_fs is the swing from that level. See also S2.
     - Not built yet (``unbuilt:csa:sizing``, ``unbuilt:bench:chain``).
   * - R4
     - The Vcm predictions had no bench that prints a Vcm.
     - Medium
     - The settling bench prints vcm_c5_mv to vcm_c0_mv and kickback_mv.
     - Not built yet (``unbuilt:predictions:vcm``).
   * - R5
     - CI over 60 minutes: the plan's own figures add to 55 minutes on 8 cores and 100 on 2.
     - High
     - Budgets are kept in CPU-minutes with a 2-core column, searches are noise-free bisections, noise changes once a conversion, and CI prints the wall and CPU time of every step.
     - .ci/run prints each step's times. The comparator's offset, trim, calibration and mismatch searches in CI are noise-free bisections (benches/comparator.sp, benches/trim.sp, benches/mismatch.sp), and the noise bench sizes the sources once. The full calibration with noise runs outside CI (``make calibrate``), as does the 300-sample mismatch run (``make mc``).
   * - R6
     - At Vcm_in = VDD/2, comparator 5 sits at 0.54 V at VDD - 10% and takes 593 ps at ss_hot and 1192 ps at the ss, -40 C crossing.
     - High
     - Vcm_in has a floor of 0.70 V, set by comparator 5 at ss and -40 C, and the sampling pulse is 800 ps.
     - Comparator 5 is sized at 0.70 V and 1.08 V. Its decision time against Vcm is printed by the comparator bench at every corner, and the stretch row decision_c5 holds it (met at tt and ff_cold, missed at ss_hot with 533 ps). doc/comparator.md gives the crossing runs.
   * - R7
     - A trim search past the trim range finds no crossing, which voids the run and turns the skewed-pair fault into a crash.
     - Medium to high
     - Every search ends at its limits and prints the offset left, and measures that may find no crossing are listed in the bench's may_fail.
     - benches/comparator.sp, benches/trim.sp, benches/mismatch.sp and benches/calibration.sp end at their windows or trim limits and print the offset left, and the decision measure is in may_fail. tests/test_benches.py plants offsets just past each window and past the trim reach in both directions, and the fault skewed_pair is caught by the row cal_residual with 80.8 to 89.3 mV left (signoff run).
   * - R8
     - The smallest MIM leaves Cp over budget: with 33 fF of fixed top-plate load, beta falls to 0.51 and the full scale to 1.23 V.
     - High
     - The unit capacitor gets a fourth bound from the fixed Cp at the fast-capacitor corner, and a MIM to ground makes up the rest of Cp.
     - ``catkin-sizer size`` takes the bound from the fixed load at ff_cold and reports each bound with the binding one (designs/KIT/report.md). tests/test_sizer.py puts the full-scale bound one grid step above and below the smallest MIM and checks which binds, and holds every corner's full scale at or above the one the testbench drives. Comparator 5's input capacitance comes from benches/loading.sp on the extracted layout.
   * - R9
     - Kickback of about 40 mV a firing on 60 fF top plates, of which a gate-drain model predicts only two thirds.
     - High
     - Kickback is modelled as the input pair's whole gate-charge change, and its differential part enters the behavioural loop.
     - The sizer's trajectory takes each firing pair's gate charge from the tables, and tests/test_sizer.py holds that charge at 0.70 V to the 4.0 fC that benches/loading.sp measures on the extracted comparator. benches/vcm.sp fires six extracted comparators on the sized DAC, and the goals vcm_error_c5 to vcm_error_c0 hold the predicted Vcm within 20 mV (signoff run, doc/converter.md). The differential part of the kick in the behavioural loop is not built yet.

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
     - Not built yet: the converter and its calibration bench (``unbuilt:bench:calibration``).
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

After comparator 5 was laid out, extracted and characterised, the rest of the converter was worked through again against its figures, with short ngspice runs on the extracted comparator and a small Python model (R10 to R14), and a study of the comparator's speed over 120 sizings on the schematic (R15).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R10
     - Six extracted comparators load each top plate with 5.5 fF in reset, so the fixed top-plate load is 42.7 fF a side with the off switch and the wiring. With a 3.2 fF unit the full scale is 1.31 V at tt and 1.37 V at ff_cold against the 1.40 V and 1.54 V that the testbench drives, and an ideal quantiser gives 29.8 dB SNDR at ff_cold. The larger total capacitance also leaves a 1.8 kohm switch 1160 ps to settle in an 800 ps pulse.
     - High
     - The sizer takes the fixed load from the extracted input capacitance and solves the unit capacitor (at least 4.15 fF) together with the sampling switch's width, whose off capacitance adds to the load. Smaller pairs on comparators 4 to 0 may lower the bound.
     - ``catkin-sizer size`` solves the unit with the switch width from the extracted input capacitance (designs/sg13g2/comparator_extracted.toml) and prints the full scale of every corner. tests/test_sizer.py holds each corner's full scale at or above vfs vdd / vdd_nom, holds the switch's on-resistance to its own ngspice run, and holds the committed design points to what the sizer writes. The fft testbench's per-corner full scale is not built yet.
   * - R11
     - Under the converter's loads comparator 5 takes 671 ps at ss_hot (floating plate, 100 ps clock edge, 15 fF on each output) against 530 ps on the testbench, and the six decisions along the trajectory take 3543 ps, which leaves 51 ps for each of five DAC and OR waits.
     - High
     - Each comparator output drives only its OR gate's input. The DAC switch drivers and the d pin hang on buffers of their own with a stated largest load, and each OR gate ends in a driver that sharpens the next clock. The sizer prints the per-cycle budget at ss_hot.
     - doc/comparator.md lists what each comparator output drives, and benches/comparator.sp loads both outputs with that largest load of 10 fF. The sizer's timing budget (designs/KIT/report.md, Timing) takes each comparator with 10 fF on its output, two buffer delays to the DAC drivers, and an OR delay of 1.2 times its bit's settling, at ss_hot and at the crossing. tests/test_timing.py holds the decision model to the extracted comparator testbench within 10% at tt, ss_hot and ff_cold, its pair current and tail node to benches/integrating_stage.sp, and the MSB settling to an ngspice run of its driver. benches/decision.sp times all six extracted comparators 1 mV past their offsets with 10 fF on each output, and the goals decision_ratio_tt_c5 to c0 and decision_ratio_ss_hot_c5 to c0 hold each within 30% of the model (signoff run; doc/comparator.md, Decision times). Not built yet: the buffers and the clock generator (``unbuilt:adc:clock_ready``), the OR gates (``unbuilt:sizer:or_delays``) and the settling testbench that holds the table (``catkin_sg13g2:spec:settling``).
   * - R12
     - At ss, -40 C and 1.08 V comparator 5 takes 712 to 796 ps between 0.70 and 0.87 V, so six decisions take 4388 ps on the testbench and 5097 ps under real loads, over the 3800 ps for six cycles.
     - High for the crossing study
     - The sizer chooses Vcm_in between 0.70 and 0.80 V and the comparators from the budget at this crossing. A crossing that stays out of reach is listed with its best figure.
     - The comparator testbench runs at the crossing on the extracted comparator (doc/comparator.md). The sizer's budget at the crossing and its trials of Vcm_in up to the ceiling and of wider pairs are in designs/KIT/report.md (Timing), with the slack and the metastability rate, and tests/test_timing.py holds the regeneration constant at the crossing above that at ss_hot. With the decision model held to the six extracted comparators, the sizer's budget at the crossing is 60 ps over the 3800 ps (``make size``, designs/sg13g2/report.md, Timing); Vcm_in sits at its ceiling, and pairs and inverters twice as wide do not close it (Trials). The converter's crossing study is not built yet (``unbuilt:study:corner_crossings``).
   * - R13
     - Fired, reset for 500 ps and fired again at ss_hot, comparator 5 keeps +3.9 or -4.0 mV of offset after a 1 or a 0, about 0.18 LSB of DNL that tracks the signal near Nyquist. After 300 ps it repeats its last decision.
     - High
     - Wider reset devices or equalising devices across the drains and the latch nodes, and a reset window of at least 700 ps at ss_hot inside the sampling pulse.
     - benches/memory.sp fires each of the six comparators twice with a 700 ps reset at ss_hot. On the extracted layout comparator 5 left -0.95 mV with the first 0.5 um reset devices (`signoff sim signoff/catkin_sg13g2.toml memory --corner ss_hot`, 2026-12-20), so they are now 0.75 um, and the rows memory_c5 to memory_c0 of signoff/catkin_sg13g2.toml hold each memory within 0.5 mV. tests/test_benches.py checks the sense of the figure and that a 300 ps reset leaves more than 5 mV.
   * - R14
     - The charge that the fired pair moves rises with the common mode, from 4.0 fC at 0.70 V to 5.2 fC at 1.05 V, so a flat kick model is 21 to 38 mV off at comparator 0, past the 20 mV tolerance of the Vcm predictions. Most of the kick arrives before the comparator's own decision.
     - High
     - The kick is the input pair's whole gate-charge change at each cycle's Vcm, from cgg in the gm/ID tables scaled with the pair's width, and the fired pair's input capacitance adds to the total. A cycle's Vcm is read at the rising edge of its comparator's clock, and each comparator is sized at that Vcm less its own kick.
     - The sizer integrates each cycle's gate charge from the tables at that cycle's Vcm (designs/KIT/report.md). tests/test_sizer.py holds the charge at 0.70 V to the extracted comparator's 4.0 fC and checks that it grows with Vcm, and that a cycle's Vcm is read before its own kick. benches/vcm.sp, with six extracted comparators firing in turn on the sized DAC, holds the predicted Vcm of every cycle within 20 mV at tt through the goals vcm_error_c5 to vcm_error_c0 (signoff run).
   * - R15
     - A budget of six decisions at 1 mV is the wrong worst case. In a binary search at most one residue of a conversion is near zero, so six decisions at 1 mV (4210 ps at ss and -40 C) overstate one at 1 mV and five at 10 mV (2824 ps), while the metastability rate goes unstated. Widening the tail, latch or reset devices moves the decision by at most 2%.
     - High for the plan
     - The budget takes one decision at 1 mV in the worst cycle and the smallest possible residue in the other five, and prints the metastability rate that the slack leaves. Faster decisions come from the input pair and the output inverter, traded against the unit capacitor through the input capacitance.
     - The sizer's budget puts the 1 mV decision in each cycle in turn, the others at the smallest residue a binary search leaves them, and reports the worst with the metastability rate of its slack (designs/KIT/report.md, Timing). tests/test_timing.py checks those residues, the picks of the worst and least in both orders, a slack just either side of zero, the regeneration constant against the review's 58 ps. Not built yet: the settling testbench that puts the near-zero residue in each cycle in turn (``catkin_sg13g2:spec:settling``).

Findings on the comparator's topology and the converter's remaining cells
-------------------------------------------------------------------------

A transistor-level study of a double-tail comparator at the slow-cold crossing (R16), and a reading of the plan of the DAC drivers, OR gates, bootstrapped switch, clock generator and calibration mode with hand calculations and short ngspice runs on the SG13G2 models (R17 to R21).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R16
     - A double-tail comparator with comparator 5's input pair decides only 1.37 to 1.64 times faster than the StrongARM at ss, -40 C and 1.08 V, and no faster at tt, at about six times the energy and a tenth of the trim reach. The sizer's model had put it at 1.9 times.
     - High for the plan
     - The StrongARM stays. The crossing is closed, or shown out of reach, by the clock generator, which states the margin that d and ready need and sets the sampling pulse at each corner. The sizer's double-tail trial is dropped.
     - The double-tail model and its trial are gone from the decision model (src/catkin_sizer/comparator.py) and from designs/KIT/report.md (Trials). Not built yet: the clock generator (``unbuilt:adc:clock_ready``) and the settling testbench at ss, -40 C and 1.08 V with the near-zero residue in each cycle in turn (``unbuilt:study:corner_crossings``).
   * - R17
     - The OR delay is sized from the bare comparator output, while the DAC driver sits behind a buffer of about 101 ps at ss_hot. With an OR delay of 1.2 times the RC settling, bit 5's OR fires when about 9 of its 16 LSB are still to settle.
     - High
     - Each bit's settling is measured from its comparator's output edge, through the buffer and the driver, and its OR delay is sized above that with margin. The settling goals and the or_delay_b3 patch use the same edge.
     - Not built yet: the OR gates and drivers (``unbuilt:sizer:or_delays``), the settling predictions (``unbuilt:predictions:settling``), the settling testbench (``catkin_sg13g2:spec:settling``) and the fault (``unbuilt:fault:or_delay_b3``).
   * - R18
     - The sampling switch's channel charge and gate feedthrough drop the top plates by 140 to 210 mV over the corners (168 to 176 mV at tt on 96 fF), so comparator 5 works below its 0.70 V floor and every Vcm prediction is 7 to 10 times its 20 mV tolerance off. The pedestal's slope of -39 to -53 mV/V shrinks the sampled difference by 3.9 to 5.3%.
     - High
     - The sizer takes the pedestal from the tables as the first step of the trajectory, chooses Vcm_in for the top plates after it, and sizes S0 at that level. The slope enters the full-scale bound.
     - Not built yet: the bootstrapped switch and its testbench (``unbuilt:sizer:bootstrap``) and the settling testbench that reads vcm_c5 on the converter (``catkin_sg13g2:spec:settling``).
   * - R19
     - The converter's full scale differs from the testbench's by several percent at every corner, so INL against the testbench's LSB is 0.92 to 1.71 LSB at codes 16 and 48 for a perfect converter, and an input set at a nominal transition gives comparator 4 a residue of 28 to 37 mV instead of 1 mV.
     - High
     - INL is taken against the end-point line of the measured transitions T(1) and T(63), and every near-zero residue is found by bisection of the input on the converter.
     - The behavioural loop already takes INL against the end-point line (src/catkin_sizer/behaviour.py, tests/test_behaviour.py). Not built yet: the carry and settling testbenches (``catkin_sg13g2:spec:carry_inl``, ``catkin_sg13g2:spec:settling``).
   * - R20
     - Three corners of the fft, settling and carry testbenches take about 42 CPU-minutes against the converter's line of 22, and CI then needs 115 to 120 CPU-minutes, 60 to 62 minutes on 2 cores.
     - High
     - One extracted fft run is timed before the testbenches are written and the line is set from it. The comparator testbenches stay within their 18 CPU-minutes, each fault simulates only the row that it must fail, and bisections stop at the resolution the row needs.
     - .ci/run prints each step's wall and CPU time. The comparator testbenches' print steps are set from recorded comparisons at a fine and a coarse step, each named in its testbench. The converter's testbenches and their timed run are not built yet (``catkin_sg13g2:spec:sndr``).
   * - R21
     - A fixed VB near threshold cannot serve calibration at cold: a starving device at 0.45 V carries 3.2 uA at ff_cold and 0.09 uA at ss and -40 C, so five OR delays take about 90 ns against the 40 ns period at fs/8, and in normal mode they grow by about 670 ps at the crossing.
     - High
     - The OR delays of both modes come from a bias that tracks the corner, or from switched load capacitance. The sizer computes both modes' delays at every corner and at the crossing, with at least eight S0 time constants and a conversion within the calibration period in calibration mode.
     - Not built yet: the OR gates and their bias (``unbuilt:sizer:or_delays``) and the short calibration at ss and -40 C in the corner study (``unbuilt:study:corner_crossings``).
