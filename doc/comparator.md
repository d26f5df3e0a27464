# Comparator 5 (catkin_cmp_c5) on SG13G2

catkin_cmp_c5 is the first of the converter's six comparators, the one that decides the MSB right after sampling. It is a dynamic comparator as in A 0.95-mW 6-b 700-MS/s Single-Channel Loop-Unrolled SAR ADC in 40-nm CMOS (Section III.A): an NMOS input pair on a clocked tail, a cross-coupled latch, four PMOS reset devices, two MOS varactors at the input-pair drains for offset trim, and matched output inverters so that both outputs rest low in reset.

When clk is low, the reset devices pull the input-pair drains and the latch nodes to vdd, and both outputs are low. When clk rises, the tail turns on and the pair discharges its drains at a rate set by its inputs. The latch NMOS devices then conduct, the latch regenerates, and one output rises to vdd. The output that rises is outp when inp is above inn.

The varactors are sg13_lv_nmos devices whose source and drain are tied to an input-pair drain and whose gates are the trim pins. Raising calp adds capacitance to the drain of the inp device, which slows that side, so the comparator then needs a higher inp to decide outp. The offset therefore rises with calp - calm.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | evaluates when high, resets when low |
| inp, inn | input | differential input, common mode about 0.70 V for this comparator |
| calp, calm | input | trim voltages, 0 to vdd |
| outp, outn | output | decision, both low in reset, outp high when inp > inn |
| vdd, vss | supply | 1.2 V nominal |

The trim setting t runs from -1 to 1, with calp = vdd (1 + t) / 2 and calm = vdd (1 - t) / 2.

## Sizing

The comparator is sized for its own Vcm of 0.70 V at VDD = 1.08 V, the slow supply. At Vcm_in = VDD/2 this comparator is starved at the slow corner (design review R6), so the converter keeps Vcm_in at 0.70 V or more. All lengths are 0.13 um, except the varactors.

| Device | Instances | W (um) | L (um) | Fingers | Reason |
|---|---|---|---|---|---|
| tail | TAIL | 8.0 | 0.13 | 4 | keeps the tail node near 27 mV, so the pair sees almost its whole Vcm |
| input pair | INP, INN | 4.0 each | 0.13 | 4 | offset against input capacitance and kickback |
| latch NMOS | LATCHNP, LATCHNN | 2.0 | 0.13 | 2 | regeneration |
| latch PMOS | LATCHPP, LATCHPN | 2.0 | 0.13 | 2 | regeneration |
| reset | RESETLP, RESETLN, RESETDP, RESETDN | 0.5 | 0.13 | 1 | reset within the 800 ps sampling pulse |
| varactor | VARP, VARN | 1.0 | 1.0 | 1 | trim reach above three offset sigmas after extraction |
| output inverter | INVNP, INVNN / INVPP, INVPN | 0.5 / 1.0 | 0.13 | 1 | matched loads on both latch nodes |

These hand sizes are kept in designs/sg13g2/comparator_hand.json. The sizer starts from them and sizes each of the six comparators' input pair and varactor at that comparator's own Vcm (designs/sg13g2/report.md, Comparators), and `catkin-sizer size` writes all six cells into designs/sg13g2/design.json. You render them with `catkin-sizer netlist --kit sg13g2` into designs/sg13g2/catkin_cmp_c5.spice to catkin_cmp_c0.spice, and `make layout` draws all six with the generator below.

### The six sized comparators

The run `signoff run signoff/catkin_sg13g2.toml` of commit e84868d (2026-12-21) passed DRC, LVS (17 devices and 9 ports each) and R and C extraction for every cell. The trim, mismatch, memory and decision testbenches, written by `catkin-sizer testbenches` from the design point, fire all six comparators at once, each at its own Vcm. The table gives that run's figures, with the offset sigma of 40 mismatch samples at tt beside the sizer's prediction (designs/sg13g2/report.md, Comparators).

| Cell | Vcm (V) | Pair W (um) | Varactor L (um) | Area (um2) | Wiring (fF) | Trim range at tt (mV) | at ss_hot (mV) | Offset sigma (mV) | Predicted sigma (mV) | Trim over three sigmas |
|---|---|---|---|---|---|---|---|---|---|---|
| catkin_cmp_c5 | 0.774 | 3.2 | 0.5 | 174.7 | 28.5 | 36.0 | 31.5 | 8.54 | 9.86 | 1.41 |
| catkin_cmp_c4 | 0.944 | 2.4 | 0.5 | 172.9 | 28.3 | 57.8 | 52.4 | 11.19 | 13.15 | 1.72 |
| catkin_cmp_c3 | 1.015 | 2.4 | 0.5 | 172.9 | 28.3 | 67.9 | 62.4 | 13.87 | 14.52 | 1.63 |
| catkin_cmp_c2 | 1.038 | 2.4 | 0.5 | 172.9 | 28.3 | 71.6 | 65.7 | 14.62 | 15.12 | 1.63 |
| catkin_cmp_c1 | 0.991 | 2.4 | 0.5 | 172.9 | 28.3 | 64.4 | 58.9 | 12.30 | 14.01 | 1.75 |
| catkin_cmp_c0 | 0.957 | 2.4 | 0.5 | 172.9 | 28.3 | 59.5 | 54.1 | 13.99 | 13.38 | 1.42 |

