import math

from .check import GAIN_DB, GATE_MV, REGION, SUBTHRESHOLD, CheckError
from .sweep import TYPES, WIDTHS

NARROW = min(WIDTHS)


def worst_device(entries, figure):
    """(name, value) of the device whose figure is largest in magnitude; the first of a tie."""
    figures = [(name, figure(entry)) for name, entry in entries]
    if not figures:
        raise CheckError("no devices to take the worst of")
    for name, value in figures:
        if math.isnan(value):
            raise CheckError(f"{name}: a figure is not a number")
    return max(figures, key=lambda item: abs(item[1]))


def gain(entry):
    return entry["checks"]["gain"]["worst_db"]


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
        rows[kind] = {
            "gain_db": worst_device(entries, gain),
            "gain_misses": sum(abs(gain(e)) > GAIN_DB for _, e in entries),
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
        for family, column, limit, text in FAMILIES:
            failing = [kind for kind in TYPES if abs(rows[kind][column][1]) > limit]
            if failing:
                found[f"joltune:model:{family}_{name}"] = text(rows, failing)
    return found


def gain_text(rows, failing):
    device, value = worst_device([rows[k]["gain_db"] for k in failing], lambda v: v)
    counts = ", ".join(f"{rows[k]['gain_misses']} of {rows[k]['devices']} {k}" for k in failing)
    return f"eq. 9 lies {value:+.1f} dB from ngspice's gm/gds ({device}; {counts} past {GAIN_DB:g} dB)"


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


# pending key family, column of corner(), limit, row text
FAMILIES = (("gain_fit", "gain_db", GAIN_DB, gain_text),
            ("region_fit", "region", REGION, region_text),
            ("narrow_fit", "narrow_mv", GATE_MV, narrow_text),
            ("subthreshold_fit", "subthreshold", SUBTHRESHOLD, subthreshold_text))
