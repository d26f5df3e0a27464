"""DAC driver and OR gate tests"""

import json
import math

import pytest

from catkin_sizer.dac import SETTLING_LSB, DacError, check_settled, residual_lsb, worst_bit
from catkin_sizer.design import DesignError, SizingError
from catkin_sizer.kits import KitError, load_kit
from catkin_sizer.netlist import render_cell, write_netlists
from catkin_sizer.simulate import expand
from catkin_sizer.trajectory import CAPACITORS
from conftest import ROOT, edit_design, run_figure


def corner_named(sizer, name):
    return next(corner for corner in sizer.corners + [sizer.crossing] if corner.name == name)


def hand_node(sizer, slow):
    """b5's node at ss_hot by hand from the written design point: 8 Cu in series with the rest of its plate."""
    record = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    unit = sizer.capacitor(slow).value(record["cdac"]["unit_side_um"])
    load = record["top_plate_load"]["ss_hot"]
    plate = 16 * unit + load["total_ff"] * 1e-15
    coupling = load["coupling_ff"] * 1e-15
    rest = plate - 8 * unit + coupling * plate / (coupling + plate)
    return record["cells"]["catkin_drv_b5"]["devices"]["active"], 8 * unit * rest / (8 * unit + rest)


def test_msb_settling_against_hand_calculation(drawn):
    sizer, design, timing = drawn
    slow = corner_named(sizer, "ss_hot")
    driver, series = hand_node(sizer, slow)

    # Charge the node at the driver's saturation current to the knee, then settle on its on-resistance
    resistance = 1 / (driver["w"] * sizer.lookup("pmos", slow, "gds", driver["l"], slow.vdd, 0.0, 0.0))
    current = driver["w"] * sizer.lookup("pmos", slow, "id", driver["l"], slow.vdd, slow.vdd / 2, 0.0)
    knee = current * resistance
    saturated = series * (slow.vdd - knee) / current
    tail = resistance * series * math.log(knee / (slow.vdd * SETTLING_LSB / 16))
    model = timing.dac.settling(slow, 0)
    print(f"dac: b5's settling after its buffer at ss_hot, sizer {model.settling * 1e12:.1f} ps, hand "
          f"{(saturated + tail) * 1e12:.1f} ps ({current * 1e6:.0f} uA to a {knee * 1e3:.0f} mV knee, then "
          f"{resistance:.0f} ohm on {series * 1e15:.2f} fF)")
    assert model.settling == pytest.approx(saturated + tail, rel=0.30)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as misses:sg13g2:settling_hand_rc")
def test_msb_settling_against_on_resistance_alone(drawn):
    sizer, design, timing = drawn
    slow = corner_named(sizer, "ss_hot")
    driver, series = hand_node(sizer, slow)

    # Take the on-resistance alone, times the node, times ln of 16 LSB over a quarter LSB
    resistance = 1 / (driver["w"] * sizer.lookup("pmos", slow, "gds", driver["l"], slow.vdd, 0.0, 0.0))
    hand = resistance * series * math.log(16 / SETTLING_LSB)
    model = timing.dac.settling(slow, 0).settling
    print(f"dac: b5's RC settling at ss_hot, sizer {model * 1e12:.1f} ps, on-resistance alone {hand * 1e12:.1f} ps "
          f"({resistance:.0f} ohm on {series * 1e15:.2f} fF, ln 64)")
    assert model == pytest.approx(hand, rel=0.30)


