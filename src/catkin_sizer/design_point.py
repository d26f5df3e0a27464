"""Design point of the converter"""

import json
import math
from pathlib import Path

import numpy as np
import sympy

from catkin_sizer.behaviour import DRAWS, PHASE, SEED, convert, linearity, monte_carlo, transition_levels
from catkin_sizer.comparator import (DECISION_INPUT, ComparatorFiles, comparator_cells,
                                     comparator_predictions, least_covered, pair_sizer, size_comparators,
                                     sized_devices)
from catkin_sizer.dac import BIT_NAMES, SETTLING_LSB as DAC_SETTLING_LSB
from catkin_sizer.bootstrap import pedestal
from catkin_sizer.clock import WAIT_GATE
from catkin_sizer.design import SizingError, significant
from catkin_sizer.logic import clock_edge, largest_output_load, output_loads, pin_buffer, pin_buffer_cell
from catkin_sizer.or_gate import CALIBRATION_DIVIDERS, CALIBRATION_TIME_CONSTANTS, calibration_resistance
from catkin_sizer.monte_carlo import AIM, RESULTS, TOLERANCE, outside, ratios, read_results
from catkin_sizer.sensitivity import largest_share
from catkin_sizer.report import render_report
from catkin_sizer.sizer import MIDSCALE_DNL_SIGMA, SETTLING_LSB, Sizer, midscale_sigma
from catkin_sizer.spectrum import coherent_sine, spectrum_figures
from catkin_sizer.timing import least_slack, timing_for, unsettled
from catkin_sizer.trajectory import CAPACITORS, COMPARATORS, TESTBENCH_SHARE, TESTBENCH_SIDES, derive_step

KIT_TITLES = {"sg13g2": "SG13G2", "sky130": "SKY130"}
# Share of the calibration period left spare
CALIBRATION_SPARE = 0.1
# Full reset of comparator 5 at ss_hot
RESET_WINDOW_PS = 700
# The loading testbench's floating sources, on which each comparator's differential kick is measured
KICK_SOURCE = 60e-15

