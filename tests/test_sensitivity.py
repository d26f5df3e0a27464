"""Offset sensitivity and Monte Carlo tests"""

import json

import pytest

from catkin_sizer import sensitivity
from catkin_sizer.comparator import least_covered
from catkin_sizer.kits import KitError, load_kit
from catkin_sizer.monte_carlo import (MonteCarloError, outside, ratios, read_results, sigmas_from_output,
                                      write_results)
from catkin_sizer.sensitivity import (DEVICES, SensitivityError, cell_block, classify, collect, largest_share,
                                      read_figures, sensitivities, shifted_copies)
from catkin_sizer.trajectory import COMPARATORS
from conftest import ROOT

EXTRACTED = ROOT / "tests" / "cases" / "extracted_comparator.spice"


def extracted_block():
    return cell_block(EXTRACTED.read_text(), "catkin_cmp_c5")


def test_schematic_devices_are_found():
    print("sensitivity: the SKY130 schematic of comparator 5 gives one instance of each of the 16 devices")
    block = cell_block((ROOT / "designs" / "sky130" / "catkin_cmp_c5.spice").read_text(), "catkin_cmp_c5")
    devices = classify(block)
    assert {name: len(instances) for name, instances in devices.items()} == {name: 1 for name in DEVICES}
    assert devices["LATCHNN"][0].name.upper() == "XLATCHNN"


def test_extracted_devices_are_found_by_their_nets():
    print("sensitivity: renumbered devices with net pieces, swapped ends, fingers and a continuation line are found")
    devices = classify(extracted_block())
    assert [instance.name for instance in devices["INP"]] == ["X1", "X2"]
    assert [instance.name for instance in devices["LATCHNN"]] == ["X6"]
    assert [instance.name for instance in devices["RESETDN"]] == ["X12"]
    assert [instance.name for instance in devices["INVNN"]] == ["X17"]


def test_missing_or_strange_device_fails():
    print("sensitivity: a netlist without a latch PMOS, or with a device of no role, fails naming it")
    block = [line for line in extracted_block() if not line.startswith("X8 ")]
    with pytest.raises(SensitivityError, match="no instance of LATCHPN"):
        classify(block)
    block = extracted_block()[:-1] + ["X99 latch_p inp vdd vdd sg13_lv_pmos w=1u l=0.13u", ".ends catkin_cmp_c5"]
    with pytest.raises(SensitivityError, match="X99 .* is no device of the comparator"):
        classify(block)
    with pytest.raises(SensitivityError, match="no subcircuit catkin_cmp_c4"):
        cell_block(EXTRACTED.read_text(), "catkin_cmp_c4")


@pytest.mark.parametrize("kit, path", [("sg13g2", "@n.xc5_inp_up.x1.nsg13_lv_nmos[delvto]"),
                                       ("sky130", "@m.xc5_inp_up.x1.msg13_lv_nmos[delvto]")])
def test_shifts_reach_every_finger(kit, path):
    print(f"sensitivity: on {kit} each finger of a shifted device gets its threshold moved, both signs")
    copies = dict(shifted_copies("catkin_cmp_c5", classify(extracted_block()), load_kit(kit)))
    assert len(copies) == 1 + 2 * len(DEVICES) and copies["c5_base"] == []
    assert copies["c5_inp_up"][0] == (path, pytest.approx(0.01))
    assert len(copies["c5_inp_down"]) == 2 and copies["c5_inp_down"][1][1] == pytest.approx(-0.01)


def offsets(rising=1.0, falling=1.0, others=0.1):
    """Offsets in V of comparator 5's copies, the input P device moving by rising and falling V/V."""
    found = {"c5_base": 0.0}
    for device in DEVICES:
        up, down = (rising, falling) if device == "INP" else (others, others)
        found[f"c5_{device.lower()}_up"] = up * sensitivity.SHIFT
        found[f"c5_{device.lower()}_down"] = -down * sensitivity.SHIFT
    return found


def test_linear_response_gives_the_mean():
    print("sensitivity: 1.04 V/V up and 0.96 V/V down give 1.00, within the 10% bound")
    found = sensitivities(offsets(1.04, 0.96), "c5")
    assert found["INP"] == pytest.approx(1.0) and found["LATCHNN"] == pytest.approx(0.1)


@pytest.mark.parametrize("rising, falling, passes", [(1.05, 0.95, True), (1.06, 0.94, False), (0.94, 1.06, False)])
def test_linearity_bound(rising, falling, passes):
    allowed = sensitivity.LINEARITY + 2 * sensitivity.RESOLUTION / sensitivity.SHIFT
    print(f"sensitivity: {rising} V/V up and {falling} V/V down against a bound of {allowed:.4f}")
    if passes:
        sensitivities(offsets(rising, falling), "c5")
    else:
        with pytest.raises(SensitivityError, match="INP: .* not linear"):
            sensitivities(offsets(rising, falling), "c5")


