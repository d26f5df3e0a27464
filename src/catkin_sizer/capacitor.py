"""MIM capacitor from the PDK's model files"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from catkin_sizer.simulate import expand


class CapacitorError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    """A kit's MIM at one corner: C = area (w + grow) (l + grow) + perimeter 2 (w + l), in F and um."""

    area: float
    perimeter: float
    grow: float
    mismatch: float
    mismatch_source: str
    min_width: float
    min_area: float
    grid: float

    def value(self, side):
        """A square MIM's capacitance."""
        return self.area * (side + self.grow) ** 2 + self.perimeter * 4 * side

    def side_for(self, capacitance):
        """The smallest square on the grid that gives at least a capacitance."""
        if not 0 <= capacitance < math.inf:
            raise CapacitorError(f"a MIM of {capacitance} F was asked for; a capacitance must be finite and not negative")
        a, b, c = self.area, 2 * self.area * self.grow + 4 * self.perimeter, self.area * self.grow ** 2 - capacitance
        side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
        steps = math.ceil(side / self.grid - 1e-9)
        return round(max(steps * self.grid, self.smallest_side()), 6)

    def smallest_side(self):
        """The PDK's smallest square MIM, by its width and area rules."""
        side = max(self.min_width, math.sqrt(self.min_area))
        steps = math.ceil(side / self.grid - 1e-9)
        side = steps * self.grid
        while side * side < self.min_area - 1e-12:
            side += self.grid
        return round(side, 6)

    def sigma(self, side):
        """Relative sigma of one square MIM."""
        return self.mismatch / (side + self.grow)


def read_parameter(path, name, pattern):
    path = Path(path)
    if not path.exists():
        raise CapacitorError(f"{path}: missing PDK model file")
    match = re.search(pattern, path.read_text(errors="replace"), re.I | re.M)
    if not match:
        raise CapacitorError(f"{path}: no parameter {name}")
    return match


def load_capacitor(kit_data, process):
    """Read a kit's MIM coefficients at a process corner of its capacitors (tt, ss for slow, ff for fast)."""
    settings = kit_data["capacitor"]
    root = Path(expand(kit_data["model_root"]))
    if kit_data["name"] == "sg13g2":
        section = settings["sections"][process]
        corner = read_parameter(root / settings["corner_file"], f"cap_carea of {section}",
                                rf"^\.LIB {section}\s*\n\.param cap_carea\s*=\s*([0-9.eE+*-]+)")
        area = eval_product(corner.group(1))
        model = read_parameter(root / settings["model_file"], "CJSW of cmim_core", r"cmim_core C \(.*CJSW=([0-9.eE+-]+)")
        perimeter = float(model.group(1))
        mismatch = read_parameter(root / settings["mismatch_file"], settings["mismatch_parameter"],
                                  rf"\.param {settings['mismatch_parameter']}\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)")
        sigma = float(mismatch.group(1))
        grow = 0.0
    else:
        path = root / settings["parameter_files"][process]
        area_match = read_parameter(path, "sw_cap_mim_ca", r"sw_cap_mim_ca = \{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}")
        grow_match = read_parameter(path, "sw_cap_mim_dw", r"sw_cap_mim_dw = \{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}")
        area = float(area_match.group(1)) + float(area_match.group(2))
        grow = (float(grow_match.group(1)) + float(grow_match.group(2))) * 1e6
        perimeter = 0.0
        mismatch = read_parameter(root / settings["mismatch_file"], settings["mismatch_parameter"],
                                  rf"{settings['mismatch_parameter']}\s*=\s*([0-9.eE+-]+)")
        sigma = float(mismatch.group(1))
    source = f"{settings['mismatch_parameter']} in {settings['mismatch_file']}"
    return Capacitor(area, perimeter, grow, sigma, source, settings["min_width"], settings["min_area"], settings["grid"])


def eval_product(text):
    """A number or a product of numbers, as the corner file writes 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value
