"""Dynamic OR gates and their bias"""

import math
from dataclasses import dataclass

from catkin_sizer.dac import BIT_NAMES, check_settled, worst_bit
from catkin_sizer.design import SizingError
from catkin_sizer.logic import (Inverter, chain_delay, clock_edge, device, drain_capacitance, gate_capacitance,
                                on_grid)
from catkin_sizer.mismatch import load_pelgrom

# Every OR gate's delay at least this many calibration-switch time constants in calibration mode, with this many
# sigmas of its starving device's mismatch against the replica
CALIBRATION_TIME_CONSTANTS = 8
MISMATCH_SIGMAS = 3
# The calibration wait gate copies bit 5's OR gate
WAIT_INDEX = 0
# The calibration clock's divisions of the sampling rate, the least first
CALIBRATION_DIVIDERS = (8, 16, 32, 64)
# Widest starving device tried, in replica widths, so that the node below the inputs shares little charge
STARVE_RANGE = 4
# Rounds of the calibration current's bisection, on a log scale
CALIBRATION_ROUNDS = 40


class OrGateError(SizingError):
    pass


@dataclass
class OrDelay:
    """One OR gate's delay from its input's edge to the next comparator's clock at half supply, in s."""
    discharge: float
    chain: float
    bias: float
    current: float

    @property
    def total(self):
        return self.discharge + self.chain


