import argparse
import sys

from . import couplings, kits, sweep
from .column import netlist
from .checks import CHECKS
from .kits.base import KitError, ParameterError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ostprim")
    commands = parser.add_subparsers(dest="command", required=True)
    primitives = commands.add_parser("primitives", help="generate a kit's primitive sweep")
    primitives.add_argument("--kit", required=True)
    primitives.add_argument("--sweep", required=True)
    primitives.add_argument("--out", required=True)
    check = commands.add_parser("check", help="check the layouts of a built sweep")
    check.add_argument("name", choices=sorted(CHECKS))
    check.add_argument("--kit", required=True)
    check.add_argument("--sweep", required=True)
    check.add_argument("--build", required=True, help="the folder that the sweep was built into")
    column = commands.add_parser("slice", help="write the column slice and bias master netlists")
    column.add_argument("--kit", required=True)
    column.add_argument("--description", required=True)
    column.add_argument("--sizes", required=True)
    column.add_argument("--out", required=True)
    coupled = commands.add_parser("couplings", help="capacitance between ports of extracted netlists")
    coupled.add_argument("netlists", nargs="+")
    coupled.add_argument("--pairs", required=True, help="ports joined by a dash, comma-separated (DA-GB,DB-GA)")
    coupled.add_argument("--other", action="append", default=[], help="a node that is no port, such as the substrate")
    args = parser.parse_args(argv)

    if args.command == "couplings":
        try:
            pairs = couplings.parse_pairs(args.pairs)
            rows = couplings.table(args.netlists, pairs, args.other)
        except couplings.CouplingError as error:
            print(f"ostprim: {error}", file=sys.stderr)
            return 2
        width = max(len(name) for name, _ in rows)
        print(f"{'cell':{width}s} " + " ".join(f"{first + '-' + second:>8s}" for first, second in pairs) + "  (fF)")
        for name, values in rows:
            print(f"{name:{width}s} " + " ".join(f"{value:8.3f}" for value in values))
        return 0

    if args.command == "check":
        return CHECKS[args.name].run(args.kit, args.sweep, args.build, sys.stdout, sys.stderr)

    if args.command == "slice":
        try:
            read = netlist.write(kits.load(args.kit), args.description, args.sizes, args.out)
        except (KitError, ParameterError) as error:
            print(f"ostprim: {error}", file=sys.stderr)
            return 2
        count = sum(instance.count for instance in read["instances"])
        print(f"column_slice: {count} primitive instances, {len(read['ports'])} ports, in {args.out}")
        return 0

    try:
        times = sweep.build(args.kit, args.sweep, args.out)
    except (KitError, ParameterError) as error:
        print(f"ostprim: {error}", file=sys.stderr)
        return 2
    for name, seconds in times:
        print(f"{name:32s} {seconds * 1000:8.1f} ms")
    print(f"{len(times)} cells in {sum(s for _, s in times):.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
