# Sampling switch, clock generator and calibration switch

Both inputs are sampled on the top plates through a bootstrapped switch of their own, catkin_bootstrap. The clock generator catkin_clkgen turns each rising edge of the external clk into a sampling pulse and starts comparator 5 after it, the ready gate catkin_ready tells you when bit 0 is decided, and the calibration switch catkin_calsw shorts the two plates in calibration mode. All four cells are drawn for both kits from the design point by `catkin-sizer netlist`, and none is laid out yet (``unbuilt:layout:top``), so signoff simulates their schematics.

## Ports

| Cell | Port | Description |
|---|---|---|
| catkin_bootstrap | vin, out | the input and its top plate |
| | clks | low while sampling |
| | vdd, vss | supply |
| catkin_clkgen | clk | the external clock; each rising edge starts a conversion |
| | cal | high in calibration mode |
| | wait | the calibration wait, from a second bit-5 OR gate with its inputs and clkse on clkse |
| | clks | sampling control, low for the pulse |
| | clkse | low for the pulse, rising after the switches have closed; resets the OR gates and drives the lift MIMs |
| | clk5 | comparator 5's clock, two gates after clkse, or after wait in calibration mode |
| catkin_ready | dp, dn | comparator 0's outputs |
| | ready | high in reset, low once bit 0 is decided, for a 20 fF pin |
| catkin_calsw | top_p, top_n | the two top plates |
| | cal | closes the switch |
| catkin_cdac | lift | the bottom plates of both lift MIMs, driven by clkse |

## Bootstrapped switch

The main device is sg13_hv_nmos (SG13G2) or sky130_fd_pr__nfet_g5v0d10v5 (SKY130), its width sized by the sizer for the plate's settling (doc/converter.md). While clks is high the boost MIM is charged to VDD, and while clks is low it is placed between the input and the switch's gate, so the gate rides the boost above the input.

On SG13G2 every device that meets the boosted gate, the boost MIM's top plate or the top device's gate is thick-oxide. The top device is a PMOS in an n-well on the boost top plate. Its gate follows the bottom plate through a follow NMOS in an isolated p-well (isolbox) on the bottom plate while sampling, and a release PMOS lifts it to the top plate as the gate falls, so the discharge never fights the boost MIM. A kick MIM from the holding phase pushes the top device's gate below the bottom plate as sampling starts. The gate discharges through a cascode with its gate on the top plate and a protect device with its gate on vdd, each in an isolated p-well, over a node that a PMOS parks at vdd while sampling, so no drain junction sees more than the kit's 1.6 V. The bottom plate is grounded by a late phase, once the switch has opened.

On SKY130 the 5 V devices tolerate the boosted gate, so the circuit is the classic one: a charge PMOS in the boosted well, a top PMOS from holding, and a protect device over the discharge.

The sizer scales every gate-circuit device with the switch's width from the drawn reference in the kit file, and sizes the boost MIM from the gate's load (the switch at VDD above the input, the devices on the gate and the junctions on the gate and the top plate, and 2 fF of wiring) so that the gate sits at least 0.9 VDD above the top of the input range with the whole load to spare. The gate's rise and the time from clks rising until the gate has fallen to the input come from the switch testbench, per corner, and the clock generator sizes the pulse and the gap from them.

## Common mode after sampling

The inputs sit at the highest common mode whose full-scale swing stays under the supply at every corner, 0.76 V on SG13G2 and 1.17 V on SKY130. When the switch opens, half its channel charge and its overlap charge land on the plates, the pedestal, which the sizer takes from the gm/ID tables as step zero of the trajectory, with the gate at the drawn cell's steady overdrive from the kit file. The open switch's own load on the plate comes from its drain table, drawn in the netlist's fingers (doc/gmid.md). On SG13G2 that leaves comparator 5 below its floor, so a lift MIM on each plate, driven from ground to VDD by clkse after the switch has closed, lifts both plates back to the floor at the crossing. The MIM is part of the plate's fixed load, so it enters the full-scale bound and the unit. The figures are in designs/KIT/report.md (Common mode).

## Clock generator

A rising clk opens a window, the NAND of clk and clk delayed by the delay line. The window buffered is clks. clkse falls with the window and rises after a gap that outlasts the switch's closing, and clk5 rises two gates after clkse. In calibration mode clk5 waits for the wait input, so comparator 5 fires at least eight S0 time constants after sampling ends. The stage count is the fewest even count whose pulse covers, at every corner of the specification, both the switch's settling and the OR gates' reset path plus 700 ps of comparator reset at ss_hot (scaled by the logic's delay elsewhere). The switch's settling is its gate's rise plus 5.5 time constants, or the right unit's return to vrefm plus ln 4 time constants, whichever ends later.

The six cycles of a conversion have the period less comparator 5's start and ready's delay. ready is the NOR of comparator 0's outputs, held back two gates so that every d pin has settled when it falls. d holds after the next rising clk until at least clks falls.

The pulse is the shortest of the delay line, clk's high time and clk's low time, so keep clk's duty cycle between about 20% and 80%. Change cal only while clk is high after sampling has started the previous conversion, and discard the first two conversions after a change (design review R39).

## Calibration switch

S0 is a transmission gate, its NMOS sized for 2.7 kohm at tt with the plates at comparator 5's floor and its PMOS twice as wide, and an inverter from cal. The OR gates' calibration current and the calibration clock follow from its time constant at every corner (doc/dac.md). The calibration clock is the rate divided by the least power of two from 8 whose period holds the longest calibration conversion with a tenth to spare.

