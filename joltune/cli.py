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
    bench = commands.add_parser("bench", help="simulate an OTA bench at the corner that signoff sets in SIGNOFF_*")
    bench.add_argument("bench", choices=["op", "ac", "cm", "offset", "step", "boost", "start"])
    bench.add_argument("--ramp-us", type=float, help="the start bench's VDD ramp, 10 or 100000 us")
    bench.add_argument("--loop", help="the boost bench's booster loop, as the sizing names it (n, nl, p, pl)")
    bench.add_argument("--codes", default="trim/ota_codes.csv")
    bench.add_argument("--sizing", default="build/size/ota.json")
    bench.add_argument("--fits", default="build/fit")
    size = commands.add_parser("size", help="size a block from the fits and its limits")
    size.add_argument("block", choices=["ota"])
    size.add_argument("--form", help="booster form (default: the one the booster study chose)")
    size.add_argument("--fits", default="build/fit")
    size.add_argument("--limits", default="signoff/ota.limits.toml")
    size.add_argument("--out", default="build/size")
    size.add_argument("--cells", help="also write the netlist into this folder")
    size.add_argument("--trim", help="also write the code table into this folder")
    size.add_argument("--kit", default=KIT)
    booster = commands.add_parser("booster-study", help="size and simulate each booster form, write doc/ota_sizing.rst")
    booster.add_argument("--fits", default="build/fit")
    booster.add_argument("--limits", default="signoff/ota.limits.toml")
    booster.add_argument("--out", default="build/study")
    booster.add_argument("--doc", default="doc")
    booster.add_argument("--workers", type=int, help="ngspice runs at once (default: nproc)")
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
    if args.command == "size":
        return size_command(args)
    if args.command == "booster-study":
        return booster_command(args)
    if args.command == "study":
        from .model import study
        try:
            study.write(args.fits, args.doc, report=lambda path: print(f"joltune study: wrote {path}", flush=True))
        except (FitError, CheckError, SpiceError, OSError, ValueError) as error:
            print(f"joltune study: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "bench":
        from . import bench
        ramp = None if args.ramp_us is None else args.ramp_us * 1e-6
        return bench.main(args.bench, args.codes, args.sizing, args.fits, ramp, args.loop)
    return 2


def booster_command(args):
    from .model.study import revision
    from .size import study
    from .size.attempts import ATTEMPTS
    from .size.devices import SizeError
    from .size.limits import LimitsError
    started = time.monotonic()
    try:
        results = study.run(args.fits, args.limits, args.out, args.workers)
        study.write(results, args.doc, revision(), ATTEMPTS)
    except (KitError, SpiceError, FitError, SizeError, LimitsError, ValueError, OSError) as error:
        print(f"joltune booster-study: {error}", file=sys.stderr)
        return 1
    for form in study.rank(results):
        simulated = results[form]["simulated"].values()
        gains = [entry.get("gain_db", float("-inf")) for entry in simulated]
        print(f"{form:12} least gain {min(gains):6.1f} dB, {sum(g >= 70 for g in gains)} of {len(gains)} corners "
              f"at 70 dB, {sum(any(k.endswith('_failed') for k in e) for e in simulated)} failed runs")
    print(f"joltune booster-study: {time.monotonic() - started:.1f} s, written to {args.doc}/ota_sizing.rst")
    return 0


def size_command(args):
    from .size import forms, ota
    from .size.devices import SizeError
    from .size.limits import LimitsError
    form = args.form or forms.CHOSEN
    try:
        result, points = ota.run(form, args.fits, args.limits, args.out, args.cells, args.trim, args.kit)
        misses = ota.summary(points)
    except (KitError, SpiceError, FitError, SizeError, LimitsError, ValueError) as error:
        print(f"joltune size: {error}", file=sys.stderr)
        return 1
    print(f"form {form}, iref {result['iref_na']:g} nA, codes "
          + " ".join(f"{process} {code}" for process, code in result["codes"].items()))
    print(f"{'corner':14} {'code':>4} {'gain dB':>8} {'GBW kHz':>8} {'idd nA':>7} {'A mV':>6} {'A in mV':>8} "
          f"{'offset mV':>9} {'Vds mV':>7}")
    for point in points:
        if not point.figures:
            print(f"{point.corner:14} {point.code:4d}  not predicted")
            continue
        figures = point.figures
        print(f"{point.corner:14} {point.code:4d} {figures['gain_db']:8.1f} {figures['gbw_hz'] / 1e3:8.2f} "
              f"{figures['idd_na']:7.1f} {figures['a_window_mv']['a']:6.0f} {figures['a_window_mv']['inside']:+8.0f} "
              f"{figures['offset_mv']:+9.2f} {figures['vds_margin_mv']:+7.0f}")
    for key, text in ota.pending(misses, len(points)).items():
        print(f"miss {key}: {text}")
    print(f"joltune size: {len(misses)} kinds of miss, written to {args.out}")
    return 0


def fit_command(args):
    from .model import fit, summary, sweep
    started = time.monotonic()
    try:
        corners = [sweep.Corner.parse(name) for name in args.corner] if args.corner else sweep.corners()
        results = fit.run(corners, args.out, kit=args.kit, workers=args.workers,
                          report=lambda line: print(line, file=sys.stderr, flush=True))
    except (ValueError, KitError, SpiceError, FitError, CheckError) as error:
        print(f"joltune fit: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'type':5} {'eq. 2 ID %':>10} {'gain dB':>8} {'best dB':>8} {'gm, gmb %':>10} "
          f"{'EKV A0 dB':>10} {'W 0.15 mV':>10}")
    for result in results:
        for kind, row in summary.corner(result).items():
            print(f"{result['corner']:8} {kind:5} {100 * row['subthreshold'][1]:+10.1f} {row['gain_db'][1]:+8.1f} "
                  f"{row['gain_best'][1]:+8.1f} {100 * row['region'][1]:+10.1f} {row['region_gain'][1]:+10.1f} "
                  f"{row['narrow_mv'][1]:+10.1f}")
    misses = summary.misses({r["corner"]: r for r in results})
    for key, text in misses.items():
        print(f"miss {key}: {text}")
    print(f"joltune fit: {len(results)} corners in {time.monotonic() - started:.1f} s, "
          f"{len(misses)} misses, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
