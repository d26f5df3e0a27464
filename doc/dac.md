# DAC, drivers and OR gates

The converter's two capacitive DACs of [8, 4, 2, 1, 1] Cu sit in one cell, catkin_cdac. Each bit that moves a capacitor has a cell of its own, catkin_drv_b5 to catkin_drv_b1, with the DAC buffers and bottom-plate drivers of both sides. The decision of comparator k drives its bit's DAC buffer, and through a dynamic OR gate, catkin_or_bk, it clocks comparator k-1 (A 0.95-mW 6-b 700-MS/s Single-Channel Loop-Unrolled SAR ADC in 40-nm CMOS, Section III.B). Every cell is rendered for both kits from the design point by `catkin-sizer netlist`, with the sizes that `catkin-sizer size` chose (designs/KIT/report.md, DAC drivers and OR gates).

## Cells

| Cell | Ports | Contents |
|---|---|---|
| catkin_cdac | top_p top_n, bottom8_p bottom4_p bottom2_p bottom_left_p bottom_right_p, the same of the n side, vss | both DACs on cap_cmim (SG13G2) or sky130_fd_pr__cap_mim_m3_1 (SKY130), top plate on the MIM's top plate, and the makeup MIM where the sizer takes one |
| catkin_drv_b5 to b1 | dp dn clkse bottom_p bottom_n reference vdd vss | each side's DAC buffer and driver; reference is vrefh for bits 5 to 2 and vrefm for bit 1 |
| catkin_or_b5 to b1 | dp dn clkse vb clk vdd vss | the dynamic OR of comparator k's outputs, reset while clkse is low, ending in the next comparator's clock driver |
| catkin_or_bias | vb vdd vss | the replica of the starving devices, diode-connected on the vb pin, with a MOS capacitor on the line |
| catkin_dbuf | in out vdd vss | the d buffer, one on each comparator output, for 20 fF on the pin |

## Switching

Sampling is on [0, 0, 0, 1, 1/2]. The 8, 4 and 2 Cu of the lower side rise from ground to vrefh, so dp drives the n side's driver and dn the p side's. The left unit of the higher side falls from vrefh to ground, and the right unit from vrefm to ground, so dp drives the p side there.

| Bit | Step on the plates | Buffer | Driver |
|---|---|---|---|
| b5, b4, b3 | 16, 8 and 4 LSB | a NAND of the decision and clkse | PMOS from vrefh, NMOS holding ground while sampling |
| b2 | 2 LSB | the NAND and an inverter | NMOS to ground, PMOS of half its width holding vrefh while sampling |
| b1 | 1 LSB | the NAND and an inverter | NMOS to ground, and a transmission gate that holds the unit at vrefm until the bit moves |

The NAND puts every driver into its sampling state as soon as clkse falls, so the bottom plates return without waiting for their comparators to reset (design review R27). The holding PMOS of b2 sits on vrefh and fights the driver until the gate nears the supply, so it is kept at half the driver's width.

The vrefm gate is the narrowest that brings the right unit back from ground within half the sampling window at every corner of the specification, 1.5 um a side on SG13G2. At ss, -40 C and 1.08 V, VDD/2 leaves both of its devices near threshold, and the return takes 3.3 ns against the 700 ps window (design review R28), so that crossing is listed in signoff/pending. On SKY130 it takes 7.0 ns there against 1750 ps.

## OR gates

Each OR gate precharges its dynamic node through a PMOS while clkse is low, so the next comparator's clock stays low and that comparator resets. Either decision then pulls the node down through its input NMOS and a starving NMOS of L = 1 um, whose gate is the vb line. Three inverters drive the next comparator's clock. A PMOS on clkse lifts the last inverter's input as soon as clkse falls, so the clock falls without waiting for the dynamic node, and the reset path stays short inside the sampling pulse (design review R13).

Every starving device copies the one replica in catkin_or_bias, which the current into the vb pin biases. The delays therefore follow that current and not a gate voltage near threshold, which would carry 35 times more current at ff_cold than at ss and -40 C (design review R21). You set the current for each mode.

| Mode | vb current, SG13G2 | vb current, SKY130 | Clock, SG13G2 | Clock, SKY130 |
|---|---|---|---|---|
| normal | 20 uA | 20 uA | the rate | the rate |
| calibration | 0.03817 uA | 0.4639 uA | 1/64 of the rate | 1/8 of the rate |

The calibration figures are those of designs/KIT/report.md (OR gates) at this design point; the sizer chooses them again whenever it sizes.

