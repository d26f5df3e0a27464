"""Make target tests"""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def fake_signoff(folder, output):
    """A stand-in for signoff that prints the given text and exits 1, as signoff sim does for unmeasured rows."""
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\ncat <<'TEXT'\n{output}\nTEXT\nexit 1\n")
    script.chmod(0o755)


def run_make(folder, target):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    for kit in ("sg13g2", "sky130"):
        (folder / "results" / kit).mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(ROOT), "-o", "layout", "-o", ".venv/.installed", f"MC_OUT={folder / 'results'}", target]
    print(f"make: running {' '.join(command)} with a stand-in signoff")
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)


@pytest.mark.parametrize(
    "target, output, message",
    [
        ("calibrate", "", "the noise bench printed no source_rms_uv"),
        ("calibrate", "noise tt: source_rms_uv=garbled", "the noise bench printed no source_rms_uv"),
        ("calibrate", "noise tt: source_rms_uv=.", "the noise bench printed no source_rms_uv"),
        ("mc", "", "no offset sigma of c5"),
        ("mc", "mismatch tt mismatch: offset_c4_mv=1..2(sigma 3)", "no offset sigma of c5"),
        ("mc", "row offset_sigma_c5, measured: nan mV (no limit) at tt", "no offset sigma of c5"),
        ("mc", "\n".join(f"row offset_sigma_c{index}, measured: 9.1 mV (no limit) at tt, sigma of 300 samples"
                          for index in (5, 4, 3, 2, 1)), "no offset sigma of c0"),
    ],
)
def test_target_fails_without_its_figure(tmp_path, target, output, message):
    print(f"{target}: a run that prints {output!r} fails the target")
    fake_signoff(tmp_path, output)
    result = run_make(tmp_path, target)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_mc_passes_with_sigma(tmp_path):
    print("mc: a run that prints the sigma of all six comparators passes the target")
    fake_signoff(tmp_path, "\n".join(f"row offset_sigma_c{index}, measured: 8.0099 mV (no limit) at tt, sigma of 300 samples"
                                     for index in (5, 4, 3, 2, 1, 0)))
    result = run_make(tmp_path, "mc")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "c0 = 8.01" in (tmp_path / "results" / "sky130" / "offset_monte_carlo.toml").read_text()