Forty samples leave each sigma uncertain by about 11%, and the goals offset_sigma_ratio_c5 to c0 hold each within 30% of its prediction. The predictions are those of the sensitivity model, and the 300-sample runs of this design point are under Offset sensitivities.

The sizer's reach model scales comparator 5's extracted reach by varactor area over drain capacitance and by gm/ID. At the 0.75 um varactors of the sizing before, it was within 9% of every extracted reach at ss_hot; at these 0.5 um varactors it is 10 to 20% high, since part of a varactor's capacitance does not follow its gate. The memory of the six comparators at ss_hot with a 700 ps reset is -0.020 to -0.068 mV (rows memory_c5 to c0). The row trim_range_c5 to c0 and the goals trim_over_3sigma_c5 to c0 take the reach at tt, as the specification's table sets them. At ss_hot, where the reach is weakest, it still covers 1.23 to 1.60 times three sigmas. The fault skewed_pair is still caught by cal_residual.

### Offset sensitivities

The sizer predicts each comparator's offset sigma from the spread of every one of its devices times that device's offset sensitivity. You measure the sensitivities with `make sensitivities`, which runs the bench sensitivity_c5 to sensitivity_c0 of signoff/catkin_KIT.toml at tt for each kit. Each bench hands the comparator's netlist to `python -m catkin_sizer.sensitivity`, which finds the 16 devices of the cell by their nets, renders benches/sensitivity.sp.j2 with 33 copies of the cell at its own Vcm, and shifts one device's threshold (the model's delvto) by +10 mV or -10 mV in each copy but one. All 33 copies are bisected at once, without noise, to 3.7 uV over 14 steps. The results are in designs/KIT/comparator_sensitivity.toml, SG13G2's from the R and C extracted cells and SKY130's from the schematic, and the file names the run.

The table gives the magnitude in volts of offset per volt of shift, the mean over each pair (the largest of four for the reset devices and the inverters), from the runs of commit c5e6a12 on 2026-12-21.

| Device | SG13G2 c5 | c4 | c3 | c2 | c1 | c0 | SKY130 c5 | c4 | c3 | c2 | c1 | c0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| input device | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 | 1.064 | 1.090 | 1.098 | 1.099 | 1.091 | 1.086 |
| latch NMOS | 0.340 | 0.648 | 0.822 | 0.896 | 0.759 | 0.679 | 0.243 | 0.549 | 0.707 | 0.750 | 0.581 | 0.484 |
| latch PMOS | 0.081 | 0.146 | 0.181 | 0.196 | 0.169 | 0.152 | 0.012 | 0.018 | 0.019 | 0.019 | 0.019 | 0.015 |
| varactor | 0.032 | 0.055 | 0.059 | 0.061 | 0.059 | 0.057 | 0.072 | 0.091 | 0.109 | 0.114 | 0.093 | 0.089 |
| reset device | 0.001 | 0.003 | 0.004 | 0.004 | 0.003 | 0.003 | 0.009 | 0.019 | 0.024 | 0.026 | 0.020 | 0.017 |
| output inverter | 0.004 | 0.007 | 0.009 | 0.010 | 0.009 | 0.008 | 0.009 | 0.018 | 0.024 | 0.025 | 0.020 | 0.016 |

A threshold shift of an input device moves its drain current as a gate shift of the same size in the other sense would, so the input must move by the shift to balance it, a sensitivity of 1. SG13G2 gives 1.002, and SKY130's models give 6 to 10% more, which is not explained here. The latch NMOS moves the offset 0.24 to 0.90 times its shift and grows with Vcm, where the pair's gm/ID and so the preamplifier gain fall, while the gain model divides the latch's spread by a gain of 2.0 to 3.7, a sensitivity of 0.27 to 0.51 on both kits (`make size`, designs/KIT/report.md). SG13G2's latch PMOS moves the offset 0.08 to 0.20 times its shift, SKY130's less than 0.02.

Every response is checked for linearity: the one-sided sensitivities of both signs must agree within 10% of their mean plus what the bisection leaves, and a run that misses fails. At comparator 2 they came out as follows.

| Device of comparator 2 | SG13G2, +10 mV | SG13G2, -10 mV | SKY130, +10 mV | SKY130, -10 mV |
|---|---|---|---|---|
| INP | +1.0012 | +1.0012 | +1.0983 | +1.1004 |
| LATCHNP | +0.9038 | +0.8884 | +0.7559 | +0.7445 |
| LATCHPP | -0.1945 | -0.1981 | +0.0194 | +0.0190 |
| VARP | -0.0601 | -0.0615 | -0.1124 | -0.1157 |

The model adds, for every device, its threshold spread from the fitted Pelgrom coefficients times its sensitivity. The input devices also carry their current-factor spread and the PDK's width and length spread of each of their two halves, divided by the pair's gm/ID. A sensitivity other than the input devices' is scaled by the preamplifier gain at the tested pair and Vcm over the gain at the size tried, so the sizer can try other pairs. The hand sizing of comparator 5, which has no measured sensitivities, keeps the gain model (designs/KIT/report.md, Comparators).

`make mc` ran the mismatch testbench on signoff's first 300 seeds on both kits at commit c5e6a12 (2026-12-21), SG13G2 on the R and C extracted cells and SKY130 on the schematic, in 78 CPU-minutes on 8 cores. Each kit's sigmas are committed in designs/KIT/offset_monte_carlo.toml, and tests/test_sensitivity.py holds every prediction within 30% of them. The table gives both models' predictions at tt against those runs.

| Comparator | 300 samples (mV) | Predicted from the sensitivities (mV) | Ratio | Predicted by the gain model (mV) | Ratio |
|---|---|---|---|---|---|
| SG13G2 c5 | 9.23 | 9.86 | 1.069 | 9.82 | 1.064 |
| SG13G2 c4 | 13.07 | 13.15 | 1.006 | 12.27 | 0.939 |
| SG13G2 c3 | 14.58 | 14.52 | 0.996 | 12.91 | 0.885 |
| SG13G2 c2 | 14.04 | 15.12 | 1.077 | 13.13 | 0.935 |
| SG13G2 c1 | 12.93 | 14.01 | 1.084 | 12.68 | 0.981 |
| SG13G2 c0 | 12.77 | 13.38 | 1.048 | 12.38 | 0.969 |
| SKY130 c5 | 13.95 | 13.75 | 0.986 | 13.66 | 0.979 |
| SKY130 c4 | 17.31 | 16.06 | 0.928 | 15.35 | 0.887 |
| SKY130 c3 | 20.91 | 17.61 | 0.842 | 16.11 | 0.770 |
| SKY130 c2 | 21.90 | 18.06 | 0.825 | 16.24 | 0.742 |
| SKY130 c1 | 18.36 | 16.35 | 0.891 | 15.50 | 0.844 |
| SKY130 c0 | 16.22 | 15.48 | 0.954 | 15.01 | 0.925 |

On SG13G2 the sensitivities bring every comparator within 8% of its 300 samples. On SKY130 they lift the predictions by 1 to 11% and bring comparators 3 and 2 back inside the specification's 30%, but those two stay 16 and 18% low, outside the project's aim of 15%, so they are listed in signoff/pending. A threshold shift of SKY130's latch NMOS moves those two comparators' offsets by 0.71 and 0.75 of the shift, while their samples would need 1.0 and 1.1 if the latch NMOS carried all that the model lacks (the same model with that one sensitivity solved for, `make size` tables). The model takes only the threshold part of each device's spread, fitted on a pair at one bias, so the likeliest cause is a part of SKY130's latch mismatch that the PDK draws in other parameters. This is not shown yet.

### Decision times

The decision testbench (benches/decision.sp) finds each comparator's offset without noise, puts its input 1 mV past it, and times the decision from the clock's half-supply crossing to 0.7 VDD on outp, with the drawn cells' largest load on each output (Output loads). The sizer's model (designs/sg13g2/report.md, Timing) predicts each time, and the goals decision_ratio_tt_c5 to c0 and decision_ratio_ss_hot_c5 to c0 hold the measured time within 30% of it. The figures are from the clean-clone CI run of commit 28fcb56 (`signoff run signoff/catkin_sg13g2.toml`, 2026-12-21).

| Cell | Predicted at tt (ps) | Measured at tt (ps) | Ratio | Predicted at ss_hot (ps) | Measured at ss_hot (ps) | Ratio |
|---|---|---|---|---|---|---|
| catkin_cmp_c5 | 298 | 313 | 1.05 | 507 | 533 | 1.05 |
| catkin_cmp_c4 | 253 | 297 | 1.17 | 457 | 532 | 1.16 |
| catkin_cmp_c3 | 242 | 292 | 1.21 | 445 | 532 | 1.20 |
| catkin_cmp_c2 | 239 | 292 | 1.22 | 442 | 531 | 1.20 |
| catkin_cmp_c1 | 245 | 292 | 1.19 | 448 | 530 | 1.18 |
| catkin_cmp_c0 | 251 | 293 | 1.17 | 454 | 527 | 1.16 |

The model runs fast by 5% at comparator 5's Vcm and by 16 to 22% at 0.94 to 1.04 V, so it misses some of the way the decision slows as Vcm rises. It takes the pair above its tail node, which sits in triode, and lets the latch nodes pull the drains down with them; without these two parts it ran 21 to 27% fast against the extracted comparator 5 at 0.70 V.

### SKY130

On SKY130 the same template renders all six comparators (designs/sky130/catkin_cmp_c5.spice to catkin_cmp_c0.spice), and the sizer sizes their pairs and varactors at each cycle's own Vcm, with Vcm_in at 1.20 V (designs/sky130/report.md). SKY130 has no layout yet, so the trim reach that the sizer scales from is comparator 5's at its hand sizes on the schematic (designs/sky130/comparator_schematic.toml), with the drain wiring of the SG13G2 layout added to every sized comparator. The run `signoff run signoff/catkin_sky130.toml` of commit e84868d (2026-12-21) simulated the schematics with the trim and mismatch testbenches (benches/sky130/, with a trim search of 0.3 V a side):

| Cell | Vcm (V) | Pair W (um) | Varactor L (um) | Predicted sigma (mV) | Offset sigma, 40 samples (mV) | Measured over predicted | Trim range at tt (mV) | Trim over three sigmas |
|---|---|---|---|---|---|---|---|---|
| catkin_cmp_c5 | 1.157 | 3.2 | 1 | 13.75 | 16.94 | 1.23 | 160 | 3.1 |
| catkin_cmp_c4 | 1.394 | 3.2 | 0.75 | 16.06 | 17.59 | 1.10 | 202 | 3.8 |
| catkin_cmp_c3 | 1.479 | 3.2 | 0.75 | 17.61 | 20.09 | 1.14 | 229 | 3.8 |
| catkin_cmp_c2 | 1.493 | 3.2 | 0.75 | 18.06 | 19.05 | 1.05 | 233 | 4.1 |
| catkin_cmp_c1 | 1.413 | 3.2 | 0.75 | 16.35 | 17.44 | 1.07 | 208 | 4.0 |
| catkin_cmp_c0 | 1.354 | 3.2 | 0.75 | 15.48 | 17.90 | 1.16 | 190 | 3.5 |

The calibration leaves 0.22 mV at every corner (cal_residual on the schematic). The goals trim_over_3sigma_c5 to c0 read the layout's figures, so on SKY130 they stay open until it is drawn, and the table gives the schematic's ratio. The sensitivity model runs 5 to 23% below these 40 samples, which leave each sigma uncertain by about 11%, and 1 to 18% below the 300-sample run (Offset sensitivities). Neither the fingers nor the pair's operating current explain the rest. The tables' pair deck for sky130_fd_pr__nfet_01v8 at 4 um by 0.15 um, run once outside the project's commands with 100 pairs on 2026-12-21 and not kept, gave 10.1 mV with one finger and 9.2 mV with four, and the same deck in saturation at 3.2 um by 0.15 um gave 11.7 to 12.1 mV from 1 to 300 uA, where the model takes 12.4 mV. The gain model's latch terms were the part that erred most. It took the latch NMOS's share as 0.27 to 0.50 of its spread, while the measured sensitivities give 0.24 to 0.75, and it took the latch PMOS's share as large, where it is almost nothing. SKY130's offset predictions are not signoff goals yet, because SKY130 has no layout, and tests/test_sensitivity.py holds them to the 300-sample run of the schematic. The varactors reach three to four sigmas on the schematic, since the sizer expects the drain wiring of a layout to take about half of it.

### Output loads

Each comparator output drives only its OR gate's input device, its DAC buffer and its d buffer (design review R11, S3). These cells are drawn (doc/dac.md), and the sizer takes their input capacitance from the gm/ID tables at tt, with each gate-drain part counted twice for the output that swings the other way.

| Load on outp or outn of comparators 5 to 1 | Devices |
|---|---|
| OR gate input | NMOS of 0.5 um |
| DAC buffer | NAND with clkse, of 1 um NMOS and 1 um PMOS on this input |
| d buffer, catkin_dbuf | inverter of 0.5 um NMOS and 1 um PMOS |
| largest load | 8.13 fF (designs/sg13g2/report.md, OR gates) |

Comparator 0 drives the ready NOR and a d buffer. Until the ready NOR is drawn its input is taken equal to an OR gate's input, 4.07 fF in all. The DAC testbench measures the charge that each comparator-like edge draws from its source (doc/dac.md, Results). benches/comparator.sp and benches/decision.sp load both outputs with the largest load.

The rest of this document describes comparator 5 at its hand sizes (a 4 um pair and a 1 um varactor), as it was signed off before the sizer resized it. Its extracted wiring and trim reach are what the sizer scales from (designs/sg13g2/comparator_extracted.toml).

### Hand calculation

You get the operating point of the integrating stage with `make hand-sizing`, which runs benches/integrating_stage.sp with the PDK's models: one input device of the pair with the tail on, its gate at 0.70 V and its drain held at 0.9 V.

| Quantity | tt, 1.2 V, 27 C | ss, 1.08 V, 85 C |
|---|---|---|
| Drain current of one input device | 157 uA | 117 uA |
| gm of one input device | 1.25 mS | 0.97 mS |
| gm/ID | 8.0 /V | 8.2 /V |
| Input-device threshold | 458 mV | 487 mV |
| Latch NMOS threshold | 542 mV | 570 mV |
| Tail node | 27 mV | 28 mV |

At 0.70 V the input pair keeps 215 mV of overdrive at tt and 185 mV at ss and 85 C, so its gm/ID of about 8 /V gives the preamplifier gain that suppresses the latch's offset (Section III.A of the paper).

The PDK gives a threshold mismatch of 3.9 mV um for one sg13_lv_nmos and 2.2 mV um for one sg13_lv_pmos. For the input pair (W L = 0.52 um2) the pair's sigma(dVT) is 1.41 x 3.9 / 0.72 = 7.6 mV. The drains integrate until the latch NMOS devices turn on, about one latch threshold below vdd, so the preamplifier gain is gm/ID times that threshold, 8.0 x 0.54 = 4.3 at tt. The latch NMOS pair (0.26 um2) adds 10.8 mV and the latch PMOS pair 6.1 mV before that gain, so the comparator's offset sigma is expected near sqrt(7.6^2 + 2.5^2 + 1.4^2) = 8.1 mV. Three sigmas are then about 25 mV, which the varactors must reach in both directions. A 1 um by 0.5 um varactor reached 43.5 mV on the schematic (`trim --corner tt --schematic` at that size), but the drain wiring of the first layout halved the span between the trim ends, so the varactors are 1 um long. The Monte Carlo sigma and the extracted reach are in the results below.

## Layout

You build the layout with `make layout` (or `catkin-sizer layout --kit sg13g2`), which writes build/gds/catkin_cmp_c5.gds from the design point, so a new sizing gives a new layout. The cell is 8.81 um wide and 19.61 um tall (172.8 um2, the figure catkin_cmp_c5.area_um2 of signoff run).

| Row, from the bottom | Devices, left to right |
|---|---|
| 0, outside the ring | TAIL |
| 1 | INN half b, INP half b |
| 2 | VARP, INP half a, INN half a, VARN |
| 3 | INVNN, LATCHNP, LATCHNN, INVNP |
| 4, n-well | INVPN, LATCHPP, LATCHPN, INVPP |
| 5, n-well | RESETDP, n-tap, RESETLP, RESETLN, n-tap, RESETDN |

Each input device is split into two halves of 2 um and two fingers, placed as a cross-quad on rows 1 and 2, so both devices have their centroid on the centre line at the same height. The right half of the cell is the mirror image of the left half with every net swapped for its partner (inp and inn, drain_p and drain_n, latch_p and latch_n, outp and outn, calp and calm). The shared nets tail and vdd run on the centre line, and clk runs as a mirrored pair over the ring's sides, away from the drains and latch nodes. Only the input gates, the input-pair drains and the latch nodes cross the centre line. Each of these pairs crosses once, on two adjacent Metal2 tracks between two ground wires, so both nets of a pair see the same neighbours. Each output inverter shares its poly gate with the latch device that drives it, so everything on a latch node sits in rows 3 to 5.

A closed p-tap guard ring tied to vss encloses rows 1 to 5, so the input pair, the latch, the inverters and the resets sit inside it. The n-wells of rows 4 and 5 are joined and tapped with 1 um n-taps tied to vdd. Ports clk, inp, inn, calp, calm and vdd are labelled on Metal2, outp and outn on their Metal3 trunks, and vss on a Metal2 ground wire that joins the tail's ground under the ring.

Every transistor, tap and contact is an instance of the PDK's own KLayout PCells (library SG13_dev: nmos, pmos, ptap1, ntap1 and via_stack), drawn once per size into build/gds/primitives/sg13g2_primitives.gds. laygo2 places every device, n-well tap, contact and side of the guard ring on its grids, and routes all the wiring. The routing grids are built for each layout from the pins of the placed devices. The poly straps, the n-well covers and the ring's Metal1 are laygo2 rectangles placed directly rather than routed on a grid. klayout.db only draws the PDK's PCells and writes the laygo2 design to GDS, because laygo2 0.6.9's own writer needs gdspy and leaves out instance transforms. No part of the cell falls back to klayout.db drawing.

Three hazards shape the layout. Magic joins two via cuts that are exactly the PDK's via space apart into one contact, so Metal2 tracks are one 10 nm step wider than that. The PDK's ntap1 draws nBuLay, and Magic reads P+ Activ over it as a parasitic pnp, so PMOS devices stay 0.3 um from an n-well tap. The PDK's PCell library writes temporary files under fixed names when it is imported, so each build imports it in a private temporary folder.

## Results

Every figure below comes from `signoff sim signoff/catkin_sg13g2.toml TESTBENCH --corner CORNER` or from `signoff run signoff/catkin_sg13g2.toml`, which simulate the netlist that Magic extracts from the layout with R and C (parasitics = "rc"), unless a table says otherwise. The runs were made on 2026-12-20 and are named above each table. The extracted cell has 29.2 fF of wiring capacitance and 163 wire resistors (catkin_cmp_c5.wiring_fF and the pex item of signoff run). Every testbench of these results loaded each output with 5 fF.

### R and C against C extraction

The C column comes from the signoff run of the previous landing (commit c757b81), which extracted capacitance only. The R and C column comes from `signoff run` with parasitics = "rc".

| Figure at Vcm = 0.70 V | Corner | C extraction | R and C extraction |
|---|---|---|---|
| Decision time, 1 mV past the offset | tt | 321 ps | 319 ps |
| | ss_hot | 533 ps | 530 ps |
| | ff_cold | 222 ps | 223 ps |
| Trim range | tt | 51.1 mV | 57.6 mV |
| | ss_hot | 44.4 mV | 51.2 mV |
| | ff_cold | 57.3 mV | 63.0 mV |

The wire resistance adds nothing that the decision time shows. The trim range grows by about 6.5 mV because the R and C netlist splits each varactor's source and drain into nodes of their own and gives the varactor its drawn diffusion (a drain area of 0.34 pm2 and no source area), while the C netlist counted the drain node's diffusion a second time as the varactor's source (2.19 pm2).

### Decision time and offset against Vcm

benches/comparator.sp first finds the offset at each Vcm by bisection of the input. It then applies 1 mV past that offset and times the decision from clk crossing vdd/2 to outp reaching 0.7 vdd. The runs are `comparator --corner tt`, `--corner ss_hot`, `--corner ff_cold`, and the two crossings `--corner ss_hot --at temp=-40` (ss, -40 C, 1.08 V) and `--corner ff_cold --at temp=85 --at vdd=1.08` (ff, 85 C, 1.08 V).

| Vcm (V) | tt (ps) | ss_hot (ps) | ff_cold (ps) | ss, -40 C, 1.08 V (ps) | ff, 85 C, 1.08 V (ps) |
|---|---|---|---|---|---|
| 0.50 | 1034 | 1661 | 735 | no decision within 3 ns | 466 |
| 0.60 | 468 | 725 | 340 | 1401 | 314 |
| 0.70 | 319 | 530 | 223 | 799 | 266 |
| 0.80 | 275 | 485 | 184 | 731 | 250 |
| 0.90 | 262 | 482 | 169 | 757 | 247 |
| 1.00 | 260 | 493 | 164 | 805 | 248 |
| 1.10 | 263 | 508 | 163 | 858 | 253 |

The systematic offset lies between -0.20 mV and -0.02 mV wherever the comparator decides, because the layout is mirror-symmetric. On the schematic (`comparator --corner tt --schematic` and `--corner ss_hot --schematic`) the decision at 0.70 V takes 277 ps at tt and 464 ps at ss_hot, so the wiring adds about 15%.

At its own Vcm the comparator misses the stretch row decision_c5 at ss_hot and meets it at tt and ff_cold. A sixth of the 3800 ps conversion budget is 633 ps, so at ss_hot the OR delay keeps about 100 ps of it instead of the 160 ps that the plan assumed, and at the ss, -40 C crossing the decision alone takes more than the 633 ps. The crossing's timing is carried by the converter's corner study (unbuilt:study:corner_crossings in signoff/pending). Most of the wiring's cost is on the latch nodes (3.1 fF each) and the input-pair drains (5.5 fF each).

### Trim

The runs are `trim --corner tt`, `--corner ss_hot` and `--corner ff_cold` (benches/trim.sp) of `signoff run`, with no mismatch. The trim range, the smaller reach, is in the table above.

| Offset | tt | ss_hot | ff_cold |
|---|---|---|---|
| at t = -1 | -57.6 mV | -51.3 mV | -63.1 mV |
| at t = 0 | -0.05 mV | -0.05 mV | -0.05 mV |
| at t = 1 | +57.6 mV | +51.2 mV | +63.0 mV |

The schematic reaches 81.0 mV at tt (`trim --corner tt --schematic`). The wiring on the drains takes the rest of the varactors' pull.

### Load on the top plates and kickback

benches/loading.sp, written by `catkin-sizer testbenches` for the six comparators at their own Vcm, steps inp by 10 mV once in reset and once after the decision, while inn floats on a 100 fF capacitor. It solves the load to ground Cg and the coupling Cc between the inputs from the charge drawn and the share of the step that reaches inn (doc/converter.md, Coupling between the plates). A second copy of each comparator sits on two floating 60 fF sources at its Vcm and is fired once with 1 mV across them. The runs are `loading --corner tt`, `--corner ss_hot` and `--corner ff_cold` on the comparators of the design point, and their figures of all six are in designs/sg13g2/comparator_extracted.toml. The table gives comparator 5, with its 3.2 um pair.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Load to ground in reset | 4.01 fF | 3.96 fF | 4.05 fF |
| Coupling in reset | 0.71 fF | 0.70 fF | 0.72 fF |
| Load to ground after the decision | 5.69 fF | 5.52 fF | 5.91 fF |
| Coupling after the decision | 0.56 fF | 0.56 fF | 0.56 fF |
| Common-mode step on a 60 fF source when it fires | -51.5 mV | -46.6 mV | -56.9 mV |
| Differential step, 1 mV input | +0.093 mV | +0.080 mV | +0.111 mV |

The sizer takes every comparator's Cg and Cc from that file, so the unit capacitor's full-scale bound follows the extracted figures (design review R10 and R22). The kickback is larger than the plan's trial comparator gave, so the sizer's Vcm model takes each comparator's whole gate charge (design review R9 and R14).

### Output load

The run `comparator --corner ss_hot --at extra_load=20f` puts 20 fF more on outp than on outn. The offset stayed within 0.5 mV of the balanced case at every Vcm, but the decision seen at outp slowed to 688 ps at 0.70 V. The converter must therefore drive its data pins through buffers of their own (design review S3).

### Noise

benches/noise.sp runs .noise on the integrating stage at the design point's sizes, with the tail on and the drains held at 0.9 V, and reads the differential drain current as a voltage. It divides the white density at 1 GHz by the stage's gain and integrates it over a noise bandwidth of 1/(2 t), where t is the integration time of the comparator cell in the same deck (clk at vdd/2 to drain_p one latch threshold below vdd). The runs are `noise --corner tt`, `--corner ss_hot` and `--corner ff_cold`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm of one input device | 1.25 mS | 0.97 mS | 1.56 mS |
| Input-referred density | 4.78 nV/rtHz | 6.04 nV/rtHz | 3.70 nV/rtHz |
| Integration time | 50 ps | 71 ps | 37 ps |
| Input-referred rms | 479 uV | 505 uV | 428 uV |
| rms of each input's noise source | 338 uV | 357 uV | 303 uV |

By hand, the pair's thermal noise is sqrt(8 k T / gm) = 5.14 nV/rtHz at tt, so .noise gives 0.93 of it, an excess noise factor of 0.87. In transient runs the noise enters as one trnoise source in series with each input, at the last row's rms, with a new value every clock period. trnoise interpolates linearly between its values, so the clock rises 30 ps after each new value and the integration ends long before the next value.

### Calibration

The six comparators are calibrated at their own Vcm until the converter exists, each in a testbench of its own kind that fires all six at once. Both forms set the input to zero and end at a trim limit when no setting flips a comparator, and then print the offset left there.

- The short form (benches/trim.sp, in CI at every corner) takes no noise. It bisects every trim setting over 10 steps on the sign of one decision a step, then finds the offset left at that setting by bisection of the input, and prints the largest as residual_mv.
- The full form (benches/calibration.sp, by `make calibrate`) follows the paper (Section III.C). It puts a noise source in series with each input, steps every trim by bisection over 8 steps on its share of ones in 200 firings at a 2 ns clock, and finds the offset left without noise.

`make calibrate` ran both forms on the first four mismatch samples at tt on the R and C extracted netlists of commit cdb872c (2026-12-21). Every input carried 353.6 uV a source, the figure of comparator 5's noise testbench on that netlist. The other comparators' own noise was not simulated, and comparators 4 to 1 have narrower pairs, so their sources are somewhat low. Each sample took 31 minutes on one core, four at a time.

| Comparator | Offset before, four samples (mV) | Largest trim difference, full less short | Largest offset left, full form (mV) | Offset left, short form (mV) |
|---|---|---|---|---|
| catkin_cmp_c5 | 5.31, 8.39, -2.60, -1.50 | 0.009 | 0.21 | 0.037 |
| catkin_cmp_c4 | -5.75, 0.40, -4.36, -3.26 | 0.011 | 1.03 | 0.037 |
| catkin_cmp_c3 | -13.22, 8.83, -13.22, 0.18 | 0.017 | 1.35 | 0.037 |
| catkin_cmp_c2 | 5.31, 8.09, -0.33, 2.89 | 0.007 | 1.14 | 0.037 |
| catkin_cmp_c1 | 1.21, 8.61, 5.60, 10.14 | 0.021 | 0.89 | 0.037 |
| catkin_cmp_c0 | 8.24, -6.26, 14.83, 25.09 | 0.023 | 0.63 | 0.037 |

The two forms agree within 0.023 of trim, about 1 mV of offset. The full form's last trim step is 0.0078, a quarter to half a millivolt, yet it leaves up to 1.35 mV, so near the end its bisection sometimes takes the wrong side of a share of ones that 200 firings cannot tell from a half. Both forms stay far inside the cal_residual row. The shares of ones at the full form's settings lie between 0.28 and 0.65.

### Mismatch

The mismatch testbench of that landing found comparator 5's offset at 0.70 V by a noise-free bisection of the input, one mismatch sample a run, on signoff's 40 fixed samples for the row offset_sigma_c5 and on 300 with `make mc`.

| Run | Extraction | Samples | Offset sigma | Range |
|---|---|---|---|---|
| `make mc` (`mismatch --samples 300`), previous landing | C | 300 | 8.01 mV | -25.8 mV to +21.0 mV |
| `signoff run`, the row offset_sigma_c5 | R and C | 40 | 7.95 mV | |

The hand estimate was 8.1 mV. The trim covers 2.41 times three sigmas at tt in the signoff run (the goal trim_over_3sigma_c5).

### Print steps

ngspice caps its own time step at a tran command's print step, so the print step sets most of a testbench's CPU time. Each testbench's step was chosen by running its deck from the clean-clone `signoff run signoff/catkin_sg13g2.toml` of commit 9f1dcff (extracted R and C netlists) again with ngspice alone, one thread a run, at the old and the new step, on 2026-12-21 beside other runs on the 8-core machine. The CPU times are of those runs.

| Testbench | Corner | Before | CPU-s | Now | CPU-s | Largest change of a printed figure |
|---|---|---|---|---|---|---|
| trim | tt | 2 ps, 14 and 12 bisection steps | 321 | 20 ps, 12 and 10 steps | 100 | trim ranges 1.3% lower (range_c4_mv 55.38 to 54.68), residual 0.009 to 0.037 mV |
| mismatch, sample 1 | tt | 5 ps | 21.0 | 20 ps | 15.7 | none of the six offsets |
| decision | tt | 5 ps search, 1 ps timing | 43.5 | 20 ps search, 5 ps timing | 18.6 | 0.8% (decision_c0_ps 292.9 to 295.0) |
| memory | ss_hot | 2 ps, 14 steps | 342 | 20 ps, 12 steps | 76 | 0.01 mV (memory_c1_mv -0.049 to -0.039) |
| comparator | tt | 2 ps search, 1 ps timing, 14 steps | 134 | 20 ps search, 5 ps timing, 12 steps | 29 | 0.4% (decision_ps_vcm090 293.6 to 294.6), offsets within 0.04 mV |
| vcm | tt | 1 ps | 53.1 | 20 ps | 4.2 | 0.01 mV (step_8cu_mv 361.089 to 361.080); Vcm and kickback within 0.003 mV |

Each change is far inside the margin of the row or goal that reads the figure. The coarser trim step lowers the ranges, so it errs on the safe side of the trim rows.

### Guard-ring check

`make check-guard-rings` runs src/catkin_sizer/checks/guard_ring.py on every comparator GDS in build/gds. For each cell named catkin_cmp_*, it finds the input-pair halves and the latch devices by the instance names that the GDS writer attaches (GDS property 61), and requires every gate of theirs to lie in the hole of a closed ring of p+ tap, contacted to Metal1 and joined through the metal stack to the vss label. It prints one verdict line a cell and exits non-zero on any failure, on a missing or unreadable file, and on a file with no comparator cell.

### Faults

Two faults of the specification are planted in copies of the project by `signoff run`, and each must turn a passing item into a failing one.

| Fault | Patch | Caught by |
|---|---|---|
| guard_ring | tests/faults/guard_ring.patch removes the ring from the generator | `make check-guard-rings` prints `guard ring catkin_cmp_c5: FAIL (no closed p-tap ring around XINNA, ...)` |
| skewed_pair | tests/faults/skewed_pair.patch draws INN three times as wide as INP (12 um against 4 um) in the design point, the netlist template and the generator | the row cal_residual: the trim ends at its limit with 64.8 to 73.2 mV left |

The skewed layout stays clean in DRC and LVS, so the fault is caught by the calibration's residual and not by a crash of the testbench.
