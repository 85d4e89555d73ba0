import argparse
import sys

from .layout import cells
from .layout.primitives import LayoutError
from .layout.tech import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="joltune")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("draw", help="write a cell's GDS and its schematic")
    draw.add_argument("cells", nargs="+")
    draw.add_argument("--gds-dir", default="build/gds")
    draw.add_argument("--schematic-dir", default="cells")
    check = commands.add_parser("structure", help="check a GDS for rings and their ties, dummies, wells, cut sizes and centroids")
    check.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "draw":
        try:
            for name in args.cells:
                cells.draw(name, args.gds_dir, args.schematic_dir)
        except (KeyError, LayoutError, KitError) as error:
            print(f"joltune draw: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "structure":
        from .layout import structure
        return structure.main(args.gds)
    return 2


if __name__ == "__main__":
    sys.exit(main())
