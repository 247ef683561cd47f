"""minshunt command line"""

import argparse
import sys

from minshunt.errors import MinshuntError

SIZES = "designs/limiter/sizes.toml"
NETLIST = "build/netlist/limiter.spice"


def _netlist(arguments):
    from minshunt.limiter.netlist import write_netlist

    path = write_netlist(arguments.sizes, arguments.out)
    print(f"minshunt: wrote {path}")


def _layout(arguments):
    from minshunt.limiter.layout import build_layout

    path = build_layout(arguments.sizes, arguments.build)
    print(f"minshunt: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="minshunt", description="Sized SKY130 supply-protection blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the block's SPICE netlist from its sizes")
    netlist.add_argument("block", choices=["limiter"])
    netlist.add_argument("--sizes", default=SIZES)
    netlist.add_argument("--out", default=NETLIST)
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="generate the block's devices in Magic and assemble its GDS")
    layout.add_argument("block", choices=["limiter"])
    layout.add_argument("--sizes", default=SIZES)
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
