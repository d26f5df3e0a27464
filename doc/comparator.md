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
| varactor | VARP, VARN | 1.0 | 0.5 | 1 | trim reach above three offset sigmas |
| output inverter | INVNP, INVNN / INVPP, INVPN | 0.5 / 1.0 | 0.13 | 1 | matched loads on both latch nodes |

The design point is designs/sg13g2/design.json, written by hand from this sizing until the sizer exists. `catkin-sizer netlist --kit sg13g2` renders it into designs/sg13g2/catkin_cmp_c5.spice.

### Hand calculation

The operating point of the integrating stage comes from `make hand-sizing`, which runs benches/integrating_stage.sp with the kit's models: one input device of the pair with the tail on, its gate at 0.70 V and its drain held at 0.9 V.

| Quantity | tt, 1.2 V, 27 C | ss, 1.08 V, 85 C |
|---|---|---|
| Drain current of one input device | 157 uA | 117 uA |
| gm of one input device | 1.25 mS | 0.97 mS |
| gm/ID | 8.0 /V | 8.2 /V |
| Input-device threshold | 458 mV | 487 mV |
| Latch NMOS threshold | 542 mV | 570 mV |
| Tail node | 27 mV | 28 mV |

At 0.70 V the input pair keeps more than 200 mV of overdrive at ss and 85 C, so its gm/ID of about 8 /V gives the preamplifier gain that suppresses the latch's offset (Section III.A of the paper).

The kit gives a threshold mismatch of 3.9 mV um for one sg13_lv_nmos and 2.2 mV um for one sg13_lv_pmos. For the input pair (W L = 0.52 um2) the pair's sigma(dVT) is 1.41 x 3.9 / 0.72 = 7.6 mV. The drains integrate until the latch NMOS devices turn on, about one latch threshold below vdd, so the preamplifier gain is gm/ID times that threshold, 8.0 x 0.54 = 4.3 at tt. The latch NMOS pair (0.26 um2) adds 10.8 mV and the latch PMOS pair 6.1 mV before that gain, so the comparator's offset sigma is expected near sqrt(7.6^2 + 2.5^2 + 1.4^2) = 8.1 mV. Three sigmas are then about 25 mV, which the varactors must reach in both directions. The measured reach is 43.5 mV (below), so there is room for a sigma up to 14.5 mV. The Monte Carlo sigma comes with the mismatch bench.

## Layout

`catkin-sizer layout --kit sg13g2` (or `make layout`) writes build/gds/catkin_cmp_c5.gds from the design point, so a new sizing gives a new layout. The cell is 7.92 um wide and 18.5 um tall (146.6 um2).

The devices sit in five rows. From the bottom, they are the varactors, output-inverter NMOS and tail, then the input pair, the latch NMOS, the latch PMOS in their own n-well, and the reset devices with the output-inverter PMOS in a second n-well. Each input device is split into two halves placed ABBA in one orientation, so the pair is common-centroid along the row. The input pair and the whole latch sit inside a closed p-tap guard ring tied to vss, and each n-well has its own 1 um n-tap tied to vdd. Ports clk, inp, inn, calp, calm, outp, outn and vdd are labelled on Metal2, and vss is labelled on the ring's Metal1.

Every transistor, tap and contact is an instance of the kit's own KLayout PCells (library SG13_dev: nmos, pmos, ptap1, ntap1 and via_stack), drawn once per size into build/gds/primitives/sg13g2_primitives.gds. laygo2 places every device, n-well tap and contact and the four sides of the guard ring on its grids, and routes all the wiring. The routing grids are built for each layout from the pins of the placed devices. The poly straps, the n-well covers and the ring's Metal1 are laygo2 rectangles placed directly rather than routed on a grid. klayout.db only draws the kit's PCells and writes the laygo2 design to GDS, because laygo2 0.6.9's own writer needs gdspy and leaves out instance transforms. No part of the cell falls back to klayout.db drawing.

Three hazards shape the layout. Magic joins two via cuts that are exactly the kit's via space apart into one contact, so Metal2 tracks are one 10 nm step wider than that. The kit's ntap1 draws nBuLay, and Magic reads P+ Activ over it as a parasitic pnp, so PMOS devices stay 0.3 um from an n-well tap. The kit's PCell library writes temporary files under fixed names when it is imported, so each build imports it in a private temporary folder.

## Results

Every figure below is from `signoff sim signoff/catkin_sg13g2.toml BENCH --corner CORNER --schematic`, on the schematic netlist. The comparator drives 5 fF on each output.

### Decision time at 1 mV

The decision time runs from clk crossing vdd/2 to outp reaching 0.7 vdd, with 1 mV at the input (benches/comparator.sp).

| Vcm (V) | tt (ps) | ss_hot (ps) | ff_cold (ps) | ss, -40 C, 1.08 V (ps) |
|---|---|---|---|---|
| 0.50 | 837 | 1313 | 608 | no decision within 3 ns |
| 0.60 | 379 | 598 | 275 | 1147 |
| 0.70 | 272 | 458 | 186 | 710 |
| 0.80 | 242 | 430 | 159 | 667 |
| 0.90 | 234 | 432 | 150 | 694 |
| 1.00 | 235 | 444 | 147 | 739 |
| 1.10 | 239 | 460 | 148 | 787 |

The last column is the crossing of slow transistors with the cold temperature, run with `--corner ss_hot --at temp=-40`. At its own Vcm the comparator meets the stretch row decision_c5 (470 ps) at the three sign-off corners. At the crossing it takes 710 ps, over the 633 ps that a sixth of the 3800 ps conversion budget allows. The crossing's timing is carried by the converter's corner study (unbuilt:study:corner_crossings in signoff/pending).

The systematic offset is below 0.01 mV at every Vcm and corner.

### Trim

With no mismatch, the offset at the trim ends is -43.5 mV (t = -1) and +43.5 mV (t = 1) at tt (benches/trim.sp). The trim range, the smaller of the two reaches, is 43.5 mV.

### Input capacitance and kickback

benches/loading.sp steps inp by 10 mV once in reset and once after the decision and integrates the charge drawn. A second copy of the comparator sits on two floating 60 fF sources at 0.70 V and is fired once.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Input capacitance in reset | 3.5 fF | 3.4 fF | 3.6 fF |
| Input capacitance while firing, after the decision | 6.4 fF | 6.0 fF | 6.8 fF |
| Common-mode step on a 60 fF source when it fires | -58 mV | -52 mV | -65 mV |
| Charge onto the 60 fF source | 3.5 fC | 3.1 fC | 3.9 fC |
| Differential step, 1 mV input | -0.02 mV | -0.03 mV | -0.02 mV |

The kickback is larger than the 40 mV of the plan's trial comparator, so the Vcm model of the sizer must take this comparator's whole gate charge (design review R9).

### Output load

With 20 fF more on outp than on outn, at ss_hot (`--at extra_load=20f`), the offset at 0.70 V moved by 0.05 mV but rose to 1.3 mV at 1.10 V, and the decision seen at outp slowed from 458 ps to 610 ps. The converter must therefore drive its data pins through buffers of their own (design review S3).
