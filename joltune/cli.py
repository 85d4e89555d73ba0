import argparse
import sys
import time
from pathlib import Path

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
    junction = commands.add_parser("junctions", help="compare each extracted device's junction areas and perimeters with the GDS")
    junction.add_argument("gds", nargs="+")
    junction.add_argument("--extracted", default="build/extracted", help="folder of Magic's CELL.spice")
    fit = commands.add_parser("fit", help="sweep and fit the kit's lv devices at every corner")
    fit.add_argument("--corner", action="append", help="PROCESS_TEMPc, e.g. ss_80c (default: all 15)")
    fit.add_argument("--out", default="build/fit")
    fit.add_argument("--kit", default=KIT)
    fit.add_argument("--workers", type=int, help="ngspice runs at once (default: nproc)")
    study = commands.add_parser("study", help="write doc/device_model.rst from the fits")
    study.add_argument("--fits", default="build/fit")
    study.add_argument("--doc", default="doc")
    bench = commands.add_parser("bench", help="simulate an OTA bench at the corner that signoff sets in SIGNOFF_*")
    # the name is checked by the bench, whose error names every bench
    bench.add_argument("bench", help="op, ac, cm, offset, step, boost or start")
    bench.add_argument("--ramp-us", type=float, help="the start bench's VDD ramp, 10 or 100000 us")
    bench.add_argument("--loop", help="the boost bench's booster loop, as the sizing names it (n, nl, p, pl)")
    bench.add_argument("--codes", default="trim/ota_codes.csv")
    bench.add_argument("--sizing", default=str(bench_sizing()))
    bench.add_argument("--fits", default="build/fit")
    size = commands.add_parser("size", help="size a block from the fits and its limits")
    size.add_argument("block", choices=["ota"])
    size.add_argument("--form", help="booster form (default: the one the booster study chose)")
    size.add_argument("--fits", default="build/fit")
    size.add_argument("--limits", default="signoff/ota.limits.toml")
    size.add_argument("--out", default="build/size", help="the sizing goes into OUT/FORM (default: build/size)")
    size.add_argument("--cells", help="also write the chosen form's netlist into this folder")
    size.add_argument("--trim", help="also write the chosen form's code table into this folder")
    size.add_argument("--codes", help="take the codes from this table instead of choosing them")
    size.add_argument("--kit", default=KIT)
    booster = commands.add_parser("booster-study", help="size each booster form, run it as a variant of the "
                                  "sign-off, and write doc/ota_sizing.rst from the runs")
    booster.add_argument("--fits", default="build/fit")
    booster.add_argument("--limits", default="signoff/ota.limits.toml")
    booster.add_argument("--doc", default="doc")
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
    if args.command == "junctions":
        from .layout import junctions
        return junctions.main(args.gds, args.extracted)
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


def bench_sizing():
    from .size.forms import CHOSEN
    return Path("build/size") / CHOSEN / "ota.json"


def booster_command(args):
    from .size import study
    from .size.devices import SizeError
    from .size.limits import LimitsError
    started = time.monotonic()
    try:
        results = study.run(args.fits, args.limits)
        path = study.write(results, args.doc, study.revision())
    except (KitError, SpiceError, FitError, SizeError, LimitsError, study.StudyError, ValueError, OSError) as error:
        print(f"joltune booster-study: {error}", file=sys.stderr)
        return 1
    for form in study.rank(results):
        result = results[form]
        gain = study.least(study.corners(result["run"], "dc_gain"))
        print(f"{form:12} {study.at_gain_row(result)} of {len(result['sizing']['corners'])} corners at the gain "
              f"row, least gain {'no value' if gain is None else f'{gain[1]:.1f} dB at {gain[0]}'}, "
              f"{study.failed_runs(result['run'])} failed ac and op runs")
    print(f"joltune booster-study: {time.monotonic() - started:.0f} s, wrote {path}")
    return 0


def size_command(args):
    from .size import forms, ota
    from .size.devices import SizeError
    from .size.limits import LimitsError
    form = args.form or forms.CHOSEN
    if form != forms.CHOSEN and (args.cells or args.trim):
        print(f"joltune size: the committed netlist and codes are the {forms.CHOSEN} form's, so --cells and --trim "
              f"do not take the {form} form", file=sys.stderr)
        return 1
    out = Path(args.out) / form
    try:
        result, points = ota.run(form, args.fits, args.limits, out, args.cells, args.trim, args.kit, args.codes)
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
    print(f"joltune size: {len(misses)} kinds of miss, written to {out}")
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
