"""Converter sizing tests"""

import json
import math
import tomllib

import pytest

from catkin_sizer import sizer as sizer_module
from catkin_sizer.kits import KitError, load_kit
from catkin_sizer.comparator import LOADING_FIGURES, read_loading
from catkin_sizer.sizer import Sizer, SizingError, midscale_sigma, pick_binding
from catkin_sizer.simulate import expand
from catkin_sizer.tables import TableError
from catkin_sizer.trajectory import ideal_steps, trajectory
from conftest import ROOT, run_figure

TABLES = ROOT / "build" / "tables"


@pytest.mark.parametrize("unit, parasitic", [(4e-15, 0.0), (5e-15, 45e-15)])
def test_trajectory_steps_without_kick(unit, parasitic):
    print(f"trajectory: Cu {unit * 1e15:g} fF, Cp {parasitic * 1e15:g} fF, no kick, against +beta VDD/4 ... -beta VDD/64")
    beta = 16 * unit / (16 * unit + parasitic)
    cycles = trajectory(unit, parasitic, 1.2, 0.7)
    steps = [later.vcm - earlier.vcm for earlier, later in zip(cycles, cycles[1:])]
    for step, expected in zip(steps, ideal_steps(1.2, beta)):
        assert step == pytest.approx(expected, abs=1e-4)


def test_trajectory_kick_is_read_after_the_edge():
    print("trajectory: a flat 4 fC kick lowers every later cycle's Vcm and never the cycle's own")
    plain = trajectory(5e-15, 45e-15, 1.2, 0.7)
    kicked = trajectory(5e-15, 45e-15, 1.2, 0.7, lambda vcm: 4e-15)
    assert kicked[0].vcm == plain[0].vcm
    node = 16 * 5e-15 + 45e-15
    assert kicked[0].kick == pytest.approx(-4e-15 / node)
    assert kicked[1].vcm == pytest.approx(plain[1].vcm - 4e-15 / node, abs=1e-6)
    assert all(later.vcm < earlier.vcm for later, earlier in zip(kicked[1:], plain[1:]))


@pytest.mark.parametrize("bounds, expected", [
    ({"full scale": 4.2e-15, "smallest MIM": 2.15e-15}, "full scale"),
    ({"full scale": 2.1e-15, "smallest MIM": 2.15e-15}, "smallest MIM"),
    ({"matching": 2.2e-15, "kT/C": 0.04e-15}, "matching"),
    ({"matching": 0.03e-15, "kT/C": 0.04e-15}, "kT/C"),
])
def test_binding_bound_in_both_orders(bounds, expected):
    print(f"sizer: of {bounds} the {expected} bound binds")
    assert pick_binding(bounds) == expected
    assert pick_binding(dict(reversed(list(bounds.items())))) == expected
    with pytest.raises(SizingError):
        pick_binding({})


@pytest.mark.parametrize("steps, expected", [(1, "full scale"), (-1, "smallest MIM")])
def test_full_scale_just_past_smallest_mim(monkeypatch, steps, expected):
    print(f"sizer: a fixed load that puts the full-scale bound one grid step {'above' if steps > 0 else 'below'} "
          f"the smallest MIM makes the {expected} bound bind")
    sizer = Sizer("sg13g2", TABLES, ROOT)
    fast = next(corner for corner in sizer.corners if corner.name == "ff_cold")
    capacitor = sizer.capacitor(fast)
    side = capacitor.smallest_side() + steps * capacitor.grid
    beta = 1.4 / 2.4
    load = capacitor.value(side) * 16 * (1 / beta - 1) * (1 - 1e-6)
    monkeypatch.setattr(Sizer, "fixed_load", lambda self, corner, comparator, width, design: load)
    design = sizer.size()
    print(f"sizer: binding {design.binding}, bounds {design.bounds}")
    assert design.binding == expected


def test_kt_over_c_against_hand_calculation(sized):
    _, design = sized
    lsb = 1.4 / 64
    hand = 2 * 1.380649e-23 * 358.15 * 48 / lsb ** 2 * (1.4 / 2.4) / 16
    print(f"sizer: kT/C bound {design.bounds['kT/C'] * 1e15:.5f} fF, by hand {hand * 1e15:.5f} fF (0.0362 fF)")
    assert design.bounds["kT/C"] == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(0.0362e-15, rel=0.005)


def test_matching_bound_by_hand(sized):
    sizer, design = sized
    print("sizer: the mid-scale DNL sigma is sqrt(61) unit sigmas as beta goes to zero, and the matching bound gives 0.1 LSB")
    assert midscale_sigma(1.0, 0.0) == pytest.approx(math.sqrt(61), rel=1e-3)
    assert midscale_sigma(1.0, 0.6) < midscale_sigma(1.0, 0.3) < math.sqrt(61)
    side = sizer.matching_side(sizer.capacitor(sizer.corners[0]))
    assert midscale_sigma(0.01 / side, 1.4 / 2.4) == pytest.approx(0.1, rel=1e-6)