def test_msb_settling_against_ngspice(drawn, tmp_path):
    sizer, design, timing = drawn
    slow = corner_named(sizer, "ss_hot")
    settling = timing.dac.settling(slow, 0)
    record = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    cell = render_cell("sg13g2", "catkin_drv_b5", record["cells"]["catkin_drv_b5"])
    edge = record["dac"]["edge_ps"]
    models = expand(load_kit("sg13g2")["model_root"])
    node = settling.capacitance - timing.dac.drivers[0].bottom_capacitance(sizer, slow)

    # Time the p side's bottom plate to 1/64 of its swing
    simulated = run_figure(f"""* b5 driver settling at ss_hot
.lib {models}/cornerMOSlv.lib mos_ss
.temp {slow.temperature}
{cell}
vdd vdd 0 {slow.vdd}
vdn dn 0 pwl(0 0 100p 0 {100 + edge}p {slow.vdd})
xdriver 0 dn vdd bottom_p bottom_n vdd vdd 0 catkin_drv_b5
cnode bottom_p 0 {node}
.control
tran 0.5p 1.5n
meas tran settled when v(bottom_p)={slow.vdd * (1 - SETTLING_LSB / 16)} rise=1
let settled_ps = (settled - {100 + edge / 2}e-12) * 1e12
echo "settled_ps = $&settled_ps"
.endc
.end
""", tmp_path, "sg13g2", "settled_ps")
    print(f"dac: b5 from the comparator's edge at ss_hot, sizer {settling.total * 1e12:.0f} ps, "
          f"ngspice driver {simulated:.0f} ps")
    assert settling.total * 1e12 == pytest.approx(simulated, rel=0.30)


def test_or_delay_falls_with_more_bias_current(drawn):
    sizer, design, timing = drawn
    gates = timing.or_gates
    for corner in (corner_named(sizer, "ss_hot"), sizer.crossing):
        more = gates.delay(corner, 2, current=2 * gates.current).total
        less = gates.delay(corner, 2, current=gates.current / 2).total
        print(f"or: b3 at {corner.name}, {less * 1e12:.0f} ps on half the current, {more * 1e12:.0f} ps on twice")
        assert more < gates.delay(corner, 2).total < less


def test_or_delay_falls_with_more_bias_current_in_ngspice(drawn, tmp_path):
    record = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    cells = "\n".join(render_cell("sg13g2", name, record["cells"][name]) for name in ("catkin_or_b3", "catkin_or_bias"))
    models = expand(load_kit("sg13g2")["model_root"])
    current = record["or_gates"]["vb_current_ua"]["normal"] * 1e-6
    delays = []
    for scale in (0.5, 2.0):
        folder = tmp_path / f"scale_{scale:g}"
        delays.append(run_figure(f"""* b3 OR gate at tt on {scale:g} times the vb current
.lib {models}/cornerMOSlv.lib mos_tt
{cells}
vdd vdd 0 1.2
ivb vdd vb {current * scale}
vclkse clkse 0 pwl(0 0 100p 0 120p 1.2)
vdp dp 0 pwl(0 0 500p 0 540p 1.2)
xbias vb vdd 0 catkin_or_bias
xor dp 0 clkse vb clk vdd 0 catkin_or_b3
cclock clk 0 23f
.control
tran 1p 3n
meas tran delay trig v(dp) val=0.6 rise=1 targ v(clk) val=0.6 rise=1
let delay_ps = delay * 1e12
echo "delay_ps = $&delay_ps"
.endc
.end
""", folder, "sg13g2", "delay_ps"))
    print(f"or: b3 in ngspice, {delays[0]:.0f} ps on half the vb current, {delays[1]:.0f} ps on twice")
    assert delays[1] < delays[0]


@pytest.mark.parametrize("values, expected", [([30.0, 10.0, 20.0], 1), ([10.0, 30.0, 20.0], 0)])
def test_worst_bit_in_both_orders(values, expected):
    print(f"dac: of {values} the least spare is at {expected}")
    assert worst_bit(values) == expected
    with pytest.raises(DacError):
        worst_bit([])


