"""gm/ID tables from batch ngspice sweeps"""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from catkin_sizer.kits import load_kit, pdk_folder
from catkin_sizer.simulate import SimulationError, expand, ngspice_version, prepare_folder, run_decks

QUANTITIES = ("id", "gm", "gds", "gmb", "vt", "cgg", "cgs", "cgd", "cdd", "sth", "sfl")
VGS_STEP = 0.01
PROCESSES = ("tt", "ss", "ff")
GRIDS = ("full", "sizer")

# Terminal step of the device copies. The models' own gm reads inner nodes, inside the series resistors.
TERMINAL_STEP = 0.001
COPIES = (("gate", "up"), ("gate", "down"), ("drain", "up"), ("drain", "down"), ("bulk", "up"), ("bulk", "down"))

# Saved operating-point variables
SAVED = {
    "sg13g2": ("ids", "vth", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "sid", "sfl"),
    "sky130": ("id", "vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd"),
}


# Drain table of the switch device: finger widths as shares of the kit's largest finger
# Interpolate in the finger width. The kit's diffusion areas and perimeters grow linearly with it at a fixed count.
DRAIN_SHARES = (0.25, 0.5, 1.0)
DRAIN_STEP = 0.05
DRAIN_VARIABLES = ("cdd", "cgdol", "cjd", "cgdo", "capbd")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    device: str
    process: str
    temperature: int
    length: float
    vsb: float

    @property
    def name(self):
        return f"{self.device}_{self.process}_{self.temperature}C_L{self.length:g}_VSB{self.vsb:g}"


@dataclass(frozen=True)
class Grid:
    """The corners, lengths and source-bulk voltages of one device's tables."""
    corners: tuple
    lengths: tuple
    vsb: tuple


def device_settings(kit_data, device):
    devices = kit_data["tables"]["devices"]
    if device not in devices:
        raise TableError(f"kit {kit_data['name']} has no table device {device!r}: it has {', '.join(devices)}")
    return devices[device]


def grid_of(kit_data, device, grid):
    """The points of a named grid: 'full' for every point, 'sizer' for the points that the sizer reads."""
    settings = device_settings(kit_data, device)
    tables = kit_data["tables"]
    if grid == "full":
        corners = tuple((process, temperature) for process in PROCESSES for temperature in tables["temperatures"])
        return Grid(corners, tuple(settings["lengths"]), tuple(tables["vsb"]))
    if grid == "sizer":
        corners = tuple((process, temperature) for process, temperature in tables["sizer_corners"])
        return Grid(corners, tuple(settings["sizer_lengths"]), tuple(settings["sizer_vsb"]))
    raise TableError(f"unknown grid {grid!r}: the grids are {', '.join(GRIDS)}")


def vgs_axis(settings):
    count = int(round(settings["vgs_max"] / VGS_STEP)) + 1
    return np.round(np.arange(count) * VGS_STEP, 6)


def table_name(device, process, temperature):
    return f"{device}_{process}_{temperature}C.npz"


