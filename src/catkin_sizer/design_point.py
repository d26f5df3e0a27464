"""Design point and sizing report"""

import json
import tomllib
from pathlib import Path

import numpy as np
import sympy

from catkin_sizer.behaviour import DRAWS, SEED, convert, linearity, monte_carlo, transition_levels
from catkin_sizer.comparators import ComparatorSizer, read_reference
from catkin_sizer.sizer import BITS, MIDSCALE_DNL_SIGMA, SETTLING_LSB, Sizer, SizingError, midscale_sigma
from catkin_sizer.spectrum import coherent_sine, spectrum_figures
from catkin_sizer.timing import DRIVER_WIDTH_PER_UNIT, OR_MARGIN, OR_RESET_PS, Timing, least_slack
from catkin_sizer.trajectory import CAPACITORS, COMPARATORS, derive_step

# Comparator figures of the extracted comparator 5 on SG13G2 that the behavioural loop takes for all six comparators
COMPARATOR_FIGURES = {
    "noise": (479e-6, "input-referred noise rms, noise testbench at tt"),
    "residual": (0.4e-3, "offset left by the full calibration, make calibrate"),
    "memory": (0.33e-3, "offset after a 1 less that after a 0, halved, with a 700 ps reset (design review R13)"),
    "kick": (0.12e-3, "differential kick of a firing on a 60 fF source, loading testbench at tt"),
}
PHASE = 0.3
# Corners at which each comparator's decision time is predicted and held to the decision testbench
PREDICTED_DECISIONS = ("tt", "ss_hot")

KIT_TITLES = {"sg13g2": "SG13G2", "sky130": "SKY130"}


def significant(value, digits=4):
    """A number rounded to a few significant digits, so that the written files do not follow float noise."""
    return float(f"{value:.{digits}g}")


def comparator_cells(sizer, design, hand):
    """The six comparator cells, each with its own pair and varactor where the sizer sized them."""
    cells = {}
    sizes = getattr(design, "comparator_sizes", None)
    for index, name in enumerate(("c5", "c4", "c3", "c2", "c1", "c0")):
        devices = {role: dict(size) for role, size in hand["devices"].items()}
        vcm = hand["vcm"]
        if sizes:
            devices["input"] = dict(devices["input"], w=sizes[index].pair_width, ng=4)
            devices["varactor"] = dict(devices["varactor"], l=sizes[index].varactor_length)
            vcm = round(sizes[index].vcm, 3)
        cells[f"catkin_cmp_{name}"] = {"template": hand["template"], "vcm": vcm, "devices": devices}
    return cells


def comparator_predictions(sizer, design):
    """Each sized comparator's predicted offset sigma at tt, and its decision 1 mV past its offset with the largest
    output load at tt and ss_hot, at its own Vcm."""
    sizes = getattr(design, "comparator_sizes", None)
    if not sizes:
        return {}
    tt = design.corners[0]
    base = hand_devices(sizer)
    comparator_sizer = ComparatorSizer(sizer, lambda devices=None: timing_with(sizer, design, devices),
                                       read_reference(sizer.kit, sizer.root))
    predictions = {}
    for size in sizes:
        devices = sized_devices(base, size)
        sigma, _ = comparator_sizer.offset(tt, devices, size.vcm)
        timing = timing_with(sizer, design, devices)
        decisions = {corner.name: significant(timing.decision(corner, size.vcm, 1e-3).total * 1e12)
                     for corner in design.corners if corner.name in PREDICTED_DECISIONS}
        predictions[size.name] = {"offset_sigma_mv": significant(sigma * 1e3), "decision_ps": decisions}
    return predictions