@pytest.mark.parametrize("share, passes", [(0.999, False), (1.001, True)])
def test_settling_just_past_a_quarter_lsb_fails(share, passes):
    time_constant = 20e-12
    elapsed = share * time_constant * math.log(16 / SETTLING_LSB)
    residual = residual_lsb(16, elapsed, time_constant)
    print(f"dac: 16 LSB after {share:g} of ln 64 time constants leaves {residual:.4f} LSB")
    if passes:
        assert check_settled("b5", residual) == residual
    else:
        with pytest.raises(DacError, match="more than 0.25 LSB"):
            check_settled("b5", residual)
    with pytest.raises(DacError):
        check_settled("b5", float("nan"))
    with pytest.raises(DacError):
        residual_lsb(16, elapsed, 0.0)


@pytest.mark.parametrize("share, passes", [(0.999, False), (1.001, True)])
def test_bit_just_short_of_its_settling_fails(drawn, share, passes):
    sizer, design, timing = drawn
    settling = timing.dac.settling(corner_named(sizer, "ss_hot"), 0)
    residual = settling.residual(share * settling.total)
    print(f"dac: b5 at {share:g} of its {settling.total * 1e12:.0f} ps settling at ss_hot leaves {residual:.4f} LSB")
    if passes:
        assert check_settled("b5", residual) <= SETTLING_LSB
    else:
        with pytest.raises(DacError, match="more than 0.25 LSB"):
            check_settled("b5", residual)
    assert settling.residual(0.0) == 16


def test_calibration_bounds(drawn):
    sizer, design, timing = drawn
    gates = timing.or_gates
    print(f"or: calibration current {gates.calibration_current * 1e9:.0f} nA against {gates.current * 1e6:g} uA")
    for corner in sizer.corners + [sizer.crossing]:
        shortest = min(gates.delay(corner, index, current=gates.calibration_current).total for index in range(5))
        bound = gates.calibration_bound(corner)
        print(f"or: {corner.name}, shortest calibration OR delay {shortest * 1e12:.0f} ps, bound {bound * 1e12:.0f} ps")
        assert shortest >= bound

    # Hold the bounds with three sigmas of each starving device's spread, which 5% more current breaks
    def covered(current):
        return all(gates.delay(corner, index, current=current).total
                   >= gates.calibration_bound(corner) * (1 + 3 * gates.current_spread(corner, index, current))
                   for corner in sizer.corners + [sizer.crossing] for index in range(5))

    assert covered(gates.calibration_current)
    assert not covered(gates.calibration_current * 1.05)
    period = gates.calibration_period()
    for corner in sizer.corners + [sizer.crossing]:
        decisions = [timing.comparator.decision(corner, cycle.vcm, 1e-3, devices=devices).total
                     for cycle, devices in zip(design.trajectories[corner.name], timing.cycle_devices)]
        conversion = gates.calibration_conversion(corner, decisions, timing.pulse(corner))
        print(f"or: {corner.name}, a calibration conversion takes {conversion * 1e9:.1f} ns of {period * 1e9:.0f} ns")
        assert conversion <= period


def test_calibration_wait_is_the_settled_bit5_gate(drawn):
    sizer, design, timing = drawn
    gates = timing.or_gates
    current = gates.calibration_current
    print("or: comparator 5 waits for bit 5's settled calibration delay, and the conversion adds it by hand")
    for corner in sizer.corners + [sizer.crossing]:
        settled = gates.settled(corner)
        wait = gates.calibration_wait(corner)
        bit5 = gates.delay(corner, 0, current=current).total
        assert wait == pytest.approx(settled * bit5, rel=1e-9)
        assert wait > 10 * gates.calibration_bound(corner)
        decisions = [0.5e-9, 0.4e-9, 0.3e-9, 0.3e-9, 0.3e-9, 0.3e-9]
        chain = sum(gates.delay(corner, index, current=current).total for index in range(5))
        hand = 1e-9 + settled * bit5 + sum(decisions) + settled * chain
        assert gates.calibration_conversion(corner, decisions, 1e-9) == pytest.approx(hand, rel=1e-9)

    # Take the largest factor at the crossing, whichever corner holds it
    table = sizer.kit_data["logic"]["or_calibration_settled"]
    saved = dict(table)
    try:
        for values in ((1.1, 1.5, 1.2), (1.5, 1.1, 1.2)):
            table.update(zip(("tt", "ss_hot", "ff_cold"), values))
            assert gates.settled(sizer.crossing) == 1.5
        table.clear()
        with pytest.raises(SizingError, match="or_calibration_settled"):
            gates.settled(sizer.crossing)
    finally:
        table.clear()
        table.update(saved)


