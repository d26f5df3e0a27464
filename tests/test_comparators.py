"""Comparator sizing tests"""

import json

import pytest

from catkin_sizer.comparator import PAIR_WIDTHS, ComparatorFiles, instance_spread, pair_sizer
from catkin_sizer.kits import load_kit
from catkin_sizer.sizer import SizingError
from conftest import ROOT
from test_sizer import loading_text

@pytest.fixture(scope="module")
def comparator_sizer(sized):
    sizer, _ = sized
    return pair_sizer(sizer)


def hand_devices(sizer):
    return sizer.comparator_files.hand_devices


def test_offset_model_against_monte_carlo(comparator_sizer):
    tt = comparator_sizer.sizer.corners[0]
    sigma, parts = comparator_sizer.offset(tt, hand_devices(comparator_sizer.sizer), 0.70)
    print(f"comparators: model offset sigma of comparator 5's hand sizing at 0.70 V {sigma * 1e3:.2f} mV, "
          f"against 8.01 mV from 300 mismatch samples (make mc) and 7.95 mV from signoff's 40")
    assert sigma == pytest.approx(8.01e-3, rel=0.30)
    assert max(parts, key=parts.get) == "pair threshold"


def test_reach_of_comparator_five_is_its_own(comparator_sizer):
    print("comparators: the reach model gives comparator 5's hand sizing its extracted reach")
    slow = next(corner for corner in comparator_sizer.sizer.corners if corner.name == "ss_hot")
    devices = hand_devices(comparator_sizer.sizer)
    vcm = comparator_sizer.reference["vcm"]
    assert comparator_sizer.reach(slow, devices, devices, vcm) == pytest.approx(comparator_sizer.reference["reach"])
    longer = {name: dict(size) for name, size in devices.items()}
    longer["varactor"]["l"] = 1.5
    assert comparator_sizer.reach(slow, longer, devices, vcm) > comparator_sizer.reference["reach"]


def test_reach_against_an_extracted_comparator(comparator_sizer):
    print("comparators: the reach model at a 2.4 um pair, a 0.75 um varactor and 0.994 V against that extracted "
          "comparator's 90.4 mV at ss_hot (signoff run on 2026-12-21, doc/comparator.md)")
    slow = next(corner for corner in comparator_sizer.sizer.corners if corner.name == "ss_hot")
    base = hand_devices(comparator_sizer.sizer)
    devices = {name: dict(size) for name, size in base.items()}
    devices["input"] = dict(devices["input"], w=2.4)
    devices["varactor"] = dict(devices["varactor"], l=0.75)
    reach = comparator_sizer.reach(slow, devices, base, 0.994)
    print(f"comparators: model {reach * 1e3:.1f} mV")
    assert reach == pytest.approx(90.4e-3, rel=0.10)


def test_unreachable_trim_is_reported(comparator_sizer, monkeypatch):
    print("comparators: a trim reach too small for three sigmas at any size is reported plainly")
    slow = next(corner for corner in comparator_sizer.sizer.corners if corner.name == "ss_hot")
    monkeypatch.setitem(comparator_sizer.reference, "reach", 5e-3)
    with pytest.raises(SizingError, match="c3: no pair up to .* covers three offset sigmas at 0.870 V"):
        comparator_sizer.size_one(2, 0.87, hand_devices(comparator_sizer.sizer), (slow, comparator_sizer.sizer.crossing),
                                  1.4 / 64)


@pytest.mark.parametrize("slower, narrowest", [(10.0, True), (-0.5, False)])
def test_speed_limit_picks_width(comparator_sizer, monkeypatch, slower, narrowest):
    print(f"comparators: with {'no' if narrowest else 'an impossible'} speed limit the sizer takes "
          f"{'the narrowest pair that the trim covers' if narrowest else 'no pair'}")
    from catkin_sizer import comparator

    slow = next(corner for corner in comparator_sizer.sizer.corners if corner.name == "ss_hot")
    monkeypatch.setattr(comparator, "SLOWER_ALLOWED", slower)
    arguments = (0, 0.68, hand_devices(comparator_sizer.sizer), (slow, comparator_sizer.sizer.crossing), 1.4 / 64)
    if narrowest:
        size = comparator_sizer.size_one(*arguments)
        assert size.pair_width == PAIR_WIDTHS[0] and size.covered
    else:
        with pytest.raises(SizingError):
            comparator_sizer.size_one(*arguments)