def design_record(sizer, design):
    """The design point as written to design.json, with every figure that the report prints."""
    files = sizer.comparator_files
    settings = sizer.settings
    load = design.comparator_load
    timing = timing_for(sizer, design)
    cells = comparator_cells(files, design.comparator_sizes)
    cells.update(timing.dac.cells())
    cells.update(timing.or_gates.cells())
    cells.update(pin_buffer_cell(sizer))
    cells.update(sizer.calibration_cell(design))
    cells.update(timing.bootstrap.cells())
    cells.update(timing.clock.cells(cells))
    loads = {}
    for corner in design.corners + [design.crossing]:
        loads[corner.name] = {
            "comparators_ff": significant(sum(load.reset_of(corner.name, index) for index in range(6)) * 1e15),
            "comparators_coupling_ff": significant(sum(load.coupling_of(corner.name, index) for index in range(6)) * 1e15),
            "switch_ff": significant(sizer.switch_off_capacitance(corner, design.switch_width, design.vcm_in) * 1e15),
            "calibration_switch_ff": significant(sizer.calibration_off_capacitance(corner, design.calibration_width, design.vcm_in) * 1e15),
            "calibration_switch_coupling_ff": significant(sizer.calibration_coupling(corner, design.calibration_width) * 1e15),
            "wiring_ff": settings["wiring_allowance_ff"],
            "wiring_coupling_ff": settings["plate_coupling_allowance_ff"],
            "total_ff": significant(design.ground[corner.name] * 1e15),
            "coupling_ff": significant(design.coupling[corner.name] * 1e15),
            "differential_ff": significant((design.ground[corner.name] + 2 * design.coupling[corner.name]) * 1e15),
        }
    return {
        "generator": f"catkin-sizer size --kit {sizer.kit}; do not edit",
        "kit": sizer.kit,
        "vdd": design.vdd,
        "full_scale": design.full_scale,
        "rate": design.rate,
        "input_cm": design.input_cm,
        "vcm_in": design.vcm_in,
        "plates_v": {name: round(level, 4) for name, level in design.sampled.items()},
        "comparator_source": (f"input pairs and varactors sized by catkin-sizer size, the other devices from {files.hand_path}"
                              if design.comparator_sizes else f"{files.hand_path}: {files.hand_source}"),
        "cells": cells,
        "cdac": {
            "weights": [units for _, units, _, _ in CAPACITORS],
            "unit_side_um": design.unit_side,
            "unit_ff": significant(design.unit * 1e15),
            "makeup_side_um": design.makeup_side,
            "lift_side_um": design.lift_side,
            "lift_ff": significant(sizer.lift_capacitance(design.corner("tt"), design) * 1e15),
            "lift_mv": {name: round(value * 1e3, 1) for name, value in design.lifts.items()},
            "binding": design.binding,
            "bounds_ff": {name: significant(value * 1e15) for name, value in design.bounds.items()},
        },
        "switch": {
            "device": sizer.devices["switch"],
            "w": design.switch_width,
            "l": settings["switch_length"],
            "ng": design.switch_fingers,
            "resistance_ss_hot_ohm": significant(design.switch_resistance),
            "pedestal_mv": {name: round(value * 1e3, 1) for name, value in design.pedestals.items()},
            "pedestal_range_mv": pedestal_range(sizer, design),
            "slope_mv_per_v": round(design.slope * 1e3, 1),
        },
        "calibration_switch": {
            "nmos_w": design.calibration_width,
            "pmos_w": round(2 * design.calibration_width, 3),
            "l": settings["comparator_pair_length"],
        },
        "top_plate_load": loads,
        "full_scale_v": {name: significant(value) for name, value in design.full_scales.items()},
        "comparator_predictions": comparator_predictions(sizer, design),
        "comparator_output_load_ff": {name: significant(value * 1e15)
                                      for name, value in zip(COMPARATORS, output_loads(sizer, design.corner("tt")))},
        "dac": dac_figures(sizer, design, timing),
        "or_gates": or_gate_figures(sizer, design, timing),
        "bootstrap": bootstrap_figures(sizer, design, timing),
        "clock": clock_figures(sizer, design, timing, cells),
        "trajectory_mv": {name: {cycle.comparator: round(cycle.vcm * 1e3, 1) for cycle in cycles}
                          for name, cycles in design.trajectories.items()},
        "kick_mv": {name: {cycle.comparator: round(cycle.kick * 1e3, 1) for cycle in cycles}
                    for name, cycles in design.trajectories.items()},
        "trajectory_zero_mv": {corner.name: cycle_levels(sizer.trajectory(design, corner))
                               for corner in design.corners + [design.crossing]},
        "vcm_testbench_mv": vcm_testbench(sizer, design, timing),
        "report": report_figures(sizer, design),
    }


def cycle_levels(cycles):
    """Each comparator's Vcm in mV."""
    return {cycle.comparator: round(cycle.vcm * 1e3, 1) for cycle in cycles}


def vcm_testbench(sizer, design, timing):
    """The sizer's Vcm at each corner for the vcm testbench's two runs, its input, then zero input with the same
    DAC steps, each after the clock generator's sampling pulse at the corner."""
    figures = {}
    for corner in design.corners:
        differential = TESTBENCH_SHARE * corner.vdd
        pulse = timing.pulse(corner)
        figures[corner.name] = {
            "input": cycle_levels(sizer.trajectory(design, corner, differential, TESTBENCH_SIDES, pulse)),
            "zero": cycle_levels(sizer.trajectory(design, corner, 0.0, TESTBENCH_SIDES, pulse)),
        }
    return figures


def dac_figures(sizer, design, timing):
    """Each bit's driver and its predicted settling from its comparator's output edge, at every corner."""
    dac = timing.dac
    corners = design.corners + [design.crossing]
    reference = dac.drivers[-1]
    drivers = []
    for index, driver in enumerate(dac.drivers):
        slow = dac.settling(design.corner("ss_hot"), index)
        drivers.append({
            "bit": driver.bit,
            "kind": driver.kind,
            "units": driver.units,
            "active_role": driver.active_role,
            "active_um": driver.active,
            "hold_um": driver.hold if driver.kind != "reference" else driver.gate_n,
            "buffer_stages": len(driver.buffer),
            "resistance_ss_hot_ohm": significant(slow.resistance),
            "current_ss_hot_ua": significant(slow.current * 1e6),
            "node_ss_hot_ff": significant(slow.capacitance * 1e15),
            "knee_ss_hot_mv": round(slow.knee * 1e3),
            "buffer_ss_hot_ps": round(slow.buffer * 1e12),
            "saturated_ss_hot_ps": round(slow.saturated * 1e12),
            "tail_ss_hot_ps": round((slow.settling - slow.saturated) * 1e12),
        })
    return {
        "settling_lsb": DAC_SETTLING_LSB,
        "edge_ps": round(clock_edge(sizer) * 1e12),
        "drivers": drivers,
        "reference_switch_ohm": {corner.name: significant(reference.reference_resistance(sizer, corner))
                                 for corner in corners},
        "reference_switch_um": reference.gate_n,
        "reference_return_ps": {corner.name: round(dac.reference_return(corner, len(dac.drivers) - 1, reference) * 1e12)
                                for corner in corners},
        "sampling_window_ps": round(dac.sampling_window() * 1e12),
        "settling_ps": {corner.name: {name: significant(dac.settling(corner, index).total * 1e12)
                                      for index, name in enumerate(BIT_NAMES)} for corner in corners},
    }


