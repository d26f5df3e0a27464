"""laygo2 designs written to GDS through KLayout"""

from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

# laygo2 transforms as KLayout's simple ones
TRANSFORMS = {
    "R0": db.Trans.R0,
    "R90": db.Trans.R90,
    "R180": db.Trans.R180,
    "R270": db.Trans.R270,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
    "MXY": db.Trans.M45,
}

# GDS property attribute that carries an instance's name, the one that Magic writes
INSTANCE_NAME = 61


def box(corners, horizontal=0, vertical=0):
    (left, bottom), (right, top) = np.sort(np.asarray(corners), axis=0)
    return db.Box(int(left - horizontal), int(bottom - vertical), int(right + horizontal), int(top + vertical))


def write_design(design, layers, library, path):
    """Write a laygo2 design as the one top cell of a GDS file, with the primitive cells of the GDS library merged in.
    Each instance carries its laygo2 name in the property INSTANCE_NAME.

    layers maps laygo2 layer names and purposes to GDS layers and datatypes. Coordinates are nm.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(library))
    top = layout.create_cell(design.cellname)

    def layer(name, purpose):
        return layout.layer(*layers[name][purpose])

    for name, element in design.items():
        # Place an instance of a primitive cell, named by a property
        if type(element) is Instance:
            if element.shape is not None:
                raise ValueError(f"{name}: arrayed instances are not written")
            cell = layout.cell(element.cellname)
            if cell is None:
                raise ValueError(f"{name}: the library {library} has no cell {element.cellname}")
            x, y = (int(value) for value in element.xy)
            placement = db.CellInstArray(cell.cell_index(), db.Trans(x, y) * TRANSFORMS[element.transform])
            top.insert(placement, layout.properties_id({INSTANCE_NAME: name}))

        # Draw a wire or a shape
        elif type(element) is Rect:
            shape = box(element.xy, element.hextension, element.vextension)
            top.shapes(layer(*element.layer)).insert(shape)

        # Draw a pin and label it with its net on the layer's label purpose
        elif type(element) is Pin:
            shape = box(element.xy)
            top.shapes(layer(*element.layer)).insert(shape)
            top.shapes(layer(element.layer[0], "label")).insert(db.Text(element.netname, db.Trans(shape.center())))

        else:
            raise ValueError(f"{name}: laygo2 {type(element).__name__} objects are not written")

    # Keep the primitives that the design places
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
