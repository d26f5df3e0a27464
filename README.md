# catkin-sizer

catkin-sizer sizes a 6-bit loop-unrolled SAR ADC for the open PDKs SG13G2 (1.2 V, 200 MS/s) and SKY130 (1.8 V, 80 MS/s), writes its netlists from templates, lays it out on SG13G2 and signs it off. It follows A 0.95-mW 6-b 700-MS/s Single-Channel Loop-Unrolled SAR ADC in 40-nm CMOS (Sections II and III). The same tool will size a charge-sensitive amplifier with a CR-RC shaper that drives the converter.

The first blocks are the converter's six comparators, catkin_cmp_c5 to catkin_cmp_c0, laid out and signed off on SG13G2 and sized and simulated at schematic level on SKY130. Their design and figures are in doc/comparator.md. The DAC cell, its bottom-plate drivers, the dynamic OR gates and the comparators' output buffers are drawn for both kits and simulated at schematic level beside the extracted comparators (doc/dac.md), and so are the bootstrapped sampling switches, the clock generator, the ready gate and the calibration switch (doc/sampling.md). The gm/ID tables are described in doc/gmid.md, and the sizing of the DAC unit, the sampling switch and the common mode in doc/converter.md. doc/blocks.md lists each block's sizing module, templates, testbenches, rows and layout generator.

## Set-up and tests

You need Python 3.11 as `python3.11` on PATH (or name another 3.11 interpreter with `make PYTHON=...`), the machine's open-PDK tools on PATH (ngspice, KLayout, Magic, Netgen) and the kits under `$PDK_ROOT`. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | makes a virtual environment in .venv, installs the package, and builds every netlist (designs/) and layout (build/gds/) from source |
| `make test` | makes the same environment and runs the tests with pytest |

Other targets are listed below.

| Target | What it does |
|---|---|
| `make netlists`, `make layout` | builds the netlists or the layouts alone |
| `make tables` | builds the gm/ID tables and Pelgrom coefficients of both kits, every point (doc/gmid.md) |
| `make tables-sizer` | builds only the table points that the sizer reads, as CI does |
| `make gmid-plots` | draws the gm/ID figures of doc/gmid.md from the full tables |
| `make size` | sizes both kits' DAC unit, switch, common mode, drivers and OR gates into designs/KIT, and writes the predictions and the generated testbenches (doc/converter.md, doc/dac.md) |
| `make signoff` | builds everything and runs `signoff run` on every configuration |
| `make check-guard-rings` | checks that every comparator's input pair and latch sit in a closed p-tap ring tied to vss |
| `make check-thin-oxide` | holds every device of the sampling switches to the kit's VGS_MAX to VSB_MAX in every run of the switch testbench that the last `signoff run` left in build/signoff |
| `make hand-sizing` | prints the operating point behind the comparator's hand sizing |
| `make calibrate` | calibrates the six comparators in the full form with noise and in the short form, outside CI |
| `make mc` | runs the six comparators' mismatch testbench on 300 samples on both kits, outside CI, and writes designs/KIT/offset_monte_carlo.toml |
| `make sensitivities` | measures every comparator device's offset sensitivity on both kits, outside CI, and writes designs/KIT/comparator_sensitivity.toml (doc/comparator.md, Offset sensitivities) |

## Sign-off

Sign-off needs the command `signoff`, which is installed on the machine and is not part of this project. `make signoff` builds everything and runs `signoff run` on every configuration in signoff/. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The pending list is signoff/pending. It holds every row of the specification that is not met yet and every part that is not built yet, and CI prints it. No release is cut while it holds a row. The limits files in signoff/*.limits.toml are the specification's table, copied unchanged.

## Command line

| Command | Output |
|---|---|
| `catkin-sizer tables --kit sg13g2` | build/tables/sg13g2/*.npz and pelgrom.json, from ngspice sweeps (`--grid sizer` for the sizer's points) |
| `catkin-sizer plots --kit sg13g2` | doc/figures/gmid_*.png from the tables |
| `catkin-sizer size --kit sg13g2` | designs/sg13g2/design.json and report.md, from the tables |
| `catkin-sizer predict --kit sg13g2` | signoff/catkin_sg13g2.predictions.toml, the predictions as sign-off goals |
| `catkin-sizer testbenches --kit sg13g2` | benches/trim.sp, mismatch.sp, memory.sp, decision.sp, calibration.sp, calibration_period.sp, vcm.sp, kick.sp, loading.sp, dac.sp, clock.sp and bootstrap.sp for the design point (the kit's list; SKY130's go to benches/sky130 with `--out`) |
| `catkin-sizer sensitivities --kit sg13g2 --run TEXT RECORDS` | designs/sg13g2/comparator_sensitivity.toml from the six sensitivity runs' records |
| `catkin-sizer monte-carlo --kit sg13g2 --run TEXT --log FILE` | designs/sg13g2/offset_monte_carlo.toml from what `signoff sim ... mismatch --samples 300` printed |
| `catkin-sizer netlist --kit sg13g2` | designs/sg13g2/*.spice from designs/sg13g2/design.json |
| `catkin-sizer layout --kit sg13g2` | build/gds/*.gds |

The kit names are sg13g2 and sky130. Any other name is refused.

## Packages

The package depends on numpy, scipy, sympy, jinja2, spicelib and pytest as the specification names them, and on laygo2 0.6.9 and klayout for the layout. All of them are served by PyPI.

## Folders

| Folder | Holds |
|---|---|
| src/catkin_sizer/ | the tool: kits, design points, templates, layout generators |
| designs/KIT/ | design points and generated netlists |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations, the specification's limits, the pending list |
| doc/ | design documents and the design review |
| tests/cases/, tests/fixtures/ | test inputs written here, and files taken from elsewhere |