def pedestal_range(sizer, design):
    """The pedestal at the bottom, the middle and the top of the input range at each corner, in mV."""
    ranges = {}
    for corner in design.corners + [design.crossing]:
        node = sizer.total(corner, design.unit_side, design.makeup_side, design.comparator_load, design.switch_width,
                           design)
        swing = design.full_scale / 4 * corner.vdd / design.vdd
        ranges[corner.name] = [round(pedestal(sizer, corner, design.switch_width, design.input_cm + sign * swing, node) * 1e3, 1)
                               for sign in (-1, 0, 1)]
    return ranges


def bootstrap_figures(sizer, design, timing):
    """The switch's gate circuit: its boost capacitor, the gate's rise and its overdrive after charge sharing."""
    bootstrap = timing.bootstrap
    corners = design.corners + [design.crossing]
    tt = design.corner("tt")
    return {
        "reference_width_um": bootstrap.settings["reference_width"],
        "scale": round(bootstrap.scale, 3),
        "boost_ff": significant(bootstrap.settings["boost_count"] * sizer.capacitor(design.corner("tt")).value(bootstrap.boost_side) * 1e15),
        "gate_load_ff": {corner.name: significant(bootstrap.gate_load(corner, bootstrap.highest_input(corner)) * 1e15)
                         for corner in corners},
        "overdrive": {corner.name: round(bootstrap.overdrive(corner), 3) for corner in corners},
        "rise_ps": {corner.name: round(bootstrap.rise(corner) * 1e12) for corner in corners},
        "settling_ps": {corner.name: round(timing.switch_settling(corner) * 1e12) for corner in corners},
        # Each plate at tt but the switch's own drain, which the switch testbench takes from the cell
        "plate_ff": significant((sizer.total(tt, design.unit_side, design.makeup_side, design.comparator_load,
                                             design.switch_width, design)
                                 - sizer.switch_off_capacitance(tt, design.switch_width, design.input_cm)) * 1e15),
    }


def clock_figures(sizer, design, timing, cells):
    """The delay line, the sampling pulse that each corner needs and gets, and the clock's delays and loads."""
    clock = timing.clock
    corners = design.corners + [design.crossing]
    tt = design.corner("tt")
    figures = {corner.name: clock.at(corner) for corner in corners}
    parts = clock.clkse_load(tt, cells)
    return {
        "stages": clock.stages,
        "required_ps": {name: round(found.required * 1e12) for name, found in figures.items()},
        "pulse_ps": {name: round(found.pulse * 1e12) for name, found in figures.items()},
        "start_ps": {name: round(found.comparator_start * 1e12) for name, found in figures.items()},
        "ready_ps": {name: round(found.ready * 1e12) for name, found in figures.items()},
        "hold_ps": {name: round(found.hold * 1e12) for name, found in figures.items()},
        "available_ps": {corner.name: round(timing.available(corner) * 1e12) for corner in corners},
        "reset_window_ps": {corner.name: round((clock.pulse(corner) - timing.or_reset(corner)) * 1e12) for corner in corners},
        "clkse_load_ff": significant(sum(parts.values()) * 1e15),
        # The clock testbench draws the wait gate and bit 5's OR gate, and lumps the rest
        "bench_clkse_ff": significant((sum(parts.values()) - parts["wait"] - parts[WAIT_GATE]) * 1e15),
        "clk5_load_ff": significant(timing.clock_load_first * 1e15),
        "clks_load_ff": significant(clock.clks_load(tt, cells) * 1e15),
    }


