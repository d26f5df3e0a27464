"""Small gm/ID table for the unit tests"""

import shutil
import sys
import tempfile
from pathlib import Path

from catkin_sizer.tables import Grid, build_tables, table_name

GENERATOR = "python tests/cases/small_table.py"
DEVICE = "sg13_lv_nmos"
GRID = Grid(corners=(("tt", 27),), lengths=(0.13, 0.2), vsb=(0.0, 0.4))


def main():
    here = Path(__file__).resolve().parent
    with tempfile.TemporaryDirectory() as folder:
        print(f"small table: sweeping {DEVICE} at tt, 27 C, L {GRID.lengths} um, VSB {GRID.vsb} V")
        built = build_tables("sg13g2", out=folder, devices=[DEVICE], custom_grid=GRID, generator=GENERATOR)
        target = here / table_name(DEVICE, "tt", 27)
        shutil.copy(built[0], target)
        print(f"small table: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
