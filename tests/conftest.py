"""Shared test helpers"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from catkin_sizer.kits import load_kit
from catkin_sizer.simulate import prepare_folder

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(deck_text, folder, cells=("catkin_cmp_c5",), vdd=1.2, temp=27, section="mos_tt"):
    """Run a bench deck at one corner on the schematic, the way signoff composes it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    prepare_folder(folder, load_kit("sg13g2"))
    includes = "\n".join(f".include {ROOT / 'designs' / 'sg13g2' / (cell + '.spice')}" for cell in cells)
    body = deck_text.split("\n", 1)[1]
    header = (
        f"* test run at {section}, {vdd} V, {temp} C\n"
        f".lib {MODELS / 'cornerMOSlv.lib'} {section}\n"
        f".temp {temp}\n.param vdd={vdd}\n{includes}\n"
    )
    (folder / "run.sp").write_text(header + body)
    print(f"ngspice: running {folder / 'run.sp'}")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=600)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout:
        pytest.fail(f"ngspice failed, see {folder / 'run.out'}")
    return read_figures(result.stdout), folder


@pytest.fixture
def project(tmp_path):
    """A project folder that holds a copy of the committed SG13G2 design point."""
    (tmp_path / "designs" / "sg13g2").mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "sg13g2" / "design.json", tmp_path / "designs" / "sg13g2" / "design.json")
    return tmp_path


def edit_design(project, change):
    """Change the design point in a project folder."""
    path = project / "designs" / "sg13g2" / "design.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.fixture
def run_bench(tmp_path):
    """Run a bench deck in this test's own folder."""

    def run(deck_text, **corner):
        return simulate(deck_text, tmp_path, **corner)

    return run


@pytest.fixture(scope="module")
def plain_trim(tmp_path_factory):
    """The trim bench's figures without any planted offset, shared by a module's tests."""
    print("trim: running the plain bench once for this module")
    from catkin_sizer.design import load_design
    from catkin_sizer.testbenches import comparators, render

    five = [comparator for comparator in comparators(load_design("sg13g2", ROOT)) if comparator["name"] == "c5"]
    figures, _ = simulate(render("trim", "sg13g2", five), tmp_path_factory.mktemp("plain_trim"))
    return figures


@pytest.fixture(scope="session")
def sized():
    """The SG13G2 sizer on the tables in build/tables and the design point it sizes before the comparators."""
    from catkin_sizer.sizer import Sizer

    tables = ROOT / "build" / "tables"
    if not (tables / "sg13g2").exists():
        pytest.fail("no gm/ID tables in build/tables; run make tables-sizer first")
    sizer = Sizer("sg13g2", tables, ROOT)
    return sizer, sizer.size()


def run_figure(deck, folder, kit, figure):
    """Run a deck of the project's own in a prepared folder and return one figure that it echoes."""
    from catkin_sizer.simulate import environment, prepare_folder

    kit_data = load_kit(kit)
    prepare_folder(folder, kit_data)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment(kit_data), timeout=600)
    match = re.search(rf"^{figure} = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        pytest.fail(f"ngspice printed no {figure} in {folder}: {result.stdout[-500:]}")
    return float(match.group(1))


@pytest.fixture(scope="module")
def drawn(sized):
    """The SG13G2 design point with its drivers and OR gates, sized as catkin-sizer size sizes them."""
    from catkin_sizer.comparator import size_comparators
    from catkin_sizer.design_point import choose_divider
    from catkin_sizer.timing import timing_for

    sizer, _ = sized
    vcm_in = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())["vcm_in"]
    design, sizes = size_comparators(sizer, sizer.size(vcm_in=vcm_in), progress=print)
    design.comparator_sizes = sizes
    timing = timing_for(sizer, design)
    choose_divider(timing, design)
    return sizer, design, timing
