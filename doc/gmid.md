# gm/ID tables

The sizer reads every device from gm/ID tables of the kits' own models, built by batch ngspice runs. Each table holds one device at one process corner and temperature, with its quantities on four axes: L, VSB, VDS and VGS. W is 1 um, so currents, conductances, capacitances and noise densities scale with W. Beside the tables, a Monte Carlo of matched pairs gives each device's Pelgrom coefficients.

You build the tables with `catkin-sizer tables --kit sg13g2` (or `--kit sky130`), or both kits with `make tables`. They land in build/tables/KIT/, one file a device and corner (for example sg13_lv_nmos_ss_85C.npz), each with a header that gives the kit, device, corner, model files, ngspice version and the command that made it. `--grid sizer` builds only the points that the sizer reads, which is what CI builds (`make tables-sizer`).

The same command draws the sampling switch's drain table, one file a corner (for example sg13_hv_nmos_drain_tt_27C.npz): the open switch's whole drain load, intrinsic, overlap and junction, with gate, source and bulk at ground and the drain swept from 0 V in 50 mV steps. The device is drawn as the netlists draw it, in 1 to 32 fingers (1 to 3 on SKY130) of a quarter, a half and the whole of the kit's largest finger, with the kit's own diffusion areas and perimeters. Those grow linearly with the finger width at a fixed count, so the sizer interpolates in the finger width. A table at W = 1 um in one finger, scaled by width, gives a switch of 43.78 um in 11 fingers about 1.7 times the drawn junction area and perimeter, 29.25 fF against the drawn 18.47 fF at tt (the sizer's lookups and an AC run of the device alone, 2026-12-22). tests/test_tables.py holds the table to an AC run of each design point's switch within 1%. SKY130 stops at three fingers because nfet_g5v0d10v5 of 15 to 20 um in two or more fingers fails BSIM4's parameter check at L = 0.5 um.

## Devices and axes

| Kit | Device | L (um) | VGS, VDS (V) | VSB (V) |
|---|---|---|---|---|
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 13 values, 0.13 to 2 | 0 to 1.32 | 0, 0.4, 0.8, 1.2 |
| SG13G2 | sg13_hv_nmos | 7 values, 0.45 to 2 | 0 to 3.3 | 0, 0.4, 0.8, 1.2 |
| SKY130 | sky130_fd_pr__nfet_01v8, pfet_01v8 | 12 values, 0.15 to 2 | 0 to 1.98 | 0, 0.6, 1.2, 1.8 |
| SKY130 | sky130_fd_pr__nfet_g5v0d10v5 | 6 values, 0.5 to 2 | 0 to 5.0 | 0, 0.6, 1.2, 1.8 |

VGS runs in 10 mV steps up to VDD + 10%, the ff corner's supply, and VDS takes eight values over the same range, the first at 25 mV for the switch's on-resistance. The exact lists are in src/catkin_sizer/kits/KIT.toml. VSB reaches VDD on every device, because the sampling switch's source follows the input. PMOS values are stored as magnitudes. The full set covers tt, ss and ff, each at -40, 27 and 85 C. The sizer grid takes tt at 27 C, ss at 85 C, ff at -40 C and the ss, -40 C crossing, at the lengths and VSB values that the sizer uses.

| Quantity | Unit | SG13G2 (PSP) | SKY130 (BSIM4) |
|---|---|---|---|
| id, vt | A, V | operating-point values | operating-point values |
| gm, gds, gmb | S | central differences of the terminal drain current | central differences of the terminal drain current |
| cgg | F | intrinsic cgg plus both overlaps | intrinsic cgg plus both overlaps |
| cgs, cgd | F | intrinsic plus overlap | intrinsic (sign turned) plus overlap |
| cdd | F | intrinsic plus overlap plus drain junction | intrinsic plus overlap plus drain junction |
| sth | A2/Hz | channel thermal noise, the model's sid | channel part of a noise analysis at 1 Hz, full grid only |
| sfl | A2/Hz at 1 Hz | flicker noise, the model's sfl | flicker part of a noise analysis at 1 Hz, full grid only |

Each ngspice run sweeps one device at one L and VSB. Eight copies of the device sit at the eight VDS values, and a DC sweep of VGS gives all of them at once. Beside each of them, six more copies have the gate, the drain or the bulk moved 1 mV up or down, each on a drain source of its own, and gm, gds and gmb are the central differences of their drain currents. The models' own gm, gds and gmb are taken inside the series and body resistors: the SKY130 models carry a body resistor network (rbodymod = 1) and diffusion resistance, so their gm reads 2.6% (nfet_01v8) and 2.8% (pfet_01v8) above the terminal value at VGS = 0.9 V and VDS = 0.8 V, and the tables store what a circuit sees at the terminals. On SKY130 a noise analysis follows at every VGS on the full grid, because BSIM4 gives no noise densities at an operating point. The sizer reads no noise, so the sizer grid leaves the SKY130 noise out (NaN in the table, and a lookup of sth or sfl there fails). Runs go in parallel through spicelib, one a core, each in its own folder under build/tables/KIT/runs with `set num_threads=1` in its .spiceinit. A failed run stops the build with the path of its log.

Note that the kit gives sky130_fd_pr__nfet_g5v0d10v5 a negative channel noise density when it is fully on. The tables keep what the kit gives, so do not read sth of that device in triode.

## Lookup

The lookup follows the gm/ID starter kit. You open a table and ask for a quantity or a ratio at an operating point:

```python
from catkin_sizer.lookup import open_table

table = open_table("sg13g2", "sg13_lv_nmos", "ss", 85)
table.lookup("gm/id", length=0.13, vgs=0.65, vds=0.6, vsb=0.0)
table.vgs_at(12.0, length=0.13, vds=0.6)             # VGS for a gm/ID of 12 /V
table.at_gm_id("id/w", 12.0, length=0.13, vds=0.6)   # current density there, A/um
```

The named ratios are gm/id, id/w, cgg/w, ft and gm/gds, and any ratio of two stored quantities works too. Interpolation is linear on the grid. A query outside any axis fails with a message that names the axis and its range, and the tables never extrapolate. The inverse lookups take the side of the gm/ID curve above its peak, from moderate to strong inversion.

## Pelgrom coefficients

For each device, 200 matched pairs are drawn with the kit's mismatch models at tt and 27 C, at three areas of the kit description. The sizer grid fits only the low-voltage NMOS and PMOS, whose spread the comparators' offset model reads. Each pair sits in the linear region at VDS = 50 mV. The threshold is read at a constant current of 100 nA times W/L, and beta from the peak gm. The coefficient A of sigma = A / sqrt(W L) is fitted by least squares on the relative error, because a sigma from 200 samples is uncertain in proportion to itself. The results go in build/tables/KIT/pelgrom.json, with the sigma of every area and the fit's largest deviation from them.

Results of `make tables`, run on 2026-12-20 (pair sigmas, so sqrt(2) times a single device's):

| Kit | Device | Areas W x L (um) | sigma(dVT) at those areas (mV) | A_VT (mV um) | A_beta (% um) | Largest deviation of the fit (%) |
|---|---|---|---|---|---|---|
| SG13G2 | sg13_lv_nmos | 0.5 x 0.5, 1 x 1, 2 x 2 | 10.89, 6.13, 2.57 | 5.51 | 0.922 | 10 |
| SG13G2 | sg13_lv_pmos | 0.5 x 0.5, 1 x 1, 2 x 2 | 6.20, 3.52, 1.46 | 3.14 | 0.725 | 11 |
| SG13G2 | sg13_hv_nmos | 1 x 0.5, 2 x 1, 4 x 2 | 13.89, 7.81, 3.27 | 9.94 | 0.961 | 10 |
| SKY130 | sky130_fd_pr__nfet_01v8 | 1 x 0.15, 2 x 0.15, 4 x 0.15 | 31.20, 15.79, 9.38 | 8.58 | 0.112 | 29 |
| SKY130 | sky130_fd_pr__pfet_01v8 | 1 x 0.15, 2 x 0.15, 4 x 0.15 | 20.79, 13.80, 9.62 | 7.67 | 0.134 | 5 |
| SKY130 | sky130_fd_pr__nfet_g5v0d10v5 | 1 x 0.5, 2 x 1, 4 x 2 | 14.42, 8.37, 4.35 | 11.30 | 0.102 | 11 |

The SG13G2 figures follow the kit's own mismatch parameters: the kit gives 3.9 mV um for one sg13_lv_nmos, so 5.52 mV um for a pair, within 0.2% of the fit in the table. The SKY130 threshold spread does not scale as 1 / sqrt(W L) alone, because the kit adds terms in 1/L and 1/W, so its fit deviates more from its own areas (last column). A fit over squares of 0.5 to 2 um (6.25 mV um for sky130_fd_pr__nfet_01v8) predicted two thirds of the offset sigma that 40 schematic samples of the SKY130 comparators gave, so the SKY130 low-voltage devices are fitted at 0.15 um, the length of every comparator device but the varactors. The two SKY130 rows above are from `catkin-sizer tables --kit sky130 --grid sizer` on 2026-12-21. On SKY130 the kit models no current-factor spread of its own, so its small beta coefficient comes from the threshold spread alone.

## Figures

`make gmid-plots` draws gm/ID against current density, and transit frequency and intrinsic gain against gm/ID, for every device at tt, 27 C, VSB = 0 and VDS near half the device's range, from the full tables.

![sg13_lv_nmos](figures/gmid_sg13_lv_nmos.png)

![sg13_lv_pmos](figures/gmid_sg13_lv_pmos.png)

![sg13_hv_nmos](figures/gmid_sg13_hv_nmos.png)

![sky130_fd_pr__nfet_01v8](figures/gmid_sky130_fd_pr__nfet_01v8.png)

![sky130_fd_pr__pfet_01v8](figures/gmid_sky130_fd_pr__pfet_01v8.png)

![sky130_fd_pr__nfet_g5v0d10v5](figures/gmid_sky130_fd_pr__nfet_g5v0d10v5.png)

## Checks

The tests in tests/test_tables.py hold one point of each kit to a single ngspice run of that device alone, within 1% for id, vt, cgg, gm/ID, gds and the noise at 1 Hz. The single run sweeps VGS and VDS by 1 mV either way at a reltol of 1e-7 and takes gm and gds as central differences of the drain current, which the model's own gm is not on SKY130 (the test prints both). They also hold the SG13G2 pair coefficient to a pair of another area (3 um by 0.3 um, with its own seed) within 15%, and to the kit's own threshold spread. A committed table in tests/cases (sg13_lv_nmos at tt, 27 C, two lengths and two VSB values, made by `python tests/cases/small_table.py`) serves the lookup tests.

## Build time

The table build is a benchmark, not a timed test. The first three rows were measured on 2026-12-20 on the 8-core machine with `/usr/bin/time`, with nothing else running, before the low-voltage devices' range was raised from VDD to VDD + 10%, the sizer grid gained the 1 um length and every VSB value, and each sweep gained its six copies for the terminal derivatives. The last two rows were measured on 2026-12-21 beside four calibration runs on the same machine: the full set by `catkin-sizer tables --grid full --workers 4` for each kit, which drew the figures below, and the sizer grid by `make tables-sizer`.

| Build | Command | ngspice runs | Wall | CPU |
|---|---|---|---|---|
| Sizer grid, SG13G2, earlier grid | `catkin-sizer tables --kit sg13g2 --grid sizer` | 40 and 9 pair runs | 20 s | 0.6 CPU-minutes |
| Sizer grid, SKY130, earlier grid | `catkin-sizer tables --kit sky130 --grid sizer` | 40 and 9 pair runs | 26 s | 1.1 CPU-minutes |
| Full set, both kits, earlier range | `make tables` | 2268 and 18 pair runs | 255 s | 14.4 CPU-minutes |
| Full set, both kits, with the terminal copies | `catkin-sizer tables --grid full --workers 4` | 2268 and 18 pair runs | 1321 s | 62.7 CPU-minutes |
| Sizer grid, both kits, with the terminal copies | `make tables-sizer` | 160 and 12 pair runs | 72 s | 2.9 CPU-minutes |

The budget is 3 CPU-minutes for the sizer grid of one kit and 10 minutes of wall time for the full set of both kits on 8 cores. The full set has grown fourfold, most of it in the SKY130 noise analyses, which now carry the six copies of every device too, so on 8 free cores it is near that budget; it was not timed on a quiet machine. On SKY130 each noise analysis saves only the two noise parts that the table reads, because saving every part of every device made the noise analyses of sky130_fd_pr__nfet_g5v0d10v5 take about ten times longer.