def model_lines(kit_data, device, process, mismatch=False):
    """The model statements of one device at one process corner, and the files that they read."""
    settings = device_settings(kit_data, device)
    root = Path(expand(kit_data["model_root"]))
    if kit_data["name"] == "sg13g2":
        section = settings["mismatch_section"] if mismatch else f"mos_{process}"
        library = root / settings["model_file"]
        return [f".lib {library} {section}"], [str(library)]
    includes = kit_data["tables"]["includes"]
    files = [root / name for name in includes[process] + includes["common"]]
    lines = [
        f".param mc_mm_switch={1 if mismatch else 0}",
        ".param mc_pr_switch=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in files]
    return lines, [str(path) for path in files]


def instance_line(kit_data, device, name, drain, gate, source, bulk, width, length, fingers=1):
    if kit_data["name"] == "sg13g2":
        return f"{name} {drain} {gate} {source} {bulk} {device} w={width:g}u l={length:g}u ng={fingers}"
    return f"{name} {drain} {gate} {source} {bulk} {device} w={width:g} l={length:g} nf={fingers}"


def copy_source(index, terminal, direction):
    return f"vd{index}{terminal[0]}{direction[0]}"


def sweep_deck(kit_data, sweep, noise=True):
    """One ngspice deck: eight devices at the eight VDS values, VGS swept, at one L and VSB."""
    settings = device_settings(kit_data, sweep.device)
    sign = 1 if settings["polarity"] == "n" else -1
    vds_values = settings["vds"]
    models, _ = model_lines(kit_data, sweep.device, sweep.process)
    lines = [f"* gm/ID sweep of {sweep.device} at {sweep.process}, {sweep.temperature} C, L = {sweep.length:g} um, VSB = {sweep.vsb:g} V"]
    lines += models
    lines.append(f".temp {sweep.temperature}")

    # Devices and drains
    for index, vds in enumerate(vds_values, 1):
        lines.append(instance_line(kit_data, sweep.device, f"x{index}", f"d{index}", "g", "0", "b", 1, sweep.length))
        lines.append(f"vd{index} d{index} 0 {sign * vds:g}")
    lines.append("vg g 0 dc 0 ac 1")
    lines.append(f"vb b 0 {-sign * sweep.vsb:g}")

    # Copies with one terminal moved
    lines.append(f"vgateup gateup g {sign * TERMINAL_STEP:g}")
    lines.append(f"vgatedown gatedown g {-sign * TERMINAL_STEP:g}")
    lines.append(f"vbulkup bulkup b {-sign * TERMINAL_STEP:g}")
    lines.append(f"vbulkdown bulkdown b {sign * TERMINAL_STEP:g}")
    for index, vds in enumerate(vds_values, 1):
        for terminal, direction in COPIES:
            step = TERMINAL_STEP if direction == "up" else -TERMINAL_STEP
            drain_voltage = vds + step if terminal == "drain" else vds
            gate = f"gate{direction}" if terminal == "gate" else "g"
            bulk = f"bulk{direction}" if terminal == "bulk" else "b"
            source = copy_source(index, terminal, direction)
            node = f"d{index}{terminal[0]}{direction[0]}"
            lines.append(instance_line(kit_data, sweep.device, f"x{index}{terminal[0]}{direction[0]}", node, gate, "0", bulk,
                                       1, sweep.length))
            lines.append(f"{source} {node} 0 {sign * drain_voltage:g}")

    # Drain currents summed into one output for the noise analyses
    lines.append("h1 o1 0 vd1 1")
    for index in range(2, len(vds_values) + 1):
        lines.append(f"h{index} o{index} o{index - 1} vd{index} 1")

    # Sweep and save
    saves = " ".join(f"@{settings['instance'].format(name=f'x{index}')}[{name}]"
                     for index in range(1, len(vds_values) + 1) for name in SAVED[kit_data["name"]])
    currents = " ".join(f"i({copy_source(index, terminal, direction)})"
                        for index in range(1, len(vds_values) + 1) for terminal, direction in COPIES)
    lines.append(".control")
    lines.append(f"save {saves} {currents}")
    lines.append(f"dc vg 0 {sign * settings['vgs_max']:g} {sign * VGS_STEP:g}")
    lines.append("write run.raw")
    if noise and kit_data["tables"]["noise"] == "analysis":
        lines += noise_loop(kit_data, sweep, settings, sign)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_loop(kit_data, sweep, settings, sign):
    """A noise analysis at every VGS; each device's channel and flicker parts are read at 1 Hz."""
    count = len(vgs_axis(settings))
    devices = range(1, len(settings["vds"]) + 1)
    names = []
    for index in devices:
        instance = settings["instance"].format(name=f"x{index}")
        names += [f"onoise.{instance}.id", f"onoise.{instance}.1overf"]

    # Save only the parts that are read, which makes each analysis ten times faster
    lines = ["delete all", f"save onoise_total {' '.join(names)}", "set sqrnoise", "set appendwrite", "set wr_singlescale"]
    lines += ["setplot const", "let point = 0", f"while point < {count}",
              f"  alter vg dc = {sign * VGS_STEP:g} * point",
              f"  noise v(o{len(settings['vds'])}) vg lin 2 1 2 1",
              "  setplot previous",
              f"  wrdata noise.txt {' '.join(names)}",
              "  destroy all",
              "  setplot const",
              "  let point = point + 1",
              "end"]
    return lines


def plain_name(name):
    """A vector's name without ngspice's i( ), v( ) and @ decorations."""
    name = name.strip().lower()
    if name[:2] in ("i(", "v(") and name.endswith(")"):
        name = name[2:-1]
    return name.lstrip("@")


def read_raw(path, names, points):
    """Read the saved vectors of a sweep, and fail on a file that is missing, short or garbled."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        traces = {plain_name(name): raw.get_wave(name) for name in raw.get_trace_names()}
    except Exception as error:
        raise TableError(f"{path}: unreadable raw file ({error.__class__.__name__}: {error})") from error
    values = {}
    for name in names:
        key = plain_name(name)
        if key not in traces:
            raise TableError(f"{path}: no vector {name}")
        wave = np.real(np.asarray(traces[key]))
        if wave.shape != (points,):
            raise TableError(f"{path}: vector {name} has {wave.size} points, not {points}")
        if not np.all(np.isfinite(wave)):
            raise TableError(f"{path}: vector {name} holds values that are not finite")
        values[name] = wave
    return values


def read_noise(path, devices, points):
    """Read the noise analyses' text: two rows a VGS point, at 1 Hz and 2 Hz, each with a channel and a
    flicker density (A2/Hz) a device. The kit can give a negative channel density, which is kept as it is."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no noise results")
    lines = path.read_text().splitlines()
    if len(lines) != 2 * points:
        raise TableError(f"{path}: {len(lines)} lines, not {2 * points}")
    thermal = np.zeros((devices, points))
    flicker = np.zeros((devices, points))
    for number, line in enumerate(lines):
        try:
            fields = [float(field) for field in line.split()]
            if len(fields) != 1 + 2 * devices or fields[0] != 1 + number % 2:
                raise ValueError
        except ValueError:
            raise TableError(f"{path}:{number + 1}: unparsed line {line[:80]!r}") from None
        if number % 2 == 0:
            values = np.array(fields[1:])
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}:{number + 1}: a density that is not finite")
            thermal[:, number // 2] = values[0::2]
            flicker[:, number // 2] = values[1::2]
    return thermal, flicker


def read_sweep(kit_data, sweep, folder, noise=True):
    """The quantities of one sweep, shaped (VDS, VGS), per 1 um of width. Noise that was not analysed is NaN."""
    settings = device_settings(kit_data, sweep.device)
    sign = 1 if settings["polarity"] == "n" else -1
    points = len(vgs_axis(settings))
    devices = len(settings["vds"])
    names = SAVED[kit_data["name"]]
    saved = [f"{settings['instance'].format(name=f'x{index}')}[{name}]" for index in range(1, devices + 1) for name in names]
    currents = [f"i({copy_source(index, terminal, direction)})" for index in range(1, devices + 1) for terminal, direction in COPIES]
    raw = read_raw(Path(folder) / "run.raw", saved + currents, points)

    # Gather each operating-point variable into (VDS, VGS)
    def variable(name):
        return np.array([raw[f"{settings['instance'].format(name=f'x{index}')}[{name}]"] for index in range(1, devices + 1)])

    # Drain current of each copy
    def copy_current(terminal, direction):
        return np.array([-sign * raw[f"i({copy_source(index, terminal, direction)})"] for index in range(1, devices + 1)])

    result = {}
    if kit_data["name"] == "sg13g2":
        result["id"] = np.abs(variable("ids"))
        result["cgg"] = variable("cgg") + variable("cgsol") + variable("cgdol")
        result["cgs"] = variable("cgs") + variable("cgsol")
        result["cgd"] = variable("cgd") + variable("cgdol")
        result["cdd"] = drain_load(kit_data, variable)
        result["sth"] = variable("sid")
        result["sfl"] = variable("sfl")
    else:
        # BSIM4 gives cgs and cgd as matrix terms, negative for a positive capacitance
        result["id"] = np.abs(variable("id"))
        result["cgg"] = variable("cgg") + variable("cgso") + variable("cgdo")
        result["cgs"] = -variable("cgs") + variable("cgso")
        result["cgd"] = -variable("cgd") + variable("cgdo")
        result["cdd"] = drain_load(kit_data, variable)
        if noise:
            result["sth"], result["sfl"] = read_noise(Path(folder) / "noise.txt", devices, points)
        else:
            result["sth"] = result["sfl"] = np.full((devices, points), np.nan)

    # Differentiate at the terminals
    step = 2 * TERMINAL_STEP
    result["gm"] = (copy_current("gate", "up") - copy_current("gate", "down")) / step
    result["gds"] = (copy_current("drain", "up") - copy_current("drain", "down")) / step
    result["gmb"] = (copy_current("bulk", "down") - copy_current("bulk", "up")) / step
    result["vt"] = np.abs(variable("vth"))
    return result


def drain_load(kit_data, variable):
    """A drain's whole load from the saved operating-point variables: intrinsic, overlap and junction."""
    if kit_data["name"] == "sg13g2":
        return variable("cdd") + variable("cgdol") + variable("cjd")
    return variable("cdd") + variable("cgdo") + variable("capbd")


def drain_name(device, process, temperature):
    return f"{device}_drain_{process}_{temperature}C.npz"


def drain_axes(kit_data, device):
    """The finger counts, finger widths (um) and drain voltages of the switch device's drain table."""
    settings = device_settings(kit_data, device)
    widths = tuple(round(share * kit_data["sizer"]["switch_finger_max"], 6) for share in DRAIN_SHARES)
    count = int(round(max(settings["vds"]) / DRAIN_STEP)) + 1
    fingers = tuple(range(1, kit_data["sizer"]["switch_drain_fingers"] + 1))
    return fingers, widths, np.round(np.arange(count) * DRAIN_STEP, 6)


def drain_deck(kit_data, device, process, temperature, length):
    """One ngspice deck: the switch device off, drawn at every finger count and finger width, drain swept."""
    settings = device_settings(kit_data, device)
    sign = 1 if settings["polarity"] == "n" else -1
    fingers, widths, vds = drain_axes(kit_data, device)
    models, _ = model_lines(kit_data, device, process)
    lines = [f"* drain load of {device} off at {process}, {temperature} C, L = {length:g} um, by fingers and finger width"]
    lines += models
    lines.append(f".temp {temperature}")
    names = []
    for count in fingers:
        for index, width in enumerate(widths):
            name = f"x{count}w{index}"
            names.append(name)
            lines.append(instance_line(kit_data, device, name, "d", "0", "0", "0", round(count * width, 6), length, count))
    lines.append("vd d 0 0")
    saves = " ".join(f"@{settings['instance'].format(name=name)}[{variable}]" for name in names
                     for variable in SAVED[kit_data["name"]] if variable in DRAIN_VARIABLES)
    lines += [".control", f"save {saves}", f"dc vd 0 {sign * vds[-1]:g} {sign * DRAIN_STEP:g}", "write run.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_drain(kit_data, device, folder):
    """The drain load of every drawn switch device, shaped (fingers, finger widths, VDS), in F."""
    settings = device_settings(kit_data, device)
    fingers, widths, vds = drain_axes(kit_data, device)
    names = [f"x{count}w{index}" for count in fingers for index in range(len(widths))]
    saved = [f"{settings['instance'].format(name=name)}[{variable}]" for name in names
             for variable in SAVED[kit_data["name"]] if variable in DRAIN_VARIABLES]
    raw = read_raw(Path(folder) / "run.raw", saved, len(vds))
    load = np.zeros((len(fingers), len(widths), len(vds)))
    for position, name in enumerate(names):
        load[position // len(widths), position % len(widths)] = drain_load(
            kit_data, lambda variable: raw[f"{settings['instance'].format(name=name)}[{variable}]"])
    return load


def build_drain_tables(kit_data, out, corners, workers=None, progress=print, generator=None):
    """Draw the switch device's drain table at each corner."""
    device = kit_data["devices"]["switch"]
    length = kit_data["sizer"]["switch_length"]
    fingers, widths, vds = drain_axes(kit_data, device)
    runs = []
    for process, temperature in corners:
        folder = prepare_folder(out / "runs" / f"{device}_drain_{process}_{temperature}C", kit_data)
        for stale in ("run.raw", "run.log"):
            (folder / stale).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(drain_deck(kit_data, device, process, temperature, length))
        runs.append((process, temperature, folder))
    progress(f"tables: {len(runs)} ngspice runs for the drain load of {device}")
    run_decks([folder / "deck.sp" for _, _, folder in runs], kit_data, workers, progress, label="drain tables")
    written = []
    for process, temperature, folder in runs:
        _, files = model_lines(kit_data, device, process)
        header = {"generator": generator, "kit": kit_data["name"], "device": device, "process": process,
                  "temperature": temperature, "length_um": length, "model_files": files, "ngspice": ngspice_version(),
                  "bias": "gate, source and bulk at ground", "units": {"finger_width": "um", "vds": "V", "cdd": "F"}}
        path = out / drain_name(device, process, temperature)
        np.savez_compressed(path, header=np.array(json.dumps(header)), fingers=np.array(fingers, dtype=float),
                            finger_width=np.array(widths, dtype=float), vds=vds,
                            cdd=read_drain(kit_data, device, folder))
        (folder / "run.raw").unlink(missing_ok=True)
        progress(f"tables: wrote {path}")
        written.append(path)
    return written


def build_tables(kit, grid="sizer", out=None, workers=None, devices=None, custom_grid=None, progress=print, generator=None):
    """Sweep every device of a kit at every corner of a grid, and write a table per device and corner."""
    kit_data = load_kit(kit)
    pdk_folder(kit_data)
    out = Path(out or Path("build") / "tables" / kit)
    devices = devices or list(kit_data["tables"]["devices"])
    version = ngspice_version()
    generator = generator or f"catkin-sizer tables --kit {kit} --grid {grid}"
    plans = {device: custom_grid or grid_of(kit_data, device, grid) for device in devices}
    if custom_grid is not None:
        grid = "custom"

    # Skip noise on the sizer's grid, where it takes most of a SKY130 sweep
    noise = grid != "sizer"
    noise_method = kit_data["tables"]["noise"]
    if not noise and noise_method == "analysis":
        noise_method = "none on the sizer grid"

    # Write every deck in a folder of its own
    decks = []
    sweeps = []
    for device, points in plans.items():
        for process, temperature in points.corners:
            for length in points.lengths:
                for vsb in points.vsb:
                    sweep = Sweep(device, process, temperature, length, vsb)
                    folder = prepare_folder(out / "runs" / sweep.name, kit_data)
                    for stale in ("run.raw", "noise.txt", "run.log"):
                        (folder / stale).unlink(missing_ok=True)
                    (folder / "deck.sp").write_text(sweep_deck(kit_data, sweep, noise))
                    decks.append(folder / "deck.sp")
                    sweeps.append((sweep, folder))
    progress(f"tables: {len(decks)} ngspice runs for {kit} on the {grid} grid, {workers or os.cpu_count()} at a time")
    run_decks(decks, kit_data, workers, progress, label="tables")

    # Gather each device and corner into one table
    written = []
    for device, points in plans.items():
        settings = device_settings(kit_data, device)
        for process, temperature in points.corners:
            shape = (len(points.lengths), len(points.vsb), len(settings["vds"]), len(vgs_axis(settings)))
            arrays = {name: np.zeros(shape) for name in QUANTITIES}
            for sweep, folder in sweeps:
                if (sweep.device, sweep.process, sweep.temperature) != (device, process, temperature):
                    continue
                position = (points.lengths.index(sweep.length), points.vsb.index(sweep.vsb))
                for name, values in read_sweep(kit_data, sweep, folder, noise).items():
                    arrays[name][position] = values
            _, files = model_lines(kit_data, device, process)
            header = {
                "generator": generator,
                "kit": kit,
                "device": device,
                "polarity": settings["polarity"],
                "process": process,
                "temperature": temperature,
                "grid": grid,
                "model_files": files,
                "ngspice": version,
                "noise": noise_method,
                "width_um": 1.0,
                "units": {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vt": "V", "cgg": "F", "cgs": "F", "cgd": "F",
                          "cdd": "F", "sth": "A2/Hz", "sfl": "A2/Hz at 1 Hz"},
            }
            path = out / table_name(device, process, temperature)
            out.mkdir(parents=True, exist_ok=True)
            np.savez_compressed(path, header=np.array(json.dumps(header)), length=np.array(points.lengths, dtype=float),
                                vsb=np.array(points.vsb, dtype=float), vds=np.array(settings["vds"], dtype=float),
                                vgs=vgs_axis(settings), **arrays)
            progress(f"tables: wrote {path}")
            written.append(path)

    # Drop the raw files once read, which hold most of a full build's gigabyte
    for _, folder in sweeps:
        (folder / "run.raw").unlink(missing_ok=True)

    # Draw the switch's drain load at the corners of its gm/ID tables
    switch = kit_data["devices"]["switch"]
    if switch in plans:
        written += build_drain_tables(kit_data, out, plans[switch].corners, workers, progress, generator)
    return written


__all__ = ["QUANTITIES", "TableError", "build_drain_tables", "drain_axes", "drain_deck", "drain_name", "read_drain", "SimulationError", "Sweep", "Grid", "build_tables", "grid_of", "sweep_deck",
           "read_raw", "read_noise", "read_sweep", "model_lines", "table_name"]