def or_gate_figures(sizer, design, timing):
    """The OR gates' starving devices, the vb current and bias of both modes, and their delays at every corner."""
    gates = timing.or_gates
    corners = design.corners + [design.crossing]
    modes = {"normal": gates.current, "calibration": gates.calibration_current}
    delays, biases = {}, {}
    for mode, current in modes.items():
        delays[mode] = {corner.name: {name: significant(gates.delay(corner, index, current=current).total * 1e12)
                                      for index, name in enumerate(BIT_NAMES)} for corner in corners}
        biases[mode] = {corner.name: round(gates.bias(corner, current), 3) for corner in corners}
    calibration = []
    conversions = calibration_conversions(timing, design)
    for corner in corners:
        cycles = design.trajectories[corner.name]
        calibration.append({
            "corner": corner.name,
            "switch_ohm": significant(max(calibration_resistance(sizer, corner, design.calibration_width, cycle.vcm)
                                          for cycle in cycles)),
            "time_constant_ps": round(gates.time_constant(corner) * 1e12),
            "bound_ps": round(gates.calibration_bound(corner) * 1e12),
            "shortest_ps": round(min(delays["calibration"][corner.name].values())),
            "settled": gates.settled(corner),
            "wait_ps": round(gates.calibration_wait(corner) * 1e12),
            "conversion_ps": round(conversions[corner.name] * 1e12),
        })
    tightest = {}
    for corner in corners:
        index, spare = gates.tightest(corner)
        tightest[corner.name] = {"bit": BIT_NAMES[index], "spare_ps": round(spare[index] * 1e12)}
    return {
        "starve_um": {name: width for name, width in zip(BIT_NAMES, gates.widths)},
        "starve_length_um": gates.starve_length,
        "replica_um": gates.replica_width,
        "margin": gates.margin,
        "vb_current_ua": {mode: significant(current * 1e6) for mode, current in modes.items()},
        "vb_v": biases,
        "delay_ps": delays,
        "reset_ps": {corner.name: round(max(gates.reset(corner, index) for index in range(len(BIT_NAMES))) * 1e12)
                     for corner in corners},
        "edge_ps": {corner.name: round(max(gates.edge(corner, index) for index in range(len(BIT_NAMES))) * 1e12)
                    for corner in corners},
        "clock_load_ff": {name: significant(value * 1e15) for name, value in zip(COMPARATORS[1:], gates.clock_loads)},
        "chain_um": [[stage.n, stage.p] for stage in gates.chains[0]],
        "calibration_time_constants": CALIBRATION_TIME_CONSTANTS,
        "calibration_divider": gates.divider,
        "calibration_period_ps": round(gates.calibration_period() * 1e12),
        "calibration": calibration,
        "tightest": tightest,
        "pin_buffer_um": [[stage.n, stage.p] for stage in pin_buffer(sizer)],
        "pin_load_ff": significant(sizer.kit_data["logic"]["pin_load"] * 1e15),
        "output_load_ff": significant(largest_output_load(sizer) * 1e15),
    }


