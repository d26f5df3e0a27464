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
| Vcm of each cycle | charge conservation on each top plate, with every firing pair's gate-charge change from the tables, scaled to a comparator that fires in every conversion by the kick testbench's ratio (kit file, steady_kick) |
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
| ss_hot | -53.1 / -46.2 | -49.4 / -44.0 | -52.2 / -47.0 | -53.3 / -48.2 | -51.8 / -46.7 | -50.7 / -45.7 |
| ff_cold | -61.5 / -54.0 | -58.1 / -52.1 | -61.6 / -55.9 | -62.8 / -57.2 | -60.6 / -55.1 | -59.0 / -53.6 |

At the fifth clock the common source stands at 340 to 592 mV at tt, 355 to 585 mV at ss_hot, 312 to 572 mV at ff_cold.

## Common mode against ngspice

benches/vcm.sp, written by `catkin-sizer testbenches` from the design point, checks the trajectory on SG13G2 from the sampling on. The two drawn catkin_bootstrap cells sample the input at the inputs' common mode, 0.76 V, through 50 ohm a side, for seven periods, so that each boost MIM reaches its steady charge; the seventh phase is held. In each of the first six periods the six extracted comparators catkin_cmp_c5 to catkin_cmp_c0 fire 0.5 ns apart from 0.5 ns after the switches open and reset with the next sampling phase, as in the converter; in the held period they fire 1 ns apart from 1 ns after the switches open. Both DACs are drawn from the PDK's cap_cmim at the design point's size, the lift MIMs rise 500 ps after the switches open, the drawn catkin_calsw sits off between the plates, and the wiring allowance adds 5 fF a plate to ground and 1 fF between them. Ideal sources drive the bottom plates through the switching sequence of +21.5 LSB, whose common mode does not depend on the code. The testbench runs an input of +21.5 LSB, then a zero input, and prints the common mode just before each comparator's clock edge (vcm_cN_mv, vcm_zero_cN_mv), each comparator's common source there (tail_cN_mv, tail_zero_cN_mv), the common mode before the lift (sampled_mv) and each gate's steady overdrive.

The stretch rows vcm_CORNER_cN (+21.5 LSB) and vcm_zero_CORNER_cN (zero input) read it at tt, ss_hot and ff_cold. The goals vcm_error_CORNER_cN and vcm_zero_error_CORNER_cN hold each on its schematic item within 20 mV of the prediction, but for the zero-input cycles that miss, which keep their limits on their rows and are listed in signoff/pending (``misses:sg13g2:vcm_prediction``).

The predictions are those of designs/sg13g2/report.md (Common mode). The simulated figures come from the signoff run in the clean-clone CI of commit 34767f4, 2026-12-22, on the six R and C extracted comparators and the schematics of the other cells.

| Cycle | tt, predicted (mV) | tt, +21.5 LSB (mV) | tt, zero (mV) | ss_hot, predicted (mV) | ss_hot, +21.5 LSB (mV) | ss_hot, zero (mV) | ff_cold, predicted (mV) | ff_cold, +21.5 LSB (mV) | ff_cold, zero (mV) |
|---|---|---|---|---|---|---|---|---|---|
| c5 | 654.5 | 658.6 | 658.5 | 681.7 | 695.7 | 696.9 | 617.6 | 615.2 | 615.5 |
| c4 | 828.3 | 831.8 | 841.1 | 844.4 | 857.5 | 866.0 | 800.1 | 797.5 | 809.2 |
| c3 | 905.0 | 909.4 | 924.0 | 917.3 | 930.7 | 943.7 | 879.2 | 877.8 | 895.8 |
| c2 | 932.0 | 937.5 | 952.1 | 944.3 | 958.3 | 971.5 | 905.3 | 905.5 | 923.3 |
| c1 | 887.8 | 893.8 | 906.9 | 905.0 | 919.2 | 931.1 | 856.1 | 857.1 | 873.2 |
| c0 | 856.5 | 862.6 | 874.1 | 877.6 | 891.6 | 902.2 | 820.8 | 822.1 | 836.4 |

At +21.5 LSB every cycle lies within 14.2 mV of its prediction. At zero input the row fails in the converter's conditions: tt c2 lies 20.1 mV and ss_hot c4 to c0 21.6 to 27.2 mV above the prediction. Against +21.5 LSB, the zero input gains 7 to 11 mV in comparator 5's cycle and 5 to 6 mV in comparator 4's, and little after. In a tt run of this testbench with its waveforms written (outside CI, 2026-12-22), the common mode moved -8.4 mV at +21.5 LSB and +2.8 mV at zero input in the 300 ps after the 8 Cu step, while c5's kick was -18.4 and -19.8 mV: the unfired comparators draw charge after a step by an amount that depends on the plates' differential, which the sizer's loads, taken at a balanced input, leave out. The 8 Cu step of the tt run is 361.9 mV against the sizer's 360.16 mV.

## SKY130

The SKY130 design point and trajectory are in designs/sky130/report.md. Their ngspice check needs a SKY130 vcm testbench, which is not built yet, and the SKY130 comparators are simulated at schematic level (doc/comparator.md, SKY130). Their loads on the top plates come from the schematic too, so they carry none of a layout's wiring. On SG13G2 the extracted comparators 5 and 4 load each plate to ground 1.5 and 1.6 times as much as their schematics, and couple the plates three and four times as much (`signoff sim signoff/catkin_sg13g2.toml loading --corner tt`, with and without `--schematic`), so SKY130's full scale will fall once it is laid out.
