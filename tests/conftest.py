"""Shared test helpers"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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


@pytest.fixture
def run_bench(tmp_path):
    """Run a bench deck at tt on the schematic, the way signoff composes it."""

    def run(deck_text, cells=("catkin_cmp_c5",), vdd=1.2, temp=27, section="mos_tt"):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
        includes = "\n".join(f".include {ROOT / 'designs' / 'sg13g2' / (cell + '.spice')}" for cell in cells)
        body = deck_text.split("\n", 1)[1]
        header = (
            f"* test run at {section}, {vdd} V, {temp} C\n"
            f".lib {MODELS / 'cornerMOSlv.lib'} {section}\n"
            f".temp {temp}\n.param vdd={vdd}\n{includes}\n"
        )
        (tmp_path / "run.sp").write_text(header + body)
        print(f"ngspice: running {tmp_path / 'run.sp'}")
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment, timeout=600)
        (tmp_path / "run.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "Error" in result.stdout:
            pytest.fail(f"ngspice failed, see {tmp_path / 'run.out'}")
        return read_figures(result.stdout), tmp_path

    return run
