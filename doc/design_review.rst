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
     - Not built yet (the fft bench, ``catkin_sg13g2:spec:sfdr``).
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
     - Comparator 5's input capacitance, in reset and while firing, is measured by benches/loading.sp (doc/comparator.md). The DAC sizing is not built yet (``unbuilt:sizer:cdac_unit``).
   * - R9
     - Kickback of about 40 mV a firing on 60 fF top plates, of which a gate-drain model predicts only two thirds.
     - High
     - Kickback is modelled as the input pair's whole gate-charge change, and its differential part enters the behavioural loop.
     - benches/loading.sp measures comparator 5's kickback onto a 60 fF source, common-mode and differential (doc/comparator.md). The model is not built yet (``unbuilt:sizer:vcm_trajectory``).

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