## Testbenches

| Testbench | What it prints |
|---|---|
| benches/bootstrap.sp, benches/sky130/bootstrap.sp | on-resistance, gate rise, overdrive, closing time and pedestal at the bottom, middle and top of the input range, the pedestal's slope, and the SFDR of a near-Nyquist sine sampled through both switches alone onto the design point's plates (128 points, 61 cycles, -0.5 dBFS) |
| benches/clock.sp, benches/sky130/clock.sp | the pulse, the gap, comparator 5's start, ready's delay, d's lead on ready, the OR gates' reset path, the comparators' reset window and, in calibration mode at the divided clock, the calibration wait |

The switch testbench drives clks from an ideal source with the clock generator's pulse at the corner, told by the supply, and caps ngspice's step at 5 ps (SG13G2) or 10 ps (SKY130): a 20 ps cap moved the SG13G2 samples by up to 13 mV against a 50 ps cap in two runs of the switch testbench at tt and ss_hot outside CI (2026-12-21), and the first drawer's decks found 5 ps within 0.1 mV of 2.5 ps. Each run writes its waveforms, and `make check-thin-oxide` holds every device of both switches to the VGS_MAX to VSB_MAX of the kit's model files in every run after signoff.

| Row | Limit | Why |
|---|---|---|
| switch_sfdr | at least 54 dB | the converter's SFDR row plus 12 dB, so that the switch never limits the converter |
| reset_window | at least 700 ps at ss_hot | comparator 5's full reset (design review R13) |

## Results

The figures below come from the signoff runs in the clean-clone CI of commit 236a0e1 (2026-12-22), which ran the switch testbench at tt, ss_hot and ff_cold and the clock testbench at ss_hot, on the schematics. The switch testbench reads the on-resistance, the overdrive, the rise and the closing in its second sampling phase after start, before the boost MIM has its full charge; at ss the lower input's boost needs up to about ten periods to charge. The SFDR comes from its record, which waits five periods before its first sample. SG13G2 meets the row switch_sfdr at its three corners only because the clock generator stretches the pulse for the slow gate.

| Kit, corner | On-resistance, worst (ohm) | Overdrive, least (VDD) | Rise, worst (ps) | Closing, worst (ps) | Pedestal slope (mV/V) | SFDR (dB) |
|---|---|---|---|---|---|---|
| SG13G2 tt | 266 | 0.852 | 417 | 226 | -70.6 | 63.4 |
| SG13G2 ss_hot | 4112 | 0.790 | 606 | 354 | -68.4 | 55.1 |
| SG13G2 ff_cold | 111 | 0.934 | 350 | 155 | -63.8 | 59.5 |
| SKY130 tt | 1635 | 0.941 | 416 | 587 | -19.3 | 58.7 |
| SKY130 ss_hot | 3128 | 0.944 | 641 | 916 | -17.3 | 52.7 |
| SKY130 ff_cold | 914 | 0.935 | 277 | 390 | -20.8 | no figure: ngspice stops at 43.75 ns |

At ss_hot the SG13G2 gate sits only 0.790 VDD above the top of the range in that phase, where its thick-oxide devices are weak, so the switch's resistance there is about seven times the sizer's. Once the boost MIM holds its steady charge the gate stands 0.920 VDD above the input at ss_hot (the vcm testbench's overdrive_p and overdrive_n, CI run of 236a0e1). Against this testbench's second sampling phase, before the boost MIM holds its steady charge, the sizer's pedestal lies 19 to 40 mV beyond the drawn SG13G2 switch's and within 15 mV of SKY130's (tests/test_bootstrap.py, on the figures of the CI run of b864291). At steady charge the vcm testbench's sampled common mode lies within 15 mV of the sizer's (doc/converter.md). Each miss is listed in signoff/pending.

| Kit at ss_hot | Pulse (ps) | Gap (ps) | Comparator 5 starts (ps) | ready (ps) | d leads ready (ps) | OR reset path (ps) | Reset window (ps) | Calibration wait (ns) |
|---|---|---|---|---|---|---|---|---|
| SG13G2 | 1323 | 439 | 2232 | 301 | 77 | 137 | 1700 | 44.4 |
| SKY130 | 2325 | 1141 | 3859 | 273 | 51 | 168 | 3230 | 6.1 |

The SG13G2 ready delay is 301 ps on the testbench against the 201 ps that the sizer takes from the kit file, which was measured before the two lag inverters, and the calibration wait is 44.4 ns against the 37.4 ns of the OR model's bit-5 delay at the calibration current at ss_hot (designs/sg13g2/report.md, OR gates). Both are listed in signoff/pending. In repeated conversions the wait settles longer still, and the calibration divider's budget takes that (doc/dac.md, Calibration conversions on SG13G2).

The thin-oxide check holds every SG13G2 device within the kit's limits in every run but one term: the release device's drain-bulk junction reaches 1.682 V against 1.6 V in the first sampling phase after start at tt, before the boost MIM has its charge, and 1.657 to 1.669 V in steady sampling at ss_hot with the top input and in the sine record, where the kick MIM holds the top device's gate below the bottom plate while the boost MIM's top plate stands high (CI run of 236a0e1). That term is a listed miss, and SKY130's check is a listed miss for want of limits in its model files.
