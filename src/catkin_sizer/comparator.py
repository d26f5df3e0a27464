"""Comparator sizing and decision model"""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator

from catkin_sizer.design import SizingError, number, significant
from catkin_sizer.logic import largest_output_load
from catkin_sizer.mismatch import load_pelgrom
from catkin_sizer.sensitivity import DEVICES, FIGURES, read_figures
from catkin_sizer.simulate import expand
from catkin_sizer.trajectory import COMPARATORS

# Pair widths tried, each drawn as two halves
PAIR_WIDTHS = (2.0, 2.4, 3.2, 4.0, 4.8, 5.6, 6.4, 8.0)
# Varactor lengths tried
VARACTOR_LENGTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)
TRIM_SIGMAS = 3
TRIM_OVER_THREE_SIGMA = 1.2
# Decision slowdown allowed against the hand sizing, for less input capacitance
SLOWER_ALLOWED = 0.10
HALVES = 2
ROUNDS = 6
# Corners of the predicted decisions
PREDICTED_DECISIONS = ("tt", "ss_hot")
# Wiring without an extracted layout, from comparator 5's first extraction
DRAIN_WIRING = 5.5e-15
LATCH_WIRING = 3.1e-15
DECISION_INPUT = 1e-3
# Tolerance of the common sources' recharge, in V
RECHARGE_TOLERANCE = 1e-4


# The design point's device of each shifted instance
SIZE_ROLES = {"INP": "input", "INN": "input", "LATCHNP": "latch_n", "LATCHNN": "latch_n", "LATCHPP": "latch_p",
              "LATCHPN": "latch_p", "RESETLP": "reset", "RESETLN": "reset", "RESETDP": "reset", "RESETDN": "reset",
              "VARP": "varactor", "VARN": "varactor", "INVNP": "inverter_n", "INVNN": "inverter_n",
              "INVPP": "inverter_p", "INVPN": "inverter_p"}


class ComparatorError(SizingError):
    pass


@dataclass
class Stage:
    """One comparator's parts of a decision, in s."""
    integration: float
    fall: float
    regeneration: float
    output: float
    tau: float
    gain: float

    @property
    def total(self):
        return self.integration + self.fall + self.regeneration + self.output


@dataclass
class ComparatorSize:
    name: str
    vcm: float
    pair_width: float
    varactor_length: float
    sigma: float
    parts: dict
    reach: float
    decision_slow: float
    decision_cold: float

    @property
    def covered(self):
        return self.reach >= TRIM_SIGMAS * self.sigma


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: unreadable ({error})") from error


LOADING_FIGURES = ("ground_reset_ff", "coupling_reset_ff", "ground_firing_ff", "coupling_firing_ff", "kickback_cm_mv",
                   "kickback_dm_mv")
SWITCH_FIGURES = ("ground_ff", "coupling_ff")


@dataclass
class Loading:
    """Each comparator's load on a top plate, to ground and to the other plate, by corner, from the loading runs."""
    run: str
    widths: dict
    switch_width: float
    comparators: dict
    switch: dict
    source: str


