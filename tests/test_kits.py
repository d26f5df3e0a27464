"""Missing kit tests"""

import subprocess

import pytest

from catkin_sizer import cli, mismatch, simulate, tables
from catkin_sizer.kits import KIT_NAMES, load_kit
from conftest import ROOT


@pytest.fixture
def no_ngspice(monkeypatch):
    """Record every start of ngspice or of any other process, and refuse it."""
    started = []

    # Refuse a start and keep its name
    def refuse(name):
        def start(*arguments, **options):
            started.append(name)
            raise AssertionError(f"{name} started with a missing kit")
        return start

    monkeypatch.setattr(subprocess, "run", refuse("subprocess.run"))
    monkeypatch.setattr(subprocess, "Popen", refuse("subprocess.Popen"))
    monkeypatch.setattr(tables, "ngspice_version", refuse("ngspice -v"))
    monkeypatch.setattr(tables, "run_decks", refuse("tables run_decks"))
    monkeypatch.setattr(mismatch, "run_decks", refuse("mismatch run_decks"))
    monkeypatch.setattr(simulate, "SimRunner", refuse("SimRunner"))
    return started


def one_line(capsys):
    """The command's standard error, which must be one line and no traceback."""
    error = capsys.readouterr().err
    print(f"kits: stderr {error!r}")
    assert "Traceback" not in error
    assert len(error.splitlines()) == 1 and error.endswith("\n")
    return error.strip()


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_tables_without_kit_fail_in_one_line(kit, tmp_path, monkeypatch, capsys, no_ngspice):
    print(f"kits: tables --kit {kit} with an empty PDK_ROOT fails in one line before any ngspice run")
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "tables"
    monkeypatch.setenv("PDK_ROOT", str(empty))
    status = cli.main(["tables", "--kit", kit, "--out", str(out)])
    line = one_line(capsys)
    folder = empty / load_kit(kit)["pdk"]
    assert status != 0
    assert line == f"catkin-sizer: the PDK {kit} is not under PDK_ROOT={empty}: no folder {folder}"
    assert no_ngspice == []
    assert not out.exists()


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_tables_with_unset_root_fail_in_one_line(kit, tmp_path, monkeypatch, capsys, no_ngspice):
    print(f"kits: tables --kit {kit} with PDK_ROOT unset fails in one line before any ngspice run")
    out = tmp_path / "tables"
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = cli.main(["tables", "--kit", kit, "--out", str(out)])
    line = one_line(capsys)
    assert status != 0
    assert line.startswith("catkin-sizer: PDK_ROOT is not set: ")
    assert load_kit(kit)["pdk"] in line
    assert no_ngspice == []
    assert not out.exists()


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_size_without_kit_fails_in_one_line(kit, tmp_path, monkeypatch, capsys, no_ngspice):
    print(f"kits: size --kit {kit} with an empty PDK_ROOT fails in one line before it reads a model file")
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "design"
    monkeypatch.setenv("PDK_ROOT", str(empty))
    status = cli.main(["size", "--kit", kit, "--root", str(ROOT), "--tables", str(ROOT / "build" / "tables"),
                       "--out", str(out)])
    line = one_line(capsys)
    assert status != 0
    assert line == f"catkin-sizer: the PDK {kit} is not under PDK_ROOT={empty}: no folder {empty / load_kit(kit)['pdk']}"
    assert no_ngspice == []
    assert not out.exists()


def test_tables_refuse_unknown_kit(tmp_path, capsys, no_ngspice):
    print("kits: tables --kit nokit fails in one line that names the kits")
    out = tmp_path / "tables"
    status = cli.main(["tables", "--kit", "nokit", "--out", str(out)])
    line = one_line(capsys)
    assert status != 0
    assert line == "catkin-sizer: unknown kit 'nokit': the kits are sg13g2, sky130"
    assert no_ngspice == []
    assert not out.exists()
