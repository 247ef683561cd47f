"""minshunt command line"""

import argparse
import sys

from minshunt.blocks import block
from minshunt.errors import MinshuntError
from minshunt.tables.grid import CORNERS


def _sizes(arguments):
    return arguments.sizes or f"designs/{arguments.block}/sizes.toml"


def _netlist(arguments):
    from minshunt.netlist import write_netlist

    path = write_netlist(block(arguments.block), _sizes(arguments), arguments.out or f"build/netlist/{arguments.block}.spice")
    print(f"minshunt: wrote {path}")


def _layout(arguments):
    from minshunt.layout import build_layout

    path = build_layout(block(arguments.block), _sizes(arguments), arguments.build)
    print(f"minshunt: wrote {path}")


def _tables(arguments):
    from minshunt.tables.build import build_tables

    path = build_tables(arguments.out, tuple(arguments.corners), jobs=arguments.jobs)
    print(f"minshunt: wrote {path}")


def _plot(arguments):
    from minshunt.tables.lookup import Tables
    from minshunt.tables.plot import plot_tables

    for path in plot_tables(Tables(arguments.tables), arguments.corner, arguments.temperature, arguments.vds, arguments.vsb, arguments.out):
        print(f"minshunt: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="minshunt", description="Sized SKY130 supply-protection blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the block's SPICE netlist from its sizes")
    netlist.add_argument("block")
    netlist.add_argument("--sizes", help="sizes file, designs/BLOCK/sizes.toml unless given")
    netlist.add_argument("--out", help="netlist file, build/netlist/BLOCK.spice unless given")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="generate the block's devices in Magic and assemble its GDS")
    layout.add_argument("block")
    layout.add_argument("--sizes", help="sizes file, designs/BLOCK/sizes.toml unless given")
    layout.add_argument("--build", default="build")
    layout.set_defaults(run=_layout)

    tables = commands.add_parser("tables", help="run ngspice at each process corner and write the gm/ID tables")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--corners", nargs="+", default=list(CORNERS), help="process corners, tt ss ff unless given")
    tables.add_argument("--jobs", type=int, help="corners run side by side, one a corner unless given")
    tables.set_defaults(run=_tables)

    plot = commands.add_parser("plot", help="plot current density and gm/gds against gm/ID from the tables")
    plot.add_argument("--tables", default="build/tables")
    plot.add_argument("--corner", default="tt")
    plot.add_argument("--temperature", type=float, default=27.0, help="a table temperature in C")
    plot.add_argument("--vds", type=float, default=1.5)
    plot.add_argument("--vsb", type=float, default=0.0)
    plot.add_argument("--out", default="build/tables/plots")
    plot.set_defaults(run=_plot)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MinshuntError as error:
        print(f"minshunt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
