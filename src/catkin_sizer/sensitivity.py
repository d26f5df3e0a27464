"""Offset sensitivity of each comparator device"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from catkin_sizer.design import SizingError, load_design, number, read_run_file
from catkin_sizer.kits import KitError, load_kit
from catkin_sizer.netlist import TEMPLATE_FOLDER
from catkin_sizer.simulate import SimulationError, environment, prepare_folder
from catkin_sizer.trajectory import COMPARATORS

# Each device by its role, polarity, gate net and source and drain nets
DEVICES = {
    "INP": ("input", "n", "inp", {"drain_p", "tail"}),
    "INN": ("input", "n", "inn", {"drain_n", "tail"}),
    "LATCHNP": ("latch NMOS", "n", "latch_n", {"latch_p", "drain_p"}),
    "LATCHNN": ("latch NMOS", "n", "latch_p", {"latch_n", "drain_n"}),
    "LATCHPP": ("latch PMOS", "p", "latch_n", {"latch_p", "vdd"}),
    "LATCHPN": ("latch PMOS", "p", "latch_p", {"latch_n", "vdd"}),
    "RESETLP": ("reset", "p", "clk", {"latch_p", "vdd"}),
    "RESETLN": ("reset", "p", "clk", {"latch_n", "vdd"}),
    "RESETDP": ("reset", "p", "clk", {"drain_p", "vdd"}),
    "RESETDN": ("reset", "p", "clk", {"drain_n", "vdd"}),
    "VARP": ("varactor", "n", "calp", {"drain_p"}),
    "VARN": ("varactor", "n", "calm", {"drain_n"}),
    "INVNP": ("inverter", "n", "latch_p", {"outp", "vss"}),
    "INVPP": ("inverter", "p", "latch_p", {"outp", "vdd"}),
    "INVNN": ("inverter", "n", "latch_n", {"outn", "vss"}),
    "INVPN": ("inverter", "p", "latch_n", {"outn", "vdd"}),
}
# The clocked tail is known but never shifted
KNOWN = {"TAIL": ("tail", "n", "clk", {"tail", "vss"})}
# Threshold shift of the model's delvto, which raises an NMOS threshold and lowers a PMOS one
SHIFT = 10e-3
SHIFTS = (("up", 1), ("down", -1))
# Input window and steps of the bisection, 3.7 uV in the end
WINDOW = 30e-3
STEPS = 14
# One-sided sensitivities must agree within this share, plus what the bisection leaves
LINEARITY = 0.10
RESOLUTION = 2 * WINDOW / 2 ** STEPS
FIGURES = "comparator_sensitivity.toml"


class SensitivityError(SizingError):
    pass


@dataclass
class Instance:
    line: int
    name: str
    nodes: list
    model: str


def base(net):
    """A net's schematic name: extraction names the pieces of net n as n__*."""
    return net.split("__")[0].lower()


def polarity(model):
    lowered = model.lower()
    if "nmos" in lowered or "nfet" in lowered:
        return "n"
    if "pmos" in lowered or "pfet" in lowered:
        return "p"
    return None


def cell_block(text, cell):
    """The lines of one subcircuit, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.I)), None)
    if start is None:
        raise SensitivityError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise SensitivityError(f"the subcircuit {cell} has no .ends")
    return lines[start:end + 1]


def transistors(block):
    """Every MOS instance of a subcircuit, an X line whose model names an NMOS or a PMOS."""
    found = []
    for index, line in enumerate(block):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        names = [field for field in fields[1:] if "=" not in field]
        if len(names) < 5 or polarity(names[4]) is None:
            continue
        found.append(Instance(index, fields[0], names[:4], names[4]))
    return found


def classify(block):
    """Each device's instances, found by polarity, gate net and source and drain nets."""
    devices = {name: [] for name in DEVICES}
    for instance in transistors(block):
        drain, gate, source, _ = (base(node) for node in instance.nodes)
        kind = polarity(instance.model)
        matched = [name for name, (_, device_polarity, device_gate, sides) in {**DEVICES, **KNOWN}.items()
                   if device_polarity == kind and device_gate == gate and sides == {drain, source}]
        if len(matched) != 1:
            raise SensitivityError(f"{instance.name} ({instance.model}, drain {drain}, gate {gate}, source {source}) "
                                   f"is no device of the comparator")
        if matched[0] in devices:
            devices[matched[0]].append(instance)
    missing = [name for name, instances in devices.items() if not instances]
    if missing:
        raise SensitivityError(f"no instance of {', '.join(missing)} in the netlist")
    return devices


