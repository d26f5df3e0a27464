"""Bootstrapped sampling switch"""

import math

import numpy as np

from catkin_sizer.design import SizingError

# Points of the gate-charge integrals
CHARGE_POINTS = 61
# Inputs across the range for the pedestal's slope
SLOPE_INPUTS = 3
# Least overdrive over VDD, and the boost MIM's spare on its load
# Keep the whole load spare. The drawn SKY130 cell shared about 40% more than the tables' capacitances, and with
# half spare the drawn SG13G2 gate stood 0.912 VDD above the input at ss_hot and its switch sampled the
# near-Nyquist sine at 53.6 dB, under the row switch_sfdr's 54 dB.
OVERDRIVE = 0.9
BOOST_MARGIN = 1.0
FINGER_GRID = 0.01


class BootstrapError(SizingError):
    pass


def channel_charge(sizer, corner, vin):
    """Charge per um that the switch puts on its top plate when its gate falls from vin + VDD to ground, kept once
    worked out, since the sizer's loops ask for the same inputs many times."""
    key = (corner, round(vin, 9))
    if key not in sizer.charges:
        sizer.charges[key] = integrated_charge(sizer, corner, vin)
    return sizer.charges[key]


def integrated_charge(sizer, corner, vin):
    """Charge per um that the switch puts on its top plate when its gate falls from its steady level to ground.

    It takes half the channel's inversion charge, split evenly at a fast edge, and the overlap charge from the
    moment the device turns off. The gate stands at the drawn cell's steady overdrive above the input, from the
    kit file. The overlap below the input's level comes from the drain's overlap capacitance with the gate at
    ground, since the tables hold no negative VGS."""
    length = sizer.settings["switch_length"]
    gates = np.linspace(0.0, steady_overdrive(sizer, corner) * corner.vdd, CHARGE_POINTS)
    total = np.array([float(sizer.lookup("switch", corner, "cgg", length, gate, 0.0, vin)) for gate in gates])
    inversion = float(np.trapezoid(total - total[0], gates))
    overlap = sizer.lookup("switch", corner, "cgs", length, 0.0, 0.0, vin)
    threshold = sizer.lookup("switch", corner, "vt", length, corner.vdd, 0.0, vin)
    drains = np.linspace(0.0, max(vin, 0.0), CHARGE_POINTS)
    below = float(np.trapezoid([float(sizer.lookup("switch", corner, "cgd", length, 0.0, drain, 0.0)) for drain in drains],
                               drains))
    return 0.5 * inversion + overlap * threshold + below


def steady_overdrive(sizer, corner):
    """The drawn gate's overdrive over VDD once the boost MIM holds its steady charge, from the kit file."""
    measured = sizer.kit_data["bootstrap"]["steady_overdrive"]
    if corner.name not in measured:
        raise BootstrapError(f"the kit file gives the switch's steady overdrive at {', '.join(measured)}, "
                             f"not at {corner.name}")
    return measured[corner.name]


def pedestal(sizer, corner, width, vin, node):
    """The top plate's step in V when the switch opens, on a node of the given total capacitance."""
    if node <= 0:
        raise BootstrapError(f"a top plate of {node} F cannot take the switch's charge")
    return -width * channel_charge(sizer, corner, vin) / node


def pedestal_slope(sizer, corner, width, vin, swing, node):
    """The pedestal's slope on the input in V/V, across the input range."""
    inputs = np.linspace(vin - swing, vin + swing, SLOPE_INPUTS)
    steps = [pedestal(sizer, corner, width, value, node) for value in inputs]
    return float(np.polyfit(inputs, steps, 1)[0])


def device_gate(sizer, corner, device):
    """A device's gate capacitance when on. The tables hold the thick-oxide NMOS at one length only, so a thick
    device of another length or of the other type takes that capacitance per um scaled by its length."""
    if device["type"].startswith("hv_"):
        length = sizer.settings["switch_length"]
        per_um = sizer.lookup("switch", corner, "cgg", length, corner.vdd, 0.0, 0.0) * device["l"] / length
    else:
        per_um = sizer.lookup(device["type"], corner, "cgg", device["l"], corner.vdd, 0.0, 0.0)
    return device["w"] * per_um


def device_junction(sizer, corner, device):
    """A device's drain junction and overlap capacitance when off, scaled by length for thick devices as above."""
    if device["type"].startswith("hv_"):
        length = sizer.settings["switch_length"]
        per_um = sizer.lookup("switch", corner, "cdd", length, 0.0, corner.vdd / 2, 0.0)
    else:
        per_um = sizer.lookup(device["type"], corner, "cdd", device["l"], 0.0, corner.vdd / 2, 0.0)
    return device["w"] * per_um


