"""ngspice runs"""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from spicelib import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# ngspice's own start-up script runs two OpenMP threads, and OMP_NUM_THREADS does not change that
ONE_THREAD = "set num_threads=1\n"
RUN_TIMEOUT = 1800


class SimulationError(RuntimeError):
    pass


def expand(path):
    """Expand $PDK_ROOT and the like, and fail on a variable that is not set."""
    expanded = os.path.expandvars(str(path))
    if "$" in expanded:
        raise SimulationError(f"{path}: an environment variable in it is not set")
    return expanded


def environment(kit_data):
    values = dict(os.environ, OMP_NUM_THREADS="1")
    values.setdefault("PDK_ROOT", "/opt/pdk")
    values["PDK"] = kit_data["pdk"]
    return values


def prepare_folder(folder, kit_data):
    """Make a run folder with the kit's .spiceinit and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = ""
    if kit_data.get("spiceinit"):
        text = Path(expand(kit_data["spiceinit"])).read_text()
        if not text.endswith("\n"):
            text += "\n"
    text += ONE_THREAD
    (folder / ".spiceinit").write_text(text)
    return folder


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise SimulationError(f"ngspice -v printed no version: {result.stdout[:200]!r}")
    return f"ngspice-{match.group(1)}"


class FolderNGspice(NGspiceSimulator):
    """ngspice started in its deck's own folder, so that it reads that folder's .spiceinit."""

    _compatibility_mode = None
    run_environment = None

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None, exe_log=False):
        netlist_file = Path(netlist_file)
        log = netlist_file.with_suffix(".log")
        command = ["ngspice", "-b", "-o", log.name, netlist_file.name]
        with open(netlist_file.with_suffix(".out"), "w") as console:
            result = subprocess.run(command, cwd=netlist_file.parent, env=cls.run_environment, timeout=timeout,
                                    stdout=console, stderr=subprocess.STDOUT)
        return result.returncode


def log_errors(log):
    """Error lines of an ngspice log."""
    if not Path(log).exists():
        return ["no log written"]
    return [line for line in Path(log).read_text(errors="replace").splitlines()
            if re.match(r"\s*(error|fatal)", line, re.I)]


def run_decks(decks, kit_data, workers=None, progress=print, label="ngspice"):
    """Run every deck in its own folder in parallel, and fail with the log of the first failed run."""
    workers = workers or os.cpu_count()
    runner_class = type("KitNGspice", (FolderNGspice,), {"run_environment": environment(kit_data)})
    runner = SimRunner(simulator=runner_class, parallel_sims=workers, timeout=RUN_TIMEOUT)
    total = len(decks)
    finished = [0]
    lock = threading.Lock()

    # Report each finished run
    def report(raw, log):
        with lock:
            finished[0] += 1
            if finished[0] % max(1, total // 20) == 0 or finished[0] == total:
                progress(f"{label}: {finished[0]} of {total} runs done")

    tasks = []
    for deck in decks:
        deck = Path(deck)
        tasks.append((deck, runner.run(deck, run_filename="run.sp", callback=report, callback_on_error=True)))
    runner.wait_completion()

    # Check every run, not only its exit code
    for deck, task in tasks:
        run = deck.parent / "run.sp"
        log = run.with_suffix(".log")
        if task is None or task.retcode != 0:
            failed = log if log.exists() else run.with_suffix(".fail")
            raise SimulationError(f"ngspice failed on {run}; see {failed}")
        errors = log_errors(log)
        if errors:
            raise SimulationError(f"ngspice reported '{errors[0].strip()}' on {run}; see {log}")
    return [deck.parent / "run.sp" for deck, _ in tasks]
