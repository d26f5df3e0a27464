"""Kit PCells drawn by KLayout"""

import importlib
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from catkin_sizer.kits import KitError

PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


def kit_klayout_folder():
    root = os.environ.get("PDK_ROOT")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" if root else None
    if folder is None or not (folder / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError("the IHP SG13G2 kit was not found: set PDK_ROOT to the folder that holds ihp-sg13g2")
    return folder


def load_pcell_library():
    """Register the kit's PCell library and technology in this process, as KLayout's autorun macro of the kit does."""
    if db.Library.library_by_name(PCELL_LIBRARY) is not None:
        return
    folder = kit_klayout_folder()

    # Register the technology
    technology = db.Technology()
    technology.load(str(folder / "tech" / "sg13g2.lyt"))
    db.Technology.register_technology(technology)

    # Put the kit's Python packages on the path
    for path in (folder / "python", folder / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # Import the library in a private temporary folder and without bytecode.
    # The import writes preprocessed modules under fixed names in the temporary folder, which two builds at
    # once would share, and it would leave bytecode in the kit.
    saved = tempfile.tempdir, sys.dont_write_bytecode
    with tempfile.TemporaryDirectory(prefix="catkin_pcells_") as scratch:
        tempfile.tempdir, sys.dont_write_bytecode = scratch, True
        try:
            importlib.import_module("sg13g2_pycell_lib")
        finally:
            tempfile.tempdir, sys.dont_write_bytecode = saved


class PrimitiveLibrary:
    """Static copies of the kit's PCells, one cell for each size, and the shapes read back from them."""

    def __init__(self, layers):
        load_pcell_library()
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY

    def draw(self, name, pcell, parameters):
        """The static cell called name, drawn once by the kit's PCell with the parameters."""
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        variant = self.layout.create_cell(pcell, PCELL_LIBRARY, parameters)
        if variant is None:
            raise KitError(f"the kit's library {PCELL_LIBRARY} has no PCell {pcell}")

        # Copy the variant to a plain cell and drop the library's proxy
        cell = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        self.layout.delete_cell(variant.cell_index())
        cell.name = name
        cell.flatten(True)
        return cell

    def boxes(self, cell, layer):
        """The merged shapes of a drawing layer in the cell, as boxes from left to right, then bottom to top."""
        index = self.layout.find_layer(*self.layers[layer]["drawing"])
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path
