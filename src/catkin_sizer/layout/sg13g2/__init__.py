"""SG13G2 technology for laygo2"""

import json
from pathlib import Path

import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate
from laygo2.util.transform import Mt

from catkin_sizer.layout.sg13g2.primitives import PrimitiveLibrary, kit_klayout_folder

LIBRARY = "catkin_sg13g2_primitives"
LAYER_MAP = Path(__file__).parent / "sg13g2.layermap"
MANUFACTURING_GRID = 5

# Routing grids: vertical layer, horizontal layer and the via between them
ROUTING_LAYERS = {
    "m1m2": ("Metal1", "Metal2", "via_m1_m2"),
    "m2m3": ("Metal3", "Metal2", "via_m2_m3"),
}

# Vias: bottom and top layer of the kit's via_stack PCell
VIAS = {
    "via_poly_m1": ("GatPoly", "Metal1"),
    "via_m1_m2": ("Metal1", "Metal2"),
    "via_m2_m3": ("Metal2", "Metal3"),
}

# Wire widths: the rule that sets each layer's minimum
WIDTH_RULES = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a"}

# Layers whose outline each template keeps for spacing its neighbours
OUTLINE_LAYERS = ("Activ", "GatPoly", "NWell", "nBuLay")


def read_layer_map(path):
    layers = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            name, purpose, layer, datatype = words
            layers.setdefault(name, {})[purpose] = (int(layer), int(datatype))
    return layers


def union(boxes):
    """The box around KLayout boxes."""
    whole = boxes[0]
    for box in boxes[1:]:
        whole = whole + box
    return whole


def snap(value):
    return int(MANUFACTURING_GRID * round(value / MANUFACTURING_GRID))


def size_name(value):
    return f"{value:g}".replace(".", "p")


def microns(value):
    return f"{value:g}u"


