"""Comparator guard-ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from catkin_sizer.layout.gds import INSTANCE_NAME

COMPARATOR = "catkin_cmp_"
RING_NET = "vss"

# Devices that the ring must hold, by the start of their instance names: the input pair's halves and the latch
GUARDED = ("XINP", "XINN", "XLATCH")

# Kit layers as (layer, datatype), from the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# Conductors from the contact up, each joined to the next. A text on any datatype of a metal's layer number labels
# that metal, as signoff reads labels.
STACK = (
    ("Cont", CONT),
    ("Metal1", METAL1),
    ("Via1", (19, 0)),
    ("Metal2", (10, 0)),
    ("Via2", (29, 0)),
    ("Metal3", (30, 0)),
    ("Via3", (49, 0)),
    ("Metal4", (50, 0)),
    ("Via4", (66, 0)),
    ("Metal5", (67, 0)),
    ("TopVia1", (125, 0)),
    ("TopMetal1", (126, 0)),
    ("TopVia2", (133, 0)),
    ("TopMetal2", (134, 0)),
)
METALS = {layer: name for name, (layer, _) in STACK if "Metal" in name}

# How well a device is guarded, worst first, and what is wrong short of the best
OPEN, UNCONTACTED, UNTIED, TIED = range(4)
PROBLEMS = {
    OPEN: "no closed p-tap ring around {devices}",
    UNCONTACTED: "no contact to Metal1 on the ring around {devices}",
    UNTIED: "the ring around {devices} is not tied to {net}",
}


def region(layout, cell, layer):
    """The flat shapes of a layer under a cell, empty where the layout lacks the layer."""
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def inside_point(polygon):
    """A point inside a polygon: the mean of a convex piece's corners."""
    piece = polygon.decompose_convex()[0]
    corners = list(piece.each_point())
    return db.Point(sum(corner.x for corner in corners) // len(corners),
                    sum(corner.y for corner in corners) // len(corners))


def guarded_devices(layout, cell):
    """The gates (GatPoly over Activ) of each guarded device under the cell, by instance name."""
    devices = {}
    found = db.RecursiveInstanceIterator(layout, cell)
    while not found.at_end():
        name = found.current_inst_element().inst().property(INSTANCE_NAME)
        if isinstance(name, str) and name.startswith(GUARDED):
            device = found.inst_cell()
            gates = region(layout, device, GATPOLY) & region(layout, device, ACTIV)

            # Skip instances without a gate, such as the gate contacts named after their devices, and join the
            # gates of like-named instances, so that no copy escapes the check
            if not gates.is_empty():
                devices[name] = devices.get(name, db.Region()) + gates.transformed(found.trans() * found.inst_trans())
        found.next()
    return devices


def ring_labels(layout, cell):
    """The points and metals of the cell's own texts that name the ring's net."""
    labels = []
    for index in layout.layer_indexes():
        metal = METALS.get(layout.get_info(index).layer)
        if metal is None:
            continue
        for text in cell.shapes(index).each(db.Shapes.STexts):
            if text.text_string.lower() == RING_NET:
                labels.append((text.text_pos, metal))
    return labels


def check_cell(layout, cell):
    """Whether the cell's input pair and latch lie inside a closed p-tap ring tied to its vss label, and why."""
    # Find the guarded devices and their gates
    devices = guarded_devices(layout, cell)
    missing = [f"{prefix}*" for prefix in GUARDED if not any(name.startswith(prefix) for name in devices)]
    if missing:
        return False, (f"no device named {', '.join(missing)}: no instance of that name, read from GDS property "
                       f"{INSTANCE_NAME}, holds a gate")

    # Find the vss label
    labels = ring_labels(layout, cell)
    if not labels:
        return False, f"no {RING_NET} label on metal in the top cell"

    # Trace the p-tap, contacts, vias and metals
    tap = ((region(layout, cell, ACTIV) & region(layout, cell, PSD)) - region(layout, cell, NWELL)
           - region(layout, cell, GATPOLY))
    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = [("tap", tap)] + [(name, region(layout, cell, layer)) for name, layer in STACK]
    for name, shapes in conductors:
        netlist.register(shapes, name)
        netlist.connect(shapes)
    for (_, lower), (_, upper) in zip(conductors, conductors[1:]):
        netlist.connect(lower, upper)
    netlist.extract_netlist()

    # Find the nets that carry the vss label
    layers = dict(conductors)
    tied = set()
    for point, metal in labels:
        net = netlist.probe_net(layers[metal], point)
        if net is not None:
            tied.add(net.cluster_id)
    if not tied:
        return False, f"the {RING_NET} label lies on no metal"

    # Rate each closed p-tap ring by its contacts and its net
    contacted = layers["Cont"] & layers["Metal1"]
    holes = []
    for ring in tap.merged().each():
        if not ring.holes():
            continue
        contacts = db.Region(ring) & contacted
        rating = UNCONTACTED
        if not contacts.is_empty():
            net = netlist.probe_net(tap, inside_point(next(contacts.each())))
            rating = TIED if net is not None and net.cluster_id in tied else UNTIED
        for hole in range(ring.holes()):
            holes.append((db.Region(db.Polygon(list(ring.each_point_hole(hole)))), rating))

    # Rate each device by the best ring whose hole holds all its gates
    ratings = {name: max((rating for hole, rating in holes if (gates - hole).is_empty()), default=OPEN)
               for name, gates in devices.items()}
    if all(rating == TIED for rating in ratings.values()):
        return True, f"ring closed, tied to {RING_NET}, {len(devices)} devices inside"
    reasons = []
    for rating, problem in PROBLEMS.items():
        names = sorted(name for name, found in ratings.items() if found == rating)
        if names:
            reasons.append(problem.format(devices=", ".join(names), net=RING_NET))
    return False, "; ".join(reasons)


def check_file(path):
    """Verdict lines on every comparator cell of a GDS file, and whether all pass."""
    path = Path(path)
    if not path.is_file():
        return [f"guard ring {path}: FAIL (no such file)"], False

    # Read the layout; KLayout refuses a garbled stream with a RuntimeError that ends in the method's name
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        return [f"guard ring {path}: FAIL (not a readable GDS: {reason})"], False

    # Check each comparator cell
    cells = [cell for cell in layout.top_cells() if cell.name.startswith(COMPARATOR)]
    if not cells:
        return [f"guard ring {path}: FAIL (no comparator cell: no top cell is named {COMPARATOR}*)"], False
    lines, passed = [], True
    for cell in cells:
        good, reason = check_cell(layout, cell)
        lines.append(f"guard ring {cell.name}: {'PASS' if good else 'FAIL'} ({reason})")
        passed = passed and good
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m catkin_sizer.checks.guard_ring",
        description="Check that each comparator's input pair and latch lie inside a closed p-tap ring tied to vss.")
    parser.add_argument("gds", nargs="+", help=f"GDS files holding top cells named {COMPARATOR}*")
    arguments = parser.parse_args(argv)

    # Check each file and report as it goes
    passed = True
    for path in arguments.gds:
        print(f"guard ring: reading {path}", flush=True)
        lines, good = check_file(path)
        for line in lines:
            print(line, flush=True)
        passed = passed and good
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