The starving device of each gate is the widest whose delay covers its bit's settling with 20% to spare at ss_hot and at the slow-cold crossing. In calibration the sizer lowers the current until every OR delay at every corner is at least eight time constants of the calibration switch on the two plates, with three sigmas of the starving device's current spread against the replica. Each calibration conversion must then end within the calibration period, the sampling period times the calibration divider, the least power of two from 8 that holds every conversion with a tenth to spare (designs/KIT/report.md, OR gates). In calibration comparator 5 waits for the wait gate, a second bit-5 OR gate, so the budget takes bit 5's calibration delay for the wait. In repeated conversions each gate's kick leaves the vb line below its rest, and the drawn wait grows over the first three conversions. The kit file holds that growth as a settled factor, the longest wait of conversions 2 to 8 over the model's bit-5 delay, and the budget takes it on the wait and on every OR delay. SKY130 has no calibration_period testbench and takes a factor of 1.

The starving device sits below the inputs with its source on vss. A trial drawing put it on the dynamic node, where the node shares no charge with the node below it, but its gate-drain capacitance then swung the shared vb line each time a gate fired, and the OR delays grew from 324 to 650 ps over the five bits of a conversion (`signoff sim signoff/catkin_sg13g2.toml dac --corner tt` on that drawing, not kept).

## Testbench

benches/dac.sp (benches/sky130/dac.sp for SKY130) is generated by `catkin-sizer testbenches` from the design point. It holds the top plates at Vcm_in until they float, with the six comparators on them, and drives each bit's DAC buffer and OR gate with a comparator-like edge, a 40 ps ramp at 200 MS/s, 1 ns after the one before. The comparators on the plates fire late in each bit's window, so that their kick never lands inside a settling window, and each OR gate clocks an extracted copy of the next comparator off the plates. The d buffers drive 20 fF each. ngspice's print step is 2 ps, which the quarter-LSB crossing needs.

| Figure | What it is |
|---|---|
| t_b5_ps to t_b1_ps | from the edge's half-supply crossing to the last time the plates' difference lay more than a quarter LSB from its settled value |
| or_b5_ps to or_b1_ps | from the same edge to the next comparator's clock at half supply |
| or_over_settling_b5_ps to b1 | the OR delay less the settling, printed by the rows or_after_settling_b5 to b1 |
| clock_edge_b5_ps to b1 | the next comparator's clock from 10% to 90% |
| or_reset_b5_ps to b1 | from clkse falling to the next comparator's clock at half supply |
| load_b5_ff to b1 | the charge that the edge draws, over the supply: one comparator output's load |

A quarter LSB is that of the specification's full scale, scaled with the supply as the DAC steps are. The cells of this document have no layout yet, and signoff fails a row on a cell without one even where its schematic meets it, so the rows or_after_settling_b5 to b1 are printed and the goals or_over_settling_b5 to b1 hold their schematic items, the least over the three corners, above zero. The goals settling_ratio_tt_b5 to b1 and settling_ratio_ss_hot_b5 to b1 hold the sizer's settling within 30% of the testbench on SG13G2.

## Results

The figures come from `signoff run signoff/catkin_sg13g2.toml` and `signoff run signoff/catkin_sky130.toml` in the clean-clone CI run of commit 236a0e1, 2026-12-22, with the six comparators R and C extracted on SG13G2 and every cell at schematic level on SKY130. The sizer's figures are those of designs/KIT/report.md.

### Settling on SG13G2

| Bit | tt, sizer (ps) | tt, testbench (ps) | ss_hot, sizer (ps) | ss_hot, testbench (ps) | ff_cold, sizer (ps) | ff_cold, testbench (ps) |
|---|---|---|---|---|---|---|
| b5 | 198.7 | 200.4 | 311.7 | 306.5 | 128.9 | 134.5 |
| b4 | 152.5 | 143.8 | 240.1 | 224.5 | 99.2 | 95.6 |
| b3 | 113.2 | 100.9 | 178.3 | 158.7 | 74.0 | 69.3 |
| b2 | 102.3 | 115.5 | 162.5 | 187.5 | 68.0 | 67.0 |
| b1 | 116.4 | 110.4 | 181.2 | 172.4 | 79.4 | 77.1 |

The testbench lies within 0.89 to 1.15 times the sizer at tt and ss_hot, where the goals settling_ratio_tt_b5 to b1 and settling_ratio_ss_hot_b5 to b1 hold it within 30%. tests/test_dac.py holds bit 5 at ss_hot to a hand calculation of the saturated charge and the triode tail and to an ngspice run of its drawn driver alone. The on-resistance alone, times the node and ln 64, falls well short of the sizer's settling after the buffer, because the driver carries its saturation current over most of the swing, so that test is listed as a miss.

### OR delays on SG13G2