def loading_figures(data, path):
    """The [loading] table of a comparator file: a run, the pair widths it was run at, and figures by corner."""
    table = data.get("loading")
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no [loading] table; run the loading testbench and commit its figures")
    if not isinstance(table.get("run"), str) or not table["run"]:
        raise SizingError(f"{path}: [loading] has no 'run' that names the run behind the figures")
    widths = table.get("pair_width_um")
    if not isinstance(widths, dict):
        raise SizingError(f"{path}: [loading] has no pair_width_um of each comparator")
    widths = {name: number(widths, name, f"{path}: pair_width_um") for name in COMPARATORS}
    switch_width = number(table, "calibration_switch_nmos_um", f"{path}: [loading]")
    corners = table.get("corner")
    if not isinstance(corners, dict) or "tt" not in corners:
        raise SizingError(f"{path}: [loading] has no figures at tt")
    comparators, switch = {}, {}
    for corner, elements in corners.items():
        if not isinstance(elements, dict):
            raise SizingError(f"{path}: loading.corner.{corner} is not a table")
        comparators[corner] = {}
        for name in COMPARATORS:
            where = f"{path}: loading.corner.{corner}.{name}"
            values = {figure: number(elements.get(name, {}), figure, where) for figure in LOADING_FIGURES}
            if values["ground_reset_ff"] <= 0 or values["ground_firing_ff"] <= 0:
                raise SizingError(f"{where}: a load to ground must be positive")
            if values["coupling_reset_ff"] < 0 or values["coupling_firing_ff"] < 0:
                raise SizingError(f"{where}: a coupling cannot be negative")
            comparators[corner][name] = values
        where = f"{path}: loading.corner.{corner}.calibration_switch"
        switch[corner] = {figure: number(elements.get("calibration_switch", {}), figure, where) for figure in SWITCH_FIGURES}
        if switch[corner]["coupling_ff"] < 0:
            raise SizingError(f"{where}: a coupling cannot be negative")
    return Loading(table["run"], widths, switch_width, comparators, switch, str(path))


LOOP_FIGURES = ("noise", "residual", "memory")


def loop_figures(data, path):
    """The [loop] table of a comparator file: each error of the behavioural loop in V, one a comparator, with its run."""
    table = data.get("loop")
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no [loop] table of the comparator errors that the behavioural loop takes")
    figures = {}
    for name in LOOP_FIGURES:
        entry = table.get(name)
        where = f"{path}: loop.{name}"
        if not isinstance(entry, dict) or not isinstance(entry.get("run"), str) or not entry["run"]:
            raise SizingError(f"{where} has no 'run' that names the run behind it")
        value = entry.get("value_mv")
        if isinstance(value, dict):
            values = [number(value, comparator, f"{where}.value_mv") for comparator in COMPARATORS]
        else:
            values = [number(entry, "value_mv", where)] * len(COMPARATORS)
        if name != "memory" and min(values) < 0:
            raise SizingError(f"{where}: an rms or a residual cannot be negative")
        figures[name] = ([value * 1e-3 for value in values], entry["run"])
    return figures


def read_loading(path):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"{path}: no comparator file")
    return loading_figures(read_toml(path), path)


def reference_reach(data, path, wiring):
    """Comparator 5's trim reach at its weakest corner; wiring says whether the reach carries the drain wiring."""
    ranges = data.get("trim_range_mv")
    if not isinstance(ranges, dict) or not ranges:
        raise SizingError(f"{path}: no trim_range_mv by corner")
    if not isinstance(data.get("trim_vcm"), (int, float)):
        raise SizingError(f"{path}: no trim_vcm, the Vcm at which the trim range was measured")
    return {"reach": min(float(value) for value in ranges.values()) * 1e-3, "vcm": float(data["trim_vcm"]),
            "wiring": wiring, "source": str(path)}


class ComparatorFiles:
    """A kit's comparator inputs, each read once: comparator 5's hand sizing, the trim reach that the sizer scales
    from, and each comparator's top-plate load, extracted where a layout exists and from the schematic elsewhere."""

    def __init__(self, kit, root="."):
        self.root = Path(root)
        folder = self.root / "designs" / kit
        self.hand_path = Path("designs") / kit / "comparator_hand.json"
        hand = json.loads((self.root / self.hand_path).read_text())
        self.hand_source = hand["source"]
        self.hand = hand["cells"]["catkin_cmp_c5"]
        self.extracted_path = folder / "comparator_extracted.toml"
        self.wiring = {}
        self.reference = None
        self.loading = None
        self.loop = None
        self.sensitivity = read_figures(folder / FIGURES) if (folder / FIGURES).exists() else {}
        self.sensitivity_path = (folder / FIGURES).relative_to(self.root)
        if self.extracted_path.exists():
            data = read_toml(self.extracted_path)
            self.wiring = {"drain_wiring": data["drain_wiring_ff"] * 1e-15, "latch_wiring": data["latch_wiring_ff"] * 1e-15}
            self.reference = reference_reach(data, self.extracted_path, True)
            self.loading = loading_figures(data, self.extracted_path.relative_to(self.root))
            self.loop = loop_figures(data, self.extracted_path.relative_to(self.root))
        elif (folder / "comparator_schematic.toml").exists():
            path = folder / "comparator_schematic.toml"
            data = read_toml(path)
            self.reference = reference_reach(data, path, False)
            self.loading = loading_figures(data, path.relative_to(self.root))

    @property
    def hand_devices(self):
        return self.hand["devices"]

    def model(self, sizer, devices=None):
        """The decision model of comparator 5's hand sizing, or of other devices, with the extracted wiring."""
        return StrongArm(sizer, devices or self.hand_devices, **self.wiring)


