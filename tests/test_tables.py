"""gm/ID table, lookup and Pelgrom tests"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from catkin_sizer import mismatch, tables
from catkin_sizer.kits import KitError, load_kit
from catkin_sizer.lookup import DrainTable, Table, open_drain_table, open_table
from catkin_sizer.simulate import SimulationError, environment, prepare_folder
from catkin_sizer.tables import Grid, TableError, build_tables, read_noise, read_raw
from conftest import PDK_ROOT, ROOT

SMALL = ROOT / "tests" / "cases" / "sg13_lv_nmos_tt_27C.npz"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def small():
    return Table(SMALL)


def test_small_table_names_generator(small):
    print("tables: the committed small table names its generator, kit and ngspice")
    assert small.header["generator"] == "python tests/cases/small_table.py"
    assert small.header["kit"] == "sg13g2" and small.header["ngspice"].startswith("ngspice-")
    assert all(path.endswith("cornerMOSlv.lib") for path in small.header["model_files"])


def test_unknown_kit_fails():
    print("tables: the kit name nokit fails with a clear message")
    with pytest.raises(KitError, match="unknown kit 'nokit': the kits are sg13g2, sky130"):
        build_tables("nokit", out="unused")
    result = subprocess.run([sys.executable, "-m", "catkin_sizer.cli", "tables", "--kit", "nokit"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


def test_failed_run_names_its_log(tmp_path, monkeypatch):
    print("tables: a model file that does not exist fails with the path of the run's log")
    broken = load_kit("sg13g2")
    broken["model_root"] = str(tmp_path / "no_models")
    monkeypatch.setattr(tables, "load_kit", lambda name: broken)
    grid = Grid((("tt", 27),), (0.13,), (0.0,))
    with pytest.raises(SimulationError) as failure:
        build_tables("sg13g2", out=tmp_path / "out", devices=["sg13_lv_nmos"], custom_grid=grid)
    log = re.search(r"see (\S+)$", str(failure.value)).group(1)
    print(f"tables: {failure.value}")
    assert os.path.exists(log)
    assert "no_models" in open(log, errors="replace").read()


def test_garbled_raw_fails(tmp_path):
    print("tables: a garbled raw file and a cut one both fail")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nthis is not a raw file\x00\x01")
    with pytest.raises(TableError, match="unreadable raw file|no vector"):
        read_raw(garbled, ["v(g)"], 10)

    # Cut a real raw file in half
    folder = prepare_folder(tmp_path / "run", load_kit("sg13g2"))
    (folder / "run.sp").write_text("* cut raw\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.01\nwrite run.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, env=environment(load_kit("sg13g2")), check=True)
    whole = (folder / "run.raw").read_bytes()
    assert read_raw(folder / "run.raw", ["v(a)"], 101)["v(a)"][-1] == pytest.approx(1.0)
    (folder / "run.raw").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(TableError):
        read_raw(folder / "run.raw", ["v(a)"], 101)


def test_sweep_without_terminal_copies_fails(tmp_path):
    print("tables: a sweep whose raw file lacks the copies' drain currents fails, naming the missing vector")
    kit_data = load_kit("sg13g2")
    sweep = tables.Sweep("sg13_lv_nmos", "tt", 27, 0.13, 0.0)
    deck = tables.sweep_deck(kit_data, sweep)
    saves = next(line for line in deck.splitlines() if line.startswith("save "))
    assert "i(vd1gu)" in saves and "i(vd8bd)" in saves
    folder = prepare_folder(tmp_path / "run", kit_data)
    (folder / "run.sp").write_text(deck.replace(saves, saves.replace(" i(vd3du)", "")))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, env=environment(kit_data), check=True)
    with pytest.raises(TableError, match=r"no vector i\(vd3du\)"):
        tables.read_sweep(kit_data, sweep, folder)


def test_garbled_noise_fails(tmp_path):
    print("tables: a noise file with a bad line or a missing point fails")
    good = "\n".join(f"{1 + number % 2:.1f} 1e-24 1e-18" for number in range(6))
    (tmp_path / "noise.txt").write_text(good + "\n")
    thermal, flicker = read_noise(tmp_path / "noise.txt", 1, 3)
    assert thermal.tolist() == [[1e-24] * 3] and flicker.tolist() == [[1e-18] * 3]
    (tmp_path / "noise.txt").write_text(good.replace("1e-18", "1e-1x", 1) + "\n")
    with pytest.raises(TableError, match="unparsed line"):
        read_noise(tmp_path / "noise.txt", 1, 3)
    (tmp_path / "noise.txt").write_text("\n".join(good.splitlines()[:4]) + "\n")
    with pytest.raises(TableError, match="4 lines, not 6"):
        read_noise(tmp_path / "noise.txt", 1, 3)


AXIS_QUERIES = {
    "length": {"low": 0.13, "high": 0.2},
    "vsb": {"low": 0.0, "high": 0.4},
    "vds": {"low": 0.025, "high": 1.32},
    "vgs": {"low": 0.0, "high": 1.32},
}


@pytest.mark.parametrize("axis", list(AXIS_QUERIES))
@pytest.mark.parametrize("side", ["low", "high"])
def test_query_past_axis_fails(small, axis, side):
    print(f"lookup: {axis} just past its {side} end fails, and its end itself is read")
    query = {"length": 0.15, "vgs": 0.6, "vds": 0.6, "vsb": 0.2}
    query[axis] = AXIS_QUERIES[axis][side]
    assert np.isfinite(small.lookup("gm", **query))
    query[axis] += -0.001 if side == "low" else 0.001
    with pytest.raises(TableError, match=f"{axis} = .* is outside the table's"):
        small.lookup("gm", **query)


def test_lookup_on_grid_point_and_between(small):
    print("lookup: a grid point returns the stored value, and a midpoint lies between its neighbours")
    stored = small.data["gm"][1, 0, 4, 60]
    assert small.lookup("gm", length=0.2, vgs=0.6, vds=small.axes["vds"][4], vsb=0.0) == pytest.approx(stored, rel=1e-12)
    low = small.lookup("id", length=0.13, vgs=0.6, vds=0.66)
    high = small.lookup("id", length=0.2, vgs=0.6, vds=0.66)
    middle = small.lookup("id", length=0.165, vgs=0.6, vds=0.66)
    assert min(low, high) < middle < max(low, high)


def test_ratios(small):
    print("lookup: named ratios equal their quantities divided on the grid")
    point = {"length": 0.13, "vgs": 0.7, "vds": 0.73, "vsb": 0.0}
    gm, current, cgg, gds = (small.lookup(name, **point) for name in ("gm", "id", "cgg", "gds"))
    assert small.lookup("gm/id", **point) == pytest.approx(gm / current, rel=1e-9)
    assert small.lookup("ft", **point) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-9)
    assert small.lookup("gm/gds", **point) == pytest.approx(gm / gds, rel=1e-9)
    assert small.lookup("id/w", **point) == pytest.approx(current, rel=1e-12)
    with pytest.raises(TableError, match="unknown quantity"):
        small.lookup("gain_db", **point)


@pytest.mark.parametrize("vgs", [0.45, 0.6, 0.9])
def test_inverse_lookup_round_trip(small, vgs):
    print(f"lookup: the VGS found for the gm/ID at {vgs} V is {vgs} V again")
    ratio = small.lookup("gm/id", length=0.15, vgs=vgs, vds=0.6, vsb=0.2)
    found = small.vgs_at(ratio, length=0.15, vds=0.6, vsb=0.2)
    assert found == pytest.approx(vgs, abs=0.002)
    density = small.at_gm_id("id/w", ratio, length=0.15, vds=0.6, vsb=0.2)
    assert density == pytest.approx(small.lookup("id", length=0.15, vgs=vgs, vds=0.6, vsb=0.2), rel=0.02)


def test_inverse_lookup_past_range_fails(small):
    print("lookup: a gm/ID above the curve's peak or below its end fails")
    curve = small.curve("gm/id", 0.13, 0.6)
    with pytest.raises(TableError, match="gm/ID = .* is outside"):
        small.vgs_at(np.nanmax(curve) + 0.5, 0.13, 0.6)
    with pytest.raises(TableError, match="gm/ID = .* is outside"):
        small.vgs_at(curve[-1] - 0.1, 0.13, 0.6)


def synthetic_table(folder, ratio):
    """A one-length table whose gm/ID follows the given curve, for tests of the peak search."""
    vgs = np.linspace(0, 1, ratio.size)
    shape = (1, 1, 1, vgs.size)
    current = np.linspace(1e-6, 1e-4, vgs.size).reshape(shape)
    arrays = {name: np.ones(shape) for name in tables.QUANTITIES}
    arrays["id"] = current
    arrays["gm"] = ratio.reshape(shape) * current
    path = folder / "synthetic.npz"
    np.savez(path, header=np.array(json.dumps({"device": "synthetic"})), length=np.array([0.13]), vsb=np.array([0.0]),
             vds=np.array([0.6]), vgs=vgs, **arrays)
    return Table(path)


@pytest.mark.parametrize("peak", [3, 7])
def test_inverse_lookup_takes_side_above_peak(tmp_path, peak):
    print(f"lookup: with the gm/ID peak at point {peak}, the VGS found lies above it")
    ratio = np.concatenate([np.linspace(10, 25, peak + 1), np.linspace(24, 5, 10 - peak)])
    table = synthetic_table(tmp_path, ratio)
    found = table.vgs_at(15.0, 0.13, 0.6)
    assert found > table.axes["vgs"][peak]


def test_missing_table_names_command(tmp_path):
    print("lookup: a missing table fails with the command that builds it")
    with pytest.raises(TableError, match="catkin-sizer tables --kit sky130"):
        open_table("sky130", "sky130_fd_pr__nfet_01v8", "tt", 27, root=tmp_path)
    (tmp_path / "broken.npz").write_bytes(b"not a table")
    with pytest.raises(TableError, match="unreadable table"):
        Table(tmp_path / "broken.npz")


# One point of each kit, simulated alone
POINTS = {
    "sg13g2": {"device": "sg13_lv_nmos", "length": 0.13, "vgs": 0.6, "vds_index": 4},
    "sky130": {"device": "sky130_fd_pr__nfet_01v8", "length": 0.15, "vgs": 0.9, "vds_index": 3},
}
SINGLE = {
    "sg13g2": ("ids", "gm", "vth", "cgg", "cgsol", "cgdol", "sid"),
    "sky130": ("id", "gm", "vth", "cgg", "cgso", "cgdo"),
}
DIFFERENCE_STEP = 0.001

# Tighten the single run's solver: at the default reltol a DC sweep point can stop 1e-4 short, which is 1% of a
# 2 mV difference
SINGLE_OPTIONS = ".options reltol=1e-7"


def single_run(folder, kit_data, deck):
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment(kit_data))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_table_against_own_ngspice_run(tmp_path, kit):
    point = POINTS[kit]
    kit_data = load_kit(kit)
    settings = kit_data["tables"]["devices"][point["device"]]
    vds = settings["vds"][point["vds_index"]]
    print(f"tables: {point['device']} at VGS {point['vgs']} V, VDS {vds} V against a single ngspice run")
    built = build_tables(kit, out=tmp_path / "tables", devices=[point["device"]],
                         custom_grid=Grid((("tt", 27),), (point["length"],), (0.0,)))
    table = Table(built[0])

    # Simulate the point alone: an operating point, a noise analysis, and sweeps of VGS and VDS by 1 mV either way
    models, _ = tables.model_lines(kit_data, point["device"], "tt")
    instance = settings["instance"].format(name="x1")
    prints = " ".join(f"@{instance}[{name}]" for name in SINGLE[kit])
    step = DIFFERENCE_STEP
    deck = "\n".join(["* one table point"] + models + [
        ".temp 27", SINGLE_OPTIONS,
        tables.instance_line(kit_data, point["device"], "x1", "dm", "g", "0", "0", 1, point["length"]),
        "vm dm d 0", f"vd d 0 {vds}", f"vg g 0 dc {point['vgs']} ac 1", "h1 out 0 vm 1",
        ".control", "op", f"print {prints}", "set sqrnoise", "noise v(out) vg lin 2 1 2", "setplot noise1",
        "print onoise_spectrum", "set numdgt=12",
        f"dc vg {point['vgs'] - step} {point['vgs'] + step} {2 * step}", "print i(vm)",
        f"dc vd {vds - step} {vds + step} {2 * step}", "print i(vm)", ".endc", ".end", ""])
    folder = prepare_folder(tmp_path / "single", kit_data)
    output = single_run(folder, kit_data, deck)
    values = {match.group(1): float(match.group(2)) for match in re.finditer(r"@\S+\[(\w+)\] = (\S+)", output)}
    sweeps = [float(value) for part in output.split("DC transfer characteristic")[1:]
              for value in re.findall(r"^[01]\s+\S+\s+(\S+)\s*$", part, re.M)]
    spectrum = re.findall(r"^0\s+1\.000000+e\+00\s+(\S+)", output, re.M)
    assert values and len(sweeps) == 4 and spectrum, output[-2000:]

    # Differentiate the terminal current, which the model's own gm does not give behind series resistance
    terminal_gm = (sweeps[0] - sweeps[1]) / (2 * step)
    terminal_gds = (sweeps[2] - sweeps[3]) / (2 * step)
    current = values["ids" if kit == "sg13g2" else "id"]
    print(f"tables: single run gm/ID {terminal_gm / current:.4f} /V at the terminals, "
          f"{values['gm'] / current:.4f} /V from the model's gm")

    # Compare every stored quantity that the single run gives
    lookup = {name: table.lookup(name, point["length"], point["vgs"], vds) for name in tables.QUANTITIES}
    if kit == "sg13g2":
        single = {"id": values["ids"], "vt": values["vth"], "cgg": values["cgg"] + values["cgsol"] + values["cgdol"],
                  "sth": values["sid"]}
    else:
        single = {"id": values["id"], "vt": values["vth"], "cgg": values["cgg"] + values["cgso"] + values["cgdo"]}
    single.update({"gm/id": terminal_gm / current, "gds": terminal_gds})
    lookup["gm/id"] = table.lookup("gm/id", point["length"], point["vgs"], vds)
    for name, value in single.items():
        print(f"tables: {name} table {lookup[name]:.5g}, single run {value:.5g}")
        assert lookup[name] == pytest.approx(abs(value), rel=0.01), name

    # Hold the stored noise, channel and flicker, to the single run's total at 1 Hz
    total = float(spectrum[0])
    print(f"tables: noise at 1 Hz table {lookup['sth'] + lookup['sfl']:.5g}, single run {total:.5g} A2/Hz")
    assert lookup["sth"] + lookup["sfl"] == pytest.approx(total, rel=0.01)

    # Check the channel noise against 4 k T gamma gm, with gamma of a short channel between 0.6 and 2
    gamma = lookup["sth"] / (4 * BOLTZMANN * 300.15 * lookup["gm"])
    print(f"tables: channel noise is 4 k T gm times {gamma:.2f}")
    assert 0.6 < gamma < 2.0


def test_sizer_grid_has_no_noise(tmp_path):
    print("tables: a table of the sizer's grid holds no SKY130 noise, and a noise lookup on it fails")
    kit_data = load_kit("sky130")
    device = "sky130_fd_pr__nfet_01v8"
    sweep = tables.Sweep(device, "tt", 27, 0.15, 0.0)
    assert "noise v(o8)" not in tables.sweep_deck(kit_data, sweep, noise=False)
    assert "noise v(o8)" in tables.sweep_deck(kit_data, sweep, noise=True)
    arrays = {name: np.ones((1, 1, 1, 3)) for name in tables.QUANTITIES}
    arrays["sth"] = arrays["sfl"] = np.full((1, 1, 1, 3), np.nan)
    path = tmp_path / "sizer.npz"
    np.savez(path, header=np.array(json.dumps({"device": device, "noise": "none on the sizer grid"})),
             length=np.array([0.15]), vsb=np.array([0.0]), vds=np.array([0.8]), vgs=np.array([0.0, 0.5, 1.0]), **arrays)
    table = Table(path)
    assert table.lookup("gm/id", 0.15, 0.5, 0.8) == pytest.approx(1.0)
    for name in ("sth", "sfl", "sth/gm"):
        with pytest.raises(TableError, match="no s(th|fl) in this table"):
            table.lookup(name, 0.15, 0.5, 0.8)


def test_pelgrom_fit_exact():
    print("pelgrom: sigmas that follow the law exactly give back their coefficient")
    areas = [(0.5, 0.5), (1, 1), (2, 2)]
    sigmas = [5.0 / math.sqrt(width * length) for width, length in areas]
    assert mismatch.pelgrom_fit(areas, sigmas) == pytest.approx(5.0)
    assert mismatch.fit_error(areas, sigmas, 5.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(TableError):
        mismatch.pelgrom_fit(areas, sigmas[:2])


def pair_currents(vgs, shift, gain):
    """Pairs of model devices with a peak in gm: half the second devices shifted and scaled one way, half the other."""

    def device(threshold_shift, scale):
        overdrive = 0.05 * np.log1p(np.exp((vgs - 0.45 - threshold_shift) / 0.05))
        return scale * 1e-5 * overdrive / (1 + 2 * overdrive)

    currents = []
    for sign in (1, -1) * 20:
        currents += [device(0.0, 1.0), device(sign * shift, 1 + sign * gain)]
    return np.array(currents)


@pytest.mark.parametrize("shift, gain", [(0.01, 0.0), (0.0, 0.01)])
def test_pair_figures_on_known_pairs(shift, gain):
    print(f"pelgrom: pairs {shift * 1e3:g} mV apart and {gain * 100:g} % apart in beta, half one way, half the other")
    vgs = np.linspace(0, 1.2, 121)
    sigma_vt, sigma_beta = mismatch.pair_figures(pair_currents(vgs, shift, gain), vgs, 1.0, 1.0)
    spread = math.sqrt(40 / 39)
    print(f"pelgrom: sigma dVT {sigma_vt:.3f} mV, sigma dbeta/beta {sigma_beta:.3f} %")
    if shift:
        assert sigma_vt == pytest.approx(10.0 * spread, rel=0.02)
        assert sigma_beta < 0.05
    else:
        assert sigma_beta == pytest.approx(1.0 * spread, rel=0.02)
        assert sigma_vt < 1.0


def test_pair_figures_garbled_input():
    print("pelgrom: an odd number of devices, or a current that never reaches the threshold, fails")
    vgs = np.linspace(0, 1.2, 121)
    currents = pair_currents(vgs, 0.01, 0.0)
    with pytest.raises(TableError, match="even number"):
        mismatch.pair_figures(currents[:5], vgs, 1.0, 1.0)
    with pytest.raises(TableError, match="threshold current"):
        mismatch.pair_figures(currents * 1e-6, vgs, 1.0, 1.0)


def test_pelgrom_against_another_area(tmp_path):
    print("pelgrom: sg13_lv_nmos fitted on the kit's areas, held to a pair of another area and to the kit's delvto")
    kit_data = load_kit("sg13g2")
    areas = [tuple(area) for area in kit_data["tables"]["devices"]["sg13_lv_nmos"]["mismatch_areas"]]
    other = (3.0, 0.3)
    results = mismatch.run_pairs("sg13g2", "sg13_lv_nmos", areas, 200, tmp_path / "fit")
    second = mismatch.run_pairs("sg13g2", "sg13_lv_nmos", [other], 200, tmp_path / "other", first_seed=7)
    coefficient = mismatch.pelgrom_fit(areas, [result[0] for result in results])
    predicted = coefficient / math.sqrt(other[0] * other[1])
    print(f"pelgrom: A_VT {coefficient:.2f} mV um predicts {predicted:.2f} mV at {other}, simulated {second[0][0]:.2f} mV")
    assert second[0][0] == pytest.approx(predicted, rel=0.15)

    # Read the kit's threshold spread of one device, which a pair carries sqrt(2) times
    text = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    delvto = float(re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", text).group(1))
    print(f"pelgrom: the kit's delvto spread {delvto * 1e3:.2f} mV um a device, {math.sqrt(2) * delvto * 1e3:.2f} a pair")
    assert coefficient == pytest.approx(math.sqrt(2) * delvto * 1e3, rel=0.15)


# Drain table of the switch device

def drain_file(folder, load=None, fingers=(1.0, 2.0), widths=(2.0, 4.0), vds=(0.0, 0.5, 1.0), drop=None):
    """A small drain table whose load is 1 fF per finger plus 0.5 fF per um of width plus 0.1 fF per V."""
    if load is None:
        load = np.array([[[1e-15 * count + 0.5e-15 * count * width + 0.1e-15 * volts for volts in vds]
                          for width in widths] for count in fingers])
    contents = {"header": np.array(json.dumps({"device": "sg13_hv_nmos"})), "fingers": np.array(fingers),
                "finger_width": np.array(widths), "vds": np.array(vds), "cdd": load}
    contents.pop(drop, None)
    path = folder / "drain.npz"
    np.savez(path, **contents)
    return path


def test_drain_table_interpolates_the_finger_width(tmp_path):
    print("lookup: the drain load of 2 fingers of 3 um at 0.25 V is 2 + 3 + 0.025 fF on a linear small table")
    table = DrainTable(drain_file(tmp_path))
    assert table.capacitance(6.0, 2, 0.25) == pytest.approx(5.025e-15, rel=1e-9)
    assert table.capacitance(4.0, 1, 1.0) == pytest.approx(3.1e-15, rel=1e-9)


@pytest.mark.parametrize("width, fingers, vds, message", [
    (4.01, 1, 0.5, "finger width = 4.01 um is outside the table's 2 to 4 um"),
    (1.99, 1, 0.5, "finger width = 1.99 um is outside"),
    (4.0, 1, 1.01, "vds = 1.01 V is outside the table's 0 to 1 V"),
    (6.0, 3, 0.5, "no row for 3 fingers; it holds 1 to 2"),
])
def test_drain_table_refuses_a_query_past_it(tmp_path, width, fingers, vds, message):
    print(f"lookup: a drain query of {width} um in {fingers} fingers at {vds} V fails")
    table = DrainTable(drain_file(tmp_path))
    with pytest.raises(TableError, match=re.escape(message)):
        table.capacitance(width, fingers, vds)


@pytest.mark.parametrize("case, message", [
    ("missing", "no drain table; build it with catkin-sizer tables --kit sg13g2"),
    ("garbled", "unreadable drain table"),
    ("no load", "missing cdd"),
    ("shape", "cdd has shape"),
    ("negative", "not a positive number"),
    ("not a number", "not a positive number"),
    ("axis", "axis finger_width is not increasing"),
])
def test_drain_table_refuses_a_bad_file(tmp_path, case, message):
    print(f"lookup: a drain table that is {case} fails")
    if case == "missing":
        with pytest.raises(TableError, match=message):
            open_drain_table("sg13g2", "sg13_hv_nmos", "tt", 27, root=tmp_path)
        return
    if case == "garbled":
        path = tmp_path / "drain.npz"
        path.write_bytes(b"not a table")
    elif case == "no load":
        path = drain_file(tmp_path, drop="cdd")
    elif case == "shape":
        path = drain_file(tmp_path, load=np.ones((2, 2, 2)) * 1e-15)
    elif case == "axis":
        path = drain_file(tmp_path, widths=(4.0, 2.0))
    else:
        load = np.ones((2, 2, 3)) * 1e-15
        load[1, 1, 2] = -1e-15 if case == "negative" else np.nan
        path = drain_file(tmp_path, load=load)
    with pytest.raises(TableError, match=message):
        DrainTable(path)


# The drawn switch of each design point, its drain at the input's common mode
DRAWN_SWITCH = {"sg13g2": 0.76, "sky130": 1.17}


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_drain_table_against_an_ac_run(tmp_path, kit):
    kit_data = load_kit(kit)
    design = json.loads((ROOT / "designs" / kit / "design.json").read_text())
    switch = design["switch"]
    device, length, vds = switch["device"], switch["l"], DRAWN_SWITCH[kit]
    print(f"tables: the drain load of {device}, {switch['w']} um in {switch['ng']} fingers, at tt against an AC run "
          "of the device as the netlist draws it")
    table = open_drain_table(kit, device, "tt", 27, root=ROOT / "build" / "tables")
    from_table = table.capacitance(switch["w"], switch["ng"], vds)

    # Drive the drain alone, the other terminals at ground, and take the capacitance from the current
    models, _ = tables.model_lines(kit_data, device, "tt")
    deck = "\n".join(["* drain load of the drawn switch"] + models + [
        ".temp 27",
        tables.instance_line(kit_data, device, "x1", "d", "0", "0", "0", switch["w"], length, switch["ng"]),
        f"vd d 0 dc {vds} ac 1", ".control", "ac lin 1 1e6 1e6", "print imag(i(vd))/(2*pi*1e6)", ".endc", ".end", ""])
    folder = prepare_folder(tmp_path / "ac", kit_data)
    output = single_run(folder, kit_data, deck)
    found = re.search(r"imag\(i\(vd\)\)/\(2\*pi\*1e6\) = (\S+)", output)
    assert found, output[-2000:]
    measured = -float(found.group(1))
    print(f"tables: drain table {from_table * 1e15:.3f} fF, AC run {measured * 1e15:.3f} fF")
    assert from_table == pytest.approx(measured, rel=0.01)
