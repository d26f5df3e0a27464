"""Converter sizing: DAC unit, sampling switch and common mode"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from catkin_sizer.bootstrap import input_ceiling, pedestal, pedestal_slope
from catkin_sizer.capacitor import load_capacitor
from catkin_sizer.comparator import CommonSource, ComparatorFiles
from catkin_sizer.design import SizingError
from catkin_sizer.kits import load_kit
from catkin_sizer.lookup import open_drain_table, open_table
from catkin_sizer.tables import TableError
from catkin_sizer.trajectory import BITS, CAPACITORS, COMPARATORS, Recharge, Timeline, trajectory

BOLTZMANN = 1.380649e-23
# Mid-scale code width per capacitor error (LSB)
MIDSCALE_WEIGHTS = (16, 8, 4, 2, 1)
MIDSCALE_DNL_SIGMA = 0.1
SETTLING_LSB = 0.25
# Rounds of the unit and switch solve
SOLVE_ROUNDS = 80


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: int
    capacitor_corner: str

    @property
    def cap_process(self):
        """The capacitor corner as tt, ss (large) or ff (small)."""
        return {"wcs": "ss", "high": "ss", "bcs": "ff", "low": "ff"}.get(self.capacitor_corner, "tt")


@dataclass
class ComparatorLoad:
    """What each comparator puts on each top plate, to ground and to the other plate, in reset and after firing.

    The figures are those of the loading runs at the pair widths of that run. A comparator sized to another width
    moves its load to ground by the tables' gate capacitance per um, and its coupling in proportion to its width."""
    figures: dict
    measured_widths: tuple
    pair_length: float
    source: str
    widths: tuple = ()
    scale: float = 1.0
    reset_per_width: dict = field(default_factory=dict)
    firing_per_width: dict = field(default_factory=dict)

    def width_of(self, index):
        return self.widths[index] if self.widths else self.scale * self.measured_widths[index]

    def measured(self, corner, index, figure):
        return self.scale * self.figures[corner][index][figure]

    def reset_of(self, corner, index):
        """Load to ground of comparator index in reset."""
        moved = self.width_of(index) - self.scale * self.measured_widths[index]
        return self.measured(corner, index, "ground_reset") + moved * self.reset_per_width.get(corner, 0.0)

    def firing_of(self, corner, index):
        moved = self.width_of(index) - self.scale * self.measured_widths[index]
        return self.measured(corner, index, "ground_firing") + moved * self.firing_per_width.get(corner, 0.0)

    def coupling_of(self, corner, index, fired=False):
        """Coupling of comparator index from one top plate to the other."""
        figure = "coupling_firing" if fired else "coupling_reset"
        return self.measured(corner, index, figure) * self.width_of(index) / (self.scale * self.measured_widths[index])


@dataclass
class Design:
    kit: str
    vdd: float
    full_scale: float
    rate: float
    corners: list
    crossing: Corner
    comparator_load: ComparatorLoad
    vcm_in: float = 0.0
    vcm_floor: float = 0.0
    unit_side: float = 0.0
    unit: float = 0.0
    bounds: dict = field(default_factory=dict)
    binding: str = ""
    switch_width: float = 0.0
    switch_fingers: int = 1
    switch_resistance: float = 0.0
    calibration_width: float = 0.0
    makeup_side: float = 0.0
    # Input common mode, the lift MIM and step zero
    input_cm: float = 0.0
    lift_side: float = 0.0
    pedestals: dict = field(default_factory=dict)
    lifts: dict = field(default_factory=dict)
    sampled: dict = field(default_factory=dict)
    slope: float = 0.0
    settling_window: float = 0.0
    time_constants: float = 0.0
    ground: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    full_scales: dict = field(default_factory=dict)
    trajectories: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    comparator_sizes: list = None
    # The timing of this design point with its drawn drivers and OR gates, kept once sized
    timing: object = None

    def corner(self, name):
        return corner_named(self.corners + [self.crossing], name)

    @property
    def lsb(self):
        return self.full_scale / 2 ** BITS


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise SizingError(f"no corner {name}: the corners are {', '.join(corner.name for corner in corners)}")