class CommonSource:
    """The common sources of the comparators that have not yet fired, as repeated conversions leave them.

    A comparator's tail pulls its common source to ground when it fires. Once its clock falls at the next sampling
    phase, the reset drains stand at VDD and the input pair recharges the node from them, led by the higher plate
    and slowing as the pair leaves weak inversion. A rising common source lowers each input device's gate charge by
    cgs times the rise, so it pushes that charge onto the device's plate. The node holds the pair's cgs and source
    junctions and the tail's drain, each from the tables; the current is interpolated in its logarithm, since the
    tables' VSB points lie 0.4 V apart.
    """

    def __init__(self, sizer, corner, widths, length, tail_width):
        table = sizer.table("nmos", corner)
        self.axes = table.axes
        shape = tuple(table.axes[name].size for name in ("length", "vsb", "vds", "vgs"))
        row = int(np.argmin(np.abs(table.axes["length"] - length)))
        if abs(table.axes["length"][row] - length) > 1e-9:
            raise ComparatorError(f"{sizer.kit}: the tables hold no L = {length:g} um for the common sources")

        def grid(name):
            return np.asarray(table.data[name]).reshape(shape)[row]

        with np.errstate(divide="ignore"):
            current = np.log(np.maximum(grid("id"), 1e-30))
        stacked = np.stack([current, grid("cgs"), grid("cdd") - grid("cgd"), grid("cdd")], axis=-1)
        self.interpolate = RegularGridInterpolator((table.axes["vsb"], table.axes["vds"], table.axes["vgs"]), stacked)
        self.vdd = corner.vdd
        self.widths = np.asarray(widths, dtype=float) * 1e-6
        self.tail_width = tail_width * 1e-6
        self.levels = np.zeros(len(widths))
        self.fired = np.zeros(len(widths), dtype=bool)

    def quantities(self, gate, sources, drain):
        """Current, cgs, source junction and drain load per metre of width at each source."""
        axes = self.axes
        points = np.column_stack([np.clip(sources, axes["vsb"][0], axes["vsb"][-1]),
                                  np.clip(drain - sources, axes["vds"][0], axes["vds"][-1]),
                                  np.clip(gate - sources, axes["vgs"][0], axes["vgs"][-1])])
        logarithm, cgs, junction, drain_load = self.interpolate(points).T
        return np.exp(logarithm) / 1e-6, cgs / 1e-6, junction / 1e-6, drain_load / 1e-6

    def slopes(self, sources, top_p, top_n):
        """The rise of each unfired common source (V/s) and the charge it pushes onto each plate (C/s)."""
        current_p, cgs_p, junction, _ = self.quantities(top_p, sources, self.vdd)
        current_n, cgs_n, _, _ = self.quantities(top_n, sources, self.vdd)
        # Take the tail's drain with its gate at ground
        _, _, _, tail_drain = self.quantities(0.0 * sources, 0.0 * sources, sources)
        widths = self.widths[~self.fired]
        node = widths * (cgs_p + cgs_n + 2 * junction) + self.tail_width * tail_drain
        rise = widths * (current_p + current_n) / node
        return rise, float(np.sum(widths * cgs_p * rise)), float(np.sum(widths * cgs_n * rise))

    def fire(self, index):
        """Comparator index fires: its tail holds its common source at ground until the next conversion."""
        self.fired[index] = True
        self.levels[index] = 0.0

    def advance(self, duration, top_p, top_n):
        """Recharge the unfired common sources for duration (s) at fixed plates; the charge (C) pushed on each."""
        unfired = ~self.fired
        if duration <= 0 or not unfired.any():
            return 0.0, 0.0

        def derivative(_, state):
            rise, push_p, push_n = self.slopes(state[:-2], top_p, top_n)
            return np.concatenate([rise, [push_p * 1e15, push_n * 1e15]])

        start = np.concatenate([self.levels[unfired], [0.0, 0.0]])
        solved = solve_ivp(derivative, (0.0, duration), start, method="LSODA", rtol=1e-6, atol=RECHARGE_TOLERANCE)
        if not solved.success:
            raise ComparatorError(f"the common sources' recharge did not solve: {solved.message}")
        end = solved.y[:, -1]
        self.levels[unfired] = end[:-2]
        return end[-2] * 1e-15, end[-1] * 1e-15


