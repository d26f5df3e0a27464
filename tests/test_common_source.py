"""Common-source recharge tests"""

import re
import tomllib

import numpy
import pytest

from catkin_sizer import comparator
from catkin_sizer.comparator import CommonSource, ComparatorError
from catkin_sizer.trajectory import CAPACITORS, COMPARATORS, TESTBENCH_SHARE, TESTBENCH_SIDES
from conftest import ROOT

# Bottom-plate sources of benches/vcm.sp, in the order of CAPACITORS
BENCH_BOTTOMS = ("bottom8", "bottom4", "bottom2", "bottom_left_", "bottom_right_")


def common_source(sized, widths=(4.0,), length=None):
    sizer, design = sized
    load = design.comparator_load
    return CommonSource(sizer, sizer.corners[0], widths, length or load.pair_length,
                        sizer.comparator_files.hand_devices["tail"]["w"])


def test_equal_plates_take_equal_charge(sized):
    print("common source: 1 ns at 0.9 V on both plates raises the node and pushes the same charge onto each")
    source = common_source(sized)
    push_p, push_n = source.advance(1e-9, 0.9, 0.9)
    assert source.levels[0] > 0.1
    assert push_p > 0 and push_p == pytest.approx(push_n, rel=1e-6)


@pytest.mark.parametrize("top_p, top_n", [(0.95, 0.85), (0.85, 0.95)])
def test_higher_plate_takes_more_charge(sized, top_p, top_n):
    print(f"common source: plates at {top_p} and {top_n} V, the higher plate takes the larger share")
    push_p, push_n = common_source(sized).advance(1e-9, top_p, top_n)
    assert bool(push_p > push_n) is (top_p > top_n)
    swapped_p, swapped_n = common_source(sized).advance(1e-9, top_n, top_p)
    assert (swapped_p, swapped_n) == pytest.approx((push_n, push_p), rel=1e-4)


def test_higher_gates_recharge_faster(sized):
    print("common source: after 300 ps the node under plates at 0.95 V stands above that under 0.85 V")
    high, low = common_source(sized), common_source(sized)
    high.advance(3e-10, 0.95, 0.95)
    low.advance(3e-10, 0.85, 0.85)
    assert high.levels[0] > low.levels[0] + 0.05


def test_fired_source_stays_at_ground(sized):
    print("common source: a fired comparator's node stays at ground, and with all fired no charge moves")
    source = common_source(sized, widths=(4.0, 3.2))
    source.advance(5e-10, 0.9, 0.9)
    source.fire(0)
    source.advance(5e-10, 0.9, 0.9)
    assert source.levels[0] == 0.0 and source.levels[1] > 0.1
    source.fire(1)
    assert source.advance(5e-10, 0.9, 0.9) == (0.0, 0.0)


def test_unknown_length_fails(sized):
    print("common source: a pair length that the tables do not hold fails")
    with pytest.raises(ComparatorError, match="no L"):
        common_source(sized, length=0.777)


def test_charge_against_hand_calculation(sized):
    print("common source: the charge on each plate against width times cgs at the path's middle times the rise")
    source = common_source(sized)
    push_p, _ = source.advance(1e-9, 0.9, 0.9)
    rise = source.levels[0]
    _, cgs, _, _ = source.quantities(0.9, numpy.array([rise / 2]), source.vdd)
    hand = source.widths[0] * cgs[0] * rise
    print(f"common source: rise {rise * 1e3:.1f} mV, {push_p * 1e15:.3f} fC against {hand * 1e15:.3f} fC by hand")
    assert push_p == pytest.approx(hand, rel=0.25)


def test_steady_node_sits_a_threshold_below_the_gates(sized):
    print("common source: after 50 ns the node sits 0.15 to 0.45 V below plates at 0.9 V, the pair in weak inversion")
    source = common_source(sized)
    source.advance(5e-8, 0.9, 0.9)
    assert 0.15 < 0.9 - source.levels[0] < 0.45


