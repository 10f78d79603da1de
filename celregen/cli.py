import argparse
import sys
import time

from .design import DesignError
from .kits import KitError, kit as find_kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="celregen")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the comparator netlist and xschem symbol from designs/KIT/comparator.json")
    write.add_argument("--kit", required=True)
    write.add_argument("--root", default=".")
    tables = commands.add_parser("tables", help="sweep every device of each kit at every corner into build/tables/KIT/CORNER.csv, "
                                                "and its channel noise into build/tables/KIT/noise_CORNER.csv")
    tables.add_argument("--kit", nargs="+", required=True)
    mismatch = commands.add_parser("mismatch", help="fit Pelgrom's law to 200 pairs a geometry into build/tables/KIT/mismatch.json")
    mismatch.add_argument("--kit", nargs="+", required=True)
    sizing = commands.add_parser("size", help="search the grid for the design of least current that meets the limits, into designs/KIT/comparator.json")
    sizing.add_argument("--kit", required=True)
    wiring = commands.add_parser("wiring", help="write designs/KIT/wiring.json from the reduced R/C netlist of the layout")
    wiring.add_argument("--kit", required=True)
    predictions = commands.add_parser("predictions", help="predict every corner of designs/KIT/comparator.json into build/predictions/KIT.json")
    predictions.add_argument("--kit", nargs="+", required=True)
    benches = commands.add_parser("benches", help="netlist the testbenches with the kit's conditions into build/benches/KIT")
    benches.add_argument("--kit", required=True)
    benches.add_argument("--designs", default=None, help="folder of the KIT/comparator.spice and .sym to use (default designs)")
    args = parser.parse_args(argv)

    from .benches import BenchError
    from .model import ModelError
    from .reduce import ReduceError
    from .sizer import SizerError

    from .mismatch import MismatchError
    from .ngspice import SimulationError
    from .tables import TableError

    try:
        if args.command == "write":
            from .writers import write_spice
            from .xschem import write_schematic, write_symbol
            print(f"wrote {write_spice(args.kit, args.root)}")
            print(f"wrote {write_schematic(args.kit, args.root)}")
            print(f"wrote {write_symbol(args.kit, args.root)}")
        elif args.command == "tables":
            from . import tables as device_tables
            kits = [find_kit(name) for name in args.kit]
            started = time.monotonic()
            written = device_tables.build(kits)
            for name, corners in written.items():
                print(f"{name}: tables of {', '.join(corners)} in build/tables/{name}")
            print(f"tables: {time.monotonic() - started:.1f} s")
        elif args.command == "mismatch":
            from . import mismatch as pairs
            kits = [find_kit(name) for name in args.kit]
            started = time.monotonic()
            for path in pairs.build(kits):
                print("\n".join(pairs.describe(path)))
            print(f"mismatch: {time.monotonic() - started:.1f} s")
        elif args.command == "size":
            from . import sizer
            kit = find_kit(args.kit)
            started = time.monotonic()
            best, sized, refused = sizer.size(kit)
            print(f"wrote {sizer.write(kit, best)}: grid point {best['point']}, {sized} sized, {len(refused)} refused "
                  f"off the tables, {time.monotonic() - started:.0f} s")
            for name, prediction in best["predictions"].items():
                print(f"  {name}: " + ", ".join(f"{key} {prediction[key]:.4g}" for key in
                                               ("tau_ps", "td_1mv_ns", "idd_ua", "offset_sigma_mv", "supply_step_sigma_mv", "noise_uv")))
        elif args.command == "wiring":
            from . import design as designs, reduce
            path = designs.write_wiring(find_kit(args.kit))
            print(f"wrote {path}")
        elif args.command == "predictions":
            from . import design as designs, model
            for name in args.kit:
                print(f"wrote {designs.write_predictions(find_kit(name))}")
        elif args.command == "benches":
            from . import benches as testbenches
            designs = {"designs": args.designs} if args.designs else {}
            for path in testbenches.netlist(find_kit(args.kit), **designs):
                print(f"wrote {path}")
    except (KitError, DesignError, SimulationError, TableError, MismatchError, BenchError, ModelError, ReduceError, SizerError) as error:
        print(f"celregen: {error}", file=sys.stderr)
        return 2
    return 0
