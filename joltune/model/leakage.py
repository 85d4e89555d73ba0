from pathlib import Path

import numpy as np

from .. import spice
from . import sweep

# densities of each part, A/um2 for area and A/um for the rest
PARTS = {"gate": ("area", "edge"), "gate_off": ("area", "edge"), "junction": ("area", "perimeter", "gate_edge")}
UNEXPLAINED = 0.01  # share of the base junction current the diffusion figures may leave unexplained


class LeakageError(ValueError):
    pass


def read(folder):
    """Leakage densities of both types from the leakage table of one corner's run."""
    path = Path(folder) / "leakage.txt"
    table = spice.read_table(path, sweep.leakage_columns(), sweep.points("leakage"))
    voltages = np.round(table["vl"], 6)
    if not np.array_equal(voltages, sweep.grid(*sweep.LEAKAGE)):
        raise spice.SpiceError(f"{path}: the sweep is not {sweep.LEAKAGE[0]} to {sweep.LEAKAGE[1]} V")
    for column in sweep.leakage_columns()[1:]:
        if np.any(table[column] < 0):
            raise spice.SpiceError(f"{path}: {column} holds a negative current")
    data = {"voltages": voltages.tolist(),
            "signs": "magnitudes; gate against |Vgc|, gate_off against |Vdg| at Vgs = 0, junction against "
                     "reverse bias; area in A/um2, edge, perimeter and gate_edge in A/um"}
    for kind in sweep.TYPES:
        data[kind] = {part: {key: value.tolist() for key, value in densities(kind, part, table).items()}
                      for part in PARTS}
    return data


def densities(kind, part, table):
    """Solve the devices of one part for its densities at every voltage."""
    rows, currents = [], []
    for column, device_part, device_kind, width, length, area, perimeter in sweep.leakage_devices():
        if device_kind != kind or device_part != part:
            continue
        if part == "junction":
            # drain and source leak alike; the last column takes what no geometry explains
            rows.append([2 * area, 2 * perimeter, 2 * width, 1.0])
        else:
            rows.append([width * length, width])
        currents.append(table[column])
    solved = np.linalg.solve(np.array(rows), np.array(currents))
    if part == "junction":
        base = np.array(currents[0])
        rest = np.abs(solved[-1])
        if np.any(rest > UNEXPLAINED * base):
            first = int(np.argmax(rest > UNEXPLAINED * base))
            raise LeakageError(f"{kind}: {rest[first]:.3g} A of the base junction current at "
                               f"{table['vl'][first]:.3f} V scales with no diffusion figure")
    return dict(zip(PARTS[part], solved))


def validate(data):
    """Refuse a leakage entry of a fit file that is not laid out as read() writes it."""
    if not isinstance(data, dict) or "voltages" not in data:
        raise LeakageError("no voltages")
    voltages = numbers(data["voltages"], "voltages")
    if len(voltages) < 2 or np.any(np.diff(voltages) <= 0):
        raise LeakageError("the voltages do not rise")
    for kind in sweep.TYPES:
        for part, keys in PARTS.items():
            for key in keys:
                try:
                    values = data[kind][part][key]
                except (KeyError, TypeError):
                    raise LeakageError(f"no {kind} {part} {key} density") from None
                if len(numbers(values, f"{kind} {part} {key}")) != len(voltages):
                    raise LeakageError(f"{kind} {part} {key}: not one density per voltage")


def numbers(values, name):
    if not isinstance(values, list) or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                               for v in values):
        raise LeakageError(f"{name} is not a list of numbers")
    return np.array(values, dtype=float)


def gate_current(kind, width_um, length_um, vgc, data):
    """Gate tunnelling current in A of a W x L um gate at |Vgc| V with the channel on."""
    return oxide_current(kind, "gate", width_um, length_um, vgc, data)


def gate_off_current(kind, width_um, length_um, vdg, data):
    """Gate current in A of a W x L um gate at Vgs = 0 with |Vdg| V on the drain."""
    return oxide_current(kind, "gate_off", width_um, length_um, vdg, data)


def oxide_current(kind, part, width_um, length_um, voltage, data):
    refuse_negative(width_um=width_um, length_um=length_um)
    # the split holds between the two lengths measured; at L 0.13 um it misses the nmos by up to 15x
    shortest, longest = min(sweep.GATE_LENGTHS), max(sweep.GATE_LENGTHS)
    if not shortest <= length_um <= longest:
        raise LeakageError(f"L {length_um} um lies outside the lengths measured, {shortest:g} to {longest:g} um")
    figures = table(data, kind, part)
    return interpolate(data["voltages"], figures["area"] * width_um * length_um + figures["edge"] * width_um,
                       voltage)


def junction_current(kind, area_um2, vr, data, perimeter_um=0.0, *, gate_edge_um):
    """Reverse current in A of one drain or source diffusion at |Vr| V.

    gate_edge_um is the diffusion's edge along the gate, W per gate it borders. It carries most of
    the current in this kit, so it has no default."""
    refuse_negative(area_um2=area_um2, perimeter_um=perimeter_um, gate_edge_um=gate_edge_um)
    figures = table(data, kind, "junction")
    currents = figures["area"] * area_um2 + figures["perimeter"] * perimeter_um + figures["gate_edge"] * gate_edge_um
    return interpolate(data["voltages"], currents, vr)


def refuse_negative(**sizes):
    for name, value in sizes.items():
        if not value >= 0:
            raise LeakageError(f"{name} is {value}, a size must not be negative")


def table(data, kind, part):
    if kind not in sweep.TYPES:
        raise LeakageError(f"no leakage of type {kind!r}")
    return {key: np.asarray(value, dtype=float) for key, value in data[kind][part].items()}


def interpolate(voltages, currents, voltage):
    """Log-linear in current between the two table points around voltage, linear next to a zero."""
    voltages = np.asarray(voltages, dtype=float)
    if not voltages[0] <= voltage <= voltages[-1]:
        raise LeakageError(f"{voltage} V lies outside the leakage table, {voltages[0]:g} to {voltages[-1]:g} V")
    upper = min(max(int(np.searchsorted(voltages, voltage)), 1), len(voltages) - 1)
    low, high = currents[upper - 1], currents[upper]
    if low < 0 or high < 0:
        raise LeakageError(f"the table gives a negative current near {voltage} V")
    fraction = (voltage - voltages[upper - 1]) / (voltages[upper] - voltages[upper - 1])
    if low > 0 and high > 0:
        return float(low * (high / low) ** fraction)
    return float(low + (high - low) * fraction)
