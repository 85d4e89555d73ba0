import hashlib
import json
import math
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import spice
from ..kit import KIT
from . import check, leakage, sweep
from .device import LEAKAGE_VDG, AllRegion, Body, Subthreshold, as_dict, from_dict, thermal_voltage

from .check import ATTEMPTS, LEAST_IC, LEAST_VDS, SATURATED, STRONG, WEAK

ITERATIONS = 20
MASK_ROUNDS = 6     # rounds that may move a point in or out of a fit's range
SETTLED = 1e-4      # change of every parameter between rounds
MINIMUM_POINTS = 30 # weak-inversion points of the eq. 2 fit
LEAKAGE_SHARE = 0.5 # least share of gds that a point's leakage must have to be taken as measured


class FitError(Exception):
    pass


def points(sweeps, name):
    parts = [sweeps[s][name] for s in ("vgs_vds", "vgs_vbs")]
    return {key: np.concatenate([part[key] for part in parts]) for key in ("vgs", "vds", "vbs", "ids")}


def solve(columns, target):
    return np.linalg.lstsq(np.column_stack(columns), target, rcond=None)[0]


def weak_fit(data, mask, body, ut):
    """Linear least squares of log(ID) on eq. 2 in weak inversion."""
    if mask.sum() < MINIMUM_POINTS:
        raise FitError(f"{mask.sum()} weak-inversion points, at least {MINIMUM_POINTS} needed")
    vgs, vds, vbs = data["vgs"][mask], data["vds"][mask], data["vbs"][mask]
    target = np.log(data["ids"][mask]) - np.log(-np.expm1(-vds / ut))
    columns = [np.ones_like(vgs), vgs, vds, vbs, vbs * (vbs / 2 - body.gate(vgs))]
    coefficients = solve(columns, target)
    if coefficients[2] < 0:
        # no DIBL in the sweep; a negative one would give an unbounded eq. 9 gain
        del columns[2]
        coefficients = np.insert(solve(columns, target), 2, 0.0)
    if coefficients[1] <= 0:
        raise FitError("log(ID) does not rise with Vgs in weak inversion")
    nut = 1 / coefficients[1]
    return {"offset": coefficients[0], "n": nut / ut, "dibl": coefficients[2] * nut,
            "coefficient": coefficients[3] * nut, "slope": coefficients[4] * nut}


def region_fit(data, mask, weak, body, start, ut):
    vgs, vds, vbs, ids = (data[k][mask] for k in ("vgs", "vds", "vbs", "ids"))

    def residual(p):
        model = AllRegion(np.exp(p[0]), p[1], p[2], weak["dibl"], body)
        return np.log(model.current(vgs, vds, vbs, ut)) - np.log(ids)

    result = least_squares(residual, start, bounds=([-60, -1.0, 1.0], [0, 2.0, 3.0]))
    if not result.success:
        raise FitError(f"all-region fit did not converge: {result.message}")
    return result.x


def drain_leakage(table):
    """ngspice's gds less the slope of its own current, at each node of LEAKAGE_VDG.

    The slope is the central difference over the Vds grid, so the first and last Vds are left out. Each
    node takes the median over the points within half a node step of its Vdg where the leakage carries
    at least LEAKAGE_SHARE of gds, or where none does, the point where it carries most."""
    vgs, vds = sweep.grid(*sweep.VGS), sweep.grid(*sweep.VDS)
    shape = (len(vds), len(vgs))
    try:
        grids = [np.reshape(table[key], shape) for key in ("vgs", "vds", "ids", "gds")]
    except ValueError:
        raise FitError(f"the Vgs by Vds sweep is not {shape[1]} by {shape[0]} points") from None
    gate, drain, current, conductance = grids
    if not (np.allclose(gate, vgs[None, :]) and np.allclose(drain, vds[:, None])):
        raise FitError("the Vgs by Vds sweep does not lie on its grid")

    slope = (current[2:] - current[:-2]) / (drain[2:] - drain[:-2])
    conductance = conductance[1:-1]
    excess = conductance - slope
    share = np.where(conductance > 0, excess / np.where(conductance > 0, conductance, 1.0), -np.inf)
    overlap = (drain - gate)[1:-1]
    half = (LEAKAGE_VDG[1] - LEAKAGE_VDG[0]) / 2 + 1e-9

    values = []
    for node in LEAKAGE_VDG:
        near = np.abs(overlap - node) <= half
        if not near.any():
            raise FitError(f"no sweep point lies at Vdg = {node:g} V")
        measured = near & (share >= LEAKAGE_SHARE)
        if measured.any():
            values.append(float(np.median(excess[measured])))
        elif np.isfinite(share[near]).any():
            best = np.argmax(np.where(near, share, -np.inf))
            values.append(float(max(excess.flat[best], 0.0)))
        else:
            raise FitError(f"ngspice gives no positive gds near Vdg = {node:g} V")
    return tuple(values)


