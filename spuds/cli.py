import argparse
import sys

from . import netlist, tcl
from .errors import InputError

BLOCKS = {"ota1": {"sizes": "design/ota1/sizes.toml", "netlist": "cells/ota1.spice", "tcl": "build/layout/ota1_sizes.tcl"}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spuds", description="Sizing of switched-capacitor integrator OTAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, words in (("netlist", "write the schematic from the sizes"), ("tcl", "write the sizes for the Magic layout generator")):
        command = commands.add_parser(name, help=words)
        command.add_argument("block", choices=sorted(BLOCKS))
        command.add_argument("--sizes", help="sizes file (default: the block's)")
        command.add_argument("--out", help="output file (default: the block's)")

    args = parser.parse_args(argv)
    paths = BLOCKS[args.block]
    try:
        if args.command == "netlist":
            netlist.write(args.sizes or paths["sizes"], args.out or paths["netlist"], f"spuds netlist {args.block}")
        elif args.command == "tcl":
            tcl.write(args.sizes or paths["sizes"], args.out or paths["tcl"], f"spuds tcl {args.block}")
    except InputError as error:
        print(f"spuds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
