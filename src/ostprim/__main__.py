import argparse
import sys

from . import sweep
from .kits.base import KitError, ParameterError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ostprim")
    commands = parser.add_subparsers(dest="command", required=True)
    primitives = commands.add_parser("primitives", help="generate a kit's primitive sweep")
    primitives.add_argument("--kit", required=True)
    primitives.add_argument("--sweep", required=True)
    primitives.add_argument("--out", required=True)
    args = parser.parse_args(argv)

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