def tail_operating_point(sizer, corner, vcm, pair, tail, drain):
    """Current, gm/ID and tail node of an input device of (width, length) pair above a tail of (width, length) tail.

    The tail sits in triode, so the pair's sources rise until twice a device's current is the tail's: the pair
    loses that much gate drive and gains the body effect."""
    (pair_width, pair_length), (tail_width, tail_length) = pair, tail
    first = sizer.table("nmos", corner).axes["vds"][0]

    def excess(source):
        device = pair_width * sizer.lookup("nmos", corner, "id", pair_length, vcm - source, drain - source, source)
        # Take the tail as linear below the table's first VDS, as in deep triode
        tail_current = tail_width * sizer.lookup("nmos", corner, "id", tail_length, corner.vdd, max(source, first), 0.0)
        return 2 * device - tail_current * min(source / first, 1.0)

    low, high = 0.0, vcm / 2
    if excess(low) <= 0 or excess(high) >= 0:
        raise ComparatorError(f"operating point: no tail node between 0 and {high:.3f} V at {vcm:.3f} V, {corner.name}")
    # Bisect the tail node
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    source = (low + high) / 2
    current = pair_width * sizer.lookup("nmos", corner, "id", pair_length, vcm - source, drain - source, source)
    ratio = sizer.lookup("nmos", corner, "gm/id", pair_length, vcm - source, drain - source, source)
    return current, ratio, source