def read_corners(kit, root="."):
    """The specification's corners from the locked limits file, and the slow-cold crossing."""
    path = Path(root) / "signoff" / f"catkin_{kit}.limits.toml"
    if not path.exists():
        raise SizingError(f"{path}: no limits file")
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [Corner(corner["name"], corner["process"], corner["vdd"], corner["temp"], corner.get("cap", "typ"))
               for corner in limits.get("corner", [])]
    names = [corner.name for corner in corners]
    if names[:1] != ["tt"] or "ss_hot" not in names or "ff_cold" not in names:
        raise SizingError(f"{path}: expected the corners tt, ss_hot and ff_cold, found {', '.join(names) or 'none'}")
    slow = corners[names.index("ss_hot")]
    cold = min(corner.temperature for corner in corners)
    crossing = Corner("ss_cold", slow.process, slow.vdd, cold, slow.capacitor_corner)
    return corners, crossing


class Sizer:
    def __init__(self, kit, tables="build/tables", root="."):
        self.kit = kit
        self.kit_data = load_kit(kit)
        self.tables = tables
        self.root = Path(root)
        self.settings = self.kit_data["sizer"]
        self.devices = self.kit_data["devices"]
        self.corners, self.crossing = read_corners(kit, root)
        self.capacitors = {process: load_capacitor(self.kit_data, process) for process in ("tt", "ss", "ff")}
        self.comparator_files = ComparatorFiles(kit, root)
        self.open_tables = {}
        self.lookups = {}
        self.charges = {}

    def table(self, role, corner):
        device = self.devices[role]
        key = (device, corner.process, corner.temperature)
        if key not in self.open_tables:
            self.open_tables[key] = open_table(self.kit, device, corner.process, corner.temperature, self.tables)
        return self.open_tables[key]

    def drain_table(self, corner):
        device = self.devices["switch"]
        key = ("drain", device, corner.process, corner.temperature)
        if key not in self.open_tables:
            self.open_tables[key] = open_drain_table(self.kit, device, corner.process, corner.temperature, self.tables)
        return self.open_tables[key]

    def capacitor(self, corner):
        return self.capacitors[corner.cap_process]

    def lookup(self, role, corner, quantity, length, vgs, vds, vsb):
        """A table lookup that clips VDS to the table's first point, which stands in for zero.

        Single points are kept, since the sizer's loops ask for the same points many times."""
        table = self.table(role, corner)
        if np.ndim(vgs) != 0:
            return table.lookup(quantity, length, vgs, max(vds, table.axes["vds"][0]), vsb)
        key = (role, corner, quantity, length, vgs, vds, vsb)
        if key not in self.lookups:
            self.lookups[key] = table.lookup(quantity, length, vgs, max(vds, table.axes["vds"][0]), vsb)
        return self.lookups[key]

    # Comparator loading

    def comparator_load(self):
        """The comparators' load on each top plate, from the kit's loading runs."""
        loading = self.comparator_files.loading
        if loading is None:
            raise SizingError(f"{self.kit} has no comparator file with loading figures in designs/{self.kit}")
        figures = {}
        for corner in self.corners:
            measured = loading.comparators.get(corner.name, loading.comparators["tt"])
            figures[corner.name] = [{figure.removesuffix("_ff"): measured[name][figure] * 1e-15
                                     for figure in ("ground_reset_ff", "coupling_reset_ff", "ground_firing_ff",
                                                    "coupling_firing_ff")} for name in COMPARATORS]
        figures[self.crossing.name] = figures["ss_hot"]
        widths = tuple(loading.widths[name] for name in COMPARATORS)
        load = ComparatorLoad(figures, widths, self.settings["comparator_pair_length"], f"{loading.source} ({loading.run})")
        self.pair_shares(load)
        return load

    def pair_shares(self, load):
        """The input capacitance per um of pair width, in reset and firing, from the tables at half the supply."""
        for corner in self.corners + [self.crossing]:
            reset, firing = self.pair_capacitance(corner, 1.0, load.pair_length, 0.5 * corner.vdd)
            load.reset_per_width[corner.name] = reset
            load.firing_per_width[corner.name] = firing

    def pair_capacitance(self, corner, width, length, vcm):
        """Gate capacitance of one input device in reset (source risen to Vcm less VT) and while firing."""
        source = self.reset_source(corner, length, vcm)
        reset = self.lookup("nmos", corner, "cgg", length, vcm - source, corner.vdd - source, source)
        firing = self.lookup("nmos", corner, "cgg", length, vcm, 0.0, 0.0)
        return width * reset, width * firing

    def reset_source(self, corner, length, vcm):
        """The tail node in reset, where the input device's source has risen until it turns off."""
        source = 0.0
        for _ in range(20):
            threshold = self.lookup("nmos", corner, "vt", length, vcm - source, corner.vdd - source, source)
            source = min(max(vcm - threshold, 0.0), self.table("nmos", corner).axes["vsb"][-1])
        return source

    def kick_charge(self, corner, width, length):
        """The charge that one side's input device draws from its top plate when it fires, as a function of Vcm.

        The gate charge is integrated from the tables along a path from all terminals at ground: the latch state
        has its source and drain at ground and its gate at Vcm. The reset state has its source risen to Vcm less VT
        and its drain at vdd.
        """
        steps = 24

        def integral(function, start, stop):
            points = np.linspace(start, stop, steps + 1)
            values = np.array([function(point) for point in points])
            return float(np.trapezoid(values, points)) if stop != start else 0.0

        def charge(vcm):
            latch = integral(lambda v: self.lookup("nmos", corner, "cgg", length, v, 0.0, 0.0), 0.0, vcm)
            source = self.reset_source(corner, length, vcm)
            body = integral(lambda v: self.lookup("nmos", corner, "cgg", length, 0.0, 0.0, v)
                            - self.lookup("nmos", corner, "cgs", length, 0.0, 0.0, v)
                            - self.lookup("nmos", corner, "cgd", length, 0.0, 0.0, v), 0.0, source)
            gate = integral(lambda v: self.lookup("nmos", corner, "cgg", length, v - source, 0.0, source), source, vcm)
            drain = integral(lambda v: self.lookup("nmos", corner, "cgd", length, vcm - source, v - source, source),
                             source, corner.vdd)
            reset = body + gate - drain
            return width * (latch - reset)

        return charge

    def steady_kick(self, corner, index):
        """A comparator's kick when it fires in every conversion over its first firing's, from the kit file. The
        crossing takes ss_hot's, the corner of the same process and supply."""
        table = self.settings.get("steady_kick")
        if not table or "ss_hot" not in table:
            raise SizingError(f"{self.kit}: [sizer] gives no steady_kick at ss_hot")
        values = table.get(corner.name, table["ss_hot"])
        if len(values) != len(COMPARATORS):
            raise SizingError(f"{self.kit}: steady_kick at {corner.name} has {len(values)} values, not {len(COMPARATORS)}")
        return values[index]

    # Sampling and calibration switches

    def switch_resistance(self, corner, width, vcm_in, full_scale):
        """The bootstrapped switch's largest on-resistance over the input range, gate at vdd above the input."""
        length = self.settings["switch_length"]
        swing = full_scale / 4 * corner.vdd / self.kit_data["vdd"]
        inputs = np.linspace(vcm_in - swing, vcm_in + swing, 9)
        conductance = [self.lookup("switch", corner, "gds", length, corner.vdd, 0.0, max(vin, 0.0)) for vin in inputs]
        return 1 / (width * min(conductance))

    def switch_off_capacitance(self, corner, width, plate):
        """The open switch's load on its plate, drawn in the fewest fingers of at most the kit's finger width."""
        fingers = math.ceil(width / self.settings["switch_finger_max"] - 1e-9)
        return self.drain_table(corner).capacitance(width, fingers, plate)

    def calibration_switch(self, vcm_in):
        """Width of the calibration transmission gate's NMOS (the PMOS is twice as wide) for its resistance at tt."""
        tt = self.corners[0]
        length = self.settings["comparator_pair_length"]
        conductance = (self.lookup("nmos", tt, "gds", length, tt.vdd - vcm_in, 0.0, vcm_in)
                       + 2 * self.lookup("pmos", tt, "gds", length, vcm_in, 0.0, tt.vdd - vcm_in))
        width = 1 / (self.settings["calibration_switch_resistance"] * conductance)
        return round(math.ceil(width / 0.05) * 0.05, 3)

    def calibration_cell(self, design):
        """S0: the transmission gate and the inverter that drives its PMOS from cal."""
        length = self.settings["comparator_pair_length"]
        logic = self.kit_data["logic"]

        def device(kind, width):
            return {"type": kind, "w": round(width, 3), "l": length, "ng": 1}

        return {"catkin_calsw": {"template": "calibration_switch", "devices": {
            "pass_n": device("nmos", design.calibration_width),
            "pass_p": device("pmos", 2 * design.calibration_width),
            "inverter_n": device("nmos", logic["input_n_width"]),
            "inverter_p": device("pmos", logic["input_p_width"]),
        }}}

    def calibration_off_capacitance(self, corner, width, vcm_in):
        length = self.settings["comparator_pair_length"]
        return (width * self.lookup("nmos", corner, "cdd", length, 0.0, vcm_in, 0.0)
                + 2 * width * self.lookup("pmos", corner, "cdd", length, 0.0, corner.vdd - vcm_in, 0.0))

    def calibration_coupling(self, corner, width):
        """The off calibration switch's coupling between the plates, from the loading runs, in proportion to width."""
        loading = self.comparator_files.loading
        name = corner.name if corner.name in loading.switch else ("ss_hot" if corner == self.crossing else "tt")
        return loading.switch[name]["coupling_ff"] * 1e-15 * width / loading.switch_width

    # Common mode at the input

    def choose_vcm_in(self, load):
        """The lowest Vcm_in that gives comparator 5's pair its overdrive at ss, -40 C and VDD - 10%."""
        corner = self.crossing
        threshold = self.lookup("nmos", corner, "vt", load.pair_length, 0.6, 0.6, 0.0)
        floor = math.ceil((threshold + self.settings["floor_overdrive"]) * 100 - 1e-6) / 100
        ceiling = self.settings["vcm_in_ceiling"]
        if floor > ceiling:
            raise SizingError(f"the floor of Vcm_in, {floor:.2f} V, lies above its ceiling of {ceiling:.2f} V")
        return floor, floor, threshold

    # The solve

    def size(self, vcm_in=None, pair_scale=1.0, widths=None, input_cm=None, calibration_width=None):
        """Size the converter; a trial may fix Vcm_in or scale the comparators' input pairs and their load, and
        widths gives the six comparators' input-pair widths, comparator 5 first.

        Vcm_in is comparator 5's Vcm at the slow-cold crossing, after the switch's pedestal and the lift. input_cm,
        the input pins' common mode, is by default the highest that the supply allows."""
        kit_data = self.kit_data
        vdd, full_scale = kit_data["vdd"], kit_data["full_scale"]
        load = self.comparator_load()
        if pair_scale != 1.0:
            load.scale = pair_scale
            load.source = f"{load.source}, scaled by {pair_scale:g} for a trial"
            widths = [width * pair_scale for width in widths] if widths is not None else None
        if widths is not None:
            load.widths = tuple(widths)
        design = Design(self.kit, vdd, full_scale, kit_data["rate"], self.corners, self.crossing, load)
        design.vcm_in, design.vcm_floor, floor_threshold = self.choose_vcm_in(load)
        if vcm_in is not None:
            design.vcm_in = vcm_in
        design.notes.append(f"c5's pair has VT = {floor_threshold:.3f} V at ss, {self.crossing.temperature} C, "
                            f"{self.crossing.vdd} V")
        beta = full_scale / (2 * vdd)
        lsb = full_scale / 2 ** BITS
        tt = self.corners[0]
        slow = corner_named(self.corners, "ss_hot")
        fast = corner_named(self.corners, "ff_cold")
        window = (self.settings["sampling_pulse_ps"] - self.kit_data["bootstrap"]["rise_target_ps"]) * 1e-12
        time_constants = math.log(2 ** BITS / SETTLING_LSB)
        design.calibration_width = calibration_width or self.calibration_switch(design.vcm_in)

        # Bound the unit without the load
        hottest = max(corner.temperature for corner in self.corners) + 273.15
        capacitor = self.capacitor(tt)
        bounds = {
            "kT/C": beta * 2 * BOLTZMANN * hottest * 48 / lsb ** 2 / 16,
            "matching": capacitor.value(self.matching_side(capacitor)),
            "smallest MIM": capacitor.value(capacitor.smallest_side()),
        }
        sides = {name: capacitor.side_for(value) for name, value in bounds.items()}

        # Solve the unit, the switch and the lift together
        design.input_cm = input_ceiling(self.corners, full_scale, vdd) if input_cm is None else input_cm
        swing = full_scale / 4
        width, side = 1.0, max(sides.values())
        for _ in range(SOLVE_ROUNDS):
            design.lift_side = self.lift_side(design, load, width, side)
            design.slope = max(pedestal_slope(self, corner, width, design.input_cm, swing * corner.vdd / vdd,
                                              self.total(corner, side, 0.0, load, width, design))
                               for corner in self.corners)

            # Take no relief from the pedestal's slope, which the model puts about twice as steep as ngspice
            fixed_fast = self.fixed_load(fast, load, width, design)
            plate_beta = beta
            sides["full scale"] = self.capacitor(fast).side_for(fixed_fast / (16 * (1 / plate_beta - 1)))
            bounds["full scale"] = capacitor.value(sides["full scale"])
            new_side = max(sides.values())

            # Take the ss_hot node that the full scale sets
            total_slow = 16 * self.capacitor(slow).value(new_side) / plate_beta
            needed = window / (time_constants * total_slow)
            new_width = self.drawn_width(
                math.ceil(self.switch_resistance(slow, 1.0, design.input_cm, full_scale) / needed / 0.1) * 0.1)
            if abs(new_width - width) < 1e-9 and abs(new_side - side) < 1e-9:
                break
            width, side = new_width, new_side
        else:
            raise SizingError(f"the unit capacitor, the switch and the lift did not settle in {SOLVE_ROUNDS} rounds")
        design.switch_fingers = math.ceil(width / self.settings["switch_finger_max"] - 1e-9)
        design.switch_width = width
        design.unit_side = side
        design.unit = capacitor.value(side)
        design.bounds = bounds
        design.binding = pick_binding(bounds)
        design.settling_window = window
        design.time_constants = time_constants

        # Make up the load
        allowed = []
        for corner in self.corners:
            fixed = self.fixed_load(corner, load, design.switch_width, design)
            allowed.append(16 * self.capacitor(corner).value(side) * (1 / beta - 1) - fixed)
        room = min(allowed)
        typical = self.capacitor(tt)
        design.makeup_side = 0.0
        if room > typical.value(typical.smallest_side()):
            worst = self.corners[int(np.argmin(allowed))]
            makeup = typical.side_for(room * typical.area / self.capacitor(worst).area)
            while makeup > typical.smallest_side() and self.capacitor(worst).value(makeup) > room:
                makeup = round(makeup - typical.grid, 6)
            design.makeup_side = makeup if self.capacitor(worst).value(makeup) <= room else 0.0

        # Find each corner's full scale and trajectory
        design.switch_resistance = self.switch_resistance(slow, design.switch_width, design.input_cm, full_scale)
        for corner in self.corners + [self.crossing]:
            design.ground[corner.name] = self.ground_load(corner, load, design.switch_width, design)
            design.coupling[corner.name] = self.coupling_load(corner, load, design)
            node = self.total(corner, side, design.makeup_side, load, design.switch_width, design)
            unit = self.capacitor(corner).value(side)

            # Start from the input less the pedestal, lifted
            design.pedestals[corner.name] = pedestal(self, corner, design.switch_width, design.input_cm, node)
            design.lifts[corner.name] = corner.vdd * self.lift_capacitance(corner, design) / node
            start = design.input_cm + design.pedestals[corner.name] + design.lifts[corner.name]
            design.sampled[corner.name] = start

            # Take the full scale from the differential steps, which see the coupling twice
            corner_beta = 16 * unit / (node + 2 * design.coupling[corner.name])
            design.full_scales[corner.name] = 2 * corner_beta * corner.vdd

            # Size at the least common mode, a full-scale input's, whose higher plate never rises past its sample
            design.trajectories[corner.name] = self.trajectory(design, corner, design.full_scales[corner.name] / 2)
        return design

    def trajectory(self, design, corner, differential=0.0, sides=None, sampling=None):
        """A corner's common mode at each clock edge for a sampled difference (p less n, V), each DAC step moving
        the given side, by default the side that the difference's own decisions move, after a sampling phase of
        sampling (s), by default the kit's."""
        load = design.comparator_load
        unit = self.capacitor(corner).value(design.unit_side)
        node = self.total(corner, design.unit_side, design.makeup_side, load, design.switch_width, design)
        kicks = [steady(self.kick_charge(corner, load.width_of(index), load.pair_length), self.steady_kick(corner, index))
                 for index in range(len(COMPARATORS))]
        extras = [load.firing_of(corner.name, index) - load.reset_of(corner.name, index)
                  for index in range(len(COMPARATORS))]
        sources = CommonSource(self, corner, [load.width_of(index) for index in range(len(COMPARATORS))],
                               load.pair_length, self.comparator_files.hand_devices["tail"]["w"])
        recharge = Recharge(sources, self.timeline(sampling), design.input_cm, design.lifts[corner.name],
                            design.coupling[corner.name], differential, sides)
        return trajectory(unit, node - 16 * unit, corner.vdd, design.sampled[corner.name], kicks, extras, recharge)

    def timeline(self, sampling=None):
        """The conversion's sequence that the common sources recharge along, from the kit file, with a sampling
        phase of sampling (s), by default the pulse that the switch is sized for."""
        figures = self.settings["conversion_timeline_ps"]
        sampling = sampling if sampling is not None else self.settings["sampling_pulse_ps"] * 1e-12
        return Timeline(sampling, figures["lift"] * 1e-12, figures["cycle"] * 1e-12, figures["step"] * 1e-12)

    def drawn_width(self, width):
        """A switch width as drawn: the fewest fingers of at most the kit's finger width, each on a 10 nm grid."""
        fingers = math.ceil(width / self.settings["switch_finger_max"] - 1e-9)
        return round(fingers * math.ceil(width / fingers / 0.01 - 1e-9) * 0.01, 3)

    def lift_capacitance(self, corner, design):
        capacitor = self.capacitor(corner)
        return capacitor.value(design.lift_side) if design.lift_side else 0.0

    def lift_side(self, design, load, width, side):
        """The smallest square MIM whose bottom plate, rising by VDD after sampling, brings comparator 5 to Vcm_in
        at the slow-cold crossing, or none where the pedestal leaves it there already."""
        corner = self.crossing
        capacitor = self.capacitor(corner)

        def sampled(lift):
            trial = Design(design.kit, design.vdd, design.full_scale, design.rate, design.corners, design.crossing,
                           load, vcm_in=design.vcm_in, calibration_width=design.calibration_width,
                           input_cm=design.input_cm, lift_side=lift)
            node = self.total(corner, side, 0.0, load, width, trial)
            return (design.input_cm + pedestal(self, corner, width, design.input_cm, node)
                    + corner.vdd * self.lift_capacitance(corner, trial) / node)

        step = design.vcm_in - sampled(0.0)
        if step <= 0:
            return 0.0
        if step >= corner.vdd / 2:
            raise SizingError(f"a lift of {step:.3f} V at the crossing is more than half the supply")
        # Bisect on the grid, since the lift's own load shrinks the pedestal
        low = 0
        high = max(round(capacitor.side_for(step * self.total(corner, side, 0.0, load, width, design) / (corner.vdd - step))
                         / capacitor.grid), 1)
        while sampled(high * capacitor.grid) < design.vcm_in:
            if high * capacitor.grid > 100:
                raise SizingError(f"no lift MIM up to 100 um brings comparator 5 to {design.vcm_in:.2f} V")
            high *= 2
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (low, middle) if sampled(middle * capacitor.grid) >= design.vcm_in else (middle, high)
        return max(round(high * capacitor.grid, 6), capacitor.smallest_side())

    def matching_side(self, capacitor):
        """The side of a unit whose mismatch gives a mid-scale DNL sigma of 0.1 LSB at the specification's beta."""
        beta = self.kit_data["full_scale"] / (2 * self.kit_data["vdd"])
        relative = MIDSCALE_DNL_SIGMA / midscale_sigma(1.0, beta)
        return max(capacitor.mismatch / relative - capacitor.grow, 0.0)

    def ground_load(self, corner, load, width, design, fired=()):
        """Every load of a top plate to ground that is not a MIM: six comparators, both switches and the wiring.

        The comparators whose index is in fired take their load after firing, the others theirs in reset."""
        comparators = sum(load.firing_of(corner.name, index) if index in fired else load.reset_of(corner.name, index)
                          for index in range(len(COMPARATORS)))
        return (comparators + self.switch_off_capacitance(corner, width, design.input_cm)
                + self.calibration_off_capacitance(corner, design.calibration_width, design.vcm_in)
                + self.lift_capacitance(corner, design) + self.settings["wiring_allowance_ff"] * 1e-15)

    def coupling_load(self, corner, load, design, fired=()):
        """Every coupling from one top plate to the other: six comparators, the calibration switch and the wiring."""
        comparators = sum(load.coupling_of(corner.name, index, index in fired) for index in range(len(COMPARATORS)))
        return (comparators + self.calibration_coupling(corner, design.calibration_width)
                + self.settings["plate_coupling_allowance_ff"] * 1e-15)

    def fixed_load(self, corner, load, width, design):
        """The fixed load that a differential step sees on a plate, its load to ground and twice the coupling."""
        return self.ground_load(corner, load, width, design) + 2 * self.coupling_load(corner, load, design)

    def total(self, corner, side, makeup_side, load, width, design):
        """A top plate's whole capacitance to ground, which sets the common-mode steps."""
        capacitor = self.capacitor(corner)
        makeup = capacitor.value(makeup_side) if makeup_side else 0.0
        return 16 * capacitor.value(side) + makeup + self.ground_load(corner, load, width, design)

    def differential_total(self, corner, side, makeup_side, load, width, design):
        """A top plate's capacitance as a differential step sees it, with the coupling twice."""
        return (self.total(corner, side, makeup_side, load, width, design)
                + 2 * self.coupling_load(corner, load, design))


