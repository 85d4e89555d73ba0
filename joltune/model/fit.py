import json
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import spice
from ..kit import KIT
from . import check, sweep
from .device import AllRegion, Body, Subthreshold, as_dict, from_dict, thermal_voltage

WEAK = 0.1          # inversion coefficient bound of the eq. 2 fit
STRONG = 10.0       # inversion coefficient bound of the all-region fit
SATURATED = 8       # least Vds of the eq. 2 fit, in UT
LEAST_VDS = 0.01    # least Vds of the all-region fit, V
ITERATIONS = 20
MASK_ROUNDS = 6     # rounds that may move a point in or out of a fit's range
SETTLED = 1e-4      # change of every parameter between rounds


class FitError(Exception):
    pass


def points(sweeps, name):
    parts = [sweeps[s][name] for s in ("vgs_vds", "vgs_vbs")]
    return {key: np.concatenate([part[key] for part in parts]) for key in ("vgs", "vds", "vbs", "ids")}


def weak_fit(data, mask, body, ut):
    """Linear least squares of log(ID) on eq. 2 in weak inversion."""
    vgs, vds, vbs = data["vgs"][mask], data["vds"][mask], data["vbs"][mask]
    target = np.log(data["ids"][mask]) - np.log(-np.expm1(-vds / ut))
    columns = [np.ones_like(vgs), vgs, vds, vbs, vbs * (vbs / 2 - body.gate(vgs))]
    coefficients = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)[0]
    if coefficients[2] < 0:
        # no DIBL in the sweep; a negative one would give an unbounded eq. 9 gain
        del columns[2]
        coefficients = np.insert(np.linalg.lstsq(np.column_stack(columns), target, rcond=None)[0], 2, 0.0)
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
            weak_mask = valid & (inversion < WEAK) & (data["vds"] >= SATURATED * ut)
            region_mask = valid & (inversion <= STRONG) & (data["vds"] >= LEAST_VDS)
        if weak_mask.sum() < 30:
            raise FitError(f"{name}: {weak_mask.sum()} weak-inversion points, at least 30 needed")
        weak = weak_fit(data, weak_mask, body, ut)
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
    region = AllRegion(float(np.exp(start[0])), float(start[1]), float(start[2]), float(weak["dibl"]), body)
    i0 = float(np.exp(weak["offset"] + region.vth / (weak["n"] * ut)) / squares)
    sub = Subthreshold(i0, float(weak["n"]), float(weak["dibl"]), region.vth, body, squares)
    return sub, region


def fit_corner(corner, sweeps, kit=KIT):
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
            "thermal_voltage": ut, "kit": kit, "range": fitted_range(), "devices": devices}


def fitted_range():
    """Where the all-region model was fitted, for the sizer to refuse a device outside it."""
    return {"inversion": [0.0, STRONG], "vds": [LEAST_VDS, sweep.VDS[1]], "vbs": [sweep.VBS[0], sweep.VBS[1]],
            "vgs": [sweep.VGS[0], sweep.VGS[1]], "widths": list(sweep.WIDTHS), "lengths": list(sweep.LENGTHS)}


def corner_job(job):
    corner, folder, kit = job
    sweeps = sweep.run(corner, folder, kit=kit)
    return fit_corner(corner, sweeps, kit=kit)


def run(corners, out, kit=KIT, workers=None):
    """Sweep and fit each corner in its own ngspice run and folder; write CORNER.json."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, out / "runs" / corner.name, kit) for corner in corners]
    results = spice.pool(corner_job, jobs, workers)
    for result in results:
        (out / f"{result['corner']}.json").write_text(json.dumps(result, indent=1) + "\n")
    return results


def load(folder, corners=None):
    folder = Path(folder)
    results = {}
    for corner in corners or sweep.corners():
        path = folder / f"{corner.name}.json"
        if not path.is_file():
            raise FitError(f"no fit of {corner.name} in {folder}: run joltune fit")
        results[corner.name] = json.loads(path.read_text())
    return results


def models(result, name):
    entry = result["devices"][name]
    return from_dict("subthreshold", entry["subthreshold"]), from_dict("all_region", entry["all_region"])
