"""gm/ID table lookup"""

import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from catkin_sizer.tables import QUANTITIES, TableError, drain_name, table_name

AXES = ("length", "vsb", "vds", "vgs")
UNITS = {"length": "um", "vsb": "V", "vds": "V", "vgs": "V"}
TOLERANCE = 1e-9

# Name the customary ratios. W is 1 um in the tables, so a quantity per W is the quantity itself.
NAMED = {
    "gm/id": lambda data: data["gm"] / data["id"],
    "id/w": lambda data: data["id"],
    "cgg/w": lambda data: data["cgg"],
    "ft": lambda data: data["gm"] / (2 * math.pi * data["cgg"]),
    "gm/gds": lambda data: data["gm"] / data["gds"],
}


def read_stored(path, kind):
    """Every array of a stored table, failing on a file that is missing or unreadable."""
    if not path.exists():
        raise TableError(f"{path}: no {kind}")
    try:
        with np.load(path, allow_pickle=False) as stored:
            return {name: stored[name] for name in stored.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path}: unreadable {kind} ({error})") from error


class Table:
    """One device at one corner: quantities on (L, VSB, VDS, VGS), per 1 um of width."""

    def __init__(self, path):
        self.path = Path(path)
        contents = read_stored(self.path, "table")
        missing = [name for name in ("header",) + AXES + QUANTITIES if name not in contents]
        if missing:
            raise TableError(f"{self.path}: missing {', '.join(missing)}")
        try:
            self.header = json.loads(str(contents["header"]))
        except json.JSONDecodeError as error:
            raise TableError(f"{self.path}: unreadable header ({error})") from error
        self.axes = {name: np.asarray(contents[name], dtype=float) for name in AXES}
        self.data = {name: np.asarray(contents[name], dtype=float) for name in QUANTITIES}
        shape = tuple(self.axes[name].size for name in AXES)
        for name, values in self.data.items():
            if values.shape != shape:
                raise TableError(f"{self.path}: {name} has shape {values.shape}, not {shape}")
        for name in AXES:
            if np.any(np.diff(self.axes[name]) <= 0):
                raise TableError(f"{self.path}: axis {name} is not increasing")

    def __repr__(self):
        return f"Table({self.header.get('device')} at {self.header.get('process')}, {self.header.get('temperature')} C)"

    def grid_values(self, expression):
        """The named quantity or ratio on the whole grid."""
        key = expression.lower().replace(" ", "")
        for name in QUANTITIES:
            if name in key and np.all(np.isnan(self.data[name])):
                raise TableError(f"{self.path.name}: no {name} in this table (noise: {self.header.get('noise')}); "
                                 f"build it with catkin-sizer tables --grid full")
        if key in self.data:
            return self.data[key]
        if key in NAMED:
            with np.errstate(divide="ignore", invalid="ignore"):
                return NAMED[key](self.data)
        if key.count("/") == 1:
            top, bottom = key.split("/")
            if top in self.data and bottom in self.data:
                with np.errstate(divide="ignore", invalid="ignore"):
                    return self.data[top] / self.data[bottom]
        raise TableError(f"unknown quantity {expression!r}: use one of {', '.join(QUANTITIES)}, "
                         f"{', '.join(NAMED)} or a ratio of two quantities")

    def check(self, name, values):
        """Fail on a query outside an axis; tables never extrapolate."""
        axis = self.axes[name]
        values = np.atleast_1d(np.asarray(values, dtype=float))
        low, high = axis[0], axis[-1]
        outside = values[(values < low - TOLERANCE) | (values > high + TOLERANCE)]
        if outside.size:
            span = f"{low:g} {UNITS[name]}" if axis.size == 1 else f"{low:g} to {high:g} {UNITS[name]}"
            raise TableError(f"{self.path.name}: {name} = {outside[0]:g} {UNITS[name]} is outside the table's {span}")
        return np.clip(values, low, high)

    def lookup(self, expression, length, vgs, vds, vsb=0.0):
        """A quantity or ratio at the given L (um), VGS, VDS and VSB (V, magnitudes); VGS may be an array."""
        values = self.grid_values(expression)
        query = {"length": length, "vsb": vsb, "vds": vds, "vgs": vgs}
        checked = {name: self.check(name, query[name]) for name in AXES}
        count = max(array.size for array in checked.values())
        for name, array in checked.items():
            if array.size not in (1, count):
                raise TableError(f"lookup: {name} has {array.size} values where the others have {count}")
            checked[name] = np.broadcast_to(array, (count,))

        # Drop axes of a single point, which the query has matched
        kept = [name for name in AXES if self.axes[name].size > 1]
        grid = values.reshape(tuple(self.axes[name].size for name in kept))
        if not kept:
            result = np.full(count, float(grid))
        else:
            interpolate = RegularGridInterpolator([self.axes[name] for name in kept], grid, method="linear")
            result = interpolate(np.column_stack([checked[name] for name in kept]))
        if np.ndim(vgs) == 0 and all(np.ndim(query[name]) == 0 for name in AXES):
            return float(result[0])
        return result

    def curve(self, expression, length, vds, vsb=0.0):
        """A quantity against every VGS of the table at one L, VDS and VSB."""
        return self.lookup(expression, length, self.axes["vgs"], vds, vsb)

    def vgs_at(self, gm_id, length, vds, vsb=0.0):
        """The VGS that gives a gm/ID, on the falling side of the gm/ID curve above its peak."""
        ratio = self.curve("gm/id", length, vds, vsb)
        vgs = self.axes["vgs"]
        valid = np.isfinite(ratio)
        peak = int(np.argmax(np.where(valid, ratio, -np.inf)))
        side_vgs, side_ratio = vgs[peak:], ratio[peak:]
        keep = np.isfinite(side_ratio)
        side_vgs, side_ratio = side_vgs[keep], side_ratio[keep]
        if np.any(np.diff(side_ratio) >= 0):
            raise TableError(f"{self.path.name}: gm/ID does not fall steadily above its peak at L = {length:g} um")
        gm_id = float(gm_id)
        if not side_ratio[-1] - TOLERANCE <= gm_id <= side_ratio[0] + TOLERANCE:
            raise TableError(f"{self.path.name}: gm/ID = {gm_id:g} /V is outside the table's "
                             f"{side_ratio[-1]:.3g} to {side_ratio[0]:.3g} /V at L = {length:g} um")
        return float(np.interp(gm_id, side_ratio[::-1], side_vgs[::-1]))

    def at_gm_id(self, expression, gm_id, length, vds, vsb=0.0):
        """A quantity at the VGS that gives a gm/ID, for example the current density."""
        return self.lookup(expression, length, self.vgs_at(gm_id, length, vds, vsb), vds, vsb)


