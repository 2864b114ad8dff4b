import argparse
import os
import sys
from pathlib import Path

from . import bias, cardview, netlist, tcl
from .errors import InputError

BLOCKS = {"ota1": {"sizes": "design/ota1/sizes.toml", "netlist": "cells/ota1.spice", "tcl": "build/layout/ota1_sizes.tcl",
                   "op": "doc/ota1_op.rst", "bias": "build/bias/ota1"}}


def _workers(text):
    count = int(text)
    if not 1 <= count <= (os.cpu_count() or 1):
        raise argparse.ArgumentTypeError(f"must be between 1 and {os.cpu_count()}, not {count}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spuds", description="Sizing of switched-capacitor integrator OTAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, words in (("netlist", "write the schematic from the sizes"), ("tcl", "write the sizes for the Magic layout generator")):
        command = commands.add_parser(name, help=words)
        command.add_argument("block", choices=sorted(BLOCKS))
        command.add_argument("--sizes", help="sizes file (default: the block's)")
        command.add_argument("--out", help="output file (default: the block's)")

    command = commands.add_parser("bias", help="operating point in the kit and model-card resistor views")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--netlist", help="schematic (default: the block's)")
    command.add_argument("--out", help="operating-point note (default: the block's)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    command = commands.add_parser("card-view", help="rerun the saved decks of a kit-view signoff sim in the model-card resistor view")
    command.add_argument("runs", help="the --out folder of signoff sim")
    command.add_argument("--out", required=True, help="folder for the card-view runs and values.csv")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    args = parser.parse_args(argv)
    paths = BLOCKS.get(getattr(args, "block", None), {})
    try:
        if args.command == "netlist":
            netlist.write(args.sizes or paths["sizes"], args.out or paths["netlist"], f"spuds netlist {args.block}")
        elif args.command == "tcl":
            tcl.write(args.sizes or paths["sizes"], args.out or paths["tcl"], f"spuds tcl {args.block}")
        elif args.command == "bias":
            points = bias.write(args.netlist or paths["netlist"], args.out or paths["op"], paths["bias"], args.workers,
                                f"spuds bias {args.block}")
            for point in points:
                print(f"{point.condition.name:15} {point.condition.supply:4g} V {point.view:4}  ref {point.reference * 1e6:6.3f} uA"
                      f"  tail {point.tail * 1e6:6.3f} uA  supply {point.supply * 1e6:6.3f} uA  vicm {point.vicm:.3f} V")
        elif args.command == "card-view":
            rows = cardview.compare(args.runs, args.out, args.workers)
            cardview.write(rows, Path(args.out) / "values.csv")
            for bench, run, figure, kit, card in rows:
                print(f"{bench:7} {run:28} {figure:22} kit {kit:11.5g}  card {card:11.5g}")
    except (InputError, bias.RunError) as error:
        print(f"spuds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
