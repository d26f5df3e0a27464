"""Inverters, buffers and comparator output loads"""

import math
from dataclasses import dataclass

from catkin_sizer.design import SizingError

# Step response of an RC to its half-way point, and from 10% to 90%
HALF_WAY = math.log(2)
TEN_TO_NINETY = math.log(9)
# Effective resistance of a switching device over its saturation current at full gate drive
SWITCHING_RESISTANCE = 0.75
COMPARATOR_EDGE = 40e-12


def on_grid(width, step=0.05):
    """A width rounded up to the sizer's 50 nm steps, so that every device is drawn on the kit's grid."""
    return round(math.ceil(width / step - 1e-9) * step, 3)


def device(kind, width, length, fingers=1):
    return {"type": kind, "w": round(width, 3), "l": length, "ng": fingers}


def gate_capacitance(sizer, role, corner, width, length):
    """Input capacitance of a switching gate at mid-supply, with its gate-drain part counted twice for the
    output that swings the other way."""
    half = corner.vdd / 2
    return width * (sizer.lookup(role, corner, "cgg", length, half, half, 0.0)
                    + sizer.lookup(role, corner, "cgd", length, half, half, 0.0))


def drain_capacitance(sizer, role, corner, width, length):
    half = corner.vdd / 2
    return width * sizer.lookup(role, corner, "cdd", length, 0.0, half, 0.0)


@dataclass(frozen=True)
class Inverter:
    """A static inverter, widths in um."""
    n: float
    p: float
    length: float

    def devices(self, prefix):
        return {f"{prefix}_n": device("nmos", self.n, self.length), f"{prefix}_p": device("pmos", self.p, self.length)}

    def input_capacitance(self, sizer, corner):
        return (gate_capacitance(sizer, "nmos", corner, self.n, self.length)
                + gate_capacitance(sizer, "pmos", corner, self.p, self.length))

    def output_capacitance(self, sizer, corner):
        return (drain_capacitance(sizer, "nmos", corner, self.n, self.length)
                + drain_capacitance(sizer, "pmos", corner, self.p, self.length))

    def resistance(self, sizer, corner, rising):
        """Switching resistance of the device that drives the edge: the PMOS for a rising output."""
        role, width = ("pmos", self.p) if rising else ("nmos", self.n)
        current = width * sizer.lookup(role, corner, "id", self.length, corner.vdd, corner.vdd, 0.0)
        return SWITCHING_RESISTANCE * corner.vdd / current

    def delay(self, sizer, corner, load, rising):
        """Half-way delay of the output edge into a load, with the inverter's own drains."""
        return HALF_WAY * self.resistance(sizer, corner, rising) * (load + self.output_capacitance(sizer, corner))

    def edge(self, sizer, corner, load, rising):
        """10% to 90% time of the output edge."""
        return TEN_TO_NINETY * self.resistance(sizer, corner, rising) * (load + self.output_capacitance(sizer, corner))

    def ramp_delay(self, sizer, corner, load, slope, rising):
        """Delay from the input's half-supply crossing to the output's, and the output's slope, for an input
        ramp of slope V/s.

        The driving device's current grows with its overdrive, linearly up to its mean current over the output's
        first half swing at full gate drive, and charges half the supply into the load and the inverter's own
        drains, whose gate-drain part the opposite input swing doubles. A slow input ramp is what makes a starved
        node's first inverter slow, which a step model misses by half."""
        role, width = ("pmos", self.p) if rising else ("nmos", self.n)
        vdd, half = corner.vdd, corner.vdd / 2
        saturated = width * mean_current(sizer, role, corner, self.length, vdd, half, vdd)
        threshold = sizer.lookup(role, corner, "vt", self.length, half, half, 0.0)
        capacitance = load + self.output_capacitance(sizer, corner) + self.miller_capacitance(sizer, corner)
        charge = capacitance * half
        if not math.isfinite(slope) or slope <= 0:
            raise SizingError(f"an input ramp needs a positive slope, got {slope}")
        full_on = (vdd - threshold) / slope
        growth = saturated / full_on
        if charge <= growth * full_on ** 2 / 2:
            elapsed = math.sqrt(2 * charge / growth)
            current = growth * elapsed
        else:
            elapsed = full_on + (charge - growth * full_on ** 2 / 2) / saturated
            current = saturated
        # Floor at a step's delay, since on a slow ramp the other device holds the output until mid-swing
        return max(elapsed - (half - threshold) / slope, charge / saturated), current / capacitance

    def miller_capacitance(self, sizer, corner):
        half = corner.vdd / 2
        return sum(width * sizer.lookup(role, corner, "cgd", self.length, half, half, 0.0)
                   for role, width in (("nmos", self.n), ("pmos", self.p)))