def test_missing_offset_fails():
    print("sensitivity: a copy that printed no offset fails")
    found = offsets()
    del found["c5_varn_down"]
    with pytest.raises(SensitivityError, match="VARN: no offset for both signs"):
        sensitivities(found, "c5")
    with pytest.raises(SensitivityError, match="no offset of the unshifted c5"):
        sensitivities({}, "c5")


@pytest.mark.parametrize("shares, expected", [({"pair threshold": 7.6, "latch NMOS": 5.1}, "pair threshold"),
                                              ({"pair threshold": 4.0, "latch NMOS": 5.1}, "latch NMOS")])
def test_largest_share_in_both_orders(shares, expected):
    print(f"sensitivity: of {shares} the {expected} share is the largest")
    assert largest_share(shares) == expected
    assert largest_share(dict(reversed(list(shares.items())))) == expected
    with pytest.raises(SensitivityError):
        largest_share({})


@pytest.mark.parametrize("ratios_found, expected", [([1.4, 1.7, 1.2], 2), ([1.2, 1.7, 1.4], 0)])
def test_least_covered_in_both_orders(ratios_found, expected):
    print(f"sensitivity: of trim ratios {ratios_found} comparator index {expected} binds")
    assert least_covered(ratios_found) == expected
    assert least_covered(list(reversed(ratios_found))) == len(ratios_found) - 1 - expected


def record(name, kit="sg13g2", **changes):
    values = {device: 0.5 for device in DEVICES}
    values.update(changes)
    return {"kit": kit, "cell": f"catkin_cmp_{name}", "vcm": 0.9, "pair_width_um": 2.4, "shift_mv": 10.0,
            "sensitivity": values}


def write_records(folder, records):
    paths = []
    for item in records:
        path = folder / f"{item['cell']}.json"
        path.write_text(json.dumps(item))
        paths.append(path)
    return paths


def test_collected_figures_read_back(tmp_path):
    print("sensitivity: six records collect into a file that reads back to the same figures")
    paths = write_records(tmp_path, [record(name, INP=1.05) for name in COMPARATORS])
    out = collect("sg13g2", paths, "a run", tmp_path / "comparator_sensitivity.toml")
    figures = read_figures(out)
    assert figures["c0"]["inp"] == pytest.approx(1.05) and figures["c3"]["pair_width_um"] == 2.4


def test_collect_fails_on_a_missing_record_or_kit(tmp_path):
    print("sensitivity: five records, a record of another kit, a garbled one and the kit nokit all fail")
    paths = write_records(tmp_path, [record(name) for name in COMPARATORS[:5]])
    with pytest.raises(SensitivityError, match="no sensitivity record of catkin_cmp_c0"):
        collect("sg13g2", paths, "a run", tmp_path / "out.toml")
    paths = write_records(tmp_path, [record(name, kit="sky130") for name in COMPARATORS])
    with pytest.raises(SensitivityError, match="on sg13g2"):
        collect("sg13g2", paths, "a run", tmp_path / "out.toml")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(SensitivityError, match="unreadable"):
        collect("sg13g2", [tmp_path / "garbled.json"], "a run", tmp_path / "out.toml")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        collect("nokit", paths, "a run", tmp_path / "out.toml")


@pytest.mark.parametrize("text, message", [
    ("", "no 'run'"),
    ('run = "a run"\n', "no \\[comparator.NAME\\] tables"),
    ('run = "a run"\n[comparator.c9]\nvcm = 0.9\n', "comparator.c9 is no comparator"),
    ('run = "a run"\n[comparator.c5]\nvcm = 0.9\npair_width_um = 3.2\n', "comparator.c5 lacks a number for inp"),
    ('run = "a run"\n[comparator.c5\n', "unreadable"),
])
def test_garbled_sensitivity_file_fails(tmp_path, text, message):
    print(f"sensitivity: a sensitivity file that {message} fails")
    path = tmp_path / "comparator_sensitivity.toml"
    path.write_text(text)
    with pytest.raises(SensitivityError, match=message):
        read_figures(path)
    with pytest.raises(SensitivityError, match="no sensitivity file"):
        read_figures(tmp_path / "missing.toml")


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_input_device_near_one(kit):
    print(f"sensitivity: on {kit} a threshold shift of an input device moves its drain current as a gate shift "
          "of the same size would, so the offset follows it about one for one")
    figures = read_figures(ROOT / "designs" / kit / "comparator_sensitivity.toml")
    for name, values in figures.items():
        print(f"sensitivity: {kit} {name} input {values['inp']:+.4f} {values['inn']:+.4f}, "
              f"latch NMOS {values['latchnp']:+.4f}, varactor {values['varp']:+.4f}")
        assert abs(values["inp"]) == pytest.approx(1.0, abs=0.15)
        assert values["inp"] == pytest.approx(-values["inn"], rel=0.02)


