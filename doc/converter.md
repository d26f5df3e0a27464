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
| Vcm of each cycle | charge conservation on each top plate, with every firing pair's gate-charge change from the tables |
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

## Common mode against ngspice

benches/vcm.sp, written by `catkin-sizer testbenches` from the design point, checks the trajectory on SG13G2 from the sampling on. The two drawn catkin_bootstrap cells sample an input of +21.5 LSB at the inputs' common mode, 0.76 V, through 50 ohm a side, for seven periods, so that each boost MIM reaches its steady charge; the seventh phase is held. Both DACs are drawn from the PDK's cap_cmim at the design point's size, the lift MIMs rise 500 ps after the switches open, the drawn catkin_calsw sits off between the plates, the wiring allowance adds 5 fF a plate to ground and 1 fF between them, and the six extracted comparators catkin_cmp_c5 to catkin_cmp_c0 are clocked 1 ns apart from 1 ns after the switches open. Ideal sources drive the bottom plates through the switching sequence. The testbench prints the common mode just before each comparator's clock edge, and also before the lift (sampled_mv) and each gate's steady overdrive. The stretch rows vcm_CORNER_c5 to vcm_CORNER_c0 read it at tt, ss_hot and ff_cold, and the goals vcm_error_CORNER_cN hold each on its schematic item within 20 mV of the prediction.

The predictions are those of designs/sg13g2/report.md (Common mode). The simulated figures come from the signoff run in the clean-clone CI of commit 236a0e1, 2026-12-22, on the six R and C extracted comparators and the schematics of the other cells.

| Cycle | tt, predicted (mV) | tt, ngspice (mV) | ss_hot, predicted (mV) | ss_hot, ngspice (mV) | ff_cold, predicted (mV) | ff_cold, ngspice (mV) |
|---|---|---|---|---|---|---|
| before the lift | 600.6 | 603.5 | 631.9 | 646.5 | 560.2 | 556.4 |
| c5 | 654.5 | 658.1 | 681.7 | 695.0 | 617.6 | 614.8 |
| c4 | 825.6 | 828.3 | 842.0 | 854.1 | 797.0 | 793.7 |
| c3 | 900.2 | 903.4 | 913.1 | 925.1 | 873.7 | 871.3 |
| c2 | 925.2 | 929.0 | 938.2 | 950.4 | 897.4 | 896.1 |
| c1 | 879.1 | 883.0 | 897.3 | 909.4 | 846.0 | 844.9 |
| c0 | 846.1 | 849.7 | 868.2 | 879.9 | 808.8 | 807.3 |

Every cycle lies within 13.3 mV of its prediction. The error is set before the lift, by the pedestal, and each later cycle carries it: at ss_hot the drawn switches leave the plates 14.6 mV above the sizer's level. The 8 Cu step of the tt run is 362.34 mV against the sizer's 360.16 mV.

## SKY130

The SKY130 design point and trajectory are in designs/sky130/report.md. Their ngspice check needs a SKY130 vcm testbench, which is not built yet, and the SKY130 comparators are simulated at schematic level (doc/comparator.md, SKY130). Their loads on the top plates come from the schematic too, so they carry none of a layout's wiring. On SG13G2 the extracted comparators 5 and 4 load each plate to ground 1.5 and 1.6 times as much as their schematics, and couple the plates three and four times as much (`signoff sim signoff/catkin_sg13g2.toml loading --corner tt`, with and without `--schematic`), so SKY130's full scale will fall once it is laid out.
