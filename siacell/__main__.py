import argparse
import sys

from . import bias, dac9, dac9_cells, gallery, top
from .magic import ParameterError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell", description="build layouts and netlists")
    parser.add_argument("cell", nargs="?", help="a gallery cell, dac9_array, or a cell of --cases")
    parser.add_argument("--cases", metavar="FILE", help="TOML file of named [[row]], [[array]] and [[logic]] parameter sets")
    parser.add_argument("--list", action="store_true", help="print the cell names of --cases and stop")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    builders = {"dac9_array": dac9.build_array, dac9.BIAS["name"]: bias.build,
                dac9.CELL["name"]: dac9_cells.build_unit,
                dac9.CLOCK["name"]: dac9_cells.build_clock,
                dac9.TOP["name"]: lambda outdir: top.build_top(outdir, args.out)}
    cells = [*builders, *gallery.ROWS, *gallery.ARRAYS]
    try:
        cases = gallery.load_cases(args.cases) if args.cases else {}
    except gallery.CaseError as error:
        print(f"siacell: {error}", file=sys.stderr)
        return 2
    if args.list:
        print(*cases)
        return 0
    if args.cell is None:
        parser.error("a cell is needed")
    if args.cell not in cells and args.cell not in cases:
        parser.error(f"cell {args.cell!r} is neither a gallery cell nor in the cases")

    outdir = f"{args.out}/{args.cell}"
    try:
        if args.cell in cases:
            count = gallery.build_case(cases, args.cell, outdir)
        elif args.cell in builders:
            count = builders[args.cell](outdir)
        elif args.cell in gallery.ARRAYS:
            count = gallery.build_array(args.cell, outdir)
        else:
            count = gallery.build_row(args.cell, outdir)
    except ParameterError as error:
        print(f"siacell: {error}", file=sys.stderr)
        return 2
    print(f"{args.cell}: magic drc count {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