SIGNOFF_LINES = "\n".join(
    f"        note: stretch row offset_sigma_{name}, measured{' on the schematic' if schematic else ''}: "
    f"{10 + index:.4f} mV (no limit) at tt, sigma of 300 samples"
    for schematic in (False,) for index, name in enumerate(COMPARATORS))


def test_monte_carlo_output_round_trip(tmp_path):
    print("monte carlo: six sigma rows of signoff sim write a file that reads back, on the layout and the schematic")
    sigmas, samples = sigmas_from_output(SIGNOFF_LINES)
    assert samples == 300 and sigmas["c0"] == pytest.approx(15.0)
    schematic = SIGNOFF_LINES.replace("measured:", "measured on the schematic:")
    assert sigmas_from_output(schematic)[0] == sigmas
    out = write_results("sg13g2", SIGNOFF_LINES, "a run", tmp_path / "offset_monte_carlo.toml")
    run, count, read = read_results(out)
    assert (run, count) == ("a run", 300) and read["c5"] == pytest.approx(10e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("offset_sigma_c2", "offset_sigma_cx"), "no offset sigma of c2"),
    (lambda text: text.replace("300 samples", "40 samples", 1), "disagree on the sample count"),
    (lambda text: text.replace("10.0000", "-1.0000"), "must be a positive number"),
    (lambda text: "", "no offset sigma of c5"),
])
def test_garbled_monte_carlo_output_fails(change, message):
    print(f"monte carlo: an output whose rows fail with '{message}' is refused")
    with pytest.raises(MonteCarloError, match=message):
        sigmas_from_output(change(SIGNOFF_LINES))


def test_garbled_monte_carlo_file_fails(tmp_path):
    print("monte carlo: a result file without a run, with one sample or without a sigma fails")
    path = tmp_path / "offset_monte_carlo.toml"
    for text, message in (("samples = 300\n", "no 'run'"), ('run = "a"\nsamples = 1\n', "sample count"),
                          ('run = "a"\nsamples = 300\n[sigma_mv]\nc5 = 1.0\n', "no positive sigma of c4")):
        path.write_text(text)
        with pytest.raises(MonteCarloError, match=message):
            read_results(path)
    with pytest.raises(MonteCarloError, match="run make mc"):
        read_results(tmp_path / "missing.toml")


@pytest.mark.parametrize("ratio, inside", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_aim_just_past_its_limit(ratio, inside):
    print(f"monte carlo: a ratio of {ratio} lies {'inside' if inside else 'outside'} the 15% aim")
    predicted = {name: 1.0 for name in COMPARATORS}
    measured = {name: 1.0 for name in COMPARATORS}
    predicted["c3"] = ratio
    found = ratios(predicted, measured)
    assert outside(found, 0.15) == ([] if inside else ["c3"])
    with pytest.raises(MonteCarloError, match="c0"):
        ratios({name: 1.0 for name in COMPARATORS[:5]}, measured)


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_predictions_within_tolerance_of_monte_carlo(kit):
    print(f"monte carlo: every {kit} comparator's predicted sigma lies within 30% of the committed long run")
    design = json.loads((ROOT / "designs" / kit / "design.json").read_text())
    run, samples, measured = read_results(ROOT / "designs" / kit / "offset_monte_carlo.toml")
    predicted = {name: value["offset_sigma_mv"] * 1e-3 for name, value in design["comparator_predictions"].items()}
    found = ratios(predicted, measured)
    print(f"monte carlo: {run}, {samples} samples, predicted over measured "
          + ", ".join(f"{name} {value:.3f}" for name, value in found.items()))
    assert samples >= 300
    assert outside(found, 0.30) == []


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_every_miss_of_the_aim_is_listed(kit):
    print(f"monte carlo: every {kit} comparator outside the 15% aim has a misses row in signoff/pending, and no "
          "other has one")
    design = json.loads((ROOT / "designs" / kit / "design.json").read_text())
    outside_aim = design["report"]["comparators"]["monte_carlo"]["outside_aim"]
    pending = (ROOT / "signoff" / "pending").read_text()
    listed = [name for name in COMPARATORS if f"misses:{kit}:offset_sigma_aim_{name} " in pending]
    print(f"monte carlo: outside the aim {outside_aim}, listed {listed}")
    assert listed == outside_aim
