import argparse
import sys

from .design import DesignError
from .kits import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="celregen")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the comparator netlist and xschem symbol from designs/KIT/comparator.json")
    write.add_argument("--kit", required=True)
    write.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            from .writers import write_spice
            from .xschem import write_symbol
            print(f"wrote {write_spice(args.kit, args.root)}")
            print(f"wrote {write_symbol(args.kit, args.root)}")
    except (KitError, DesignError) as error:
        print(f"celregen: {error}", file=sys.stderr)
        return 2
    return 0