def test_full_scale_at_every_corner(sized):
    sizer, design = sized
    print("sizer: the full scale of every corner is at least vfs vdd / vdd_nom (design review R10)")
    for corner in sizer.corners:
        required = 1.4 * corner.vdd / 1.2
        print(f"sizer: {corner.name} full scale {design.full_scales[corner.name]:.4f} V, at least {required:.4f} V")
        assert design.full_scales[corner.name] >= required - 1e-9


def test_switch_resistance_against_ngspice(sized, tmp_path):
    sizer, design = sized
    slow = next(corner for corner in sizer.corners if corner.name == "ss_hot")
    vin, width = 0.8, design.switch_width
    table = 1 / (width * sizer.lookup("switch", slow, "gds", 0.45, slow.vdd, 0.025, vin))
    kit_data = load_kit("sg13g2")
    folder = tmp_path / "switch"
    models = expand(kit_data["model_root"])
    simulated = run_figure(f"""* sampling switch on-resistance at ss_hot
.lib {models}/cornerMOShv.lib mos_ss
.temp {slow.temperature}
x1 d g s 0 sg13_hv_nmos w={width}u l=0.45u ng={design.switch_fingers}
vs s 0 {vin}
vg g 0 {vin + slow.vdd}
vd d 0 {vin + 0.020}
.control
op
let first = -i(vd)
set first = "$&first"
alter vd dc = {vin + 0.030}
op
let second = -i(vd)
let resistance = 0.010 / (second - $first)
echo "resistance = $&resistance"
.endc
.end
""", folder, "sg13g2", "resistance")

    print(f"sizer: switch of {width} um at VSB {vin} V, ss_hot: table {table:.1f} ohm, ngspice {simulated:.1f} ohm")

    # Expect the 1 um tables to read high, from the narrow-width loss
    assert simulated < table < 1.06 * simulated


def test_unknown_kit_fails():
    print("sizer: the kit name nokit fails with a clear message")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Sizer("nokit", TABLES, ROOT)


def test_missing_table_fails(tmp_path):
    print("sizer: a missing table fails with the command that builds it")
    with pytest.raises(TableError, match="catkin-sizer tables --kit sg13g2"):
        Sizer("sg13g2", tmp_path, ROOT).size()


def loading_text(**changes):
    """A [loading] table of six comparators and the calibration switch at tt, with some lines changed."""
    lines = ["[loading]", 'run = "a run"',
             "pair_width_um = { c5 = 3.2, c4 = 2.4, c3 = 2.4, c2 = 2.4, c1 = 2.4, c0 = 3.2 }",
             "calibration_switch_nmos_um = 1.0"]
    for name in ("c5", "c4", "c3", "c2", "c1", "c0"):
        lines.append(f"[loading.corner.tt.{name}]")
        lines += [f"{figure} = {changes.get(figure, 1.0) if name == 'c3' else 1.0}" for figure in LOADING_FIGURES]
    lines += ["[loading.corner.tt.calibration_switch]", "ground_ff = 2.4", f"coupling_ff = {changes.get('switch', 0.0)}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (loading_text(coupling_reset_ff="'five'"), "c3 lacks a number for coupling_reset_ff"),
    (loading_text(ground_firing_ff=0.0), "a load to ground must be positive"),
    (loading_text(coupling_firing_ff=-1e-6), "a coupling cannot be negative"),
    (loading_text(switch=-1e-6), "a coupling cannot be negative"),
    (loading_text().replace("[loading.corner.tt.c0]", "[loading.corner.tt.c9]"), "c0 lacks a number"),
    (loading_text().replace("corner.tt", "corner.ss_hot"), "no figures at tt"),
    (loading_text().replace('run = "a run"', ""), "no 'run'"),
    (loading_text().replace(", c0 = 3.2", ""), "pair_width_um lacks a number for c0"),
    (loading_text() + "[loading.corner.tt\n", "unreadable"),
    ("run = 'a run'\n", "no \\[loading\\] table"),
])
def test_garbled_loading_fails(tmp_path, text, message):
    print(f"sizer: a loading table that {message} fails")
    path = tmp_path / "comparator_extracted.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        read_loading(path)
    with pytest.raises(SizingError, match="no comparator file"):
        read_loading(tmp_path / "missing.toml")


def test_loading_just_at_its_limits(tmp_path):
    print("sizer: a coupling of exactly zero and a load to ground just above zero are read as they are")
    path = tmp_path / "comparator_extracted.toml"
    path.write_text(loading_text(coupling_reset_ff=0.0, ground_reset_ff=1e-9))
    figures = read_loading(path).comparators["tt"]["c3"]
    assert figures["coupling_reset_ff"] == 0.0 and figures["ground_reset_ff"] == 1e-9