def report_figures(sizer, design):
    """The figures that the report prints beyond the design point itself, rounded as it prints them."""
    tt, fast = design.corner("tt"), design.corner("ff_cold")
    capacitor = sizer.capacitor(tt)
    settings = sizer.settings
    beta = design.full_scale / (2 * design.vdd)
    expression, _ = derive_step()
    timeline = sizer.timeline()
    return {
        "title": KIT_TITLES[sizer.kit],
        "beta": round(beta, 4),
        "lsb_mv": round(design.lsb * 1e3, 3),
        "capacitor": sizer.kit_data["capacitor"]["model"],
        "bounds": {
            "hottest_c": max(corner.temperature for corner in design.corners),
            "matching_dnl_sigma_lsb": MIDSCALE_DNL_SIGMA,
            "matching_factor": round(midscale_sigma(1.0, beta), 2),
            "mismatch_um": capacitor.mismatch,
            "mismatch_source": capacitor.mismatch_source,
            "smallest_side_um": capacitor.smallest_side(),
            "fast_density_ff_um2": round(sizer.capacitor(fast).area * 1e15, 3),
        },
        "comparator_load_source": design.comparator_load.source,
        "timeline": {f"{name}_ps": round(getattr(timeline, name) * 1e12)
                     for name in ("sampling", "lift", "cycle", "step")},
        "sampling": {
            "settling_lsb": SETTLING_LSB,
            "time_constants": round(design.time_constants, 2),
            "window_ps": round(design.settling_window * 1e12),
            "pulse_ps": settings["sampling_pulse_ps"],
            "gate_rise_ps": sizer.kit_data["bootstrap"]["rise_target_ps"],
            "calibration_resistance_ohm": settings["calibration_switch_resistance"],
        },
        "corners": [{"name": corner.name, "vdd": corner.vdd,
                     "required_v": round(design.full_scale * corner.vdd / design.vdd, 3)} for corner in design.corners],
        "step_expression": sympy.sstr(expression),
        "vcm_in": {
            "floor_note": design.notes[0],
            "overdrive_v": settings["floor_overdrive"],
            "ceiling_v": settings["vcm_in_ceiling"],
            "crossing": {"temperature": design.crossing.temperature, "vdd": design.crossing.vdd},
        },
        "comparators": comparator_figures(sizer, design),
        "performance": performance_figures(sizer, design),
        "timing": timing_figures(sizer, design),
        "trials": trial_figures(sizer, design),
        "placeholders": placeholder_figures(sizer, design),
        "step_8cu_mv": step_prediction(sizer, design),
    }


def comparator_figures(sizer, design):
    """The six comparators' sizes and predicted offset and decision times."""
    sizes = design.comparator_sizes
    if not sizes:
        return None
    files = sizer.comparator_files
    tt = design.corner("tt")
    pairs = pair_sizer(sizer)
    reference = files.reference
    rows = []
    for size in sizes:
        devices = sized_devices(files.hand_devices, size)
        sigma_tt, parts = pairs.offset(tt, devices, size.vcm, size.name)
        decision_tt = files.model(sizer, devices).decision(tt, size.vcm, DECISION_INPUT).total
        rows.append({
            "name": size.name,
            "vcm_mv": round(size.vcm * 1e3, 1),
            "pair_width_um": size.pair_width,
            "varactor_length_um": size.varactor_length,
            "sigma_tt_mv": round(sigma_tt * 1e3, 2),
            "reach_mv": round(size.reach * 1e3, 1),
            "reach_over_three_sigma": round(size.reach / (3 * size.sigma), 2),
            "decision_tt_ps": round(decision_tt * 1e12),
            "decision_slow_ps": round(size.decision_slow * 1e12),
            "decision_cold_ps": round(size.decision_cold * 1e12),
            "model": "sensitivities" if size.name in pairs.sensitivities else "gain",
            "largest_part": largest_share(parts),
        })
    hand_vcm = files.hand["vcm"]
    sigma_hand, parts = pairs.offset(tt, files.hand_devices, hand_vcm)
    return {
        "reference_extracted": reference["wiring"],
        "reference_source": str(Path(reference["source"]).relative_to(sizer.root)),
        "reference_vcm_v": round(reference["vcm"], 2),
        "rows": rows,
        "hand_vcm_v": round(hand_vcm, 2),
        "hand_sigma_mv": round(sigma_hand * 1e3, 2),
        "hand_parts_mv": {name: round(value * 1e3, 2) for name, value in parts.items()},
        "binding": rows[least_covered([row["reach_over_three_sigma"] for row in rows])]["name"],
        "sensitivity_source": str(files.sensitivity_path) if pairs.sensitivities else None,
        "monte_carlo": monte_carlo_figures(sizer, design),
    }


def monte_carlo_figures(sizer, design):
    """Each comparator's predicted sigma at tt over the committed long mismatch run's, where one exists."""
    path = sizer.root / "designs" / sizer.kit / RESULTS
    if not path.exists():
        return None
    run, samples, measured = read_results(path)
    predicted = {name: value["offset_sigma_mv"] * 1e-3 for name, value in comparator_predictions(sizer, design).items()}
    found = ratios(predicted, measured)
    return {
        "run": run,
        "samples": samples,
        "rows": [{"name": name, "predicted_mv": round(predicted[name] * 1e3, 2), "measured_mv": round(measured[name] * 1e3, 2),
                  "ratio": round(found[name], 3)} for name in COMPARATORS],
        "outside_aim": outside(found, AIM),
        "outside_tolerance": outside(found, TOLERANCE),
        "aim": AIM,
    }