def shifted_copies(cell, devices, kit_data, shift=SHIFT):
    """The unshifted comparator and one copy a device and sign, as (copy name, [(device path, shift)])."""
    prefix = cell.removeprefix("catkin_cmp_")
    pattern = kit_data["benches"]["threshold_shift"]
    copies = [(f"{prefix}_base", [])]
    for device, instances in devices.items():
        for sign_name, sign in SHIFTS:
            name = f"{prefix}_{device.lower()}_{sign_name}"
            paths = [pattern.format(path=f"x{name}.{instance.name}".lower(), model=instance.model.lower())
                     for instance in instances]
            copies.append((name, [(path, sign * shift) for path in paths]))
    return copies


def render(kit, cell, vcm, header, netlist, copies):
    """The sensitivity testbench: every copy at the comparator's own Vcm, all bisected at once."""
    environment_ = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_FOLDER), undefined=jinja2.StrictUndefined,
                                      keep_trailing_newline=True)
    return environment_.get_template("benches/sensitivity.sp.j2").render(
        kit=kit, cell=cell, vcm=vcm, header=header, netlist=netlist, copies=copies, window=WINDOW, steps=STEPS)


def sensitivities(offsets, prefix, shift=SHIFT, linearity=LINEARITY, resolution=RESOLUTION):
    """Each device's offset per volt of gate shift, from the offsets in V of both signs, checked for linearity."""
    base_offset = offsets.get(f"{prefix}_base")
    if base_offset is None or not math.isfinite(base_offset):
        raise SensitivityError(f"no offset of the unshifted {prefix}")
    found = {}
    for device in DEVICES:
        up, down = (offsets.get(f"{prefix}_{device.lower()}_{sign}") for sign, _ in SHIFTS)
        if up is None or down is None or not (math.isfinite(up) and math.isfinite(down)):
            raise SensitivityError(f"{prefix} {device}: no offset for both signs of the shift")
        rising, falling = (up - base_offset) / shift, (base_offset - down) / shift
        sensitivity = (rising + falling) / 2
        allowed = linearity * abs(sensitivity) + 2 * resolution / shift
        if abs(rising - falling) > allowed:
            raise SensitivityError(f"{prefix} {device}: the offset moves by {rising:+.4f} V/V up and {falling:+.4f} V/V "
                                   f"down, which differ by more than {allowed:.4f}, so the response is not linear")
        found[device] = sensitivity
    return found


def largest_share(shares):
    """The name of the greatest share."""
    if not shares:
        raise SensitivityError("no shares to pick the largest from")
    return max(shares, key=lambda name: shares[name])


def read_offsets(text):
    offsets = {}
    for match in re.finditer(r"^offset_(\w+)_mv = (\S+)$", text, re.M):
        try:
            offsets[match.group(1)] = float(match.group(2)) * 1e-3
        except ValueError:
            raise SensitivityError(f"unreadable offset line: {match.group(0)}") from None
    return offsets