def test_kick_against_extracted_comparators(sized):
    sizer, design = sized
    print("sizer: the kick model of each comparator at its own Vcm against the charge that the loading testbench's "
          "extracted copy draws from its 60 fF source, (60 fF + Cg fired) times its common-mode step (design review R14)")
    tt = sizer.corners[0]
    cells = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())["cells"]
    measured = sizer.comparator_files.loading.comparators["tt"]
    for name, figures in measured.items():
        cell = cells[f"catkin_cmp_{name}"]
        charge = -figures["kickback_cm_mv"] * 1e-3 * (60e-15 + figures["ground_firing_ff"] * 1e-15)
        model = sizer.kick_charge(tt, cell["devices"]["input"]["w"], 0.13)(cell["vcm"])
        print(f"sizer: {name} at {cell['vcm']} V, model {model * 1e15:.2f} fC, testbench {charge * 1e15:.2f} fC")
        assert model == pytest.approx(charge, rel=0.10)
    assert sizer_module.Sizer.kick_charge(sizer, tt, 3.2, 0.13)(1.05) > sizer.kick_charge(tt, 3.2, 0.13)(0.70)


def test_predictions_hold_each_cycle(tmp_path):
    print("predict: every cycle's goal holds the design point's Vcm within 20 mV on a vcm row at each of tt, ss_hot "
          "and ff_cold, and every comparator's offset sigma and its decision at tt and ss_hot within 30%")
    from catkin_sizer.predict import write_predictions

    path = write_predictions("sg13g2", ROOT, tmp_path)
    with open(path, "rb") as handle:
        predictions = tomllib.load(handle)
    design = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    goals = {goal["figure"]: goal for goal in predictions["goal"]}
    rows = {row["name"]: row for row in predictions["spec"]}
    for run, prefix in (("input", "vcm"), ("zero", "vcm_zero")):
        for corner in ("tt", "ss_hot", "ff_cold"):
            for comparator, predicted in design["vcm_testbench_mv"][corner][run].items():
                goal = goals[f"{prefix}_error_{corner}_{comparator}"]
                assert goal["value"] == f"spec.{prefix}_{corner}_{comparator}.schematic - {predicted}"
                assert (goal["min"], goal["max"]) == (-20, 20)
                row = rows[f"{prefix}_{corner}_{comparator}"]
                assert row["figure"] == f"vcm.{prefix}_{comparator}_mv" and row["corners"] == [corner]
                assert row["stretch"] and (row["min"], row["max"]) == (round(predicted - 20, 1), round(predicted + 20, 1))
                assert row["at"]["cu_side"] == design["cdac"]["unit_side_um"]
                assert row["at"]["input_cm"] == design["input_cm"]
    for comparator, prediction in design["comparator_predictions"].items():
        goal = goals[f"offset_sigma_ratio_{comparator}"]
        assert goal["value"] == f"spec.offset_sigma_{comparator} / {prediction['offset_sigma_mv']}"
        assert (goal["min"], goal["max"]) == (0.7, 1.3)
        for corner in ("tt", "ss_hot"):
            goal = goals[f"decision_ratio_{corner}_{comparator}"]
            assert goal["value"] == f"spec.decision_{corner}_{comparator} / {prediction['decision_ps'][corner]}"
            assert (goal["min"], goal["max"]) == (0.7, 1.3)
            row = rows[f"decision_{corner}_{comparator}"]
            assert row["figure"] == f"decision.decision_{comparator}_ps" and row["corners"] == [corner]


def test_predict_without_design_fails(tmp_path):
    print("predict: a missing or garbled design point fails with a clear message")
    from catkin_sizer.design import DesignError
    from catkin_sizer.predict import write_predictions

    with pytest.raises(DesignError, match="no design point"):
        write_predictions("sg13g2", tmp_path, tmp_path / "out")
    (tmp_path / "designs" / "sg13g2").mkdir(parents=True)
    (tmp_path / "designs" / "sg13g2" / "design.json").write_text('{"kit": "sg13g2"}')
    with pytest.raises(DesignError, match="not a design point"):
        write_predictions("sg13g2", tmp_path, tmp_path / "out")


def test_kept_lookups_match_the_table(sized):
    print("sizer: a kept lookup gives the table's own value, and a point outside the table fails every time")
    sizer, design = sized
    tt = design.corners[0]
    table = sizer.table("nmos", tt)
    first = sizer.lookup("nmos", tt, "id", 0.13, 0.7, 0.6, 0.0)
    assert sizer.lookup("nmos", tt, "id", 0.13, 0.7, 0.6, 0.0) == first == table.lookup("id", 0.13, 0.7, 0.6, 0.0)
    for _ in range(2):
        with pytest.raises(TableError):
            sizer.lookup("nmos", tt, "id", 0.13, 5.0, 0.6, 0.0)