def fit_device(name, sweeps, ut, squares):
    """Fit eq. 2 and the all-region model of one geometry at one corner."""
    data = points(sweeps, name)
    valid = data["ids"] > 0
    if valid.sum() < len(valid) // 2:
        raise FitError(f"{name}: fewer than half the sweep points carry current")

    start = np.array([np.log(5e-7 * squares), 0.3, 1.2])
    body = Body(0.0, 0.0, start[1], 2 * start[2] * ut)
    inversion = data["ids"] / np.exp(start[0])
    previous = None
    for round in range(ITERATIONS):
        # a point on the edge of a range can toggle from round to round, so the ranges freeze
        if round < MASK_ROUNDS:
            weak_mask = valid & (inversion >= WEAK[0]) & (inversion < WEAK[1]) & (data["vds"] >= SATURATED * ut)
            region_mask = valid & (inversion <= STRONG) & (data["vds"] >= LEAST_VDS)
        try:
            weak = weak_fit(data, weak_mask, body, ut)
        except FitError as error:
            raise FitError(f"{name}: {error}") from None
        body = Body(weak["coefficient"], weak["slope"], body.knee, body.width)

        start = region_fit(data, region_mask, weak, body, start, ut)
        body = Body(body.coefficient, body.slope, start[1], 2 * start[2] * ut)
        region = AllRegion(float(np.exp(start[0])), float(start[1]), float(start[2]), weak["dibl"], body)
        inversion = region.inversion(data["vgs"], data["vds"], data["vbs"], ut)

        state = np.array([start[0], start[1], start[2], weak["n"], weak["dibl"], weak["coefficient"],
                          weak["slope"]])
        if previous is not None and np.all(np.abs(state - previous) < SETTLED):
            break
        previous = state
    else:
        raise FitError(f"{name}: the fit did not settle in {ITERATIONS} rounds")

    body = Body(*(float(v) for v in (body.coefficient, body.slope, body.knee, body.width)))
    try:
        leakage = drain_leakage(sweeps["vgs_vds"][name])
    except FitError as error:
        raise FitError(f"{name}: {error}") from None
    region = AllRegion(float(np.exp(start[0])), float(start[1]), float(start[2]), float(weak["dibl"]), body,
                       leakage)
    i0 = float(np.exp(weak["offset"] + region.vth / (weak["n"] * ut)) / squares)
    sub = Subthreshold(i0, float(weak["n"]), float(weak["dibl"]), region.vth, body, squares)
    return sub, region


def fit_corner(corner, sweeps, leakages, kit=KIT):
    ut = thermal_voltage(corner.temperature)
    devices, regions = {}, {}
    for geometry in sweep.geometries():
        if geometry.name not in sweeps["vgs_vds"]:
            raise FitError(f"{corner.name}: no sweep of {geometry.name}")
        data = {s: sweeps[s][geometry.name] for s in sweeps}
        sub, regions[geometry.name] = fit_device(geometry.name, sweeps, ut, geometry.width / geometry.length)
        devices[geometry.name] = {
            "type": geometry.type, "width": geometry.width, "length": geometry.length,
            "subthreshold": as_dict(sub), "all_region": as_dict(regions[geometry.name]),
            "checks": check.device(sub, regions[geometry.name], data, ut),
        }

    # the error that one wide fit scaled by width would make on each narrower device
    widest = max(sweep.WIDTHS)
    for geometry in sweep.geometries():
        if geometry.width < widest:
            wide = regions[sweep.Geometry(geometry.type, widest, geometry.length).name]
            data = {s: sweeps[s][geometry.name] for s in sweeps}
            devices[geometry.name]["checks"]["gate_mv_from_wide"] = check.gate_error(
                wide, data, ut, scale=geometry.width / widest)
    return {"corner": corner.name, "process": corner.process, "temperature": corner.temperature,
            "thermal_voltage": ut, "kit": kit, "fingerprint": fingerprint(), "ngspice": spice.version(),
            "range": fitted_range(), "devices": devices, "leakage": leakages}


def fitted_range():
    """Where the all-region model was fitted, for the sizer to refuse a device outside it."""
    return {"inversion": [LEAST_IC, STRONG], "vds": [LEAST_VDS, sweep.VDS[1]], "vbs": [sweep.VBS[0], sweep.VBS[1]],
            "vgs": [sweep.VGS[0], sweep.VGS[1]], "widths": list(sweep.WIDTHS), "lengths": list(sweep.LENGTHS),
            "signs": "pmos voltages are magnitudes (vsg, vsd, vsb); vbs > 0 is forward body bias for both types"}


SOURCES = ("spice.py", "kit.py", "model/sweep.py", "model/device.py", "model/fit.py", "model/check.py",
           "model/leakage.py")


def fingerprint():
    """Hash of the sources that make a fit, so that stale fits are refused."""
    root = Path(__file__).resolve().parents[1]
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (root / name).read_bytes())
    return digest.hexdigest()[:16]


def corner_job(job):
    corner, folder, kit = job
    sweeps = sweep.run(corner, folder, kit=kit)
    return fit_corner(corner, sweeps, leakage.read(folder), kit=kit)