class Technology:
    """SG13G2 for laygo2: layer map, design rules, templates drawn by the kit's PCells, and grids. Units are nm."""

    def __init__(self):
        self.layers = read_layer_map(LAYER_MAP)
        rules_path = kit_klayout_folder() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
        self.rules = json.loads(rules_path.read_text())["drc_rules"]
        self.primitives = PrimitiveLibrary(self.layers)
        self.templates = TemplateLibrary(name=LIBRARY)
        self.outlines = {}

    def rule(self, name):
        """A rule of the kit's DRC deck in nm."""
        return snap(self.rules[name] * 1000)

    def transistor(self, kind, width, length, fingers):
        """An nmos or pmos PCell with total width and length in um; pins sd0.. are its strips, g0.. its gates."""
        name = f"{kind}_w{size_name(width)}_l{size_name(length)}_ng{fingers}"
        if name not in self.templates:
            cell = self.primitives.draw(name, kind, {"w": microns(width), "l": microns(length), "ng": str(fingers)})
            strips = self.primitives.boxes(cell, "Metal1")
            gates = self.primitives.boxes(cell, "GatPoly")
            if len(strips) != fingers + 1 or len(gates) != fingers:
                raise ValueError(f"{name}: the PCell drew {len(strips)} strips and {len(gates)} gates")
            pins = {f"sd{i}": self._pin(box, "Metal1", f"sd{i}") for i, box in enumerate(strips)}
            pins |= {f"g{i}": self._pin(box, "GatPoly", f"g{i}") for i, box in enumerate(gates)}
            self._add(name, cell, pins)
        return self.templates[name]

    def tap(self, kind, width, length):
        """A ptap1 or ntap1 PCell, width along x and length along y in um; its pin tie is its Metal1."""
        name = f"{kind}_w{size_name(width)}_l{size_name(length)}"
        if name not in self.templates:
            cell = self.primitives.draw(name, kind, {"w": microns(width), "l": microns(length)})
            metal = union(self.primitives.boxes(cell, "Metal1"))
            self._add(name, cell, {"tie": self._pin(metal, "Metal1", "tie")})
        return self.templates[name]

    def via(self, name):
        """A one-cut via_stack PCell, centred on its origin."""
        if name not in self.templates:
            bottom, top = VIAS[name]
            parameters = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
            cell = self.primitives.draw(name, "via_stack", parameters)
            template = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=np.zeros((2, 2), dtype=int))
            self.templates.append(template)
            self.outlines[name] = {layer: self.primitives.boxes(cell, layer)[0] for layer in (bottom, top)}
        return self.templates[name]

    def via_pad(self, name, layer):
        """The pad that a via draws on one of its layers, as width and height."""
        self.via(name)
        box = self.outlines[name][layer]
        return box.width(), box.height()

    def outline(self, instance, layer):
        """The box of a layer of a placed template, as [[left, bottom], [right, top]]."""
        box = self.outlines[instance.cellname][layer]
        corners = np.array([[box.left, box.bottom], [box.right, box.top]])
        return np.sort(instance.xy + corners @ Mt(instance.transform).T, axis=0)

    def placement_grid(self):
        """Places instances on the kit's manufacturing grid."""
        return PlacementGrid(name="placement", vgrid=self._axis("placement_x", [0], 0, MANUFACTURING_GRID),
                             hgrid=self._axis("placement_y", [0], 0, MANUFACTURING_GRID))

    def routing_grid(self, name, xs, ys):
        """A routing grid whose vertical tracks lie at xs and horizontal tracks at ys, in nm from the cell's origin."""
        vertical, horizontal, via = ROUTING_LAYERS[name]
        xs, ys = sorted({int(x) for x in xs}), sorted({int(y) for y in ys})
        template = self.via(via)

        # End horizontal wires over the via pads; vertical wires end at via centres and their pads cover them
        pad_length = self.via_pad(via, horizontal)[0]

        def repeat(value, count, dtype=int):
            return CircularMapping(elements=[value] * count, dtype=dtype)

        return RoutingGrid(
            name=name,
            vgrid=self._axis(f"{name}_x", xs, xs[0], xs[-1] + 1),
            hgrid=self._axis(f"{name}_y", ys, ys[0], ys[-1] + 1),
            vwidth=repeat(self.rule(WIDTH_RULES[vertical]), len(xs)),
            hwidth=repeat(self.rule(WIDTH_RULES[horizontal]), len(ys)),
            vextension=repeat(0, len(xs)),
            hextension=repeat(pad_length // 2, len(ys)),
            vextension0=repeat(0, len(xs)),
            hextension0=repeat(pad_length // 2, len(ys)),
            vlayer=repeat([vertical, "drawing"], len(xs), object),
            hlayer=repeat([horizontal, "drawing"], len(ys), object),
            pin_vlayer=repeat([vertical, "pin"], len(xs), object),
            pin_hlayer=repeat([horizontal, "pin"], len(ys), object),
            viamap=CircularMappingArray(elements=[[template] * len(ys)] * len(xs), dtype=object),
            xcolor=repeat(None, len(xs), object),
            ycolor=repeat(None, len(ys), object),
            primary_grid="horizontal",
        )

    def write_library(self, path):
        """Write every primitive drawn so far to one GDS library."""
        return self.primitives.write(path)

    def _add(self, name, cell, pins):
        area = union(self.primitives.boxes(cell, "Activ"))
        bbox = np.array([[area.left, area.bottom], [area.right, area.top]])
        self.templates.append(NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=bbox, pins=pins))
        self.outlines[name] = {}
        for layer in OUTLINE_LAYERS:
            boxes = self.primitives.boxes(cell, layer)
            if boxes:
                self.outlines[name][layer] = union(boxes)

    @staticmethod
    def _pin(box, layer, name):
        return Pin(xy=[[box.left, box.bottom], [box.right, box.top]], layer=[layer, "drawing"], netname=name)

    @staticmethod
    def _axis(name, elements, start, stop):
        return OneDimGrid(name=name, scope=[start, stop], elements=elements)