def loop_errors(sizer, design):
    """Each comparator's noise, calibration residual, memory and differential kick in the behavioural loop, in V.

    The kick is measured on the loading testbench's 60 fF sources and scaled to the plate's differential load."""
    files = sizer.comparator_files
    figures = files.loop or ComparatorFiles("sg13g2", sizer.root).loop
    errors = {name: values for name, (values, _) in figures.items()}
    tt = design.corner("tt")
    plate = (sizer.total(tt, design.unit_side, design.makeup_side, design.comparator_load, design.switch_width, design)
             + 2 * design.coupling["tt"])
    measured = files.loading.comparators["tt"]
    errors["kick"] = [measured[name]["kickback_dm_mv"] * 1e-3 * KICK_SOURCE / plate for name in COMPARATORS]
    sources = {name: run for name, (_, run) in figures.items()}
    sources["kick"] = f"{files.loading.run.replace('CORNER', 'tt')}, scaled from the 60 fF sources to the plate"
    return errors, sources, files.loop is None


def performance_figures(sizer, design):
    """Predicted spectrum, linearity and yield from the behavioural loop at tt."""
    tt = design.corner("tt")
    unit = design.unit
    ground = sizer.total(tt, design.unit_side, design.makeup_side, design.comparator_load, design.switch_width, design) - 16 * unit
    coupling = design.coupling["tt"]
    capacitors = [unit * units for _, units, _, _ in CAPACITORS]
    errors, _, _ = loop_errors(sizer, design)
    sides = dict(capacitors_p=capacitors, capacitors_n=capacitors, parasitic_p=ground, parasitic_n=ground,
                 coupling=coupling, vdd=design.vdd, kicks=errors["kick"])

    # Convert the fft record once
    sine = coherent_sine(design.full_scale, -0.5, PHASE)
    codes = convert(sine[None, :], noise=errors["noise"], generator=np.random.default_rng(SEED), memory=errors["memory"],
                    **sides)
    spectrum = spectrum_figures(codes[0])
    nominal = linearity(transition_levels(**sides))
    unit_sigma = sizer.capacitor(tt).sigma(design.unit_side)
    carlo = monte_carlo(unit, ground, design.vdd, unit_sigma, offset_residual=np.array(errors["residual"]),
                        noise=errors["noise"], kicks=errors["kick"], coupling=coupling)
    beta = 16 * unit / (16 * unit + ground + 2 * coupling)
    return {
        "sndr_db": round(float(spectrum.sndr_db), 2),
        "sfdr_db": round(float(spectrum.sfdr_db), 2),
        "enob_bits": round(float(spectrum.enob_bits), 2),
        "dnl_lsb": round(float(abs(nominal.worst_dnl).max()), 3),
        "inl_lsb": round(float(abs(nominal.worst_inl).max()), 3),
        "draws": DRAWS,
        "seed": SEED,
        "unit_sigma_pct": round(unit_sigma * 100, 3),
        "residual_mv": [round(value * 1e3, 3) for value in errors["residual"]],
        "dnl_yield": round(carlo.dnl_yield, 3),
        "inl_yield": round(carlo.inl_yield, 3),
        "missing_draws": int(carlo.missing_draws),
        "midscale_dnl_sigma_lsb": round(carlo.midscale_dnl_sigma, 4),
        "midscale_formula_lsb": round(midscale_sigma(unit_sigma, beta), 4),
        "sndr_least_db": round(carlo.sndr_min_db, 2),
        "sndr_mean_db": round(carlo.sndr_mean_db, 2),
        "sndr_greatest_db": round(carlo.sndr_max_db, 2),
    }


def step_prediction(sizer, design):
    """The differential step of the 8 Cu capacitor at tt in mV, with comparator 5 fired and the others in reset, as
    the vcm testbench takes it."""
    tt = design.corner("tt")
    load = design.comparator_load
    makeup = sizer.capacitor(tt).value(design.makeup_side) if design.makeup_side else 0.0
    ground = (16 * design.unit + makeup
              + sizer.ground_load(tt, load, design.switch_width, design, fired=(0,)))
    coupling = sizer.coupling_load(tt, load, design, fired=(0,))
    return round(8 * design.unit * tt.vdd / (ground + 2 * coupling) * 1e3, 2)