def design_record(sizer, design):
    """The design point as written to design.json."""
    hand_path = Path("designs") / sizer.kit / "comparator_hand.json"
    hand = json.loads((sizer.root / hand_path).read_text())
    settings = sizer.settings
    loads = {}
    for corner in design.corners + [design.crossing]:
        loads[corner.name] = {
            "comparators_ff": significant(6 * design.comparator.reset[corner.name] * 1e15),
            "switch_ff": significant(sizer.switch_off_capacitance(corner, design.switch_width, design.vcm_in) * 1e15),
            "calibration_switch_ff": significant(sizer.calibration_off_capacitance(corner, design.calibration_width, design.vcm_in) * 1e15),
            "wiring_ff": settings["wiring_allowance_ff"],
            "total_ff": significant(design.fixed[corner.name] * 1e15),
        }
    return {
        "generator": f"catkin-sizer size --kit {sizer.kit}; do not edit",
        "kit": sizer.kit,
        "vdd": design.vdd,
        "full_scale": design.full_scale,
        "rate": design.rate,
        "vcm_in": design.vcm_in,
        "comparator_source": (f"input pairs and varactors sized by catkin-sizer size, the other devices from {hand_path}"
                              if getattr(design, "comparator_sizes", None) else f"{hand_path}: {hand['source']}"),
        "cells": comparator_cells(sizer, design, hand["cells"]["catkin_cmp_c5"]),
        "cdac": {
            "weights": [units for _, units, _, _ in CAPACITORS],
            "unit_side_um": design.unit_side,
            "unit_ff": significant(design.unit * 1e15),
            "makeup_side_um": design.makeup_side,
            "binding": design.binding,
            "bounds_ff": {name: significant(value * 1e15) for name, value in design.bounds.items()},
        },
        "switch": {
            "device": sizer.devices["switch"],
            "w": design.switch_width,
            "l": settings["switch_length"],
            "ng": design.switch_fingers,
            "resistance_ss_hot_ohm": significant(design.switch_resistance),
        },
        "calibration_switch": {
            "nmos_w": design.calibration_width,
            "pmos_w": round(2 * design.calibration_width, 3),
            "l": settings["comparator_pair_length"],
        },
        "top_plate_load": loads,
        "full_scale_v": {name: significant(value) for name, value in design.full_scales.items()},
        "comparator_predictions": comparator_predictions(sizer, design),
        "trajectory_mv": {name: {cycle.comparator: significant(cycle.vcm * 1e3) for cycle in cycles}
                          for name, cycles in design.trajectories.items()},
        "kick_mv": {name: {cycle.comparator: significant(cycle.kick * 1e3) for cycle in cycles}
                    for name, cycles in design.trajectories.items()},
    }


