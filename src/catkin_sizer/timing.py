"""Per-cycle timing budget"""

import math
from dataclasses import dataclass

from catkin_sizer.comparator import sized_devices
from catkin_sizer.sizer import SETTLING_LSB
from catkin_sizer.trajectory import BITS, CAPACITORS

# Residue steps before each comparator (LSB)
STEPS_BEFORE = (None, 16, 8, 4, 2, 1)
NEAR_ZERO = 1e-3
# Smallest residue of the other cycles (LSB)
SMALLEST_RESIDUE = 0.5
OR_OVER_SETTLING = 1.2
DRIVER_WIDTH_PER_UNIT = 0.5
OR_RESET_PS = 100
MARGIN_PS = 400


class TimingError(ValueError):
    pass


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

    def __init__(self, sizer, design, comparator):
        self.sizer = sizer
        self.design = design
        self.comparator = comparator
        self.output_load = comparator.output_load
        self.settings = sizer.settings
        self.length = sizer.settings["comparator_pair_length"]
        self.cycle_devices = None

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
        node = self.sizer.total(corner, self.design.unit_side, self.design.makeup_side, self.design.comparator_load,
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
            decision = self.comparator.decision(corner, cycle.vcm, residue, devices=devices).total
            settling = self.settling(corner, index) if index < len(CAPACITORS) else 0.0
            or_delay = OR_OVER_SETTLING * settling if index < len(CAPACITORS) else 0.0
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
        """The switch's settling and the comparators' reset window inside the sampling pulse, in s.

        The differential input settles on each plate's capacitance with the coupling counted twice."""
        node = self.sizer.differential_total(corner, self.design.unit_side, self.design.makeup_side, self.design.comparator_load,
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
        stage = self.comparator.decision(corner, cycle.vcm, NEAR_ZERO, devices=devices)
        if slack <= 0:
            return slack, float("inf")
        smallest = NEAR_ZERO * math.exp(-slack / stage.tau)
        step = (STEPS_BEFORE[near_zero_cycle] or 32) * self.design.full_scale / 2 ** BITS
        return slack, self.design.rate * smallest / step


def timing_for(sizer, design):
    """The timing of a design point, each cycle with its own comparator where the sizer sized them."""
    files = sizer.comparator_files
    timing = Timing(sizer, design, files.model(sizer))
    if design.comparator_sizes:
        timing.cycle_devices = [sized_devices(files.hand_devices, size) for size in design.comparator_sizes]
    return timing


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