def test_instance_spread_from_the_pdk():
    print("comparators: SG13G2 draws 4 nm of width and 2 nm of length spread an instance, SKY130 none")
    assert instance_spread(load_kit("sg13g2"), "n") == (4e-9, 2e-9)
    assert instance_spread(load_kit("sky130"), "n") == (0.0, 0.0)


HAND = {"source": "a hand sizing", "cells": {"catkin_cmp_c5": {"template": "comparator", "vcm": 0.7, "devices": {}}}}
LOOP = ('[loop.noise]\nrun = "a run"\nvalue_mv = 0.5\n[loop.residual]\nrun = "a run"\nvalue_mv = 0.2\n'
        '[loop.memory]\nrun = "a run"\nvalue_mv = -0.01\n')


def extracted_text(reference=""):
    """An extracted comparator file: wiring, a trim reference, the loop's errors and the loading figures."""
    return "drain_wiring_ff = 5.0\nlatch_wiring_ff = 3.0\n" + reference + LOOP + loading_text()


def kit_folder(root, kit):
    """A kit's designs folder with a hand sizing and nothing else."""
    folder = root / "designs" / kit
    folder.mkdir(parents=True)
    (folder / "comparator_hand.json").write_text(json.dumps(HAND))
    return folder


def test_garbled_reference_fails(tmp_path):
    print("comparators: a characterisation file without trim ranges or their Vcm fails with a clear message")
    folder = kit_folder(tmp_path, "sg13g2")
    (folder / "comparator_extracted.toml").write_text(extracted_text("[trim_range_mv]\n"))
    with pytest.raises(SizingError, match="no trim_range_mv"):
        ComparatorFiles("sg13g2", tmp_path)
    (folder / "comparator_extracted.toml").write_text(extracted_text("[trim_range_mv]\ntt = 60.0\n"))
    with pytest.raises(SizingError, match="no trim_vcm"):
        ComparatorFiles("sg13g2", tmp_path)
    (folder / "comparator_extracted.toml").write_text("run = [garbled\n")
    with pytest.raises(SizingError, match="unreadable"):
        ComparatorFiles("sg13g2", tmp_path)
    kit_folder(tmp_path / "other", "sky130")
    assert ComparatorFiles("sky130", tmp_path / "other").reference is None


def test_committed_cells_follow_the_sizer():
    print("comparators: the design point holds six cells whose pairs and varactors the sizer chose")
    design = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    comparators = [name for name, cell in design["cells"].items() if cell["template"] == "comparator"]
    assert comparators == [f"catkin_cmp_c{index}" for index in (5, 4, 3, 2, 1, 0)]
    for name in comparators:
        cell = design["cells"][name]
        assert cell["devices"]["input"]["w"] in PAIR_WIDTHS and cell["devices"]["input"]["ng"] == 4


def test_schematic_reference_where_no_layout(tmp_path):
    print("comparators: a kit with no extracted comparator takes its schematic reach; an extracted one comes first")
    folder = kit_folder(tmp_path, "sky130")
    (folder / "comparator_schematic.toml").write_text('trim_vcm = 0.9\n[trim_range_mv]\ntt = 80.0\nss_hot = 70.0\n'
                                                      + loading_text().replace("a run", "a schematic run"))
    files = ComparatorFiles("sky130", tmp_path)
    assert files.reference["reach"] == pytest.approx(70e-3) and not files.reference["wiring"]
    assert files.loading.run == "a schematic run" and files.loop is None
    (folder / "comparator_extracted.toml").write_text(extracted_text("trim_vcm = 0.7\n[trim_range_mv]\ntt = 60.0\n"
                                                                                     "ss_hot = 65.0\n"))
    files = ComparatorFiles("sky130", tmp_path)
    assert files.reference["reach"] == pytest.approx(60e-3) and files.reference["wiring"]
    assert files.wiring == {"drain_wiring": pytest.approx(5e-15), "latch_wiring": pytest.approx(3e-15)}
    assert files.loading.run == "a run" and files.loop["residual"][0] == [pytest.approx(0.2e-3)] * 6