| Bit | tt, sizer (ps) | tt, testbench (ps) | ss_hot, sizer (ps) | ss_hot, testbench (ps) | ff_cold, sizer (ps) | ff_cold, testbench (ps) | Least over settling, testbench (ps) |
|---|---|---|---|---|---|---|---|
| b5 | 299.7 | 381.8 | 378.7 | 480.9 | 240.7 | 340.4 | 174.4 |
| b4 | 218.8 | 270.1 | 289.6 | 383.3 | 169.1 | 220.2 | 124.6 |
| b3 | 171.0 | 224.3 | 237.2 | 337.9 | 126.1 | 161.7 | 92.4 |
| b2 | 171.0 | 224.4 | 237.2 | 337.9 | 126.1 | 161.8 | 94.8 |
| b1 | 171.0 | 224.4 | 237.2 | 338.0 | 126.1 | 161.8 | 84.7 |

Every OR delay lies above its bit's settling at every corner, and the goals or_over_settling_b5 to b1 hold the least of the three corners above zero. The sizer's OR delays run 19 to 24% short at tt and 21 to 30% short at ss_hot, so the drawn gates wait longer than the budget says (design review R29). Bits 3 to 1 sit at the widest starving device, where the three inverters set the delay.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| next clock's edge, 10% to 90% | 48.0 to 49.4 ps | 71.7 to 72.6 ps | 33.3 to 35.4 ps |
| reset path, clkse to the next clock | 61.4 ps | 96.4 to 96.5 ps | 40.0 ps |
| load of one comparator output | 8.20 to 8.23 fF | 7.77 to 7.80 fF | 8.65 to 8.69 fF |

The sizer takes 8.13 fF of load from the tables at tt.

### Calibration conversions on SG13G2

benches/calibration_period.sp wires the converter from the drawn cells, six R and C extracted comparators among them, with the wait gate as a second bit-5 OR gate and the lift on clkse. With cal high, the vb current at its calibration setting and a zero input through 50 ohm a side, it runs eight calibration conversions in a row from start at the design point's calibration clock, and prints for each the comparators that fired, the time from the clock edge to ready's fall, comparator 5's wait after clkse and vb at the edge. The rows calibration_fired and calibration_spare read the least count and the least share of the period left, and their goals hold 6 comparators and a tenth. The table comes from the signoff run in the clean-clone CI of commit 34767f4, 2026-12-22. ngspice's gmin is 1e-13 S in this testbench, since the operating point fails at ss_hot with 1e-12 S, and its print step of 100 ps suits conversions of tens of ns.

| Corner | Comparators fired, least | First conversion (ns) | Longest conversion (ns) | Wait, first (ns) | Wait, longest of conversions 2 to 8 (ns) | Share of the 320 ns left, least |
|---|---|---|---|---|---|---|
| tt | 6 | 131.9 | 137.7 | 52.3 | 54.9 | 0.570 |
| ss_hot | 6 | 128.9 | 132.3 | 48.9 | 50.6 | 0.587 |
| ff_cold | 6 | 148.3 | 150.9 | 60.1 | 62.2 | 0.529 |

The settled factors of the kit file are these longest waits over the OR model's bit-5 calibration delay. The sizer's conversions (designs/sg13g2/report.md, OR gates) are 170.7, 157.0 and 195.1 ns at tt, ss_hot and ff_cold, longer than the testbench's: at tt the drawn chain from comparator 5's clock to ready takes about 81 ns, where the model with the settled factor takes 113 ns for the five OR delays.

### Timing at ss_hot and at the crossing

The sizer's budget puts the worst conversion at ss_hot at 3405 ps of the 2710 ps that the six cycles have, 695 ps over, and at ss, -40 C and 1.08 V at 4453 ps of 2715 ps, 1738 ps over (designs/sg13g2/report.md, Timing). The converter's settling testbench judges it (``catkin_sg13g2:spec:settling``), and the miss is listed (``misses:sg13g2:timing_ss_hot``).

### SKY130

| Bit | Settling at ss_hot, sizer (ps) | testbench (ps) | OR delay at ss_hot, sizer (ps) | testbench (ps) | Least over settling, testbench (ps) |
|---|---|---|---|---|---|
| b5 | 252.0 | 235.8 | 302.5 | 379.3 | 143.5 |
| b4 | 197.2 | 178.9 | 239.2 | 310.1 | 120.6 |
| b3 | 148.6 | 126.6 | 178.6 | 266.1 | 87.3 |
| b2 | 122.6 | 156.5 | 174.1 | 263.6 | 87.8 |
| b1 | 109.9 | 114.7 | 174.1 | 263.6 | 93.8 |

The goals or_over_settling_b5 to b1 of signoff/catkin_sky130.toml hold every OR delay above its settling at every corner on the schematic. At ss_hot the sizer's six cycles take 2372 ps of the 8421 ps that they have at 80 MS/s, and at ss, -40 C and 1.62 V 3181 ps of 8454 ps (designs/sky130/report.md, Timing), so the OR delays that the three inverters set leave SKY130 far inside its time.
