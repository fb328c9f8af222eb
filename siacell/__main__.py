import argparse
import sys

from . import dac9, gallery
from .magic import ParameterError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell", description="build layouts and netlists")
    parser.add_argument("cell", choices=["dac9_array", *gallery.ROWS, *gallery.ARRAYS])
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        if args.cell == "dac9_array":
            count = dac9.build_array(f"{args.out}/{args.cell}")
        elif args.cell in gallery.ARRAYS:
            count = gallery.build_array(args.cell, f"{args.out}/{args.cell}")
        else:
            count = gallery.build_row(args.cell, f"{args.out}/{args.cell}")
    except ParameterError as error:
        print(f"siacell: {error}", file=sys.stderr)
        return 2
    print(f"{args.cell}: magic drc count {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
