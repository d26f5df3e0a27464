"""Testbenches of the six comparators"""

from pathlib import Path

import jinja2

from catkin_sizer.design import load_design
from catkin_sizer.kits import load_kit
from catkin_sizer.netlist import TEMPLATE_FOLDER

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


def dac_bench(design):
    """The DAC testbench's timing, in proportion to the period: the window of each bit, the comparator-like edge
    and the print step."""
    scale = (1 / design["rate"]) / 5e-9
    return {"window": 1e-9 * scale, "edge_ps": design["dac"]["edge_ps"], "print_step_ps": round(DAC_PRINT_STEP_PS * scale)}


def render(deck, kit, chosen, design=None):
    """One testbench for the given comparators, each a table of name, index and Vcm, and the design point."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_FOLDER), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    extras = {"design": design, "extra_load": extra_load(design), "extra_coupling": extra_coupling(design),
              "dac": dac_bench(design)} if design else {}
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