def test_schematic_reach_loses_the_wiring(comparator_sizer, monkeypatch):
    print("comparators: a reach taken from a schematic is scaled down by the drain wiring a layout will add")
    slow = next(corner for corner in comparator_sizer.sizer.corners if corner.name == "ss_hot")
    devices = hand_devices(comparator_sizer.sizer)
    monkeypatch.setitem(comparator_sizer.reference, "wiring", False)
    reach = comparator_sizer.reach(slow, devices, devices, comparator_sizer.reference["vcm"])
    print(f"comparators: {reach * 1e3:.1f} mV of a {comparator_sizer.reference['reach'] * 1e3:.1f} mV schematic reach")
    assert 0.5 * comparator_sizer.reference["reach"] < reach < 0.9 * comparator_sizer.reference["reach"]


@pytest.mark.parametrize("first, second", [(4.0, 4.8), (4.8, 4.0)])
def test_swinging_pair_settles_on_the_wider(monkeypatch, first, second):
    print(f"comparators: a pair that swings between {first:g} and {second:g} um as Cu follows it settles on 4.8 um")
    from types import SimpleNamespace

    from catkin_sizer import comparator
    from catkin_sizer.comparator import ComparatorSize

    cycles = [SimpleNamespace(vcm=0.8, kick=0.0) for _ in range(6)]
    last = {"widths": None}

    def design_with(widths):
        last["widths"] = widths
        return SimpleNamespace(corner=lambda name: SimpleNamespace(name=name), crossing=None, lsb=1.4 / 64, vcm_in=0.8,
                               trajectories={"tt": cycles})

    class SwingingSizer:
        """Each comparator takes the width that the last design point's pairs do not have, above a floor."""

        def __init__(self, sizer, factory, reference, sensitivities=None):
            pass

        def size_one(self, index, vcm, base, corners, residue, narrowest=0.0):
            widths = last["widths"]
            width = second if widths is None or widths[index] == first else first
            return ComparatorSize(f"c{5 - index}", vcm, max(width, narrowest), 1.0, 0.01, {}, 0.04, 0.0, 0.0)

    files = SimpleNamespace(reference={"reach": 0.04}, hand_devices={}, model=lambda sizer, devices=None: None,
                            sensitivity={})
    sizer = SimpleNamespace(kit="sg13g2", root=ROOT, size=lambda vcm_in, widths: design_with(widths), comparator_files=files)
    monkeypatch.setattr(comparator, "ComparatorSizer", SwingingSizer)
    _, sizes = comparator.size_comparators(sizer, design_with(None), progress=print)
    assert [size.pair_width for size in sizes] == [4.8] * 6


def test_measured_offset_by_hand(comparator_sizer):
    print("comparators: at comparator 3's tested pair and Vcm the sigma is the root sum of each device's threshold "
          "spread, A_VT / sqrt(2 W L), times its sensitivity, with the pair's current-factor and instance parts")
    import math

    sizer = comparator_sizer.sizer
    tt = sizer.corners[0]
    design = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    cell = design["cells"]["catkin_cmp_c3"]
    measured = comparator_sizer.sensitivities["c3"]
    assert measured["vcm"] == cell["vcm"] and measured["pair_width_um"] == cell["devices"]["input"]["w"]
    sigma, parts = comparator_sizer.offset(tt, cell["devices"], cell["vcm"], "c3")
    roles = {"inp": "input", "inn": "input", "latchnp": "latch_n", "latchnn": "latch_n", "latchpp": "latch_p",
             "latchpn": "latch_p", "resetlp": "reset", "resetln": "reset", "resetdp": "reset", "resetdn": "reset",
             "varp": "varactor", "varn": "varactor", "invnp": "inverter_n", "invnn": "inverter_n",
             "invpp": "inverter_p", "invpn": "inverter_p"}
    variance = 0.0
    for device, role in roles.items():
        size = cell["devices"][role]
        a_vt, _ = comparator_sizer.pair_coefficients(size["type"])
        variance += (measured[device] * a_vt / math.sqrt(2 * size["w"] * size["l"])) ** 2
    input_parts = parts["pair current factor"] ** 2 + parts["pair width and length"] ** 2
    hand = math.sqrt(variance + input_parts)
    print(f"comparators: c3 model {sigma * 1e3:.3f} mV, by hand {hand * 1e3:.3f} mV")
    assert sigma == pytest.approx(hand, rel=1e-6)
    assert comparator_sizer.offset(tt, cell["devices"], cell["vcm"])[0] != pytest.approx(sigma, rel=0.02)
