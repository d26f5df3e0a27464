"""Kit descriptions"""

import os
import tomllib
from pathlib import Path

KIT_FOLDER = Path(__file__).parent
KIT_NAMES = ("sg13g2", "sky130")


class KitError(ValueError):
    pass


def load_kit(name):
    if name not in KIT_NAMES:
        raise KitError(f"unknown kit '{name}': the kits are {', '.join(KIT_NAMES)}")
    with open(KIT_FOLDER / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def pdk_folder(kit_data):
    """The kit's folder under $PDK_ROOT, checked before any command reads the kit's files."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: set it to the folder that holds {kit_data['pdk']}, "
                       f"the PDK {kit_data['name']}")
    folder = Path(root) / kit_data["pdk"]
    if not folder.is_dir():
        raise KitError(f"the PDK {kit_data['name']} is not under PDK_ROOT={root}: no folder {folder}")
    return folder
