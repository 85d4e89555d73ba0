import math

import numpy as np
from scipy.optimize import minimize_scalar

from .device import intrinsic_gain, saturation_voltage
from .sweep import VDD, VDS_BODY

WEAK = (0.001, 0.1)                 # inversion coefficient range of the eq. 2 fit
STRONG = 10.0                       # inversion coefficient bound of the all-region fit
LEAST_IC = 2e-5                     # least inversion coefficient at which the all-region gain holds
SATURATED = 8                       # least Vds of the eq. 2 fit, in UT
LEAST_VDS = 0.01                    # least Vds of the all-region fit, V

SUBTHRESHOLD = 0.10                 # eq. 2 current against ngspice over its own points
GAIN_DB = 3.0                       # eq. 9 against ngspice's gm/gds
GAIN_IC = 0.01                      # weak-inversion bias of the gain check
GAIN_VDS = tuple(round(0.05 * k, 2) for k in range(1, 11))
GAIN_FIT_VDS = (0.25, 0.5)          # Vds span over which the second attempt fits lambda_D to the gain
ATTEMPTS = ("log_id", "gain", "zero")
REGION = 0.10                       # relative error of gm/ID and gmb/ID
REGION_IC = (0.01, 0.3, 3.0)
REGION_VBS = (0.0, VDD / 2)
GATE_MV = 5.0                       # gate voltage error at equal current
GATE_IC = (0.01, STRONG)
GATE_VDS = 0.1                      # least Vds of the gate check, V, and never below Vds,sat


class CheckError(Exception):
    pass


def nearest(values, target):
    """Index of the value nearest to target on a log scale; the first of a tie."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or np.any(values <= 0):
        raise CheckError("a current that is not positive cannot be placed on a log scale")
    return int(np.argmin(np.abs(np.log(values / target))))


def worst(errors):
    """The error of largest magnitude, kept with its sign; the first of a tie."""
    errors = list(errors)
    if not errors:
        raise CheckError("no errors to take the worst of")
    if any(math.isnan(error) for error in errors):
        raise CheckError("an error is not a number")
    return max(errors, key=abs)


def select(table, **where):
    mask = np.ones(len(table["vgs"]), dtype=bool)
    for key, value in where.items():
        mask &= np.isclose(table[key], value, atol=1e-6)
    if not mask.any():
        raise CheckError(f"no sweep point at {where}")
    return mask


def gain(sub, region, sweeps, ut):
    """Eq. 9 against ngspice's gm/gds at 10 Vds points, at the grid Vgs nearest IC = 0.01."""
    table = sweeps["vgs_vds"]
    row = select(table, vds=VDS_BODY)
    index = nearest(table["ids"][row] / region.specific_current, GAIN_IC)
    vgs = float(table["vgs"][row][index])
    ic = float(table["ids"][row][index] / region.specific_current)

    points = []
    for vds in GAIN_VDS:
        at = np.nonzero(select(table, vgs=vgs, vds=vds))[0][0]
        gm, gds = table["gm"][at], table["gds"][at]
        if gm <= 0 or gds <= 0:
            raise CheckError(f"ngspice gives gm {gm:g} S and gds {gds:g} S at vgs {vgs} V, vds {vds} V")
        fitted = 20 * np.log10(sub.gain(vds, ut))
        simulated = 20 * np.log10(gm / gds)
        points.append([vds, float(fitted), float(simulated), float(fitted - simulated)])
    return {"vgs": vgs, "ic": ic, "points": points, "worst_db": worst(p[3] for p in points),
            "attempts": attempts(points, sub.n, sub.dibl, ut)}


def gain_error(vds, n, dibl, ut, simulated):
    return 20 * np.log10(intrinsic_gain(np.asarray(vds), n, dibl, ut)) - np.asarray(simulated)


