"""catkin-sizer command line"""

import argparse
import sys
from pathlib import Path

from catkin_sizer.design import DesignError
from catkin_sizer.kits import KIT_NAMES, KitError, load_kit, pdk_folder
from catkin_sizer.capacitor import CapacitorError
from catkin_sizer.simulate import SimulationError
from catkin_sizer.sizer import SizingError
from catkin_sizer.tables import TableError


def command_netlist(arguments):
    from catkin_sizer.netlist import write_netlists

    for path in write_netlists(arguments.kit, arguments.root, arguments.out):
        print(f"netlist: wrote {path}")


def command_tables(arguments):
    from catkin_sizer.mismatch import build_pelgrom
    from catkin_sizer.tables import build_tables

    out = arguments.out or f"build/tables/{arguments.kit}"
    build_tables(arguments.kit, arguments.grid, out, arguments.workers)

    # Fit only the offset model's devices on the sizer's grid
    devices = None
    if arguments.grid == "sizer":
        roles = load_kit(arguments.kit)["devices"]
        devices = [roles["nmos"], roles["pmos"]]
    build_pelgrom(arguments.kit, out, arguments.workers, devices)


def command_size(arguments):
    from catkin_sizer.design_point import write_design

    # Check the kit before the sizer reads its capacitor models
    pdk_folder(load_kit(arguments.kit))
    write_design(arguments.kit, arguments.tables, arguments.root, arguments.out)


def command_predict(arguments):
    from catkin_sizer.predict import write_predictions

    write_predictions(arguments.kit, arguments.root, arguments.out)


def command_testbenches(arguments):
    from catkin_sizer.testbenches import write_testbenches

    write_testbenches(arguments.kit, arguments.root, arguments.out)


def command_sensitivities(arguments):
    from catkin_sizer.sensitivity import FIGURES, collect

    out = arguments.out or f"{arguments.root}/designs/{load_kit(arguments.kit)['name']}/{FIGURES}"
    print(f"sensitivities: wrote {collect(arguments.kit, arguments.records, arguments.run, out)}")


def command_monte_carlo(arguments):
    from catkin_sizer.monte_carlo import RESULTS, write_results

    log = Path(arguments.log)
    if not log.exists():
        raise SizingError(f"{log}: no output of the mismatch run; run make mc")
    out = arguments.out or f"{arguments.root}/designs/{load_kit(arguments.kit)['name']}/{RESULTS}"
    print(f"monte-carlo: wrote {write_results(arguments.kit, log.read_text(), arguments.run, out)}")


def command_plots(arguments):
    from catkin_sizer.plots import plot_kit

    plot_kit(arguments.kit, arguments.tables, arguments.out)


def command_layout(arguments):
    from catkin_sizer.layout import build_layouts

    for path in build_layouts(arguments.kit, arguments.root, arguments.out):
        print(f"layout: wrote {path}")


def kit_command(commands, name, description, handler, default_out):
    """A command that takes a kit, the project folder and an output folder."""
    command = commands.add_parser(name, help=description)
    command.add_argument("--kit", default="sg13g2", help=f"one of {', '.join(KIT_NAMES)}")
    command.add_argument("--root", default=".", help="project folder")
    command.add_argument("--out", default=None, help=f"output folder (default {default_out})")
    command.set_defaults(handler=handler)
    return command


def parser():
    top = argparse.ArgumentParser(prog="catkin-sizer", description="Size, netlist and lay out the catkin SAR ADC.")
    commands = top.add_subparsers(dest="command", required=True)

    kit_command(commands, "netlist", "render the netlists of a design point", command_netlist, "designs/KIT")

    tables = commands.add_parser("tables", help="build gm/ID tables and Pelgrom coefficients from ngspice sweeps")
    tables.add_argument("--kit", default="sg13g2", help=f"one of {', '.join(KIT_NAMES)}")
    tables.add_argument("--grid", default="full", choices=("full", "sizer"), help="every point, or the points the sizer reads")
    tables.add_argument("--out", default=None, help="output folder (default build/tables/KIT)")
    tables.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: the cores)")
    tables.set_defaults(handler=command_tables)

    size = kit_command(commands, "size", "size the DAC unit, the sampling switch and the common mode", command_size,
                       "designs/KIT")
    size.add_argument("--tables", default="build/tables", help="folder of the tables")
    kit_command(commands, "predict", "write the sizer's predictions as sign-off goals", command_predict, "signoff")
    kit_command(commands, "testbenches", "render the six comparators' testbenches that the kit lists", command_testbenches,
                "benches")

    sensitivities = kit_command(commands, "sensitivities", "collect the comparators' measured offset sensitivities",
                                command_sensitivities, "designs/KIT/comparator_sensitivity.toml")
    sensitivities.add_argument("--run", required=True, help="the runs behind the records, as the file names them")
    sensitivities.add_argument("records", nargs="+", help="sensitivity.json of each comparator's run")
    monte_carlo = kit_command(commands, "monte-carlo", "write the long mismatch run's offset sigmas",
                              command_monte_carlo, "designs/KIT/offset_monte_carlo.toml")
    monte_carlo.add_argument("--run", required=True, help="the run, as the file names it")
    monte_carlo.add_argument("--log", required=True, help="what signoff sim printed")

    plots = commands.add_parser("plots", help="plot gm/ID, fT and intrinsic gain of every device at tt")
    plots.add_argument("--kit", default="sg13g2", help=f"one of {', '.join(KIT_NAMES)}")
    plots.add_argument("--tables", default="build/tables", help="folder of the tables")
    plots.add_argument("--out", default="doc/figures", help="output folder")
    plots.set_defaults(handler=command_plots)

    layout = commands.add_parser("layout", help="run the layout generators")
    layout.add_argument("--kit", default="sg13g2", help="only sg13g2 has layout generators")
    layout.add_argument("--root", default=".", help="project folder")
    layout.add_argument("--out", default="build/gds", help="output folder")
    layout.set_defaults(handler=command_layout)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except (CapacitorError, DesignError, KitError, SimulationError, SizingError, TableError) as error:
        print(f"catkin-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
