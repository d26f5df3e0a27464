# Converter sizing

The converter samples its differential input on the top plates of two capacitive DACs of [8, 4, 2, 1, 1] unit capacitors, as in A 0.95-mW 6-b 700-MS/s Single-Channel Loop-Unrolled SAR ADC in 40-nm CMOS (Section II). Six comparators resolve the six bits in turn, and after each decision one side of the DAC switches, so the top plates' common mode moves in every cycle. The sizer chooses the unit capacitor, the sampling switch and the input common mode Vcm_in, and predicts the common mode that each comparator sees when its clock rises.

You size both kits with `make size`, or one with `catkin-sizer size --kit sg13g2` (or `--kit sky130`). The sizer reads the gm/ID tables in build/tables (doc/gmid.md) and writes designs/KIT/design.json and designs/KIT/report.md. The report gives every bound of the unit capacitor with the one that binds, the top-plate load at each corner, the switch, the full scale of each corner and the trajectory. `catkin-sizer predict --kit sg13g2` then writes signoff/catkin_sg13g2.predictions.toml, which holds the predicted Vcm of every cycle as sign-off goals. CI rebuilds all three files and signoff's rebuilt check holds them to the committed ones.

## Design point

| Quantity | How the sizer gets it |
|---|---|
| Unit capacitor Cu | the largest of the kT/C, matching, smallest-MIM and full-scale bounds, solved with the switch and the lift MIM |
| Sampling switch | on-resistance at ss_hot with its gate at VDD above the input, settling the whole node to 1/4 LSB in an 800 ps pulse (SKY130 2000 ps) less the 120 ps (250 ps) that the gate circuit is sized to rise in; its gate circuit and pedestal in doc/sampling.md |
| Calibration switch | a transmission gate sized for 2.7 kohm at tt with the plates at comparator 5's floor |
| Makeup MIM | as large as the corner with least room allows, none when no MIM fits |
| Input common mode | the highest whose full-scale swing stays under the supply at every corner |
| Vcm of comparator 5 | the input less the switch's pedestal, lifted by a MIM on clkse to the floor (comparator 5's threshold at ss, -40 C and VDD - 10%, plus 0.15 V) at the crossing where the pedestal leaves it lower |
| Vcm of each cycle | charge conservation on each top plate, with every firing pair's gate-charge change from the tables, scaled to a comparator that fires in every conversion by the kick testbench's ratio (kit file, steady_kick), and the charge that the unfired comparators' recharging common sources push onto the plates |
| DAC drivers | the narrowest driver whose settling at ss_hot lies within 5% of the fastest tried (doc/dac.md) |
| OR gates | the widest starving device whose delay covers its bit's settling by 20% at ss_hot and at the crossing, and a calibration current for eight calibration-switch time constants (doc/dac.md) |

The six comparators load each top plate by their load in reset, and the fired ones by their load after firing. benches/loading.sp, written by `catkin-sizer testbenches`, measures each comparator's load to ground and its coupling to the other plate, on SG13G2 on the R and C extracted comparators and on SKY130 on the schematic. Its figures are committed with the runs that made them (designs/sg13g2/comparator_extracted.toml, designs/sky130/comparator_schematic.toml), and a comparator sized to another pair width is scaled from them. The sizer sizes the pairs and solves Cu again until both agree (doc/comparator.md). Each report lists its placeholders in its last table.

### Coupling between the plates

After sampling both top plates float, and each comparator's input pair and wiring couple one to the other. When one plate's bottom plate moves, the other plate follows through that coupling Cc, so a differential step sees Cg + 2 Cc, where Cg is each plate's load to ground, and a common-mode step sees Cg alone. The sizer keeps the two apart for the comparators, the calibration switch and a wiring allowance. The full scale and the unit's full-scale bound take Cg + 2 Cc, and the trajectory takes Cg (designs/KIT/report.md, Top-plate load).

The loading testbench steps one input by 10 mV while the other floats on 100 fF, and solves Cg and Cc from the charge drawn and the share of the step that reaches the floating input. The runs are `signoff sim signoff/catkin_sg13g2.toml loading --corner tt`, `--corner ss_hot` and `--corner ff_cold` on the design point of this document, on 2026-12-21.