def test_zero_input_lies_above_full_scale(sized):
    print("trajectory: at tt each cycle after the first lies higher at zero input than at full scale, and a "
          "full scale of either sign gives the same common mode")
    sizer, design = sized
    corner = sizer.corners[0]
    half = design.full_scales[corner.name] / 2
    zero = sizer.trajectory(design, corner)
    positive = sizer.trajectory(design, corner, half)
    negative = sizer.trajectory(design, corner, -half)
    for at_zero, above, below in zip(zero[1:], positive[1:], negative[1:]):
        assert at_zero.vcm > above.vcm + 1e-3
        assert above.vcm == pytest.approx(below.vcm, abs=1e-4)


def test_testbench_sides_are_its_input_decisions(sized):
    print("trajectory: the vcm testbench's fixed sides give the same common mode as its input's own decisions")
    sizer, design = sized
    corner = sizer.corners[0]
    differential = TESTBENCH_SHARE * corner.vdd
    own = sizer.trajectory(design, corner, differential)
    fixed = sizer.trajectory(design, corner, differential, TESTBENCH_SIDES)
    assert [cycle.vcm for cycle in own] == pytest.approx([cycle.vcm for cycle in fixed], abs=1e-6)


def test_testbench_matches_the_model_sequence(sized):
    print("vcm testbench: its input share, the side of each DAC step and the timeline against the sizer's")
    sizer, _ = sized
    text = (ROOT / "benches" / "vcm.sp").read_text()
    assert float(re.search(r"^\.param share=(\S+)", text, re.M).group(1)) == TESTBENCH_SHARE
    timeline = sizer.timeline()
    lift = re.search(r"^vlift lift 0 pwl\(0 0 \{held\+(\d+)p\}", text, re.M)
    assert int(lift.group(1)) * 1e-12 == pytest.approx(timeline.lift)
    for index, (bottom, side) in enumerate(zip(BENCH_BOTTOMS, TESTBENCH_SIDES)):
        for name in "pn":
            line = re.search(rf"^v{bottom}{name} {bottom}{name} 0 (.*)$", text, re.M).group(1)
            assert line.startswith("pwl(") is (name == side), f"{CAPACITORS[index][0]} on the {name} side"
            if name == side:
                moment = float(re.search(r"\{held\+([\d.]+)n\}", line).group(1)) * 1e-9
                assert moment == pytest.approx(timeline.cycle * (index + 1) + timeline.step)
    assert len(COMPARATORS) == len(TESTBENCH_SIDES) + 1


def test_common_sources_against_ngspice(drawn, monkeypatch):
    print("common source: each node at its comparator's clock edge against the vcm testbench's, within 60 mV, and "
          "the input's lift over zero input's within 20 mV")
    sizer, design, timing = drawn
    with open(ROOT / "tests" / "fixtures" / "vcm_tails.toml", "rb") as handle:
        recorded = tomllib.load(handle)
    levels = []
    fire = CommonSource.fire

    # Record each node as its comparator fires
    def recording(self, index):
        levels.append(self.levels[index] * 1e3)
        fire(self, index)

    monkeypatch.setattr(comparator.CommonSource, "fire", recording)
    for corner in sizer.corners:
        if corner.name not in recorded:
            continue
        model = {}
        for run, differential in (("input", TESTBENCH_SHARE * corner.vdd), ("zero", 0.0)):
            levels.clear()
            sizer.trajectory(design, corner, differential, TESTBENCH_SIDES, timing.pulse(corner))
            model[run] = list(levels)
        for index, name in enumerate(COMPARATORS):
            bench = {run: recorded[corner.name][run][index] for run in model}
            print(f"common source: {corner.name} {name}, model {model['input'][index]:.0f} and "
                  f"{model['zero'][index]:.0f} mV, testbench {bench['input']:.0f} and {bench['zero']:.0f} mV")
            for run in model:
                assert model[run][index] == pytest.approx(bench[run], abs=60)
            assert (model["input"][index] - model["zero"][index]
                    == pytest.approx(bench["input"] - bench["zero"], abs=20))