class StrongArm:
    """The StrongARM's decision from the gm/ID tables, for one set of devices."""

    def __init__(self, sizer, devices, drain_wiring=DRAIN_WIRING, latch_wiring=LATCH_WIRING, output_load=None):
        self.sizer = sizer
        self.devices = devices
        self.drain_wiring = drain_wiring
        self.latch_wiring = latch_wiring
        # Take the drawn cells' largest input capacitance on each output
        self.output_load = largest_output_load(sizer) if output_load is None else output_load

    def scaled(self, role, corner, size, quantity, vgs, vds):
        """A table quantity of a device, times its width."""
        return size["w"] * self.sizer.lookup(role, corner, quantity, size["l"], vgs, vds, 0.0)

    def varactor_capacitance(self, corner, size):
        """A varactor's gate capacitance by its area, from the tables' 1 um long device, whose gate area dominates."""
        return size["w"] * size["l"] * self.sizer.lookup("nmos", corner, "cgg", 1.0, 0.0, 0.0, 0.0)

    def operating_point(self, corner, vcm, devices=None, drain=None):
        """Current and gm/ID of one input device with the tail on, and the tail node, at a drain voltage.

        The drains stand by default at their mean while they integrate, half a latch threshold below VDD."""
        devices = devices or self.devices
        if drain is None:
            drain = corner.vdd - self.latch_threshold(corner, devices) / 2
        pair, tail = devices["input"], devices["tail"]
        return tail_operating_point(self.sizer, corner, vcm, (pair["w"], pair["l"]), (tail["w"], tail["l"]), drain)

    def latch_threshold(self, corner, devices=None):
        devices, half = devices or self.devices, corner.vdd / 2
        return self.sizer.lookup("nmos", corner, "vt", devices["latch_n"]["l"], half, half, half)

    def decision(self, corner, vcm, residue, output_load=None, devices=None):
        """A StrongARM decision: the drains integrate one latch threshold, the latch nodes and the drains below them
        fall to VDD/2, the latch regenerates the input times the preamplifier gain to VDD/2, and the output
        inverter rises to 0.7 VDD."""
        if residue <= 0:
            raise ComparatorError(f"decision: a residue must be positive, got {residue}")
        devices, vdd, half = devices or self.devices, corner.vdd, corner.vdd / 2
        pair = devices["input"]
        current, ratio, _ = self.operating_point(corner, vcm, devices)
        threshold = self.latch_threshold(corner, devices)
        # Drains follow the latch nodes one threshold below
        falling, _, _ = self.operating_point(corner, vcm, devices, (vdd + half) / 2 - threshold)

        # Integrate the drains
        drain = (self.scaled("nmos", corner, pair, "cdd", vcm, half)
                 + self.scaled("nmos", corner, devices["latch_n"], "cdd", 0.0, half)
                 + self.varactor_capacitance(corner, devices["varactor"])
                 + self.scaled("pmos", corner, devices["reset"], "cdd", 0.0, 0.0) + self.drain_wiring)
        integration = drain * threshold / current

        # Fall and regenerate
        latch = self.latch_capacitance(corner, devices) + self.scaled("pmos", corner, devices["reset"], "cdd", 0.0, half)
        tau = latch / self.latch_conductance(corner, devices)
        # Discharge the drains with the latch nodes, whose NMOS act as cascodes
        fall = (latch + drain) * half / falling
        gain = ratio * threshold
        regeneration = tau * math.log(max(half / (gain * residue), 1.0))
        return Stage(integration, fall, regeneration, self.output_rise(corner, devices, output_load), tau, gain)

    def latch_capacitance(self, corner, devices):
        """Latch node capacitance: both latch devices, the output inverter's gates and the wiring."""
        half = corner.vdd / 2
        return sum(self.scaled(role, corner, devices[name], quantity, half, half) for role, name, quantity in (
            ("nmos", "latch_n", "cdd"), ("pmos", "latch_p", "cdd"), ("nmos", "latch_n", "cgg"), ("pmos", "latch_p", "cgg"),
            ("nmos", "inverter_n", "cgg"), ("pmos", "inverter_p", "cgg"))) + self.latch_wiring

    def latch_conductance(self, corner, devices):
        half = corner.vdd / 2
        return (self.scaled("nmos", corner, devices["latch_n"], "gm", half, half)
                + self.scaled("pmos", corner, devices["latch_p"], "gm", half, half))

    def output_rise(self, corner, devices, output_load=None):
        """The output inverter's PMOS raising its load to 0.7 VDD."""
        vdd, half = corner.vdd, corner.vdd / 2
        output_load = self.output_load if output_load is None else output_load
        inverter = devices["inverter_p"]
        drive = inverter["w"] * self.sizer.lookup("pmos", corner, "id", inverter["l"], vdd, vdd, 0.0)
        load = output_load + self.scaled("pmos", corner, inverter, "cdd", vdd, half) \
            + self.scaled("nmos", corner, devices["inverter_n"], "cdd", 0.0, half)
        return load * 0.7 * vdd / drive


