"""minshunt command line"""

import argparse
import sys

from minshunt.blocks import block
from minshunt.errors import MinshuntError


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

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MinshuntError as error:
        print(f"minshunt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
