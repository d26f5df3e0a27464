"""catkin-sizer command line"""

import argparse
import sys

from catkin_sizer.design import DesignError
from catkin_sizer.kits import KIT_NAMES, KitError


def command_netlist(arguments):
    from catkin_sizer.netlist import write_netlists

    for path in write_netlists(arguments.kit, arguments.root, arguments.out):
        print(f"netlist: wrote {path}")


def command_layout(arguments):
    from catkin_sizer.layout import build_layouts

    for path in build_layouts(arguments.kit, arguments.root, arguments.out):
        print(f"layout: wrote {path}")


def parser():
    top = argparse.ArgumentParser(prog="catkin-sizer", description="Size, netlist and lay out the catkin SAR ADC.")
    commands = top.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the netlists of a design point")
    netlist.add_argument("--kit", default="sg13g2", help=f"one of {', '.join(KIT_NAMES)}")
    netlist.add_argument("--root", default=".", help="project folder")
    netlist.add_argument("--out", default=None, help="output folder (default designs/KIT)")
    netlist.set_defaults(handler=command_netlist)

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
    except (DesignError, KitError) as error:
        print(f"catkin-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