def run(corners, out, kit=KIT, workers=None, report=None):
    """Sweep and fit each corner in its own ngspice run and folder; write CORNER.json.

    The runs go to a staging folder beside out, and the fits and their runs replace those in out only
    once every corner is fitted, so a fit that fails leaves an earlier one as it was. report, where
    given, is called with a line as each corner is done."""
    spice.models(kit)
    spice.spiceinit(kit)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}-", dir=out.parent))
    try:
        jobs = [(corner, staging / "runs" / corner.name, kit) for corner in corners]
        results = pool(jobs, workers, report)
        for result in results:
            (staging / f"{result['corner']}.json").write_text(json.dumps(result, indent=1) + "\n")

        (out / "runs").mkdir(parents=True, exist_ok=True)
        for result in results:
            name = result["corner"]
            shutil.rmtree(out / "runs" / name, ignore_errors=True)
            (staging / "runs" / name).rename(out / "runs" / name)
            (staging / f"{name}.json").replace(out / f"{name}.json")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return results


def pool(jobs, workers, report):
    """corner_job over jobs in a process pool, in order of the jobs, reporting each as it is done."""
    workers = min(workers or spice.width(), len(jobs)) or 1
    results = [None] * len(jobs)
    done = 0

    def finished(index, result):
        nonlocal done
        results[index] = result
        done += 1
        if report:
            report(f"{result['corner']} done, {done} of {len(jobs)}")

    if workers == 1:
        for index, job in enumerate(jobs):
            finished(index, corner_job(job))
        return results
    with ProcessPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(corner_job, job): index for index, job in enumerate(jobs)}
        try:
            for future in as_completed(futures):
                finished(futures[future], future.result())
        except BaseException:
            # the runs not yet started are dropped rather than waited for
            for future in futures:
                future.cancel()
            raise
    return results


def load(folder, corners=None, fresh=True):
    """Read and validate CORNER.json; with fresh, refuse fits made by other sources."""
    folder = Path(folder)
    results = {}
    for corner in corners or sweep.corners():
        path = folder / f"{corner.name}.json"
        if not path.is_file():
            raise FitError(f"no fit of {corner.name} in {folder}: run joltune fit")
        try:
            result = json.loads(path.read_text())
        except ValueError as error:
            raise FitError(f"{path} is not JSON: {error}") from None
        validate(result, corner, path)
        if fresh and result["fingerprint"] != fingerprint():
            raise FitError(f"{path} was fitted by other sources: run joltune fit")
        results[corner.name] = result
    return results


KEYS = ("corner", "process", "temperature", "thermal_voltage", "kit", "fingerprint", "ngspice", "range", "devices",
        "leakage")
DEVICE_KEYS = ("type", "width", "length", "subthreshold", "all_region", "checks")
CHECK_KEYS = ("subthreshold", "gain", "region", "region_gain", "gate_mv", "gate_ic_limit", "gate_worst")


def validate(result, corner, path):
    if not isinstance(result, dict) or any(key not in result for key in KEYS):
        raise FitError(f"{path} lacks one of {', '.join(KEYS)}")
    if result["corner"] != corner.name:
        raise FitError(f"{path} holds the fit of {result['corner']}")
    names = {geometry.name for geometry in sweep.geometries()}
    if set(result["devices"]) != names:
        raise FitError(f"{path} lacks the devices {', '.join(sorted(names - set(result['devices'])))}")
    for name, entry in result["devices"].items():
        if any(key not in entry for key in DEVICE_KEYS) or any(key not in entry["checks"] for key in CHECK_KEYS):
            raise FitError(f"{path}: {name} lacks a model or a check")
        tried = entry["checks"]["gain"].get("attempts") if isinstance(entry["checks"]["gain"], dict) else None
        if not isinstance(tried, dict) or any(not isinstance(tried.get(key), dict) or "worst_db" not in tried[key]
                                              for key in ATTEMPTS):
            raise FitError(f"{path}: {name} lacks an attempt at the eq. 9 gain")
        try:
            models(result, name)
        except (TypeError, KeyError) as error:
            raise FitError(f"{path}: {name} has a garbled model: {error}") from None
        for kind in ("subthreshold", "all_region"):
            values = dict(entry[kind], **entry[kind]["body"])
            del values["body"]
            drain = values.pop("leakage", None)
            if kind == "all_region" and (not isinstance(drain, list) or len(drain) != len(LEAKAGE_VDG)
                                         or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                    for v in drain)):
                raise FitError(f"{path}: {name} has a garbled model: its drain leakage is not "
                               f"{len(LEAKAGE_VDG)} numbers")
            if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values.values()):
                raise FitError(f"{path}: {name} has a garbled model: a {kind} parameter is not a number")
    try:
        leakage.validate(result["leakage"])
    except leakage.LeakageError as error:
        raise FitError(f"{path} has a garbled leakage table: {error}") from None
    bad = list(not_finite(result))
    if bad:
        raise FitError(f"{path}: {bad[0]} is not a finite number")


def not_finite(value, where="fit"):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from not_finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from not_finite(item, f"{where}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        yield where


def models(result, name):
    entry = result["devices"][name]
    return from_dict("subthreshold", entry["subthreshold"]), from_dict("all_region", entry["all_region"])
