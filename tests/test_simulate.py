"""ngspice run folder tests"""

import os
import subprocess
import time

import pytest

from catkin_sizer.kits import load_kit
from catkin_sizer.simulate import SimulationError, environment, expand, prepare_folder

INVERTER = """* inverter transient for the thread count
.lib {models}/cornerMOSlv.lib mos_tt
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0 20p 20p 200p 440p)
c1 out 0 5f
.control
tran 0.1p 4n
.endc
.end
"""


def most_threads(folder, kit_data):
    """Run the inverter in a folder and return the most threads that its ngspice process held."""
    (folder / "run.sp").write_text(INVERTER.format(models=expand(kit_data["model_root"])))
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment(kit_data),
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    most = 0
    while process.poll() is None:
        try:
            most = max(most, len(os.listdir(f"/proc/{process.pid}/task")))
        except FileNotFoundError:
            break
        time.sleep(0.002)
    assert process.wait() == 0
    return most


def test_run_folder_runs_one_thread(tmp_path):
    print("simulate: ngspice in a prepared run folder holds one thread, and two with the kit's .spiceinit alone")
    kit_data = load_kit("sg13g2")
    folder = prepare_folder(tmp_path / "prepared", kit_data)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    threads = most_threads(folder, kit_data)
    print(f"simulate: {threads} thread(s) in the prepared folder")
    assert threads == 1

    # Show that the count can see a second thread, with OMP_NUM_THREADS=1 set as before
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text(open(expand(kit_data["spiceinit"])).read())
    threads = most_threads(plain, kit_data)
    print(f"simulate: {threads} thread(s) with the kit's .spiceinit alone")
    assert threads == 2


def test_unset_variable_fails(monkeypatch):
    print("simulate: a path with an unset variable fails with a message")
    monkeypatch.delenv("CATKIN_UNSET", raising=False)
    with pytest.raises(SimulationError, match="not set"):
        expand("$CATKIN_UNSET/models")
