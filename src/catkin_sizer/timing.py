"""Per-cycle timing budget"""

import math
from dataclasses import dataclass

from catkin_sizer.sizer import BITS, SETTLING_LSB
from catkin_sizer.trajectory import CAPACITORS

# Residue steps before each comparator, in LSB, comparator 5 first
STEPS_BEFORE = (None, 16, 8, 4, 2, 1)
NEAR_ZERO = 1e-3
# Smallest residue that a cycle other than the near-zero one sees, in LSB
SMALLEST_RESIDUE = 0.5
OR_MARGIN = 1.2
DRIVER_WIDTH_PER_UNIT = 0.5
OR_RESET_PS = 100
MARGIN_PS = 400


class TimingError(ValueError):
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
class CycleBudget:
    comparator: str
    vcm: float
    residue: float
    decision: float
    settling: float
    or_delay: float
    buffers: float

    @property
    def cycle(self):
        return self.decision + self.buffers + max(self.settling, self.or_delay)


class Timing:
    """Decision, settling and OR delays from the gm/ID tables, for a sizer and its design point."""

    def __init__(self, sizer, design, devices, drain_wiring=5.5e-15, latch_wiring=3.1e-15, output_load=10e-15):
        self.sizer = sizer
        self.design = design
        self.devices = devices
        self.drain_wiring = drain_wiring
        self.latch_wiring = latch_wiring
        self.output_load = output_load
        self.settings = sizer.settings
        self.length = sizer.settings["comparator_pair_length"]
        self.cycle_devices = None

    def capacitance(self, role, corner, size, quantity, vgs, vds):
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
            raise TimingError(f"decision: a residue must be positive, got {residue}")
        devices, vdd, half = devices or self.devices, corner.vdd, corner.vdd / 2
        pair = devices["input"]
        current, ratio, _ = self.operating_point(corner, vcm, devices)
        threshold = self.latch_threshold(corner, devices)
        # The drains follow the latch nodes one latch threshold below them as those fall from VDD to VDD/2
        falling, _, _ = self.operating_point(corner, vcm, devices, (vdd + half) / 2 - threshold)

        # Integrate the drains
        drain = (self.capacitance("nmos", corner, pair, "cdd", vcm, half)
                 + self.capacitance("nmos", corner, devices["latch_n"], "cdd", 0.0, half)
                 + self.varactor_capacitance(corner, devices["varactor"])
                 + self.capacitance("pmos", corner, devices["reset"], "cdd", 0.0, 0.0) + self.drain_wiring)
        integration = drain * threshold / current

        # Let the latch nodes fall to VDD/2, then regenerate
        latch = self.latch_capacitance(corner, devices) + self.capacitance("pmos", corner, devices["reset"], "cdd", 0.0, half)
        tau = latch / self.latch_conductance(corner, devices)
        # Discharge the drains with the latch nodes, since the latch NMOS devices follow them down as cascodes
        fall = (latch + drain) * half / falling
        gain = ratio * threshold
        regeneration = tau * math.log(max(half / (gain * residue), 1.0))
        return Stage(integration, fall, regeneration, self.output_rise(corner, devices, output_load), tau, gain)

    def latch_capacitance(self, corner, devices):
        """Latch node capacitance: both latch devices, the output inverter's gates and the wiring."""
        half = corner.vdd / 2
        return sum(self.capacitance(role, corner, devices[name], quantity, half, half) for role, name, quantity in (
            ("nmos", "latch_n", "cdd"), ("pmos", "latch_p", "cdd"), ("nmos", "latch_n", "cgg"), ("pmos", "latch_p", "cgg"),
            ("nmos", "inverter_n", "cgg"), ("pmos", "inverter_p", "cgg"))) + self.latch_wiring

    def latch_conductance(self, corner, devices):
        half = corner.vdd / 2
        return (self.capacitance("nmos", corner, devices["latch_n"], "gm", half, half)
                + self.capacitance("pmos", corner, devices["latch_p"], "gm", half, half))

    def output_rise(self, corner, devices, output_load=None):
        """The output inverter's PMOS raising its load to 0.7 VDD."""
        vdd, half = corner.vdd, corner.vdd / 2
        output_load = self.output_load if output_load is None else output_load
        inverter = devices["inverter_p"]
        drive = inverter["w"] * self.sizer.lookup("pmos", corner, "id", inverter["l"], vdd, vdd, 0.0)
        load = output_load + self.capacitance("pmos", corner, inverter, "cdd", vdd, half) \
            + self.capacitance("nmos", corner, devices["inverter_n"], "cdd", 0.0, half)
        return load * 0.7 * vdd / drive

    def inverter_delay(self, corner, load, width_n=1.0, width_p=2.0):
        """Delay of a driver inverter with an effective resistance of 0.75 VDD over its saturation current."""
        length = self.length
        current_n = width_n * self.sizer.lookup("nmos", corner, "id", length, corner.vdd, corner.vdd, 0.0)
        current_p = width_p * self.sizer.lookup("pmos", corner, "id", length, corner.vdd, corner.vdd, 0.0)
        resistance = 0.75 * corner.vdd / min(current_n, current_p)
        return 0.69 * resistance * load, resistance

    def settling(self, corner, index):
        """Settling of bit index's DAC step to a quarter LSB through its bottom-plate driver."""
        unit = self.sizer.capacitor(corner).value(self.design.unit_side)
        node = self.sizer.total(corner, self.design.unit_side, self.design.makeup_side, self.design.comparator,
                                self.design.switch_width, self.design)
        _, units, start, end = CAPACITORS[index]
        moved = units * unit
        series = moved * (node - moved) / node
        _, resistance = self.inverter_delay(corner, series, **self.driver(units))
        step = STEPS_BEFORE[index + 1]
        return resistance * series * math.log(step / SETTLING_LSB)

    def driver(self, units):
        """Bottom-plate driver sizes, a placeholder that scales with the capacitor until the drivers are drawn."""
        return {"width_n": DRIVER_WIDTH_PER_UNIT * units, "width_p": 2 * DRIVER_WIDTH_PER_UNIT * units}

    def budget(self, corner, near_zero_cycle):
        """Each cycle's times when cycle near_zero_cycle decides on 1 mV and the others on their smallest residue."""
        lsb = self.design.full_scale / 2 ** BITS
        trajectory = self.design.trajectories[corner.name]
        buffers, _ = self.inverter_delay(corner, 2 * self.output_load)
        rows = []
        for index, cycle in enumerate(trajectory):
            residue = NEAR_ZERO if index == near_zero_cycle else smallest_residue(index, near_zero_cycle) * lsb
            devices = self.cycle_devices[index] if self.cycle_devices else None
            decision = self.decision(corner, cycle.vcm, residue, devices=devices).total
            settling = self.settling(corner, index) if index < len(CAPACITORS) else 0.0
            or_delay = OR_MARGIN * settling if index < len(CAPACITORS) else 0.0
            rows.append(CycleBudget(cycle.comparator, cycle.vcm, residue, decision, settling, or_delay,
                                    2 * buffers if index < len(CAPACITORS) else buffers))
        return rows

    def worst(self, corner):
        """The conversion of the greatest total time, over the cycle that gets the near-zero residue."""
        budgets = [self.budget(corner, cycle) for cycle in range(6)]
        totals = [sum(row.cycle for row in rows) for rows in budgets]
        index = pick_worst(totals)
        return index, budgets[index], totals[index]

    def available(self):
        """Time for the six cycles: the period less the sampling pulse and the margin."""
        return 1 / self.design.rate - (self.settings["sampling_pulse_ps"] + MARGIN_PS * self.scale()) * 1e-12

    def scale(self):
        return (1 / self.design.rate) / 5e-9

    def sampling(self, corner):
        """The switch's settling and the comparators' reset window inside the sampling pulse, in s."""
        node = self.sizer.total(corner, self.design.unit_side, self.design.makeup_side, self.design.comparator,
                                self.design.switch_width, self.design)
        resistance = self.sizer.switch_resistance(corner, self.design.switch_width, self.design.vcm_in, self.design.full_scale)
        pulse = self.settings["sampling_pulse_ps"] * 1e-12
        settling = self.settings["bootstrap_rise_ps"] * 1e-12 + resistance * node * math.log(2 ** BITS / SETTLING_LSB)
        return settling, pulse - OR_RESET_PS * 1e-12 * self.scale(), pulse

    def metastability(self, corner, near_zero_cycle, rows):
        """Conversions a second that have not decided when the time runs out, from the regeneration constant."""
        slack = self.available() - sum(row.cycle for row in rows)
        cycle = rows[near_zero_cycle]
        devices = self.cycle_devices[near_zero_cycle] if self.cycle_devices else None
        stage = self.decision(corner, cycle.vcm, NEAR_ZERO, devices=devices)
        if slack <= 0:
            return slack, float("inf")
        smallest = NEAR_ZERO * math.exp(-slack / stage.tau)
        step = (STEPS_BEFORE[near_zero_cycle] or 32) * self.design.full_scale / 2 ** BITS
        return slack, self.design.rate * smallest / step