def input_ceiling(corners, full_scale, vdd_nominal, grid=0.01):
    """The highest input common mode whose full-scale swing stays under the supply at every corner."""
    ceilings = [corner.vdd - full_scale / 4 * corner.vdd / vdd_nominal for corner in corners]
    if not ceilings:
        raise BootstrapError("no corners to bound the input common mode")
    return math.floor(min(ceilings) / grid + 1e-9) * grid


class Bootstrap:
    """The gate circuit of both sampling switches, scaled from the kit's drawn reference with the switch's width,
    and its boost capacitor sized for the charge it shares with the gate."""

    def __init__(self, sizer, design):
        self.sizer = sizer
        self.design = design
        self.settings = sizer.kit_data["bootstrap"]
        self.scale = design.switch_width / self.settings["reference_width"]
        corners = design.corners + [design.crossing]
        missing = [corner.name for corner in corners
                   if corner.name not in self.settings["rise_ps"] or corner.name not in self.settings["closing_ps"]]
        if missing:
            raise BootstrapError(f"the kit has no measured gate rise or closing at {', '.join(missing)}")
        self.devices = self.scaled_devices()
        self.boost_side = self.size_boost()

    def scaled_devices(self):
        devices = {}
        for role, reference in self.settings["devices"].items():
            if role == "switch":
                devices[role] = {"type": reference["type"], "w": self.design.switch_width,
                                 "l": self.sizer.settings["switch_length"], "ng": self.design.switch_fingers}
                continue
            fingers = max(1, math.ceil(reference["ng"] * self.scale - 1e-9))
            finger = math.ceil(reference["w"] * self.scale / fingers / FINGER_GRID - 1e-9) * FINGER_GRID
            finger = max(finger, self.sizer.kit_data["grid"]["finger_width_min"])
            devices[role] = {"type": reference["type"], "w": round(finger * fingers, 3), "l": reference["l"],
                             "ng": fingers}
        return devices

    def gate_load(self, corner, vin):
        """What the boost capacitor charges besides itself: the switch's gate at VDD above the input, the gates of
        every device that hangs on the switch's gate, the junctions on the gate and the boost capacitor's top plate,
        and the wiring."""
        length = self.sizer.settings["switch_length"]
        load = self.design.switch_width * self.sizer.lookup("switch", corner, "cgg", length, corner.vdd, 0.0, vin)
        for role in self.settings["gate_loads"]:
            load += device_gate(self.sizer, corner, self.devices[role])
        for role in self.settings["junction_loads"]:
            load += device_junction(self.sizer, corner, self.devices[role])
        return load + self.settings["wiring_ff"] * 1e-15

    def highest_input(self, corner):
        swing = self.design.full_scale / 4 * corner.vdd / self.design.vdd
        return self.design.input_cm + swing

    def overdrive(self, corner, side=None):
        """The gate's rise above the input after charge sharing, as a share of VDD, at the top of the range."""
        side = self.boost_side if side is None else side
        boost = self.settings["boost_count"] * self.sizer.capacitor(corner).value(side)
        return boost / (boost + self.gate_load(corner, self.highest_input(corner)))

    def size_boost(self):
        """The smallest boost square, on the MIM grid, that leaves the gate OVERDRIVE of VDD above the input with
        BOOST_MARGIN of the load to spare at every corner."""
        corners = self.design.corners + [self.design.crossing]
        needed = 0.0
        for corner in corners:
            load = self.gate_load(corner, self.highest_input(corner)) * (1 + BOOST_MARGIN)
            capacitor = self.sizer.capacitor(corner)
            needed = max(needed, capacitor.side_for(OVERDRIVE / (1 - OVERDRIVE) * load / self.settings["boost_count"]))
        return needed

    def rise(self, corner):
        """The gate's rise, which the gate circuit keeps as drawn, since every device scales with the switch."""
        return self.settings["rise_ps"][corner.name] * 1e-12

    def closing(self, corner):
        """From clks rising until the gate has fallen to the input, as measured on the drawn cell."""
        return self.settings["closing_ps"][corner.name] * 1e-12

    def cells(self):
        body = {"template": "bootstrap", "devices": self.devices,
                "boost": {"side": self.boost_side, "count": self.settings["boost_count"]}}
        if "well" in self.settings:
            body["well"] = {name: round(value * math.sqrt(self.scale), 2) for name, value in self.settings["well"].items()}
        if "kick" in self.settings:
            kick = self.settings["kick"]
            body["kick"] = {"side": round(kick["side"] * math.sqrt(self.scale), 2), "count": kick["count"]}
        return {"catkin_bootstrap": body}
