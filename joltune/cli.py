import argparse
import sys
import time

from .kit import KIT, KitError
from .layout import cells
from .layout.primitives import LayoutError
from .model.check import CheckError
from .model.fit import FitError
from .spice import SpiceError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="joltune")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("draw", help="write a cell's GDS and its schematic")
    draw.add_argument("cells", nargs="+")
    draw.add_argument("--gds-dir", default="build/gds")
    draw.add_argument("--schematic-dir", default="cells")
    check = commands.add_parser("structure", help="check a GDS for rings and their ties, dummies, wells, cut sizes and centroids")
    check.add_argument("gds", nargs="+")
    fit = commands.add_parser("fit", help="sweep and fit the kit's lv devices at every corner")
    fit.add_argument("--corner", action="append", help="PROCESS_TEMPc, e.g. ss_80c (default: all 15)")
    fit.add_argument("--out", default="build/fit")
    fit.add_argument("--kit", default=KIT)
    fit.add_argument("--workers", type=int, help="ngspice runs at once (default: nproc)")
    study = commands.add_parser("study", help="write doc/device_model.rst from the fits")
    study.add_argument("--fits", default="build/fit")
    study.add_argument("--doc", default="doc")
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
    if args.command == "fit":
        return fit_command(args)
    if args.command == "study":
        from .model import study
        try:
            study.write(args.fits, args.doc)
        except (FitError, CheckError, SpiceError, OSError, ValueError) as error:
            print(f"joltune study: {error}", file=sys.stderr)
            return 1
        return 0
    return 2


def fit_command(args):
    from .model import fit, summary, sweep
    started = time.monotonic()
    try:
        corners = [sweep.Corner.parse(name) for name in args.corner] if args.corner else sweep.corners()
        results = fit.run(corners, args.out, kit=args.kit, workers=args.workers)
    except (ValueError, KitError, SpiceError, FitError, CheckError) as error:
        print(f"joltune fit: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'type':5} {'eq. 2 ID %':>10} {'gain dB':>8} {'gm, gmb %':>10} {'W 0.15 mV':>10}")
    for result in results:
        for kind, row in summary.corner(result).items():
            print(f"{result['corner']:8} {kind:5} {100 * row['subthreshold'][1]:+10.1f} {row['gain_db'][1]:+8.1f} "
                  f"{100 * row['region'][1]:+10.1f} {row['narrow_mv'][1]:+10.1f}")
    misses = summary.misses({r["corner"]: r for r in results})
    for key, text in misses.items():
        print(f"miss {key}: {text}")
    print(f"joltune fit: {len(results)} corners in {time.monotonic() - started:.1f} s, "
          f"{len(misses)} misses, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