| Element at tt | Cg in reset (fF) | Cc in reset (fF) | Cg fired (fF) | Cc fired (fF) |
|---|---|---|---|---|
| catkin_cmp_c5, 3.2 um pair | 4.01 | 0.71 | 5.69 | 0.56 |
| catkin_cmp_c4, 2.4 um pair | 3.32 | 0.65 | 4.61 | 0.56 |
| catkin_cmp_c3, 2.4 um pair | 3.33 | 0.66 | 4.63 | 0.56 |
| catkin_cmp_c2, 2.4 um pair | 3.33 | 0.66 | 4.64 | 0.56 |
| catkin_cmp_c1, 2.4 um pair | 3.33 | 0.65 | 4.62 | 0.56 |
| catkin_cmp_c0, 2.4 um pair | 3.32 | 0.65 | 4.61 | 0.56 |
| calibration switch, off | 2.42 | 0.00 | | |

In reset the pair's sources float, so the pair couples its two gates through the tail node. Once the comparator fires, the tail holds the sources near ground, and what remains is the layout's own coupling. The calibration switch couples nothing that the PDK's models show. The 1 fF allowance between the plates stands in for the layout's buses until the converter is laid out.

The vcm testbench checks the split. With comparator 5 fired and the others in reset, the 8 Cu capacitor's differential step on both floating plates is checked by the stretch row step_8cu of the vcm testbench at tt, and the goal step_8cu_ratio holds it within 2% of the sizer's (Common mode against ngspice).

## Kick in steady firing

In the converter each comparator fires in every conversion, and its pair's common source has recharged only part of the way when it fires again. benches/kick.sp fires each extracted comparator five times on two 60 fF sources 1 mV apart, which a switch resamples to the trajectory's Vcm until 100 ps before each clock, and holds it in reset for as long as the converter does before each clock: comparator 5's start and six equal shares of the six cycles, at the corner. It prints each comparator's kick in its first and fifth firing, over the loading testbench's 950 ps window, and the common source at its fifth clock. The fifth kick over the first is the kit file's steady_kick, by which the sizer scales its gate-charge kick (designs/sg13g2/report.md, Common mode). The figures come from `signoff sim signoff/catkin_sg13g2.toml kick --corner CORNER` at this design point, outside CI (tests/fixtures/steady_firing.toml).

| Corner | c5, first / fifth kick (mV) | c4, first / fifth kick (mV) | c3, first / fifth kick (mV) | c2, first / fifth kick (mV) | c1, first / fifth kick (mV) | c0, first / fifth kick (mV) |
|---|---|---|---|---|---|---|
| tt | -57.5 / -50.3 | -53.8 / -48.2 | -57.0 / -51.7 | -58.1 / -53.0 | -56.2 / -51.2 | -54.9 / -50.0 |
| ss_hot | -53.1 / -46.2 | -49.4 / -44.0 | -52.3 / -47.1 | -53.3 / -48.3 | -51.8 / -46.8 | -50.7 / -45.7 |
| ff_cold | -61.5 / -54.0 | -58.1 / -52.1 | -61.6 / -55.9 | -62.8 / -57.2 | -60.6 / -55.1 | -59.0 / -53.6 |

At the fifth clock the common source stands at 340 to 592 mV at tt, 356 to 586 mV at ss_hot, 312 to 572 mV at ff_cold.

## Common mode against ngspice

benches/vcm.sp, written by `catkin-sizer testbenches` from the design point, checks the trajectory on SG13G2 from the sampling on. The two drawn catkin_bootstrap cells sample the input at the inputs' common mode, 0.76 V, through 50 ohm a side, for seven periods, so that each boost MIM reaches its steady charge; the seventh phase is held. In each of the first six periods the six extracted comparators catkin_cmp_c5 to catkin_cmp_c0 fire 0.5 ns apart from 0.5 ns after the switches open and reset with the next sampling phase, as in the converter; in the held period they fire 1 ns apart from 1 ns after the switches open. Both DACs are drawn from the PDK's cap_cmim at the design point's size, the lift MIMs rise 500 ps after the switches open, the drawn catkin_calsw sits off between the plates, and the wiring allowance adds 5 fF a plate to ground and 1 fF between them. Ideal sources drive the bottom plates through the switching sequence of +21.5 LSB, whose common mode does not depend on the code. The testbench runs an input of +21.5 LSB, then a zero input, and prints the common mode just before each comparator's clock edge (vcm_cN_mv, vcm_zero_cN_mv), each comparator's common source there (tail_cN_mv, tail_zero_cN_mv), the common mode before the lift (sampled_mv) and each gate's steady overdrive.