class OrGates:
    """The five OR gates of a design point, each starved by a copy of the bias that one replica sets from the vb
    current, so that the delays follow the current and not a gate voltage.

    No foot cuts the pull-down while clkse is low: the precharge device outruns the starved current, and a foot
    that switched the starving devices' sources each conversion would kick the shared bias line."""

    def __init__(self, sizer, design, dac, clock_loads):
        self.sizer = sizer
        self.design = design
        self.dac = dac
        self.logic = sizer.kit_data["logic"]
        self.length = sizer.settings["comparator_pair_length"]
        self.starve_length = self.logic["or_starve_length"]
        self.replica_width = self.logic["or_replica_width"]
        self.current = self.logic["or_replica_current"]
        self.clock_loads = clock_loads
        first = Inverter(self.logic["or_first_n_width"], self.logic["or_first_p_width"], self.length)
        self.chains = [self.chain_for(first, load) for load in clock_loads]
        self.margin = self.logic["or_margin"]
        self.widths = [self.size_starve(index) for index in range(len(BIT_NAMES))]
        pelgrom = load_pelgrom(sizer.kit, sizer.tables)["devices"][sizer.devices["nmos"]]
        self.threshold_coefficient = pelgrom["a_vt_mv_um"] * 1e-3
        self.calibration_current = self.size_calibration()
        self.divider = CALIBRATION_DIVIDERS[0]

    def chain_for(self, first, clock_load):
        """Three inverters to the next comparator's clock: the last one wide enough for the clock's edge at ss_hot,
        the middle one their geometric mean."""
        slow = self.design.corner("ss_hot")
        target = self.logic["clock_edge_ps"] * 1e-12
        share = first.n / (first.n + first.p)
        width = first.n + first.p
        last = Inverter(first.n, first.p, self.length)
        while last.edge(self.sizer, slow, clock_load, rising=True) > target:
            width *= 1.1
            last = Inverter(on_grid(width * share), on_grid(width * (1 - share)), self.length)
            if width > self.logic["driver_width_max"]:
                raise OrGateError(f"no inverter up to {self.logic['driver_width_max']} um gives a clock edge of "
                                  f"{self.logic['clock_edge_ps']} ps into {clock_load * 1e15:.1f} fF")
        middle = math.sqrt((first.n + first.p) * (last.n + last.p))
        return [first, Inverter(on_grid(middle * share), on_grid(middle * (1 - share)), self.length), last]

    def bias(self, corner, current):
        """The replica's gate voltage for its share of the vb current, by bisection on the tables."""
        sizer = self.sizer

        def replica(vgs):
            return self.replica_width * sizer.lookup("nmos", corner, "id", self.starve_length, vgs, vgs, 0.0)

        low, high = 0.0, corner.vdd
        if replica(high) < current:
            raise OrGateError(f"the replica cannot carry {current * 1e6:.3g} uA at {corner.name} below VDD")
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if replica(middle) < current else (low, middle)
        return (low + high) / 2

    def node_capacitances(self, corner, index, width):
        """The dynamic node's capacitance and that of the node between the inputs and the starving device."""
        sizer, logic = self.sizer, self.logic
        first = self.chains[index][0]
        inputs = 2 * drain_capacitance(sizer, "nmos", corner, logic["or_input_width"], self.length)
        dynamic = (first.input_capacitance(sizer, corner) + inputs + self.load_capacitance(corner)
                   + drain_capacitance(sizer, "pmos", corner, logic["or_precharge_width"], self.length))
        middle = inputs + drain_capacitance(sizer, "nmos", corner, width, self.starve_length)
        return dynamic, middle

    def load_capacitance(self, corner):
        """The MOS capacitor on the dynamic node, in inversion over the node's fall from VDD to half of it."""
        width, length = self.logic["or_load_width"], self.logic["or_load_length"]
        levels = (corner.vdd, 0.75 * corner.vdd, 0.5 * corner.vdd)
        return width * sum(self.sizer.lookup("nmos", corner, "cgg", length, level, 0.0, 0.0) for level in levels) / 3

    def delay(self, corner, index, width=None, current=None):
        """The dynamic node shares its charge with the node below the inputs, falls to half the supply on the
        starving device's current, and the chain, slowed by that ramp, drives the next comparator's clock.

        The starving device sits below the inputs with its source on vss. On the dynamic node its gate-drain
        capacitance would swing the shared bias line by tens of mV each time a gate fires, slowing every later
        gate of the conversion."""
        sizer = self.sizer
        width = self.widths[index] if width is None else width
        current = self.current if current is None else current
        bias = self.bias(corner, current)
        dynamic, middle = self.node_capacitances(corner, index, width)
        half = corner.vdd / 2
        shared = corner.vdd * dynamic / (dynamic + middle)
        starved = width * sizer.lookup("nmos", corner, "id", self.starve_length, bias, (shared + half) / 2, 0.0)
        slope = starved / (dynamic + middle)
        discharge = max(shared - half, 0.0) / slope
        reset = drain_capacitance(sizer, "pmos", corner, self.reset_width(index), self.length)
        chain, _ = chain_delay(sizer, corner, self.chains[index], self.clock_loads[index], rising=True, slope=slope,
                               extra=(0.0, reset))
        return OrDelay(discharge, chain, bias, starved)

    def reset(self, corner, index):
        """From clkse falling to the next comparator's clock at half supply. A PMOS on clkse lifts the last
        inverter's input at once, so the clock falls without waiting for the dynamic node and the first two
        inverters."""
        sizer = self.sizer
        chain = self.chains[index]
        vdd, half = corner.vdd, corner.vdd / 2

        # Take off the middle NMOS's current, which fights the reset PMOS until the dynamic node has precharged
        pulling = sizer.lookup("pmos", corner, "id", self.length, vdd, half, 0.0)
        fighting = chain[1].n * sizer.lookup("nmos", corner, "id", self.length, vdd, half, 0.0) / pulling
        reset = Inverter(chain[1].n, max(self.reset_width(index) - fighting, chain[1].p), self.length)
        load = chain[2].input_capacitance(sizer, corner) + chain[1].output_capacitance(sizer, corner)
        rise, slope = reset.ramp_delay(sizer, corner, load, corner.vdd / clock_edge(sizer), rising=True)
        fall, _ = chain_delay(sizer, corner, chain[2:], self.clock_loads[index], rising=False, slope=slope)
        return rise + fall

    def reset_width(self, index):
        """The reset PMOS, three times the middle inverter's PMOS, which it outruns while the middle NMOS is on."""
        return on_grid(3 * self.chains[index][1].p)

    def edge(self, corner, index):
        """10% to 90% rise of the next comparator's clock."""
        last = self.chains[index][-1]
        return last.edge(self.sizer, corner, self.clock_loads[index], rising=True)

    def size_starve(self, index):
        """The widest starving device whose delay covers the bit's settling with margin at ss_hot and at the
        crossing, so that no cycle waits longer than it must."""
        corners = (self.design.corner("ss_hot"), self.design.crossing)
        needed = [(1 + self.margin) * self.dac.settling(corner, index).total for corner in corners]
        minimum = self.sizer.kit_data["grid"]["width_min"]
        widths = [on_grid(minimum + 0.05 * step) for step in range(int(STARVE_RANGE * self.replica_width / 0.05))]
        chosen = None
        for width in widths:
            if all(self.delay(corner, index, width).total >= time for corner, time in zip(corners, needed)):
                chosen = width
        if chosen is None:
            raise OrGateError(f"{BIT_NAMES[index]}: even a {minimum} um starving device is faster than its settling")

        # Refuse a gate that fires before its bit has settled
        for corner in corners:
            check_settled(BIT_NAMES[index], self.dac.settling(corner, index).residual(self.delay(corner, index, chosen).total))
        return chosen

    def corners(self):
        return self.design.corners + [self.design.crossing]

    def time_constant(self, corner):
        """The calibration switch's time constant on the differential of the two plates, at the Vcm of the
        trajectory where the switch is weakest."""
        sizer, design = self.sizer, self.design
        width = design.calibration_width
        cycles = design.trajectories[corner.name]
        resistance = max(calibration_resistance(sizer, corner, width, cycle.vcm) for cycle in cycles)
        plate = sizer.total(corner, design.unit_side, design.makeup_side, design.comparator_load,
                            design.switch_width, design)
        return resistance * (plate / 2 + design.coupling[corner.name])

    def calibration_bound(self, corner):
        return CALIBRATION_TIME_CONSTANTS * self.time_constant(corner)

    def size_calibration(self):
        """The largest replica current that keeps every OR delay above eight time constants at every corner, with
        three sigmas of the starving device's mismatch against the replica."""

        def covers(current):
            return all(self.delay(corner, index, current=current).total
                       >= self.calibration_bound(corner) * (1 + MISMATCH_SIGMAS * self.current_spread(corner, index, current))
                       for corner in self.corners() for index in range(len(BIT_NAMES)))

        high = self.current
        if covers(high):
            return high
        low = high / 1e3
        if not covers(low):
            raise OrGateError(f"no vb current down to {low * 1e9:.3g} nA stretches the OR delays past "
                              f"{CALIBRATION_TIME_CONSTANTS} time constants")
        for _ in range(CALIBRATION_ROUNDS):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if covers(middle) else (low, middle)
        return low

    def current_spread(self, corner, index, current):
        """Relative sigma of a starving device's current against its replica's, from the threshold spread of the
        two and the replica's gm/ID at its bias."""
        threshold = self.threshold_coefficient * math.sqrt(1 / (self.widths[index] * self.starve_length)
                                            + 1 / (self.replica_width * self.starve_length))
        bias = self.bias(corner, current)
        ratio = self.sizer.lookup("nmos", corner, "gm/id", self.starve_length, bias, bias, 0.0)
        return ratio * threshold

    def settled(self, corner):
        """The drawn gates' delay in repeated calibration conversions over the OR model's, from the kit file. The
        crossing, which no testbench runs, takes the largest."""
        table = self.logic.get("or_calibration_settled")
        if not table:
            raise OrGateError("the kit file gives no or_calibration_settled")
        return table.get(corner.name, max(table.values()))

    def calibration_wait(self, corner):
        """Comparator 5's wait in calibration mode: the wait gate, a second bit-5 OR gate, at the calibration
        current, as it settles over repeated conversions."""
        return self.settled(corner) * self.delay(corner, WAIT_INDEX, current=self.calibration_current).total

    def calibration_conversion(self, corner, decisions, pulse):
        """A calibration conversion: the sampling pulse, comparator 5's wait, six decisions and five calibration
        OR delays, the wait and the delays as they settle over repeated conversions."""
        delays = [self.delay(corner, index, current=self.calibration_current).total for index in range(len(BIT_NAMES))]
        return pulse + self.calibration_wait(corner) + sum(decisions) + self.settled(corner) * sum(delays)

    def calibration_period(self):
        return self.divider / self.design.rate

    def tightest(self, corner):
        """The bit whose OR delay leaves the least over its settling."""
        spare = [self.delay(corner, index).total - self.dac.settling(corner, index).total
                 for index in range(len(BIT_NAMES))]
        return worst_bit(spare), spare

    def cells(self):
        logic = self.logic
        cells = {}
        for index, name in enumerate(BIT_NAMES):
            devices = {
                "precharge": device("pmos", logic["or_precharge_width"], self.length),
                "input": device("nmos", logic["or_input_width"], self.length),
                "starve": device("nmos", self.widths[index], self.starve_length),
                "load": device("nmos", logic["or_load_width"], logic["or_load_length"]),
                "reset": device("pmos", self.reset_width(index), self.length),
            }
            for position, stage in enumerate(self.chains[index]):
                devices.update(stage.devices(f"chain{position + 1}"))
            cells[f"catkin_or_{name}"] = {"template": "or_gate", "devices": devices}
        cells["catkin_or_bias"] = {"template": "or_bias", "devices": {
            "replica": device("nmos", self.replica_width, self.starve_length),
            "decoupling": device("nmos", logic["or_decoupling_width"], logic["or_load_length"]),
        }}
        return cells


def calibration_resistance(sizer, corner, width, vcm):
    """The calibration transmission gate's on-resistance at a top-plate level, PMOS twice the NMOS."""
    length = sizer.settings["comparator_pair_length"]
    conductance = (sizer.lookup("nmos", corner, "gds", length, corner.vdd - vcm, 0.0, vcm)
                   + 2 * sizer.lookup("pmos", corner, "gds", length, vcm, 0.0, corner.vdd - vcm))
    return 1 / (width * conductance)


def clock_load(sizer, corner, devices):
    """A comparator's clock input: its tail and the four reset devices."""
    tail, reset = devices["tail"], devices["reset"]
    return (gate_capacitance(sizer, "nmos", corner, tail["w"], tail["l"])
            + 4 * gate_capacitance(sizer, "pmos", corner, reset["w"], reset["l"]))