def test_side_for_at_its_limits(sized):
    print("sizer: a MIM of 0 F gives the smallest square, and one of -1e-30 F or an infinite one fails")
    from catkin_sizer.capacitor import CapacitorError

    sizer, _ = sized
    capacitor = sizer.capacitor(sizer.corners[0])
    assert capacitor.side_for(0.0) == capacitor.smallest_side()
    for value in (-1e-30, float("inf")):
        with pytest.raises(CapacitorError, match="finite and not negative"):
            capacitor.side_for(value)


def test_full_scale_sees_the_coupling_twice(sized):
    sizer, design = sized
    print("sizer: each corner's full scale is 2 x 16 Cu VDD / (16 Cu + Cg + 2 Cc), with the six comparators' "
          "coupling in Cc, and the common-mode node takes Cg alone (design review R22)")
    load = design.comparator_load
    for corner in sizer.corners:
        unit = sizer.capacitor(corner).value(design.unit_side)
        ground, coupling = design.ground[corner.name], design.coupling[corner.name]
        hand = 2 * 16 * unit * corner.vdd / (16 * unit + ground + 2 * coupling)
        comparators = sum(load.coupling_of(corner.name, index) for index in range(6))
        print(f"sizer: {corner.name} Cg {ground * 1e15:.2f} fF, Cc {coupling * 1e15:.2f} fF (comparators "
              f"{comparators * 1e15:.2f} fF), full scale {design.full_scales[corner.name]:.4f} V, by hand {hand:.4f} V")
        assert design.full_scales[corner.name] == pytest.approx(hand, rel=1e-9)
        assert comparators > 3e-15
        node = sizer.total(corner, design.unit_side, design.makeup_side, load, design.switch_width, design)
        assert node == pytest.approx(16 * unit + ground, rel=1e-12)
        assert design.trajectories[corner.name][0].step == pytest.approx(
            unit * 8 * corner.vdd / node / 2, rel=0.05)


def test_coupling_follows_the_pair_width(sized):
    sizer, design = sized
    print("sizer: a comparator drawn wider than its loading run couples in proportion and loads more to ground")
    load = design.comparator_load
    tt = sizer.corners[0].name
    measured = load.measured_widths[1]
    before = (load.coupling_of(tt, 1), load.reset_of(tt, 1))
    widths = list(load.widths or load.measured_widths)
    load.widths = tuple(widths[:1] + [2 * measured] + widths[2:])
    try:
        assert load.coupling_of(tt, 1) == pytest.approx(2 * before[0])
        assert load.reset_of(tt, 1) > before[1]
    finally:
        load.widths = tuple(widths)


LOOP_TEXT = ('[loop.noise]\nrun = "a run"\nvalue_mv = 0.5\n[loop.residual]\nrun = "a run"\n'
             'value_mv = { c5 = 0.2, c4 = 1.0, c3 = 1.3, c2 = 1.1, c1 = 0.9, c0 = 0.6 }\n'
             '[loop.memory]\nrun = "a run"\nvalue_mv = -0.01\n')


@pytest.mark.parametrize("text, message", [
    (LOOP_TEXT.replace('[loop.memory]\nrun = "a run"\n', "[loop.memory]\n"), "loop.memory has no 'run'"),
    (LOOP_TEXT.replace("c0 = 0.6", "c0 = -0.01"), "cannot be negative"),
    (LOOP_TEXT.replace(", c0 = 0.6", ""), "lacks a number for c0"),
    (LOOP_TEXT.replace("value_mv = 0.5", "value_mv = 'half'"), "lacks a number for value_mv"),
    (LOOP_TEXT.replace("[loop.noise]", "[loop.sound]"), "loop.noise has no 'run'"),
    ("", "no \\[loop\\] table"),
])
def test_garbled_loop_figures_fail(text, message):
    print(f"sizer: a loop table that {message} fails")
    from catkin_sizer.comparator import loop_figures

    with pytest.raises(SizingError, match=message):
        loop_figures(tomllib.loads(text), "comparator_extracted.toml")


def test_loop_figures_at_their_limits():
    print("sizer: a residual of exactly 0 mV and a negative memory are read, one value standing for all six")
    from catkin_sizer.comparator import loop_figures

    figures = loop_figures(tomllib.loads(LOOP_TEXT.replace("c0 = 0.6", "c0 = 0.0")), "comparator_extracted.toml")
    assert figures["residual"][0][-1] == 0.0
    assert figures["memory"][0] == [pytest.approx(-1e-5)] * 6