def run(kit, cell, netlist, header, folder, root="."):
    """Write and run the sensitivity testbench of one comparator, and print and keep its figures."""
    kit_data = load_kit(kit)
    design = load_design(kit, root)
    if cell not in design["cells"]:
        raise SensitivityError(f"{cell} is not a cell of designs/{kit}/design.json")
    body = design["cells"][cell]
    block = cell_block(Path(netlist).read_text(), cell)
    devices = classify(block)
    prefix = cell.removeprefix("catkin_cmp_")
    folder = prepare_folder(folder, kit_data)
    deck = render(kit, cell, body["vcm"], header, netlist, shifted_copies(cell, devices, kit_data))
    (folder / "sensitivity.sp").write_text(deck)
    print(f"sensitivity: {cell} at {body['vcm']} V, {len(DEVICES)} devices shifted by {SHIFT * 1e3:g} mV both ways")
    result = subprocess.run(["ngspice", "-b", "sensitivity.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment(kit_data), timeout=3600)
    (folder / "sensitivity.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.I | re.M):
        raise SimulationError(f"ngspice failed on {folder / 'sensitivity.sp'}; see {folder / 'sensitivity.out'}")
    found = sensitivities(read_offsets(result.stdout), prefix)
    record = {"kit": kit, "cell": cell, "vcm": body["vcm"], "pair_width_um": body["devices"]["input"]["w"],
              "shift_mv": SHIFT * 1e3, "sensitivity": found}
    (folder / "sensitivity.json").write_text(json.dumps(record, indent=2) + "\n")
    for device, value in found.items():
        print(f"sensitivity_{device.lower()} = {value:.5f}")
    return record


def write_figures(kit, records, run_line, out):
    """The committed sensitivity file of a kit from the six comparators' records."""
    by_cell = {record.get("cell"): record for record in records}
    lines = [f"# generated by catkin-sizer sensitivities --kit {kit} from the runs below; do not edit",
             "# Offset of each comparator per volt of one device's threshold shift (the model's delvto), both signs averaged",
             f'run = "{run_line}"', f"shift_mv = {SHIFT * 1e3:g}", ""]
    for name in COMPARATORS:
        record = by_cell.get(f"catkin_cmp_{name}")
        if record is None or record.get("kit") != kit or not isinstance(record.get("sensitivity"), dict):
            raise SensitivityError(f"no sensitivity record of catkin_cmp_{name} on {kit}")
        lines += [f"[comparator.{name}]", f"vcm = {record['vcm']}", f"pair_width_um = {record['pair_width_um']}"]
        for device in DEVICES:
            if device not in record["sensitivity"]:
                raise SensitivityError(f"catkin_cmp_{name}: the record lacks {device}")
            lines.append(f"{device.lower()} = {record['sensitivity'][device]:.5f}")
        lines.append("")
    Path(out).write_text("\n".join(lines))
    return Path(out)


def collect(kit, paths, run_line, out):
    """Write a kit's sensitivity file from the records that the six comparators' runs left."""
    load_kit(kit)
    records = []
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise SensitivityError(f"{path}: no sensitivity record")
        try:
            records.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise SensitivityError(f"{path}: unreadable ({error})") from None
    return write_figures(kit, records, run_line, out)


def read_figures(path):
    """Each comparator's sensitivities, Vcm and pair width from a committed file."""
    data = read_run_file(path, SensitivityError, "no sensitivity file; run make sensitivities")
    table = data.get("comparator")
    if not isinstance(table, dict):
        raise SensitivityError(f"{path}: no [comparator.NAME] tables")
    figures = {}
    for name, values in table.items():
        if name not in COMPARATORS or not isinstance(values, dict):
            raise SensitivityError(f"{path}: comparator.{name} is no comparator of the converter")
        entry = {}
        for key in ["vcm", "pair_width_um"] + [device.lower() for device in DEVICES]:
            entry[key] = number(values, key, f"{path}: comparator.{name}", SensitivityError)
        figures[name] = entry
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catkin_sizer.sensitivity",
                                     description="Measure one comparator's offset sensitivity to each device's gate.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"sensitivity: {error.args[0]} is not set; run this through signoff sim", file=sys.stderr)
        return 2
    try:
        run(arguments.kit, arguments.cell, netlist, header, folder)
    except (KitError, SizingError, SimulationError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