def report_text(sizer, design):
    """The sizing report in Markdown."""
    title = KIT_TITLES[sizer.kit]
    capacitor = sizer.capacitor(design.corners[0])
    settings = sizer.settings
    lsb = design.full_scale / 2 ** BITS
    beta = design.full_scale / (2 * design.vdd)
    fast = next(corner for corner in design.corners if corner.name == "ff_cold")
    lines = [
        f"<!-- generated by catkin-sizer size --kit {sizer.kit} from the gm/ID tables; do not edit -->",
        f"# Sizing report, {title}",
        "",
        f"The converter runs at {design.vdd} V and {design.rate / 1e6:g} MS/s with a full scale of {design.full_scale} V "
        f"differential, so beta = {beta:.4f} and one LSB is {lsb * 1e3:.3f} mV. The unit capacitor Cu is a square "
        f"{sizer.kit_data['capacitor']['model']} of {design.unit_side:g} um, {design.unit * 1e15:.3f} fF at tt.",
        "",
        "## Unit capacitor",
        "",
        "| Bound | Criterion | Cu at tt (fF) |",
        "|---|---|---|",
        f"| kT/C | sampled noise of both plates, 2 k T / Ctot at {max(c.temperature for c in design.corners)} C, "
        f"at most a quarter of the quantisation noise LSB^2 / 12 | {design.bounds['kT/C'] * 1e15:.3f} |",
        f"| matching | sigma of the mid-scale DNL at most {MIDSCALE_DNL_SIGMA} LSB, which is {midscale_sigma(1.0, beta):.2f} "
        f"times the unit's relative sigma at this beta, {capacitor.mismatch:g} um / side from {capacitor.mismatch_source} "
        f"| {design.bounds['matching'] * 1e15:.3f} |",
        f"| smallest MIM | a square of {capacitor.smallest_side():g} um by the PDK's width and area rules "
        f"| {design.bounds['smallest MIM'] * 1e15:.3f} |",
        f"| full scale | Cp,fixed / (16 (1/beta - 1)) at ff_cold, where the MIMs are smallest "
        f"({sizer.capacitor(fast).area * 1e15:.3f} fF/um2) | {design.bounds['full scale'] * 1e15:.3f} |",
        "",
        f"The {design.binding} bound binds.",
        "",
        "## Top-plate load",
        "",
        "Cp,fixed is every load of a top plate that is not a MIM, per side. The comparators' figure comes from "
        f"{design.comparator.source}.",
        "",
        "| Corner | Six comparators in reset (fF) | Sampling switch, off (fF) | Calibration switch, off (fF) | Wiring allowance (fF) | Cp,fixed (fF) |",
        "|---|---|---|---|---|---|",
    ]
    record = design_record(sizer, design)
    for name, load in record["top_plate_load"].items():
        lines.append(f"| {name} | {load['comparators_ff']:.2f} | {load['switch_ff']:.2f} | {load['calibration_switch_ff']:.2f} "
                     f"| {load['wiring_ff']:.1f} | {load['total_ff']:.2f} |")
    window = design.settling_window * 1e12
    lines += [
        "",
        "## Sampling switch",
        "",
        f"The bootstrapped switch is {sizer.devices['switch']} with W = {design.switch_width:g} um in "
        f"{design.switch_fingers} fingers and L = {settings['switch_length']:g} um. Its gate rides VDD above the input, "
        f"so the tables give its triode conductance at VGS = VDD, VDS = 25 mV and VSB at the input. The tables are "
        f"drawn at W = 1 um, where the narrow-width loss is largest, so the resistance of wider fingers errs a few "
        f"percent high. At ss_hot its largest on-resistance over the "
        f"input range is {design.switch_resistance:.0f} ohm. The total capacitance must settle to {SETTLING_LSB} LSB, "
        f"{design.time_constants:.2f} time constants, in the {window:.0f} ps left of the {settings['sampling_pulse_ps']} ps "
        f"sampling pulse after the {settings['bootstrap_rise_ps']} ps that the bootstrapped gate takes to rise. "
        f"The unit and the width are solved together, because the switch's off capacitance adds to Cp,fixed.",
        "",
        f"The calibration switch is a transmission gate of an NMOS of {design.calibration_width:g} um and a PMOS of "
        f"{2 * design.calibration_width:g} um at L = {settings['comparator_pair_length']:g} um, sized for "
        f"{settings['calibration_switch_resistance']} ohm at tt and Vcm_in.",
        "",
        "## Full scale",
        "",
    ]
    if design.makeup_side:
        lines.append(f"A makeup MIM of {design.makeup_side:g} um a side brings the load up as far as the corner with least room allows.")
    else:
        lines.append("No makeup MIM fits: at the binding corner the fixed load alone fills the room that the full scale leaves.")
    lines += [
        "",
        "| Corner | VDD (V) | Full scale (V) | At least (V) |",
        "|---|---|---|---|",
    ]
    for corner in design.corners:
        required = design.full_scale * corner.vdd / design.vdd
        lines.append(f"| {corner.name} | {corner.vdd} | {design.full_scales[corner.name]:.3f} | {required:.3f} |")
    expression, _ = derive_step()
    lines += [
        "",
        "## Common mode",
        "",
        f"Sampling is on [0, 0, 0, 1, 1/2]. Then the 8, 4 and 2 Cu of the lower side switch from ground to VDD, "
        f"the left Cu of the higher side from VDD to ground and the right Cu from VDD/2 to ground. Charge conservation "
        f"on a top plate gives the step of that plate when the bottom plate of C_k moves by Delta_V_b, and the common "
        f"mode moves by half of it: Delta_V_top = {sympy.sstr(expression)}.",
        "",
        "A firing comparator draws its input pair's whole gate-charge change from each top plate, integrated from the "
        "tables' cgg, cgs and cgd at that cycle's Vcm and scaled with the pair's width. The fired pair's larger input "
        "capacitance then joins the node. Each Vcm is read at the rising edge of that comparator's clock, before its "
        "own kick.",
        "",
        f"Vcm_in is {design.vcm_in:.2f} V. Its floor is comparator 5's threshold at ss, {design.crossing.temperature} C "
        f"and {design.crossing.vdd} V plus {settings['floor_overdrive']} V of overdrive ({design.notes[0]}), and its "
        f"ceiling is {settings['vcm_in_ceiling']:.2f} V. The sizer sizes the converter at the floor, the midpoint and "
        "the ceiling, and takes the one whose worst conversion at the slow-cold crossing is shortest, because that "
        "crossing has the least slack (Timing).",
        "",
        "| Cycle | Comparator | " + " | ".join(f"Vcm at {name} (mV)" for name in design.trajectories) + " | Kick at tt (mV) |",
        "|---|---|" + "---|" * (len(design.trajectories) + 1),
    ]
    names = list(design.trajectories)
    for index, comparator in enumerate(("c5", "c4", "c3", "c2", "c1", "c0")):
        values = " | ".join(f"{design.trajectories[name][index].vcm * 1e3:.1f}" for name in names)
        lines.append(f"| {index + 1} | {comparator} | {values} | {design.trajectories['tt'][index].kick * 1e3:.1f} |")
    lines += comparator_lines(sizer, design)
    lines += performance_lines(sizer, design)
    lines += timing_lines(sizer, design)
    lines += [
        "",
        "## Placeholders",
        "",
        "These sizes are not the sizer's own yet.",
        "",
        "| Size | Value | Until |",
        "|---|---|---|",
        f"| comparator devices | {record['comparator_source']} | the sizer sizes the tail, latch, reset and inverter devices |",
        f"| wiring allowance | {settings['wiring_allowance_ff']} fF a side | the converter is laid out |",
        f"| bootstrapped gate's rise | {settings['bootstrap_rise_ps']} ps | the bootstrapped switch is drawn |",
        f"| calibration switch resistance | {settings['calibration_switch_resistance']} ohm | the calibration testbench sets it |",
        f"| bottom-plate drivers | {DRIVER_WIDTH_PER_UNIT:g} um of NMOS and twice that of PMOS for each unit capacitor | the drivers are drawn |",
        f"| OR delay | {OR_MARGIN:g} times its bit's settling | the OR gates are sized |",
        f"| OR gates' reset path | {OR_RESET_PS} ps at 200 MS/s, in proportion at other rates | the clock generator is drawn |",
        "| comparator output load | 10 fF, the OR gate's input and two buffers | the OR gates and buffers are drawn |",
    ]
    stand_in = "" if sizer.kit == "sg13g2" else ", SG13G2's standing in"
    lines += [f"| comparator {name} in the loop | {value * 1e3:.3g} mV, {source}{stand_in} | the six comparators are characterised |"
              for name, (value, source) in COMPARATOR_FIGURES.items()]
    lines += [
        "",
    ]
    return "\n".join(lines)


