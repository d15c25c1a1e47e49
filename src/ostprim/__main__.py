import argparse
import sys

from . import couplings, kits, sweep
from .column import netlist
from .checks import CHECKS
from .kits.base import KitError, ParameterError
from .output import OutputError

KIT_HELP = f"process kit, one of {', '.join(kits.KITS)}"


def command_line():
    parser = argparse.ArgumentParser(prog="ostprim", description="Pitch-aware layout primitives for column readout.")
    commands = parser.add_subparsers(dest="command", required=True)

    primitives = commands.add_parser("primitives", help="generate a kit's primitive sweep",
                                     description="Draw every cell of a sweep and write its GDS and SPICE subcircuit.")
    primitives.add_argument("--kit", required=True, help=KIT_HELP)
    primitives.add_argument("--sweep", required=True, metavar="TOML",
                            help="sweep file of [[cell]] and [[array]] tables (designs/primitives_KIT.toml)")
    primitives.add_argument("--out", required=True, metavar="FOLDER",
                            help="build folder; its cells are replaced only once the whole sweep is written")

    check = commands.add_parser("check", help="check the layouts of a built sweep",
                                description="Check the layouts of a built sweep against the sweep file.")
    check.add_argument("name", choices=sorted(CHECKS),
                       help="the check to run; rings finds every guard ring of the build closed and of its kind")
    check.add_argument("--kit", required=True, help=KIT_HELP)
    check.add_argument("--sweep", required=True, metavar="TOML", help="the sweep file that the build was made from")
    check.add_argument("--build", required=True, metavar="FOLDER", help="the folder that the sweep was built into")

    column = commands.add_parser("slice", help="write the column slice and bias master netlists",
                                 description="Write column_slice.spice and column_bias.spice from the primitives' "
                                             "own subcircuits.")
    column.add_argument("--kit", required=True, help=KIT_HELP + "; the sizes file must name the same kit")
    column.add_argument("--description", required=True, metavar="TOML",
                        help="slice description of ports, bands, instances and nets (designs/column_slice.toml)")
    column.add_argument("--sizes", required=True, metavar="TOML",
                        help="sizes of every instance for one kit (designs/sizes/KIT.toml)")
    column.add_argument("--out", required=True, metavar="FOLDER",
                        help="folder for the two netlists; both are replaced together or not at all")

    coupled = commands.add_parser("couplings", help="capacitance between ports of extracted netlists",
                                  description="Sum the extracted capacitors between pairs of ports of each netlist.")
    coupled.add_argument("netlists", nargs="+", metavar="NETLIST", help="extracted netlists, one subcircuit each")
    coupled.add_argument("--pairs", required=True, help="ports joined by a dash, comma-separated (DA-GB,DB-GA)")
    coupled.add_argument("--other", action="append", default=[], metavar="NODE",
                         help="a node that is no port, such as the substrate")
    return parser


def main(argv=None):
    args = command_line().parse_args(argv)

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
        except (KitError, ParameterError, OutputError) as error:
            print(f"ostprim: {error}", file=sys.stderr)
            return 2
        count = sum(instance.count for instance in read["instances"])
        print(f"column_slice: {count} primitive instances, {len(read['ports'])} ports, in {args.out}")
        return 0

    try:
        times = sweep.build(args.kit, args.sweep, args.out)
    except (KitError, ParameterError, OutputError) as error:
        print(f"ostprim: {error}", file=sys.stderr)
        return 2
    for name, seconds in times:
        print(f"{name:32s} {seconds * 1000:8.1f} ms")
    print(f"{len(times)} cells in {sum(s for _, s in times):.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