def tail_operating_point(sizer, corner, vcm, pair, tail, drain):
    """Current, gm/ID and tail node of an input device of (width, length) pair above a tail of (width, length) tail.

    The tail sits in triode, so the pair's sources rise until twice a device's current is the tail's: the pair
    loses that much gate drive and gains the body effect."""
    (pair_width, pair_length), (tail_width, tail_length) = pair, tail
    first = sizer.table("nmos", corner).axes["vds"][0]

    def excess(source):
        device = pair_width * sizer.lookup("nmos", corner, "id", pair_length, vcm - source, drain - source, source)
        # Take the tail's current as linear in its drain voltage below the table's first point, as in deep triode
        tail_current = tail_width * sizer.lookup("nmos", corner, "id", tail_length, corner.vdd, max(source, first), 0.0)
        return 2 * device - tail_current * min(source / first, 1.0)

    low, high = 0.0, vcm / 2
    if excess(low) <= 0 or excess(high) >= 0:
        raise TimingError(f"operating point: no tail node between 0 and {high:.3f} V at {vcm:.3f} V, {corner.name}")
    # Bisect the tail node to a tenth of a millivolt
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    source = (low + high) / 2
    current = pair_width * sizer.lookup("nmos", corner, "id", pair_length, vcm - source, drain - source, source)
    ratio = sizer.lookup("nmos", corner, "gm/id", pair_length, vcm - source, drain - source, source)
    return current, ratio, source


def smallest_residue(index, near_zero_cycle):
    """The smallest residue in LSB that cycle index sees when another cycle gets the near-zero one."""
    if index == near_zero_cycle:
        raise TimingError("the near-zero cycle has no smallest residue")
    if index > near_zero_cycle:
        step = STEPS_BEFORE[index]
    else:
        step = STEPS_BEFORE[near_zero_cycle] if near_zero_cycle > 0 else 32
    return max(step, SMALLEST_RESIDUE)


def pick_worst(totals):
    if not totals:
        raise TimingError("no conversion times to pick from")
    return max(range(len(totals)), key=lambda index: totals[index])


def least_slack(slacks):
    if not slacks:
        raise TimingError("no slacks to pick from")
    return min(range(len(slacks)), key=lambda index: slacks[index])