def comparator_lines(sizer, design):
    """The six comparators' sizes and predicted offset and decision times."""
    sizes = getattr(design, "comparator_sizes", None)
    lines = ["", "## Comparators", ""]
    if not sizes:
        lines.append("No comparator of this kit gives a trim reach to scale from yet, so all six comparators keep "
                     "comparator 5's hand sizes.")
        return lines
    tt = design.corners[0]
    base = hand_devices(sizer)
    factory = (lambda devices=None: timing_with(sizer, design, devices))
    reference = read_reference(sizer.kit, sizer.root)
    comparator_sizer = ComparatorSizer(sizer, factory, reference)
    source = ("extracted reach" if reference["wiring"]
              else "reach on the schematic, with the drain wiring of a layout added, since this kit has no layout yet")
    lines += [
        "Each comparator is sized at its cycle's Vcm at tt less its own kick. Its offset sigma adds the pair's threshold "
        "and current-factor spread from the Pelgrom coefficients, the PDK's width and length spread of each of the "
        "pair's two halves, and the latch pairs' spread divided by the preamplifier gain. The trim reach scales "
        f"comparator 5's {source} ({Path(reference['source']).relative_to(sizer.root)}) by varactor area over drain "
        f"capacitance, and by the pair's gm/ID at the reference's {reference['vcm']:.2f} V over that at its own Vcm. "
        "The sizer takes the narrowest pair "
        "whose offset a varactor covers three times with a fifth to spare, and whose decision at ss_hot on one LSB is "
        "at most a tenth slower than comparator 5's hand sizing at the same Vcm. The other devices keep comparator 5's "
        "hand sizes.",
        "",
        "| Comparator | Vcm (mV) | Pair W (um) | Varactor L (um) | Offset sigma at tt (mV) | Reach at ss_hot (mV) | Reach over 3 sigma | Decision at tt, 1 mV (ps) | Decision at ss_hot, 1 mV (ps) | Decision at the crossing, 1 mV (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for size in sizes:
        devices = sized_devices(base, size)
        sigma_tt, _ = comparator_sizer.offset(tt, devices, size.vcm)
        decision_tt = factory(devices).decision(tt, size.vcm, 1e-3).total
        lines.append(f"| {size.name} | {size.vcm * 1e3:.1f} | {size.pair_width:g} | {size.varactor_length:g} "
                     f"| {sigma_tt * 1e3:.2f} | {size.reach * 1e3:.1f} | {size.reach / (3 * size.sigma):.2f} "
                     f"| {decision_tt * 1e12:.0f} | {size.decision_slow * 1e12:.0f} | {size.decision_cold * 1e12:.0f} |")
    hand_vcm = hand_cell(sizer)["vcm"]
    sigma_hand, parts = comparator_sizer.offset(tt, base, hand_vcm)
    lines += [
        "",
        f"At comparator 5's hand sizes and {hand_vcm:.2f} V the model gives {sigma_hand * 1e3:.2f} mV at tt, made of "
        + ", ".join(f"{value * 1e3:.2f} mV from the {name}" for name, value in parts.items())
        + ". The reach over three sigmas uses the offset at ss_hot, where the reach is weakest.",
    ]
    return lines


def performance_lines(sizer, design):
    """Predicted spectrum, linearity and yield from the behavioural loop at tt."""
    tt = design.corners[0]
    unit = design.unit
    parasitic = sizer.total(tt, design.unit_side, design.makeup_side, design.comparator, design.switch_width, design) - 16 * unit
    capacitors = [unit * units for _, units, _, _ in CAPACITORS]
    figures = {name: value for name, (value, _) in COMPARATOR_FIGURES.items()}
    generator = sizer_generator()

    # Convert the fft testbench's record once with noise, memory and kick
    sine = coherent_sine(design.full_scale, -0.5, PHASE)
    codes = convert(sine[None, :], capacitors, parasitic_p=parasitic, vdd=design.vdd, noise=figures["noise"],
                    generator=generator, memory=figures["memory"], kicks=figures["kick"])
    spectrum = spectrum_figures(codes[0])
    nominal = linearity(transition_levels(capacitors, parasitic_p=parasitic, vdd=design.vdd, kicks=figures["kick"]))
    unit_sigma = sizer.capacitor(tt).sigma(design.unit_side)
    carlo = monte_carlo(unit, parasitic, design.vdd, unit_sigma, offset_residual=figures["residual"],
                        noise=figures["noise"], kicks=figures["kick"])
    beta = 16 * unit / (16 * unit + parasitic)
    lines = [
        "",
        "## Predicted performance",
        "",
        "The behavioural loop converts with the design point's capacitors and load at tt, and with each comparator's "
        "noise, memory and differential kick as listed under Placeholders. The spectrum takes the fft testbench's record "
        f"of 128 points with 61 cycles, at -0.5 dBFS of the specification's {design.full_scale} V.",
        "",
        "| Figure | Predicted |",
        "|---|---|",
        f"| SNDR | {float(spectrum.sndr_db):.2f} dB |",
        f"| SFDR | {float(spectrum.sfdr_db):.2f} dB |",
        f"| ENOB | {float(spectrum.enob_bits):.2f} bits |",
        f"| largest DNL, no mismatch | {float(abs(nominal.worst_dnl).max()):.3f} LSB |",
        f"| largest INL, end-point, no mismatch | {float(abs(nominal.worst_inl).max()):.3f} LSB |",
        "",
        f"A Monte Carlo of {DRAWS} draws (seed {SEED}) takes each unit capacitor with its PDK mismatch, "
        f"{unit_sigma * 100:.3f}% relative sigma, and each comparator's calibrated offset uniform within "
        f"{figures['residual'] * 1e3:g} mV. Its SNDR takes a sine at -0.5 dBFS of the converter's own full scale.",
        "",
        "| Figure | Predicted |",
        "|---|---|",
        f"| share of draws with every DNL within 0.8 LSB | {carlo.dnl_yield:.3f} |",
        f"| share of draws with every INL within 0.8 LSB | {carlo.inl_yield:.3f} |",
        f"| draws with a missing code | {carlo.missing_draws} |",
        f"| sigma of the mid-scale DNL | {carlo.midscale_dnl_sigma:.4f} LSB, against {midscale_sigma(unit_sigma, beta):.4f} LSB by the matching formula |",
        f"| SNDR, least, mean and greatest | {carlo.sndr_min_db:.2f}, {carlo.sndr_mean_db:.2f} and {carlo.sndr_max_db:.2f} dB |",
    ]
    return lines


def sizer_generator():
    return np.random.default_rng(SEED)


def timing_for(sizer, design):
    """The timing model of a design point, with the extracted comparator's wiring where it exists."""
    devices = hand_devices(sizer)
    path = sizer.root / "designs" / sizer.kit / "comparator_extracted.toml"
    wiring = {}
    if path.exists():
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        wiring = {"drain_wiring": data["drain_wiring_ff"] * 1e-15, "latch_wiring": data["latch_wiring_ff"] * 1e-15}
    timing = Timing(sizer, design, devices, **wiring)
    sizes = getattr(design, "comparator_sizes", None)
    if sizes:
        timing.cycle_devices = [sized_devices(devices, size) for size in sizes]
    return timing


def sized_devices(base, size):
    """A comparator's devices: the hand sizes with the sizer's pair and varactor."""
    devices = {role: dict(value) for role, value in base.items()}
    devices["input"] = dict(devices["input"], w=size.pair_width, ng=4)
    devices["varactor"] = dict(devices["varactor"], l=size.varactor_length)
    return devices


# What holds the decision model on each kit
DECISION_CHECKS = {
    "sg13g2": "The decision testbench holds the model within 30% on all six extracted comparators at tt and ss_hot "
              "(goals decision_ratio_tt_c5 to c0 and decision_ratio_ss_hot_c5 to c0).",
    "sky130": "No testbench holds the model on this kit yet, because its comparators have no layout and no decision "
              "testbench runs on their schematics.",
}


def timing_lines(sizer, design):
    """The per-cycle budget at ss_hot and at the slow-cold crossing, the sampling pulse and the trials."""
    timing = timing_for(sizer, design)
    available = timing.available() * 1e12
    lines = [
        "",
        "## Timing",
        "",
        "Each cycle takes its decision, the buffers that carry it to the DAC drivers, and the longer of its bit's "
        f"DAC settling to {SETTLING_LSB} LSB and its OR delay (paper, equation 1). The decision comes from a model of "
        "the StrongARM on the tables: the input pair runs above its triode tail, the drains integrate one latch "
        "threshold, the latch nodes fall to VDD/2 and pull the drains down with them, the latch regenerates the input "
        "times the preamplifier gain to VDD/2 with its time constant, and the output inverter rises to 0.7 VDD. "
        f"{DECISION_CHECKS[sizer.kit]} In a binary search only one residue of a conversion can be near zero, so each "
        "table takes the cycle whose 1 mV decision gives the longest conversion, and the other cycles at the "
        f"smallest residue they can see. The six cycles have {available:.0f} ps, the period less the sampling pulse "
        "and the margin before the next clock.",
    ]
    slow = next(corner for corner in design.corners if corner.name == "ss_hot")
    for corner, title in ((slow, "ss_hot"), (design.crossing, f"ss, {design.crossing.temperature} C, {design.crossing.vdd} V")):
        worst, rows, total = timing.worst(corner)
        slack, rate = timing.metastability(corner, worst, rows)
        share = available / 6
        lines += [
            "",
            f"### {title}",
            "",
            f"The longest conversion puts the near-zero residue in {rows[worst].comparator}.",
            "",
            "| Cycle | Vcm (mV) | Residue (mV) | Decision (ps) | DAC settling (ps) | OR delay (ps) | Buffers (ps) | Cycle (ps) | Slack on a sixth (ps) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        slacks = [share - row.cycle * 1e12 for row in rows]
        for row, cycle_slack in zip(rows, slacks):
            lines.append(f"| {row.comparator} | {row.vcm * 1e3:.1f} | {row.residue * 1e3:.2f} | {row.decision * 1e12:.0f} "
                         f"| {row.settling * 1e12:.0f} | {row.or_delay * 1e12:.0f} | {row.buffers * 1e12:.0f} "
                         f"| {row.cycle * 1e12:.0f} | {cycle_slack:.0f} |")
        tightest = rows[least_slack(slacks)].comparator
        verdict = "negative, so the conversion does not finish in time" if slack < 0 else "positive"
        negative = [row.comparator for row, cycle_slack in zip(rows, slacks) if cycle_slack < 0]
        lines += [
            "",
            f"The six cycles take {total * 1e12:.0f} ps, so the slack is {slack * 1e12:.0f} ps, which is {verdict}. "
            f"{tightest} has the least slack on its sixth of the time.",
        ]
        if negative:
            lines.append(f"The slack on a sixth is negative at {', '.join(negative)}, which borrow from the other cycles.")
        if slack > 0:
            lines.append(f"With the regeneration time constant of {rows[worst].comparator} the slack leaves "
                         f"{rate:.3g} conversions a second undecided at {design.rate / 1e6:g} MS/s, "
                         f"{rate / design.rate:.3g} of all conversions.")
        settling, window, pulse = timing.sampling(corner)
        lines += [
            "",
            f"In the {pulse * 1e12:.0f} ps sampling pulse the switch settles in {settling * 1e12:.0f} ps, and the "
            f"comparators' reset window after the OR gates' reset path is {window * 1e12:.0f} ps, against the 700 ps "
            f"that comparator 5 on SG13G2 needs at ss_hot for a full reset (design review R13).",
        ]
    lines += trial_lines(sizer, design)
    return lines


def trial_lines(sizer, design):
    """Conversion times of higher Vcm_in and of wider input pairs and inverters, tried in the model (design review
    R11, R12, R15)."""
    slow = next(corner for corner in design.corners if corner.name == "ss_hot")
    available = timing_for(sizer, design).available() * 1e12
    ceiling = sizer.settings["vcm_in_ceiling"]
    higher = sorted({round((design.vcm_in + ceiling) / 2, 2), ceiling} - {design.vcm_in})
    trials = [("design point", design.vcm_in, 1.0)]
    trials += [(f"Vcm_in {value:.2f} V", value, 1.0) for value in higher]
    trials += [("pairs and inverters twice as wide", design.vcm_in, 2.0)]
    if higher:
        tried = f"The model was run again with Vcm_in of {' and '.join(f'{value:.2f} V' for value in higher)}, and "
    else:
        tried = (f"Vcm_in sits at its ceiling of {ceiling:.2f} V, so no higher Vcm_in is tried. "
                 "The model was run again ")
    lines = [
        "",
        "### Trials",
        "",
        f"{tried}with input pairs and output inverters twice as wide, whose input capacitance doubles the "
        "comparators' share of the load and so raises Cu. The worst conversion is given at ss_hot and at the crossing, "
        f"against {available:.0f} ps.",
        "",
        "| Trial | Vcm_in (V) | Cu (fF) | ss_hot (ps) | Crossing (ps) |",
        "|---|---|---|---|---|",
    ]
    closing = []
    for name, vcm_in, scale in trials:
        widths = design.comparator.widths or None
        trial = design
        if (vcm_in, scale) != (design.vcm_in, 1.0):
            trial = sizer.size(vcm_in=vcm_in, pair_scale=scale, widths=widths)
            trial.comparator_sizes = getattr(design, "comparator_sizes", None)
        timing = timing_for(sizer, trial)

        # Widen the pair and the output inverter of every comparator for the wide trial
        if scale != 1.0:
            for devices in timing.cycle_devices or [timing.devices]:
                for role in ("input", "inverter_n", "inverter_p"):
                    devices[role] = dict(devices[role], w=devices[role]["w"] * scale)
        totals = [timing.worst(corner)[2] * 1e12 for corner in (slow, trial.crossing)]
        lines.append(f"| {name} | {trial.vcm_in:.2f} | {trial.unit * 1e15:.3f} | {totals[0]:.0f} | {totals[1]:.0f} |")
        if max(totals) <= available:
            closing.append(name)
    lines += ["", ("The trials that finish within the time at both corners: " + ", ".join(closing) + ".") if closing
              else "No trial finishes within the time at both corners."]
    return lines


COMPARATOR_ROUNDS = 6


def size_comparators(sizer, design, progress=print):
    """Size the six comparators at their own Vcm and solve the unit capacitor again, until both agree."""
    reference = read_reference(sizer.kit, sizer.root)
    base = hand_devices(sizer)
    if reference is None:
        progress(f"size: {sizer.kit} has no comparator reference, so all six keep comparator 5's hand sizes")
        return design, None
    slow = next(corner for corner in design.corners if corner.name == "ss_hot")
    lsb = design.full_scale / 2 ** BITS
    widths, seen, floors = None, [], (0.0,) * len(COMPARATORS)
    for _ in range(COMPARATOR_ROUNDS):
        factory = (lambda devices=None, current=design: timing_with(sizer, current, devices))
        comparator_sizer = ComparatorSizer(sizer, factory, reference)
        sizes = [comparator_sizer.size_one(index, cycle.vcm + cycle.kick, base, (slow, design.crossing), lsb, floors[index])
                 for index, cycle in enumerate(design.trajectories["tt"])]
        new_widths = tuple(size.pair_width for size in sizes)
        progress(f"size: comparator pairs {', '.join(f'{width:g}' for width in new_widths)} um")
        if new_widths == widths:
            return design, sizes
        # Settle a pair that swings between two widths, as Cu follows it, on the wider one
        wider = tuple(max(new, old) for new, old in zip(new_widths, widths or new_widths))
        if new_widths in seen and wider != floors:
            floors = wider
            progress(f"size: the pairs swing, so each takes at least {', '.join(f'{width:g}' for width in floors)} um")
        seen.append(new_widths)
        widths = new_widths
        design = sizer.size(vcm_in=design.vcm_in, widths=widths)
    raise SizingError(f"the comparators and the unit capacitor did not agree in {COMPARATOR_ROUNDS} rounds")


def hand_cell(sizer):
    """Comparator 5's hand sizing, which every comparator starts from."""
    return json.loads((sizer.root / "designs" / sizer.kit / "comparator_hand.json").read_text())["cells"]["catkin_cmp_c5"]


def hand_devices(sizer):
    return hand_cell(sizer)["devices"]


def timing_with(sizer, design, devices=None):
    timing = timing_for(sizer, design)
    if devices is not None:
        timing.devices = devices
    return timing


def choose_design(sizer, progress=print):
    """The design point at the floor, the midpoint or the ceiling of Vcm_in, whichever converts fastest at the
    slow-cold crossing."""
    first = sizer.size()
    ceiling = sizer.settings["vcm_in_ceiling"]
    candidates = sorted({first.vcm_in, round((first.vcm_in + ceiling) / 2, 2), ceiling})
    designs, totals = [], []
    for vcm_in in candidates:
        design, comparators = size_comparators(sizer, sizer.size(vcm_in=vcm_in), progress)
        design.comparator_sizes = comparators
        total = timing_for(sizer, design).worst(design.crossing)[2]
        progress(f"size: Vcm_in {vcm_in:.2f} V converts in {total * 1e12:.0f} ps at the crossing")
        designs.append(design)
        totals.append(total)
    return designs[min(range(len(totals)), key=lambda index: (totals[index], index))]


def write_design(kit, tables="build/tables", root=".", out=None, progress=print):
    """Size the converter of a kit and write its design point and report."""
    sizer = Sizer(kit, tables, root)
    design = choose_design(sizer, progress)
    folder = Path(out) if out else Path(root) / "designs" / kit
    folder.mkdir(parents=True, exist_ok=True)
    record = design_record(sizer, design)
    (folder / "design.json").write_text(json.dumps(record, indent=2) + "\n")
    (folder / "report.md").write_text(report_text(sizer, design))
    progress(f"size: {kit} Cu {design.unit * 1e15:.3f} fF ({design.binding} binds), switch {design.switch_width:g} um, "
             f"Vcm_in {design.vcm_in:.2f} V")
    progress(f"size: wrote {folder / 'design.json'} and {folder / 'report.md'}")
    return design
