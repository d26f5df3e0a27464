"""Kit descriptions"""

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
