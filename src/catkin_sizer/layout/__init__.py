"""Layout generators"""

from pathlib import Path

from catkin_sizer.design import load_design
from catkin_sizer.kits import KitError

LAYOUT_KITS = ("sg13g2",)
PRIMITIVES = Path("primitives") / "sg13g2_primitives.gds"


def build_layouts(kit, root=".", out="build/gds"):
    """Write a GDS for each cell of the kit's design point that has a generator; return the paths written."""
    design = load_design(kit, root)
    if kit not in LAYOUT_KITS:
        raise KitError(f"no layout generators for kit '{kit}': only {', '.join(LAYOUT_KITS)} has them")

    from catkin_sizer.layout.comparator import draw_comparator
    from catkin_sizer.layout.gds import write_design
    from catkin_sizer.layout.sg13g2 import Technology

    generators = {"comparator": draw_comparator}
    tech = Technology()
    folder = Path(out)

    # Plan and draw every cell, so that the primitive library holds all their sizes
    designs = [generators[body["template"]](tech, cell, body["devices"])
               for cell, body in design["cells"].items() if body["template"] in generators]

    # Write the primitives once, then each cell with them merged in
    library = tech.write_library(folder / PRIMITIVES)
    written = [library]
    for cell_design in designs:
        written.append(write_design(cell_design, tech.layers, library, folder / f"{cell_design.cellname}.gds"))
    return written