def steady(kick_charge, ratio):
    """A kick charge function scaled to a comparator's steady firing."""
    return lambda vcm: ratio * kick_charge(vcm)


def pick_binding(bounds):
    """The name of the greatest bound."""
    if not bounds:
        raise SizingError("no bound of the unit capacitor to pick from")
    return max(bounds, key=lambda name: bounds[name])


def midscale_sigma(relative_unit_sigma, beta):
    """Sigma of the mid-scale DNL in LSB for a relative sigma of one unit capacitor, to first order.

    Code 32 is as wide as the n side's 8 Cu step less the p side's 4 and 2 Cu steps and the n side's two unit
    steps. A capacitor's relative error e moves its side's total by beta n e / 16, which scales every step of that
    side, and the end-point LSB moves with all of them. With beta near zero the sigma is sqrt(61) unit sigmas.
    """
    weights = np.array(MIDSCALE_WEIGHTS, dtype=float)
    units = np.array([units for _, units, _, _ in CAPACITORS], dtype=float)
    total = beta * units / 16
    width_n = np.array([16, 0, 0, -2, -1]) - 13 * total
    width_p = np.array([0, -8, -4, 0, 0]) + 12 * total
    span = (weights - 31 * total) / 62
    variance = np.sum((width_n - span) ** 2 / units) + np.sum((width_p - span) ** 2 / units)
    return relative_unit_sigma * math.sqrt(variance)


__all__ = ["Sizer", "SizingError", "Design", "Corner", "ComparatorLoad", "read_corners", "midscale_sigma", "TableError"]
