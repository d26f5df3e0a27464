"""Calibration-period and kick testbench figures"""

import tomllib

import pytest

from catkin_sizer.design import SizingError, load_design
from catkin_sizer.kits import load_kit
from catkin_sizer.testbenches import comparators, render
from catkin_sizer.trajectory import COMPARATORS
from conftest import ROOT, simulate

SUPPLY = 1.2
FIRST = 1e-9
CONVERSIONS = 8


def control_section():
    """The testbench's parameters and control section, with the circuit left out."""
    design = load_design("sg13g2", ROOT)
    deck = render("calibration_period", "sg13g2", comparators(design), design)
    parameters = deck[deck.index("* parameters"):deck.index("* sources")]
    control = deck[deck.index(".control"):]
    period = design["or_gates"]["calibration_divider"] / design["rate"]
    return parameters, control, period


def pwl(name, node, points):
    """A piecewise-linear source through sorted (time, level) points, 20 ps edges."""
    text = " ".join(f"{time:.6g} {level:g}" for time, level in points)
    return f"v{name} {node} 0 pwl({text})"


def pulses(intervals, level=SUPPLY, edge=20e-12):
    """High between each (rise, fall), low elsewhere."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise, 0.0), (rise + edge, level), (fall, level), (fall + edge, 0.0)]
    return points


def synthetic(period, ends, fired, wait=40e-9):
    """Stand-in nodes for each conversion: clkse rises 1.5 ns after the edge, clk5 after the wait, comparator k's
    output 5 ns apart after clk5 where it fires, ready low from its end until the next edge."""
    edges = [FIRST + index * period for index in range(CONVERSIONS)]
    begin = 1.5e-9
    lines = [f"vdd vdd 0 {SUPPLY}", "vvb vb 0 0.18"]
    lines.append(pwl("clkse", "clkse", pulses([(edge + begin, edge + period + 0.1e-9) for edge in edges])))
    lines.append(pwl("clk5", "clk5", pulses([(edge + begin + wait, edge + period + 0.1e-9) for edge in edges])))
    for index in range(6):
        firing = [(edge + begin + wait + (5 - index) * 5e-9, edge + period + 0.2e-9)
                  for edge, count in zip(edges, fired) if index >= 6 - count]
        lines.append(pwl(f"outp_c{index}", f"outp_c{index}", pulses(firing)))
        lines.append(f"voutn_c{index} outn_c{index} 0 0")
    ready = [(0.0, SUPPLY)]
    for edge, end in zip(edges, ends):
        if end is not None:
            ready += [(edge + end, SUPPLY), (edge + end + 20e-12, 0.0), (edge + period + 0.3e-9, 0.0),
                      (edge + period + 0.32e-9, SUPPLY)]
    lines.append(pwl("ready", "ready", ready))
    return "\n".join(lines)


def run(tmp_path, ends, fired, drop=None):
    parameters, control, period = control_section()
    circuit = synthetic(period, [None if end is None else end * period for end in ends], fired)
    if drop:
        circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(drop))
    deck = f"* calibration_period figures on stand-in nodes\n{parameters}\n{circuit}\n{control}"
    figures, _ = simulate(deck, tmp_path, cells=())
    return figures, period


def test_every_conversion_fired_and_the_spare_by_hand(tmp_path):
    print("calibration_period: eight whole conversions, the least spare and each end against the stand-in's edges")
    ends = [0.50, 0.52, 0.55, 0.53, 0.51, 0.50, 0.54, 0.52]
    figures, period = run(tmp_path, ends, [6] * CONVERSIONS)
    assert figures["fired_least"] == 6
    assert figures["spare_least"] == pytest.approx(1 - 0.55, abs=2e-3)
    for index, end in enumerate(ends):
        assert figures[f"end_{index + 1}_ns"] == pytest.approx(end * period * 1e9, abs=0.2)
        assert figures[f"wait_{index + 1}_ns"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("missing", [1, 6])
def test_least_count_in_either_order(tmp_path, missing):
    print(f"calibration_period: conversion {missing + 1} fires five comparators, the others six")
    fired = [6] * CONVERSIONS
    fired[missing] = 5
    figures, _ = run(tmp_path, [0.5] * CONVERSIONS, fired)
    assert figures["fired_least"] == 5


@pytest.mark.parametrize("end, holds", [(0.895, True), (0.905, False)])
def test_spare_either_side_of_a_tenth(tmp_path, end, holds):
    print(f"calibration_period: one conversion ends at {end:.3f} of the period")
    ends = [0.5] * CONVERSIONS
    ends[2] = end
    figures, _ = run(tmp_path, ends, [6] * CONVERSIONS)
    assert (figures["spare_least"] >= 0.1) is holds


def test_a_conversion_that_never_ends_leaves_no_spare(tmp_path):
    print("calibration_period: ready never falls in conversion 5")
    ends = [0.5] * CONVERSIONS
    ends[4] = None
    figures, _ = run(tmp_path, ends, [6] * CONVERSIONS)
    assert figures["spare_least"] == pytest.approx(0.0, abs=1e-9)
    assert figures["end_5_ns"] == pytest.approx(figures["end_1_ns"] * 2, rel=1e-3)


def test_a_missing_node_gives_no_figure(tmp_path):
    print("calibration_period: without the ready node the run prints neither least figure")
    figures, _ = run(tmp_path, [0.5] * CONVERSIONS, [6] * CONVERSIONS, drop="vready")
    assert "spare_least" not in figures and "end_1_ns" not in figures


def steady_firing():
    with open(ROOT / "tests" / "fixtures" / "steady_firing.toml", "rb") as handle:
        return tomllib.load(handle)


def test_kit_ratios_come_from_the_recorded_runs():
    print("kick and calibration_period: the kit file's steady kick and settled wait against the recorded runs")
    recorded = steady_firing()
    kit = load_kit("sg13g2")
    design = load_design("sg13g2", ROOT)
    for corner, kicks in recorded["kick"].items():
        ratios = [kicks[name]["steady_mv"] / kicks[name]["first_mv"] for name in COMPARATORS]
        assert kit["sizer"]["steady_kick"][corner] == pytest.approx(ratios, abs=6e-4)
    for corner, run in recorded["calibration_period"].items():
        model = design["or_gates"]["delay_ps"]["calibration"][corner]["b5"] * 1e-3
        assert kit["logic"]["or_calibration_settled"][corner] == pytest.approx(max(run["wait_ns"][1:]) / model,
                                                                               abs=6e-4)


def test_first_kick_against_the_model_charge(sized):
    print("kick: the first firing's kick on 60 fF against the sizer's gate-charge integral, within 25%")
    sizer, design = sized
    recorded = steady_firing()["kick"]
    load = sizer.comparator_load()
    for corner in sizer.corners:
        if corner.name not in recorded:
            continue
        for index, name in enumerate(COMPARATORS):
            vcm = recorded[corner.name][name]["vcm_mv"] * 1e-3
            charge = sizer.kick_charge(corner, load.width_of(index), load.pair_length)(vcm)
            hand = -charge / 60e-15 * 1e3
            measured = recorded[corner.name][name]["first_mv"]
            print(f"kick: {corner.name} {name}, {measured:.1f} mV against {hand:.1f} mV")
            assert measured == pytest.approx(hand, rel=0.25)


def test_steady_kick_refuses_a_broken_table(sized):
    sizer, design = sized
    print("sizer: the crossing takes ss_hot's steady kick, and a table without ss_hot or of five values is refused")
    table = sizer.settings["steady_kick"]
    saved = {corner: list(values) for corner, values in table.items()}
    try:
        assert sizer.steady_kick(sizer.crossing, 0) == table["ss_hot"][0]
        table["tt"] = table["tt"][:5]
        with pytest.raises(SizingError, match="5 values"):
            sizer.steady_kick(sizer.corners[0], 0)
        del table["ss_hot"]
        with pytest.raises(SizingError, match="steady_kick at ss_hot"):
            sizer.steady_kick(sizer.crossing, 0)
    finally:
        table.clear()
        table.update(saved)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as misses:sg13g2:calibration_wait_model")
def test_model_wait_against_the_first_drawn_wait():
    print("or: the model's bit-5 calibration delay within 30% of the drawn wait gate's first wait, each corner")
    design = load_design("sg13g2", ROOT)
    for corner, run in steady_firing()["calibration_period"].items():
        model = design["or_gates"]["delay_ps"]["calibration"][corner]["b5"] * 1e-3
        print(f"or: {corner}, model {model:.1f} ns against {run['wait_ns'][0]:.1f} ns drawn")
        assert run["wait_ns"][0] == pytest.approx(model, rel=0.30)