def timing_figures(sizer, design):
    """The per-cycle budget at ss_hot and at the slow-cold crossing, with the sampling pulse."""
    timing = timing_for(sizer, design)
    corners = []
    for corner, title in ((design.corner("ss_hot"), "ss_hot"),
                          (design.crossing, f"ss, {design.crossing.temperature} C, {design.crossing.vdd} V")):
        available = timing.available(corner) * 1e12
        worst, rows, total = timing.worst(corner)
        slack, rate = timing.metastability(corner, worst, rows)
        slacks = [available / 6 - row.cycle * 1e12 for row in rows]
        settling, window, pulse = timing.sampling(corner)
        corners.append({
            "title": title,
            "worst": rows[worst].comparator,
            "rows": [{"comparator": row.comparator, "vcm_mv": round(row.vcm * 1e3, 1),
                      "residue_mv": round(row.residue * 1e3, 2), "decision_ps": round(row.decision * 1e12),
                      "settling_ps": round(row.settling * 1e12), "or_delay_ps": round(row.or_delay * 1e12),
                      "buffers_ps": round(row.buffers * 1e12), "cycle_ps": round(row.cycle * 1e12),
                      "slack_ps": round(cycle_slack)} for row, cycle_slack in zip(rows, slacks)],
            "total_ps": round(total * 1e12),
            "slack_ps": round(slack * 1e12),
            "least_slack": rows[least_slack(slacks)].comparator,
            "negative": [row.comparator for row, cycle_slack in zip(rows, slacks) if cycle_slack < 0],
            "unsettled": unsettled(rows, available / 6 * 1e-12),
            "undecided_per_second": significant(rate, 3) if slack > 0 else None,
            "undecided_share": significant(rate / design.rate, 3) if slack > 0 else None,
            "pulse_ps": round(pulse * 1e12),
            "switch_settling_ps": round(settling * 1e12),
            "reset_window_ps": round(window * 1e12),
            "available_ps": round(available),
        })
    return {"reset_needed_ps": RESET_WINDOW_PS, "corners": corners}


def trial_figures(sizer, design):
    """The ways out where the switch's pedestal leaves comparator 5 below its floor, and the wider pairs, each
    sized and timed in the model (design review R11, R12, R15, R18)."""
    slow = design.corner("ss_hot")
    crossing = design.crossing.name
    ceiling = sizer.settings["vcm_in_ceiling"]
    unlifted = design.input_cm + design.pedestals[crossing]
    higher = sorted({round((design.vcm_in + ceiling) / 2, 2), ceiling} - {design.vcm_in})
    trials = [("design point", dict(vcm_in=design.vcm_in), 1.0)]
    if design.lift_side:
        trials += [("no lift, comparator 5 where the pedestal leaves it", dict(vcm_in=math.floor(unlifted * 100) / 100), 1.0)]
    trials += [(f"lifted to {value:.2f} V", dict(vcm_in=value), 1.0) for value in higher]
    trials += [("pairs and inverters twice as wide", dict(vcm_in=design.vcm_in), 2.0)]
    rows = []
    for name, arguments, scale in trials:
        widths = design.comparator_load.widths or None
        trial = design
        try:
            if (arguments["vcm_in"], scale) != (design.vcm_in, 1.0):
                trial = sizer.size(pair_scale=scale, widths=widths, **arguments)
                trial.comparator_sizes = design.comparator_sizes
            timing = timing_for(sizer, trial)

            # Widen pairs and inverters
            if scale != 1.0:
                for devices in timing.cycle_devices or [timing.comparator.devices]:
                    for role in ("input", "inverter_n", "inverter_p"):
                        devices[role] = dict(devices[role], w=devices[role]["w"] * scale)
            totals = [timing.worst(corner)[2] * 1e12 for corner in (slow, trial.crossing)]
            spare = [timing.available(corner) * 1e12 - total for corner, total in zip((slow, trial.crossing), totals)]
        except SizingError as error:
            rows.append({"name": name, "refused": str(error)})
            continue
        rows.append({"name": name, "refused": None, "first_vcm_v": round(trial.sampled[crossing], 3), "unit_ff": round(trial.unit * 1e15, 3),
                     "switch_um": trial.switch_width, "lift_ff": significant(sizer.lift_capacitance(trial.corner("tt"), trial) * 1e15),
                     "slow_ps": round(totals[0]), "crossing_ps": round(totals[1]), "closes": min(spare) >= 0})
    return {"higher_vcm_in_v": higher, "ceiling_v": ceiling, "rows": rows, "narrower": narrower_switch(sizer, design)}


