"""Testbenches generated from the design point"""

from pathlib import Path

import jinja2

from catkin_sizer.design import DesignError, load_design
from catkin_sizer.kits import load_kit
from catkin_sizer.netlist import TEMPLATE_FOLDER, render_cell

DAC_PRINT_STEP_PS = 2


def comparators(design):
    """Each comparator cell's name and its own Vcm, comparator 5 first."""
    found = []
    for cell, body in design["cells"].items():
        if body.get("template") == "comparator":
            name = cell.removeprefix("catkin_cmp_")
            found.append({"name": name, "index": int(name[1:]), "vcm": body["vcm"]})
    return sorted(found, key=lambda comparator: -comparator["index"])


def extra_load(design):
    """Each top plate's fixed load to ground at tt that is not a comparator, as the vcm testbench's capacitor."""
    load = design["top_plate_load"]["tt"]
    return f"{load['switch_ff'] + load['calibration_switch_ff'] + load['wiring_ff']:.4g}f"


def extra_coupling(design):
    """The coupling between the top plates at tt that is not a comparator's, as the vcm testbench's capacitor."""
    load = design["top_plate_load"]["tt"]
    return f"{load['calibration_switch_coupling_ff'] + load['wiring_coupling_ff']:.4g}f"


def wiring_load(design):
    """Each top plate's wiring allowance to ground, beside the drawn switches that the vcm testbench places."""
    return f"{design['top_plate_load']['tt']['wiring_ff']:.4g}f"


def wiring_coupling(design):
    """The wiring allowance between the top plates, beside the drawn calibration switch."""
    return f"{design['top_plate_load']['tt']['wiring_coupling_ff']:.4g}f"


def dac_bench(design):
    """The DAC testbench's timing, in proportion to the period: the window of each bit, the comparator-like edge
    and the print step."""
    scale = (1 / design["rate"]) / 5e-9
    return {"window": 1e-9 * scale, "edge_ps": design["dac"]["edge_ps"], "print_step_ps": round(DAC_PRINT_STEP_PS * scale)}


def cell_nets(kit, design, cell):
    """A cell's inner nets and its ports, from its netlist as the design point renders it."""
    text = render_cell(kit, cell, design["cells"][cell])
    ports, nets = [], []
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            ports = words[2:]
        elif words and words[0][:1].upper() == "X":
            for net in [word for word in words[1:] if "=" not in word][:-1]:
                if net not in nets:
                    nets.append(net)
    if not ports:
        raise DesignError(f"{cell}: no .subckt line in its netlist")
    return {"ports": ports, "inner": [net for net in nets if net not in ports]}


def render(deck, kit, chosen, design=None):
    """One testbench for the given comparators, each a table of name, index and Vcm, and the design point."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_FOLDER), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    extras = {"design": design, "extra_load": extra_load(design), "extra_coupling": extra_coupling(design),
              "wiring_load": wiring_load(design), "wiring_coupling": wiring_coupling(design),
              "dac": dac_bench(design)} if design else {}
    if deck == "bootstrap":
        extras["bootstrap_nets"] = cell_nets(kit, design, "catkin_bootstrap")
    return environment.get_template(f"benches/{deck}.sp.j2").render(kit=kit, comparators=chosen,
                                                                   benches=load_kit(kit)["benches"], **extras)


def write_testbenches(kit="sg13g2", root=".", out=None, progress=print):
    """Render the kit's generated testbenches for the design point's comparators."""
    design = load_design(kit, root)
    folder = Path(out) if out else Path(root) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for deck in load_kit(kit)["benches"]["generated"]:
        text = render(deck, kit, comparators(design), design)
        path = folder / f"{deck}.sp"
        path.write_text(text)
        progress(f"testbenches: wrote {path}")
        written.append(path)
    return written