class DrainTable:
    """The switch device's off-state drain load at one corner, on (fingers, finger width, VDS), in F."""

    def __init__(self, path):
        self.path = Path(path)
        contents = read_stored(self.path, "drain table")
        try:
            self.header = json.loads(str(contents["header"]))
            self.fingers = np.asarray(contents["fingers"], dtype=float)
            self.widths = np.asarray(contents["finger_width"], dtype=float)
            self.vds = np.asarray(contents["vds"], dtype=float)
            self.load = np.asarray(contents["cdd"], dtype=float)
        except KeyError as error:
            raise TableError(f"{self.path}: missing {error.args[0]}") from error
        except ValueError as error:
            raise TableError(f"{self.path}: unreadable header ({error})") from error
        shape = (self.fingers.size, self.widths.size, self.vds.size)
        if self.load.shape != shape:
            raise TableError(f"{self.path}: cdd has shape {self.load.shape}, not {shape}")
        if not np.all(np.isfinite(self.load)) or np.any(self.load <= 0):
            raise TableError(f"{self.path}: a drain load that is not a positive number")
        for name, axis in (("fingers", self.fingers), ("finger_width", self.widths), ("vds", self.vds)):
            if axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.path}: axis {name} is not increasing")

    def capacitance(self, width, fingers, vds):
        """The drain load of a device of the given total width (um) in the given fingers, its drain at vds (V)."""
        matches = np.flatnonzero(np.abs(self.fingers - fingers) < TOLERANCE)
        if matches.size != 1:
            raise TableError(f"{self.path.name}: no row for {fingers} fingers; it holds 1 to {self.fingers[-1]:g}")
        finger = width / fingers
        for name, value, axis, unit in (("finger width", finger, self.widths, "um"), ("vds", vds, self.vds, "V")):
            if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
                raise TableError(f"{self.path.name}: {name} = {value:g} {unit} is outside the table's "
                                 f"{axis[0]:g} to {axis[-1]:g} {unit}")
        interpolate = RegularGridInterpolator((self.widths, self.vds), self.load[matches[0]], method="linear")
        point = (min(max(finger, self.widths[0]), self.widths[-1]), min(max(vds, self.vds[0]), self.vds[-1]))
        return float(interpolate([point])[0])


def open_drain_table(kit, device, process, temperature, root="build/tables"):
    path = Path(root) / kit / drain_name(device, process, temperature)
    if not path.exists():
        raise TableError(f"{path}: no drain table; build it with catkin-sizer tables --kit {kit}")
    return DrainTable(path)


def table_path(kit, device, process, temperature, root="build/tables"):
    return Path(root) / kit / table_name(device, process, temperature)


def open_table(kit, device, process, temperature, root="build/tables"):
    path = table_path(kit, device, process, temperature, root)
    if not path.exists():
        raise TableError(f"{path}: no table; build it with catkin-sizer tables --kit {kit}")
    return Table(path)