def narrower_switch(sizer, design):
    """The switch that leaves comparator 5 at its floor with no lift, and the longer sampling window it needs."""
    crossing = design.crossing
    step = design.vcm_in - design.input_cm
    if design.pedestals[crossing.name] >= step:
        return None
    width = design.switch_width * step / design.pedestals[crossing.name]
    if width <= 0:
        return {"refused": f"the inputs at {design.input_cm:.2f} V lie below comparator 5's floor of {design.vcm_in:.2f} V"}
    return {"refused": None, "switch_um": round(width, 2), "window_ps": round(design.settling_window * design.switch_width / width * 1e12),
            "extra_ps": round(design.settling_window * (design.switch_width / width - 1) * 1e12)}


def placeholder_figures(sizer, design):
    """Sizes that are not the sizer's own yet, and the comparator errors that the behavioural loop takes."""
    settings = sizer.settings
    errors, sources, stand_in = loop_errors(sizer, design)
    return {
        "wiring_ff": settings["wiring_allowance_ff"],
        "plate_coupling_ff": settings["plate_coupling_allowance_ff"],
        "comparator_figures": [{"name": name, "values_mv": [significant(value * 1e3, 3) for value in errors[name]],
                                "source": sources[name], "stand_in": stand_in and name != "kick"}
                               for name in ("noise", "residual", "memory", "kick")],
    }


def calibration_conversions(timing, design):
    """Each corner's conversion in calibration mode, with every comparator deciding on 1 mV."""
    conversions = {}
    for corner in design.corners + [design.crossing]:
        cycles = design.trajectories[corner.name]
        devices = timing.cycle_devices or [None] * len(cycles)
        decisions = [timing.comparator.decision(corner, cycle.vcm, 1e-3, devices=found).total
                     for cycle, found in zip(cycles, devices)]
        conversions[corner.name] = timing.or_gates.calibration_conversion(corner, decisions, timing.pulse(corner))
    return conversions


def choose_divider(timing, design):
    """The least division of the rate whose period holds the longest calibration conversion with a tenth spare."""
    gates = timing.or_gates
    longest = max(calibration_conversions(timing, design).values())
    for divider in CALIBRATION_DIVIDERS:
        if longest <= divider / design.rate * (1 - CALIBRATION_SPARE):
            gates.divider = divider
            return divider
    raise SizingError(f"a calibration conversion of {longest * 1e9:.1f} ns outlasts a period of "
                      f"{CALIBRATION_DIVIDERS[-1]} sampling periods")


def choose_design(sizer, progress=print):
    """The design point with comparator 5 at its floor at the slow-cold crossing, lifted there where the switch's
    pedestal leaves it lower."""
    design, sizes = size_comparators(sizer, sizer.size(), progress)
    design.comparator_sizes = sizes
    divider = choose_divider(timing_for(sizer, design), design)
    progress(f"size: calibration runs at the rate over {divider}")
    total = timing_for(sizer, design).worst(design.crossing)[2]
    progress(f"size: comparator 5 at {design.sampled[design.crossing.name]:.3f} V converts in {total * 1e12:.0f} ps "
             f"at the crossing")
    return design


def write_design(kit, tables="build/tables", root=".", out=None, progress=print):
    """Size the converter of a kit and write its design point and report."""
    sizer = Sizer(kit, tables, root)
    design = choose_design(sizer, progress)
    folder = Path(out) if out else Path(root) / "designs" / kit
    folder.mkdir(parents=True, exist_ok=True)
    record = design_record(sizer, design)
    (folder / "design.json").write_text(json.dumps(record, indent=2) + "\n")
    (folder / "report.md").write_text(render_report(record))
    progress(f"size: {kit} Cu {design.unit * 1e15:.3f} fF ({design.binding} binds), switch {design.switch_width:g} um, "
             f"inputs at {design.input_cm:.2f} V, lift MIM {design.lift_side:g} um")
    progress(f"size: wrote {folder / 'design.json'} and {folder / 'report.md'}")
    return design