def test_or_delay_covers_settling_at_the_sizing_corners(drawn):
    sizer, design, timing = drawn
    for corner in (corner_named(sizer, "ss_hot"), sizer.crossing):
        for index in range(len(CAPACITORS)):
            settling = timing.dac.settling(corner, index).total
            delay = timing.or_gates.delay(corner, index).total
            print(f"or: {corner.name} b{5 - index}, OR {delay * 1e12:.0f} ps over settling {settling * 1e12:.0f} ps")
            assert delay >= (1 + timing.or_gates.margin) * settling * (1 - 1e-9)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as misses:sg13g2:vrefm_switch_crossing")
def test_vrefm_switch_returns_at_the_crossing(drawn):
    sizer, design, timing = drawn
    dac = timing.dac
    back = dac.reference_return(sizer.crossing, 4, dac.drivers[4])
    print(f"dac: the vrefm switch returns the right unit in {back * 1e12:.0f} ps at the crossing, "
          f"window {dac.sampling_window() * 1e12:.0f} ps")
    assert back <= dac.sampling_window()


def test_every_new_cell_renders(project, tmp_path):
    print("render: the DAC, drivers, OR gates, bias and d buffer of both kits")
    for kit in ("sg13g2", "sky130"):
        written = {path.name for path in write_netlists(kit, ROOT, tmp_path / kit)}
        for cell in ("catkin_cdac", "catkin_drv_b5", "catkin_drv_b2", "catkin_drv_b1", "catkin_or_b5", "catkin_or_bias",
                     "catkin_dbuf"):
            assert f"{cell}.spice" in written, (kit, cell)
    text = (tmp_path / "sg13g2" / "catkin_cdac.spice").read_text()
    assert "XC8P top_p bottom8_p cap_cmim" in text and "m=8" in text


def test_missing_design_point_fails_clearly(tmp_path):
    print("render: no design point fails with a message that names it")
    with pytest.raises(DesignError, match="no design point"):
        write_netlists("sg13g2", tmp_path)


def test_garbled_design_point_fails_clearly(project):
    print("render: a truncated design point fails")
    path = project / "designs" / "sg13g2" / "design.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(DesignError, match="not valid JSON"):
        write_netlists("sg13g2", project)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["cells"]["catkin_cdac"].pop("capacitors"), "needs capacitors"),
    (lambda data: data["cells"]["catkin_cdac"]["capacitors"].update(unit_side=0.0), "must be positive"),
    (lambda data: data["cells"]["catkin_drv_b5"].update(kind="sideways"), "kind must be one of"),
    (lambda data: data["cells"]["catkin_drv_b1"]["devices"].pop("gate_n"), "missing devices gate_n"),
    (lambda data: data["cells"]["catkin_or_b3"]["devices"].pop("starve"), "missing devices starve"),
])
def test_broken_cells_fail(project, change, message):
    print(f"render: a broken cell fails with '{message}'")
    edit_design(project, change)
    with pytest.raises(DesignError, match=message):
        write_netlists("sg13g2", project)


def test_nokit_is_refused():
    print("kits: the made-up kit nokit is refused")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")
    from catkin_sizer.sizer import Sizer

    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Sizer("nokit")


def test_comparator_testbench_takes_the_drawn_load():
    record = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    load = record["or_gates"]["output_load_ff"]
    text = (ROOT / "benches" / "comparator.sp").read_text()
    print(f"dac: benches/comparator.sp loads each output with the drawn {load} fF")
    assert f"cloadn outn 0 {load}f" in text and f"cloadp outp 0 {{{load}f+extra_load}}" in text
