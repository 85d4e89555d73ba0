import math

from .check import ATTEMPTS, GAIN_DB, GAIN_FIT_VDS, GAIN_IC, GATE_MV, REGION, SUBTHRESHOLD, CheckError
from .sweep import TYPES, WIDTHS

NARROW = min(WIDTHS)
ATTEMPT_NAMES = {"log_id": "lambda_D from log(ID)",
                 "gain": f"lambda_D for the gain over {GAIN_FIT_VDS[0]:g} to {GAIN_FIT_VDS[1]:g} V",
                 "zero": "lambda_D = 0"}


def worst_device(entries, figure):
    """(name, value) of the device whose figure is largest in magnitude; the first of a tie."""
    figures = [(name, figure(entry)) for name, entry in entries]
    if not figures:
        raise CheckError("no devices to take the worst of")
    for name, value in figures:
        if math.isnan(value):
            raise CheckError(f"{name}: a figure is not a number")
    return max(figures, key=lambda item: abs(item[1]))


def greatest_device(entries, figure):
    """(name, value) of the device whose figure is greatest; the first of a tie."""
    figures = [(name, figure(entry)) for name, entry in entries]
    if not figures:
        raise CheckError("no devices to take the greatest of")
    for name, value in figures:
        if math.isnan(value):
            raise CheckError(f"{name}: a figure is not a number")
    return max(figures, key=lambda item: item[1])


def gain(entry):
    return entry["checks"]["gain"]["worst_db"]


def attempt(name):
    return lambda entry: entry["checks"]["gain"]["attempts"][name]["worst_db"]


def best_attempt(entries):
    """(attempt, (device, value)) of the attempt whose worst device lies nearest ngspice; the first of a tie."""
    tried = [(name, worst_device(entries, attempt(name))) for name in ATTEMPTS]
    return min(tried, key=lambda item: abs(item[1][1]))


def region_gain(entry):
    return entry["checks"]["region_gain"]["worst_db"]


def region(entry):
    checks = entry["checks"]["region"]
    return max(checks["worst_gm"], checks["worst_gmb"], key=abs)


def gate(entry):
    return entry["checks"]["gate_mv"]


def subthreshold(entry):
    return entry["checks"]["subthreshold"]


def corner(result):
    """Worst figure of each check and type at one corner, with the device that sets it."""
    rows = {}
    for kind in TYPES:
        entries = [(name, e) for name, e in result["devices"].items() if e["type"] == kind]
        narrow = [(name, e) for name, e in entries if e["width"] == NARROW]
        name, best = best_attempt(entries)
        greatest = greatest_device(entries, region_gain)
        where = dict(entries)[greatest[0]]["checks"]["region_gain"]
        rows[kind] = {
            "gain_db": worst_device(entries, gain),
            "gain_misses": int(sum(abs(gain(e)) > GAIN_DB for _, e in entries)),
            "gain_best": best,
            "gain_attempt": name,
            "gain_best_misses": int(sum(abs(attempt(name)(e)) > GAIN_DB for _, e in entries)),
            "region_gain": greatest,
            "region_gain_at": (where["ic"], where["vds"]),
            "region_gain_weak": greatest_device(entries, lambda e: e["checks"]["region_gain"]["weak_db"])[1],
            "region": worst_device(entries, region),
            "narrow_mv": worst_device(narrow, gate),
            "narrow_ic": min(e["checks"]["gate_ic_limit"] for _, e in narrow),
            "subthreshold": worst_device(entries, subthreshold),
            "devices": len(entries),
        }
    return rows


def misses(results):
    """{pending key: figure text} for every check past its limit."""
    found = {}
    for name, result in results.items():
        rows = corner(result)
        for family, column, limit, text, signed in FAMILIES:
            failing = [kind for kind in TYPES if (rows[kind][column][1] if signed else abs(rows[kind][column][1]))
                       > limit]
            if failing:
                found[f"joltune:model:{family}_{name}"] = text(rows, failing)
    return found


def gain_text(rows, failing):
    kind = max(failing, key=lambda k: abs(rows[k]["gain_best"][1]))
    device, value = rows[kind]["gain_best"]
    counts = ", ".join(f"{rows[k]['gain_best_misses']} of {rows[k]['devices']} {k}" for k in failing)
    return (f"eq. 9 lies {value:+.1f} dB from ngspice's gm/gds at best of {len(ATTEMPTS)} attempts ({device} with "
            f"{ATTEMPT_NAMES[rows[kind]['gain_attempt']]}; {counts} past {GAIN_DB:g} dB with their best)")


def region_gain_text(rows, failing):
    kind = max(failing, key=lambda k: rows[k]["region_gain"][1])
    device, value = rows[kind]["region_gain"]
    ic, vds = rows[kind]["region_gain_at"]
    weak = max(rows[k]["region_gain_weak"] for k in TYPES)
    return (f"the all-region gm/gds lies up to {value:+.1f} dB above ngspice's ({device} at IC {ic:.2g}, "
            f"Vds {vds:g} V), and up to {weak:+.1f} dB above it below IC {GAIN_IC:g}")


def region_text(rows, failing):
    device, value = worst_device([rows[k]["region"] for k in failing], lambda v: v)
    return f"all-region gm/ID or gmb/ID off by {100 * value:+.1f}% ({device})"


def narrow_text(rows, failing):
    device, value = worst_device([rows[k]["narrow_mv"] for k in failing], lambda v: v)
    level = min(rows[k]["narrow_ic"] for k in failing)
    return (f"the W = {NARROW:g} um fit sets a gate voltage {value:+.1f} mV off ({device}), "
            f"within {GATE_MV:g} mV only below IC {level:.2f}")


def subthreshold_text(rows, failing):
    device, value = worst_device([rows[k]["subthreshold"] for k in failing], lambda v: v)
    return f"the eq. 2 current lies {100 * value:+.1f}% from ngspice's in weak inversion ({device})"


# pending key family, column of corner(), limit, row text, and whether the limit holds the signed figure
FAMILIES = (("gain_fit", "gain_best", GAIN_DB, gain_text, False),
            ("region_fit", "region", REGION, region_text, False),
            ("region_gain_fit", "region_gain", GAIN_DB, region_gain_text, True),
            ("narrow_fit", "narrow_mv", GATE_MV, narrow_text, False),
            ("subthreshold_fit", "subthreshold", SUBTHRESHOLD, subthreshold_text, False))