The stretch rows vcm_CORNER_cN (+21.5 LSB) and vcm_zero_CORNER_cN (zero input) read it at tt, ss_hot and ff_cold, and the goals vcm_error_CORNER_cN and vcm_zero_error_CORNER_cN hold each on its schematic item within 20 mV of the prediction. The predictions (designs/sg13g2/design.json, vcm_testbench_mv) follow the testbench: its DAC steps for both inputs, its timeline and the clock generator's sampling pulse at the corner, with the common sources' recharge of designs/sg13g2/report.md (Common mode). The simulated figures come from the signoff run in the clean-clone CI of commit 162ef67, 2026-12-22, on the six R and C extracted comparators and the schematics of the other cells.

| Corner and input | c5, predicted / simulated (mV) | c4 (mV) | c3 (mV) | c2 (mV) | c1 (mV) | c0 (mV) |
|---|---|---|---|---|---|---|
| tt, +21.5 LSB | 654.5 / 658.6 | 828.4 / 831.8 | 905.3 / 909.4 | 932.5 / 937.5 | 888.4 / 893.8 | 857.1 / 862.6 |
| tt, zero | 654.5 / 658.5 | 838.4 / 841.1 | 922.6 / 924.0 | 950.6 / 952.1 | 906.3 / 906.9 | 874.7 / 874.1 |
| ss_hot, +21.5 LSB | 681.8 / 695.7 | 844.6 / 857.5 | 917.8 / 930.7 | 945.1 / 958.3 | 906.0 / 919.2 | 878.6 / 891.6 |
| ss_hot, zero | 681.8 / 696.9 | 852.5 / 866.0 | 931.7 / 943.7 | 959.8 / 971.5 | 920.5 / 931.2 | 892.9 / 902.2 |
| ff_cold, +21.5 LSB | 617.6 / 615.2 | 800.1 / 797.5 | 879.3 / 877.8 | 905.4 / 905.5 | 856.2 / 857.1 | 821.0 / 822.1 |
| ff_cold, zero | 617.6 / 615.5 | 812.0 / 809.2 | 900.0 / 895.8 | 927.0 / 923.3 | 877.5 / 873.2 | 841.7 / 836.4 |

Every cycle lies within 15.1 mV of its prediction. At ss_hot the error is there before the lift, ahead of any kick or step: the plates stand at 647.1 mV in ngspice (sampled_mv) against the model's 631.9 mV, 0.76 V less its pedestal of -128.1 mV (designs/sg13g2/report.md, Common mode), so ngspice's pedestal is 15.2 mV smaller. The common sources of the unfired comparators, tail_cN_mv and tail_zero_cN_mv, are held against the model's in tests/test_common_source.py (tests/fixtures/vcm_tails.toml): the model stands up to 55 mV higher at comparator 5, and each input's figure less zero input's lies within 16 mV of ngspice's. The 8 Cu step of the tt run is 361.9 mV against the sizer's 360.16 mV.

## SKY130

The SKY130 design point and trajectory are in designs/sky130/report.md. Their ngspice check needs a SKY130 vcm testbench, which is not built yet, and the SKY130 comparators are simulated at schematic level (doc/comparator.md, SKY130). Their loads on the top plates come from the schematic too, so they carry none of a layout's wiring. On SG13G2 the extracted comparators 5 and 4 load each plate to ground 1.5 and 1.6 times as much as their schematics, and couple the plates three and four times as much (`signoff sim signoff/catkin_sg13g2.toml loading --corner tt`, with and without `--schematic`), so SKY130's full scale will fall once it is laid out.