def instance_spread(kit_data, polarity):
    """The PDK's width and length spread of one instance, in m, where its mismatch model draws them."""
    if kit_data["name"] != "sg13g2":
        return 0.0, 0.0
    path = Path(expand(kit_data["model_root"])) / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    device = "nmos" if polarity == "n" else "pmos"
    values = []
    for part in ("dw", "dl"):
        match = re.search(rf"sg13g2_lv_{device}_{part}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SizingError(f"{path}: no sg13g2_lv_{device}_{part}_mm")
        values.append(float(match.group(1)))
    return tuple(values)


class ComparatorSizer:
    """Sizes the six comparators' input pairs and varactors from the tables and the Pelgrom coefficients."""

    def __init__(self, sizer, model_factory, reference, sensitivities=None):
        self.sizer = sizer
        self.sensitivities = sensitivities or {}
        self.kit_data = sizer.kit_data
        self.model_factory = model_factory
        self.reference = reference
        self.pelgrom = load_pelgrom(sizer.kit, sizer.tables)["devices"]
        self.spread_n = instance_spread(self.kit_data, "n")
        self.spread_p = instance_spread(self.kit_data, "p")

    def pair_coefficients(self, role):
        device = self.sizer.devices[role]
        if device not in self.pelgrom:
            raise SizingError(f"no Pelgrom coefficients of {device}; rebuild the tables")
        values = self.pelgrom[device]
        return values["a_vt_mv_um"] * 1e-3, values["a_beta_pct_um"] * 1e-2

    def offset(self, corner, devices, vcm, name=None):
        """Input-referred offset sigma of a comparator, in V, with each part's share.

        Where the comparator's sensitivities are measured, every device's own spread counts times its sensitivity.
        Elsewhere the pair's spread counts as it is and the latch pairs' spread is divided by the preamplifier gain."""
        if name in self.sensitivities:
            return self.measured_offset(corner, devices, vcm, name)
        return self.gain_offset(corner, devices, vcm)

    def gain(self, corner, devices, vcm):
        """The preamplifier gain, gm/ID of the pair above its tail times the latch threshold, and the pair's gm/ID."""
        model = self.model_factory(devices)
        _, ratio, _ = model.operating_point(corner, vcm, devices)
        return ratio * model.latch_threshold(corner, devices), ratio

    def input_parts(self, devices, ratio, scale):
        """The pair's threshold, current-factor and instance spread, in V, for one device or for the pair's difference."""
        pair = devices["input"]
        area = pair["w"] * pair["l"]
        a_vt, a_beta = self.pair_coefficients("nmos")
        width_spread, length_spread = self.spread_n
        finger = pair["w"] / HALVES
        instance = math.sqrt(2 / HALVES) * math.hypot(width_spread / (finger * 1e-6), length_spread / (pair["l"] * 1e-6))
        return (scale * a_vt / math.sqrt(area), scale * a_beta / math.sqrt(area) / ratio, scale * instance / ratio)

    def gain_offset(self, corner, devices, vcm):
        """The pair's spread with the latch pairs' spread divided by the preamplifier gain."""
        gain, ratio = self.gain(corner, devices, vcm)
        a_vt, _ = self.pair_coefficients("nmos")
        a_vt_p, _ = self.pair_coefficients("pmos")
        threshold, current, instance = self.input_parts(devices, ratio, 1.0)
        parts = {
            "pair threshold": threshold,
            "pair current factor": current,
            "pair width and length": instance,
            "latch NMOS": a_vt / math.sqrt(devices["latch_n"]["w"] * devices["latch_n"]["l"]) / gain,
            "latch PMOS": a_vt_p / math.sqrt(devices["latch_p"]["w"] * devices["latch_p"]["l"]) / gain,
        }
        return math.sqrt(sum(value ** 2 for value in parts.values())), parts

    def measured_offset(self, corner, devices, vcm, name):
        """Each device's threshold spread times its measured sensitivity, and the pair's current-factor and instance
        spread times the input devices'. A sensitivity other than the input devices' is scaled by the gain at its
        testbench's size and Vcm over the gain here, since the latch's share falls as the gain rises."""
        measured = self.sensitivities[name]
        gain, ratio = self.gain(corner, devices, vcm)
        tested = dict(devices, input=dict(devices["input"], w=measured["pair_width_um"]))
        tested_gain, _ = self.gain(self.sizer.corners[0], tested, measured["vcm"])
        _, current, instance = self.input_parts(devices, ratio, 1 / math.sqrt(2))
        shares = {}
        for device, (role, kind, _, _) in DEVICES.items():
            size = devices[SIZE_ROLES[device]]
            a_vt, _ = self.pair_coefficients("nmos" if kind == "n" else "pmos")
            sensitivity = measured[device.lower()] * (1.0 if role == "input" else tested_gain / gain)
            part = "pair threshold" if role == "input" else role
            shares.setdefault(part, []).append(sensitivity * a_vt / math.sqrt(2 * size["w"] * size["l"]))
            if role == "input":
                shares.setdefault("pair current factor", []).append(sensitivity * current)
                shares.setdefault("pair width and length", []).append(sensitivity * instance)
        parts = {part: math.sqrt(sum(value ** 2 for value in values)) for part, values in shares.items()}
        return math.sqrt(sum(value ** 2 for value in parts.values())), parts

    def reach(self, corner, devices, reference_devices, vcm):
        """Trim reach at a comparator's Vcm, scaled from comparator 5's reach by varactor area over drain capacitance,
        and by the pair's gm/ID at the reference's Vcm over that at its own: the same drain imbalance is a larger
        input offset where gm/ID is lower.

        A reference from a schematic has no drain wiring, so the scaled reach adds the wiring that the decision
        model expects of a layout, and errs low until the kit's comparator is drawn."""
        model = self.model_factory()
        _, ratio, _ = model.operating_point(corner, vcm, devices)
        _, reference_ratio, _ = model.operating_point(corner, self.reference["vcm"], reference_devices)

        def drain(sizes, wiring):
            pair = sizes["input"]
            half = corner.vdd / 2
            return (model.scaled("nmos", corner, pair, "cdd", 0.7, half)
                    + model.varactor_capacitance(corner, sizes["varactor"]) + (model.drain_wiring if wiring else 0.0))

        area = devices["varactor"]["w"] * devices["varactor"]["l"]
        reference_area = reference_devices["varactor"]["w"] * reference_devices["varactor"]["l"]
        return (self.reference["reach"] * area / reference_area * reference_ratio / ratio
                * drain(reference_devices, self.reference["wiring"]) / drain(devices, True))

    def size_one(self, index, vcm, base, corners, residue, narrowest=0.0):
        """The narrowest pair, of at least narrowest, whose offset some varactor of the list covers three times with
        margin, and whose decision at ss_hot on its smallest residue is at most a tenth slower than comparator 5's
        hand sizing."""
        slow, cold = corners
        limit = (1 + SLOWER_ALLOWED) * self.model_factory(base).decision(slow, vcm, residue).total
        for width in (width for width in PAIR_WIDTHS if width >= narrowest):
            devices = {name: dict(size) for name, size in base.items()}
            devices["input"] = dict(devices["input"], w=width, ng=4)
            for length in VARACTOR_LENGTHS:
                devices["varactor"] = dict(base["varactor"], l=length)
                sigma, parts = self.offset(slow, devices, vcm, COMPARATORS[index])
                reach = self.reach(slow, devices, base, vcm)
                model = self.model_factory(devices)
                if reach >= TRIM_SIGMAS * TRIM_OVER_THREE_SIGMA * sigma and model.decision(slow, vcm, residue).total <= limit:
                    return ComparatorSize(COMPARATORS[index], vcm, width, length, sigma, parts, reach,
                                          model.decision(slow, vcm, DECISION_INPUT).total,
                                          model.decision(cold, vcm, DECISION_INPUT).total)
        raise SizingError(f"{COMPARATORS[index]}: no pair up to {PAIR_WIDTHS[-1]} um and varactor up to "
                          f"{VARACTOR_LENGTHS[-1]} um covers three offset sigmas at {vcm:.3f} V")


def least_covered(ratios):
    """The index of the comparator whose trim covers its three sigmas least."""
    if not ratios:
        raise SizingError("no trim ratios to pick the least from")
    return min(range(len(ratios)), key=lambda index: ratios[index])


def sized_devices(base, size):
    """A comparator's devices: the hand sizes with the sizer's pair and varactor."""
    devices = {role: dict(value) for role, value in base.items()}
    devices["input"] = dict(devices["input"], w=size.pair_width, ng=4)
    devices["varactor"] = dict(devices["varactor"], l=size.varactor_length)
    return devices


def pair_sizer(sizer):
    """The sizer of the comparators' pairs and varactors, on the kit's comparator files."""
    files = sizer.comparator_files
    return ComparatorSizer(sizer, lambda devices=None: files.model(sizer, devices), files.reference, files.sensitivity)


def comparator_cells(files, sizes):
    """The six comparator cells, each with its own pair and varactor where the sizer sized them."""
    hand = files.hand
    cells = {}
    for index, name in enumerate(COMPARATORS):
        devices = {role: dict(size) for role, size in hand["devices"].items()}
        vcm = hand["vcm"]
        if sizes:
            devices = sized_devices(devices, sizes[index])
            vcm = round(sizes[index].vcm, 3)
        cells[f"catkin_cmp_{name}"] = {"template": hand["template"], "vcm": vcm, "devices": devices}
    return cells


def size_comparators(sizer, design, progress=print):
    """Size the six comparators at their own Vcm and solve the unit capacitor again, until both agree."""
    files = sizer.comparator_files
    if files.reference is None:
        progress(f"size: {sizer.kit} has no comparator reference, so all six keep comparator 5's hand sizes")
        return design, None
    base = files.hand_devices
    slow = design.corner("ss_hot")
    lsb = design.lsb
    widths, seen, floors = None, [], (0.0,) * len(COMPARATORS)
    for _ in range(ROUNDS):
        pairs = pair_sizer(sizer)
        sizes = [pairs.size_one(index, cycle.vcm + cycle.kick, base, (slow, design.crossing), lsb, floors[index])
                 for index, cycle in enumerate(design.trajectories["tt"])]
        new_widths = tuple(size.pair_width for size in sizes)
        progress(f"size: comparator pairs {', '.join(f'{width:g}' for width in new_widths)} um")
        if new_widths == widths:
            return design, sizes

        # Settle a swinging pair on its wider width
        wider = tuple(max(new, old) for new, old in zip(new_widths, widths or new_widths))
        if new_widths in seen and wider != floors:
            floors = wider
            progress(f"size: the pairs swing, so each takes at least {', '.join(f'{width:g}' for width in floors)} um")
        seen.append(new_widths)
        widths = new_widths
        design = sizer.size(vcm_in=design.vcm_in, widths=widths)
    raise SizingError(f"the comparators and the unit capacitor did not agree in {ROUNDS} rounds")


def comparator_predictions(sizer, design):
    """Each sized comparator's predicted offset sigma at tt, and its decision 1 mV past its offset with the largest
    output load at tt and ss_hot, at its own Vcm."""
    sizes = design.comparator_sizes
    if not sizes:
        return {}
    tt = design.corner("tt")
    files = sizer.comparator_files
    pairs = pair_sizer(sizer)
    predictions = {}
    for size in sizes:
        devices = sized_devices(files.hand_devices, size)
        sigma, _ = pairs.offset(tt, devices, size.vcm, size.name)
        model = files.model(sizer, devices)
        decisions = {corner.name: significant(model.decision(corner, size.vcm, DECISION_INPUT).total * 1e12)
                     for corner in design.corners if corner.name in PREDICTED_DECISIONS}
        predictions[size.name] = {"offset_sigma_mv": significant(sigma * 1e3), "decision_ps": decisions}
    return predictions

