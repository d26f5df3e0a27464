# Converter sizing

The converter samples its differential input on the top plates of two capacitive DACs of [8, 4, 2, 1, 1] unit capacitors, as in A 0.95-mW 6-b 700-MS/s Single-Channel Loop-Unrolled SAR ADC in 40-nm CMOS (Section II). Six comparators resolve the six bits in turn, and after each decision one side of the DAC switches, so the top plates' common mode moves in every cycle. The sizer chooses the unit capacitor, the sampling switch and the input common mode Vcm_in, and predicts the common mode that each comparator sees when its clock rises.

You size both kits with `make size`, or one with `catkin-sizer size --kit sg13g2` (or `--kit sky130`). The sizer reads the gm/ID tables in build/tables (doc/gmid.md) and writes designs/KIT/design.json and designs/KIT/report.md. The report gives every bound of the unit capacitor with the one that binds, the top-plate load at each corner, the switch, the full scale of each corner and the trajectory. `catkin-sizer predict --kit sg13g2` then writes signoff/catkin_sg13g2.predictions.toml, which holds the predicted Vcm of every cycle as sign-off goals. CI rebuilds all three files and signoff's rebuilt check holds them to the committed ones.

## Design point

| Quantity | How the sizer gets it |
|---|---|
| Unit capacitor Cu | the largest of the kT/C, matching, smallest-MIM and full-scale bounds, solved with the switch |
| Sampling switch | on-resistance at ss_hot with its gate at VDD above the input, settling the whole node to 1/4 LSB in the sampling pulse less the bootstrapped gate's rise |
| Calibration switch | a transmission gate sized for 2.7 kohm at tt |
| Makeup MIM | as large as the corner with least room allows, none when no MIM fits |
| Vcm_in | the floor (comparator 5's threshold at ss, -40 C and VDD - 10%, plus 0.15 V), the midpoint or the ceiling, whichever converts fastest at the slow-cold crossing |
| Vcm of each cycle | charge conservation on each top plate, with every firing pair's gate-charge change from the tables |

The six comparators load each top plate by their input capacitance in reset, and the fired ones by their capacitance after firing. On SG13G2 the figures of the extracted comparator 5 (designs/sg13g2/comparator_extracted.toml, which names the loading runs that gave them) are scaled to each comparator's pair, and the sizer sizes the pairs and solves Cu again until both agree (doc/comparator.md). SKY130 has no extracted comparator yet, so its loads come from the tables at the sized pairs. Each report lists its placeholders in its last table.

## Common mode against ngspice

benches/vcm.sp, written by `catkin-sizer testbenches` from the design point, checks the trajectory on SG13G2. It draws both DACs from the PDK's cap_cmim at the design point's size, with a capacitor for the switches and the wiring, and puts the six extracted comparators catkin_cmp_c5 to catkin_cmp_c0 on the top plates, clocked 1 ns apart. Ideal sources in the testbench drive the bottom plates through the switching sequence of an input of +21.5 LSB. The testbench prints the common mode just before each comparator's clock edge. The stretch rows vcm_c5 to vcm_c0 read it at tt, and the goals vcm_error_c5 to vcm_error_c0 hold each within 20 mV of the prediction.

The predictions are those of designs/sg13g2/report.md (Common mode), at the Vcm_in of 0.80 V that the sizer chose. The simulated figures come from `signoff run signoff/catkin_sg13g2.toml` (tt) and `signoff sim signoff/catkin_sg13g2.toml vcm --corner ss_hot` and `--corner ff_cold`, on the six R and C extracted comparators, run on 2026-12-21.

| Cycle | tt, predicted (mV) | tt, ngspice (mV) | ss_hot, predicted (mV) | ss_hot, ngspice (mV) | ff_cold, predicted (mV) | ff_cold, ngspice (mV) |
|---|---|---|---|---|---|---|
| c5 | 800.0 | 800.0 | 800.0 | 800.0 | 800.0 | 800.0 |
| c4 | 947.4 | 946.4 | 940.2 | 939.5 | 951.1 | 950.0 |
| c3 | 1008.6 | 1008.5 | 999.7 | 999.9 | 1011.8 | 1012.0 |
| c2 | 1023.7 | 1025.4 | 1016.5 | 1018.0 | 1023.6 | 1026.3 |
| c1 | 973.1 | 976.8 | 972.3 | 974.6 | 966.2 | 972.2 |
| c0 | 935.2 | 940.1 | 939.6 | 942.2 | 922.4 | 930.6 |

Every cycle lies within 8.2 mV of its prediction at all three corners, and within 4.9 mV at tt, where the goals judge it. The model's kick of comparator 5 at tt is -31.8 mV against -33.6 mV in the testbench. The decisions of the cycles with a residue of half an LSB vary with the corner, which moves the common mode only through the differential part of the kick.

## SKY130

The SKY130 design point and trajectory are in designs/sky130/report.md. Their ngspice check needs a SKY130 vcm testbench, which is not built yet; the SKY130 comparators are simulated at schematic level (doc/comparator.md, SKY130).