def mean_current(sizer, role, corner, length, vgs, low, high, points=5):
    """A device's mean drain current per um at one gate drive over a range of drain voltages."""
    steps = [low + (high - low) * index / (points - 1) for index in range(points)]
    return sum(sizer.lookup(role, corner, "id", length, vgs, vds, 0.0) for vds in steps) / points


@dataclass(frozen=True)
class Nand(Inverter):
    """A two-input NAND whose second input, clkse, sits at the supply while the first switches: its two NMOS of
    width n in series pull down like one of half the width, and the idle PMOS adds its drain."""

    def devices(self, prefix):
        return {f"{prefix}_n": device("nmos", self.n, self.length), f"{prefix}_p": device("pmos", self.p, self.length)}

    def output_capacitance(self, sizer, corner):
        return (drain_capacitance(sizer, "nmos", corner, self.n, self.length)
                + 2 * drain_capacitance(sizer, "pmos", corner, self.p, self.length))

    def ramp_delay(self, sizer, corner, load, slope, rising):
        if rising:
            return Inverter.ramp_delay(self, sizer, corner, load + self.extra_drains(sizer, corner), slope, rising)
        half = Inverter(self.n / 2, self.p, self.length)
        return half.ramp_delay(sizer, corner, load + self.extra_drains(sizer, corner), slope, rising)

    def extra_drains(self, sizer, corner):
        return drain_capacitance(sizer, "pmos", corner, self.p, self.length)


def chain_delay(sizer, corner, stages, load, rising, slope, extra=()):
    """Delay of a chain of inverters into a load from an input ramp of slope V/s, and the output's slope; rising
    names the edge at the chain's output, and extra adds a load to the output of each stage."""
    total = 0.0
    for index, stage in enumerate(stages):
        following = stages[index + 1].input_capacitance(sizer, corner) if index + 1 < len(stages) else load
        following += extra[index] if index < len(extra) else 0.0
        output_rises = rising if (len(stages) - 1 - index) % 2 == 0 else not rising
        delay, slope = stage.ramp_delay(sizer, corner, following, slope, output_rises)
        total += delay
    return total, slope


def clock_edge(sizer):
    """The 0 to 100% rise of a comparator output or a clock in the model and in the DAC testbench, 40 ps at
    200 MS/s and in proportion to the period at other rates."""
    return COMPARATOR_EDGE * (1 / sizer.kit_data["rate"]) / 5e-9


def input_inverter(sizer):
    """The first inverter of every buffer on a comparator output."""
    logic = sizer.kit_data["logic"]
    return Inverter(logic["input_n_width"], logic["input_p_width"], sizer.settings["comparator_pair_length"])


def input_nand(sizer):
    """The first stage of every DAC buffer: a NAND of the decision and clkse, so that every driver returns to its
    sampling state as soon as clkse falls, not when its comparator resets. Its series NMOS are twice the input
    inverter's, so that it pulls down as fast."""
    first = input_inverter(sizer)
    return Nand(2 * first.n, first.p, first.length)


def pin_buffer(sizer):
    """The d pin's buffer: the input inverter and an output inverter for the pin's largest load."""
    logic = sizer.kit_data["logic"]
    first = input_inverter(sizer)
    scale = logic["pin_buffer_scale"]
    return [first, Inverter(on_grid(first.n * scale), on_grid(first.p * scale), first.length)]


def output_loads(sizer, corner):
    """Each comparator's load on each output: its OR gate's input device, the DAC buffer's NAND and the d buffer.

    Comparator 0 drives the ready NOR and no DAC buffer. Until the ready NOR is drawn its input is taken equal to
    an OR gate's input device."""
    logic = sizer.kit_data["logic"]
    length = sizer.settings["comparator_pair_length"]
    gate = gate_capacitance(sizer, "nmos", corner, logic["or_input_width"], length)
    buffer = input_nand(sizer).input_capacitance(sizer, corner)
    pin = pin_buffer(sizer)[0].input_capacitance(sizer, corner)
    return [gate + buffer + pin] * 5 + [gate + pin]


def largest_output_load(sizer):
    """The largest comparator output load at tt, which every comparator testbench puts on each output."""
    loads = output_loads(sizer, sizer.corners[0])
    if not loads:
        raise SizingError("no comparator output loads")
    return max(loads)


def pin_buffer_cell(sizer):
    """The d buffer's cell, one on each comparator output, so that both outputs carry the same load."""
    first, second = pin_buffer(sizer)
    devices = {}
    devices.update(first.devices("first"))
    devices.update(second.devices("second"))
    return {"catkin_dbuf": {"template": "buffer", "devices": devices}}