def gain_dibl(vds, simulated, n, ut):
    """lambda_D at which eq. 9 fits the gain in dB by least squares; 0 where none above it fits better."""
    def cost(exponent):
        return float(np.sum(gain_error(vds, n, 10.0 ** exponent, ut, simulated) ** 2))

    grid = np.linspace(-8.0, 0.0, 161)
    costs = [cost(exponent) for exponent in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    exponent = found.x if found.fun <= costs[best] else grid[best]
    if cost(exponent) >= float(np.sum(gain_error(vds, n, 0.0, ut, simulated) ** 2)):
        return 0.0
    return float(10.0 ** exponent)


def attempts(points, n, dibl, ut):
    """Eq. 9 against ngspice at the gain check's points with three choices of lambda_D: the eq. 2 fit's
    from log(ID), one fitted to the gain over GAIN_FIT_VDS, and none, which gives the most gain that
    eq. 9 allows at every Vds."""
    vds = np.array([p[0] for p in points])
    simulated = np.array([p[2] for p in points])
    span = (vds >= GAIN_FIT_VDS[0] - 1e-9) & (vds <= GAIN_FIT_VDS[1] + 1e-9)
    if not span.any():
        raise CheckError(f"no gain check point lies at Vds of {GAIN_FIT_VDS[0]:g} to {GAIN_FIT_VDS[1]:g} V")
    found = {}
    for name, value in zip(ATTEMPTS, (dibl, gain_dibl(vds[span], simulated[span], n, ut), 0.0)):
        errors = gain_error(vds, n, value, ut, simulated)
        found[name] = {"dibl": float(value), "errors": [float(e) for e in errors], "worst_db": float(worst(errors))}
    return found


def region_gain(model, sweeps, ut):
    """All-region gm/gds against ngspice's over the fitted range of IC; the greatest error is judged, since
    only a gain that the model overstates misleads the sizer."""
    return greatest(region_gain_points(model, sweeps, ut, LEAST_IC, STRONG))


def region_gain_points(model, sweeps, ut, low, high):
    """ic, vgs, vds and the error in dB of the all-region gm/gds at every grid Vgs whose IC lies from low to
    high, at the gain check's Vds where the device is saturated."""
    table = sweeps["vgs_vds"]
    points = {key: [] for key in ("ic", "vgs", "vds", "error")}
    for vds in GAIN_VDS:
        row = select(table, vds=vds)
        vgs = table["vgs"][row]
        ic = model.inversion(vgs, vds, 0.0, ut)
        inside = (ic >= low) & (ic <= high)
        saturated = vds >= saturation_voltage(np.where(inside, ic, 1.0), ut)
        gm, gds = table["gm"][row], table["gds"][row]
        mask = inside & saturated & (gm > 0) & (gds > 0)
        gm_id, _, gds_id = model.small_signal(vgs[mask], vds, 0.0, ut)
        points["ic"].extend(ic[mask])
        points["vgs"].extend(vgs[mask])
        points["vds"].extend(np.full(mask.sum(), vds))
        points["error"].extend(20 * np.log10(gm_id / gds_id) - 20 * np.log10(gm[mask] / gds[mask]))
    return points


def greatest(points):
    """The point of greatest error, the first of a tie, with the least error, the count, and the greatest
    error below IC GAIN_IC, where the drain leakage matters most."""
    errors, ic = np.array(points["error"], dtype=float), np.array(points["ic"], dtype=float)
    weak = ic < GAIN_IC
    if not weak.any() or weak.all():
        raise CheckError(f"the all-region gain check has no points on one side of IC {GAIN_IC:g}")
    if np.any(np.isnan(errors)):
        raise CheckError("an all-region gain error is not a number")
    at = int(np.argmax(errors))
    return {"worst_db": float(errors[at]), "least_db": float(errors.min()), "points": len(errors),
            "ic": float(ic[at]), "vgs": float(points["vgs"][at]), "vds": float(points["vds"][at]),
            "weak_db": float(errors[weak].max())}


def region(model, sweeps, ut):
    """All-region gm/ID and gmb/ID against ngspice at three inversion levels and two body biases."""
    table = sweeps["vgs_vbs"]
    points = []
    for vbs in REGION_VBS:
        row = select(table, vbs=vbs)
        currents = table["ids"][row]
        for target in REGION_IC:
            index = nearest(currents / model.specific_current, target)
            vgs = float(table["vgs"][row][index])
            current = currents[index]
            gm_id, gmb_id, _ = model.small_signal(vgs, VDS_BODY, vbs, ut)
            simulated_gm = table["gm"][row][index] / current
            simulated_gmb = table["gmb"][row][index] / current
            points.append({"ic": float(current / model.specific_current), "vgs": vgs, "vbs": vbs,
                           "gm_id": [float(gm_id), float(simulated_gm)],
                           "gmb_id": [float(gmb_id), float(simulated_gmb)],
                           "gm_error": float(gm_id / simulated_gm - 1),
                           "gmb_error": float(gmb_id / simulated_gmb - 1)})
    return {"points": points,
            "worst_gm": worst(p["gm_error"] for p in points),
            "worst_gmb": worst(p["gmb_error"] for p in points)}


def gate_points(model, sweeps, ut, scale=1.0):
    """Gate voltage errors in mV at equal current over IC 0.01 to 10 in saturation, as arrays
    ic, vds, vbs and error."""
    found = {key: [] for key in ("ic", "vds", "vbs", "error")}
    for name in ("vgs_vds", "vgs_vbs"):
        table = sweeps[name]
        modelled = scale * model.current(table["vgs"], table["vds"], table["vbs"], ut)
        ic = modelled / (scale * model.specific_current)
        inside = (ic >= GATE_IC[0]) & (ic <= GATE_IC[1])
        saturated = table["vds"] >= np.maximum(GATE_VDS, saturation_voltage(np.where(inside, ic, 1.0), ut))
        mask = inside & saturated & (table["ids"] > 0)
        if not mask.any():
            raise CheckError("no sweep point in the gate check's range")
        gm_id = table["gm"][mask] / table["ids"][mask]
        found["ic"].extend(ic[mask])
        found["vds"].extend(table["vds"][mask])
        found["vbs"].extend(table["vbs"][mask])
        found["error"].extend(1e3 * np.log(modelled[mask] / table["ids"][mask]) / gm_id)
    return {key: np.array(values, dtype=float) for key, values in found.items()}


def gate_error(model, sweeps, ut, scale=1.0):
    """Largest gate voltage error in mV at equal current."""
    return float(worst(gate_points(model, sweeps, ut, scale)["error"]))


def gate(model, sweeps, ut):
    """The gate check: its worst error with where it lies, and the least IC at which the error passes
    its limit (the top of the range where none does)."""
    points = gate_points(model, sweeps, ut)
    errors = points["error"]
    at = int(np.argmax(np.abs(errors)))
    if math.isnan(errors[at]):
        raise CheckError("a gate error is not a number")
    failing = points["ic"][np.abs(errors) > GATE_MV]
    return {"mv": float(errors[at]), "ic": float(points["ic"][at]), "vds": float(points["vds"][at]),
            "vbs": float(points["vbs"][at]), "ic_limit": float(failing.min()) if len(failing) else GATE_IC[1]}


def subthreshold_error(sub, model, sweeps, ut):
    """Largest relative error of the eq. 2 current over the points it was fitted on."""
    errors = []
    for name in ("vgs_vds", "vgs_vbs"):
        table = sweeps[name]
        ic = model.inversion(table["vgs"], table["vds"], table["vbs"], ut)
        mask = (ic >= WEAK[0]) & (ic < WEAK[1]) & (table["vds"] >= SATURATED * ut) & (table["ids"] > 0)
        modelled = sub.current(table["vgs"][mask], table["vds"][mask], table["vbs"][mask], ut)
        errors.extend(modelled / table["ids"][mask] - 1)
    return float(worst(errors))


def device(sub, model, sweeps, ut):
    narrow = gate(model, sweeps, ut)
    return {"subthreshold": subthreshold_error(sub, model, sweeps, ut),
            "gain": gain(sub, model, sweeps, ut),
            "region": region(model, sweeps, ut),
            "region_gain": region_gain(model, sweeps, ut),
            "gate_mv": narrow["mv"],
            "gate_ic_limit": narrow["ic_limit"],
            "gate_worst": {key: narrow[key] for key in ("ic", "vds", "vbs")}}
