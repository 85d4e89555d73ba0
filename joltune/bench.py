import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from . import spice, trim
from .kit import KIT, KitError
from .model import fit, sweep
from .model.device import saturation_voltage, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"op": ROOT / "benches" / "ota_op.sp", "ac": ROOT / "benches" / "ota_ac.sp"}
CODES = Path("trim/ota_codes.csv")
SIZING = Path("build/size/ota.json")
FITS = Path("build/fit")

PORTS = ("inp", "inn", "out", "iref", "trim0", "trim1", "trim2", "vdd", "vss")
FIGURES = {"op": ("idd_na", "vout_mv", "vos_mv", "va_mv", "vx_mv", "vy_mv"),
           "ac": ()}
CURVE = ("magnitude_db", "phase_deg")
CURVE_POINTS = 12 * 50 + 1          # ac dec 50 1m 1g
STACK_VALUES = ("vds", "ids", "gm", "gds", "gmb", "w", "l")
WELLS = ("isolated_pwell", "nwell")
TYPES = ("nmos", "pmos")

# the isolbox's p-well lies 1.05 um inside its box on every side
ISOLBOX_GROWTH = 2.1
LEAST_SATURATION = 3.0    # Vds,sat in UT
START_PHASE = 90.0        # deg at 1 mHz, beyond which out does not follow inp

# ngspice goes on after most of these with exit status 0
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*\baborted\b|.*singular matrix|.*timestep too small"
                     r"|.*no such (vector|command)|.*could not find|.*unknown (model|subckt|parameter)"
                     r"|.*\bfailed!|.*undefined parameter|.*unable to open|too (few|many) parameters"
                     r"|.*is not a valid .* line, ignored)", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def corner(environ):
    """The point that signoff runs, from its SIGNOFF_* variables."""
    names = ("CORNER", "PROCESS", "TEMP", "VDD", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r} or SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} "
                         f"is not a number") from None
    point = {"corner": environ["SIGNOFF_CORNER"], "process": environ["SIGNOFF_PROCESS"], "temp": temp, "vdd": vdd,
             "dir": Path(environ["SIGNOFF_DIR"]), "header": Path(environ["SIGNOFF_HEADER"]),
             "netlist": Path(environ["SIGNOFF_NETLIST"])}
    for key in ("header", "netlist"):
        if not point[key].is_file():
            raise BenchError(f"the {key} {point[key]} is missing")
    return point


def load_sizing(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    try:
        check_sizing(sizing)
    except KeyError as error:
        raise BenchError(f"{path} lacks {error}") from None
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    return sizing


def check_sizing(sizing):
    if not isinstance(sizing, dict):
        raise TypeError("not an object")
    positive(sizing["iref_na"], "iref_na")

    stack = sizing["stack"]
    if not isinstance(stack, list) or not stack:
        raise ValueError("stack is not a list of devices")
    for index, device in enumerate(stack):
        where = f"stack[{index}]"
        for key in ("device", "drain", "source"):
            text(device[key], f"{where}.{key}")
        if device["type"] not in TYPES:
            raise ValueError(f"{where}.type is {device['type']!r}, not nmos or pmos")
        instances = device["instances"]
        if not isinstance(instances, list) or not instances:
            raise ValueError(f"{where}.instances is not a list of instances")
        for instance in instances:
            text(instance, f"{where}.instances")
    names = [device["device"] for device in stack]
    if len(set(names)) != len(names):
        raise ValueError("stack names a device twice")

    wells = sizing["wells"]
    if not isinstance(wells, list):
        raise TypeError("wells is not a list")
    for index, well in enumerate(wells):
        where = f"wells[{index}]"
        text(well["name"], f"{where}.name")
        text(well["net"], f"{where}.net")
        if well["kind"] not in WELLS:
            raise ValueError(f"{where}.kind is {well['kind']!r}, not one of {', '.join(WELLS)}")
        positive(well["width_um"], f"{where}.width_um")
        positive(well["length_um"], f"{where}.length_um")

    nbulay = sizing["nbulay"]
    if nbulay is not None:
        text(nbulay["net"], "nbulay.net")
        positive(nbulay["width_um"], "nbulay.width_um")
        positive(nbulay["length_um"], "nbulay.length_um")
    elif any(well["kind"] == "isolated_pwell" for well in wells):
        raise ValueError("an isolated p-well needs an nbulay")


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where} is {value!r}, not a positive number")


def text(value, where):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][\w.\[\]]*", value):
        raise ValueError(f"{where} is {value!r}, not a net or instance name")


def nodes(kind, code):
    """Bench node of each port of the OTA."""
    ports = dict(zip(PORTS, PORTS))
    ports.update(zip(("trim0", "trim1", "trim2"), trim.pins(code)))
    if kind == "op":
        ports["inn"] = "out"
    return ports


def node(net, ports):
    net = net.lower()
    return ports.get(net, f"xdut.{net}")


def junctions(sizing):
    """The kit's isolbox for each isolated p-well and its n-well diode for each n-well, as lines of the
    ota subcircuit, on its own net names.

    ddnwpsub, the outer diode of isolbox, is the only NWell-to-substrate junction in
    diodes.lib, so it stands for each n-well at its drawn size."""
    # every isolbox holds its own nBuLay-to-substrate diode as well, so the shared nBuLay
    # junction is counted once per well; it lies across vdd and vss and adds a few pA
    lines = []
    for well in sizing["wells"]:
        net = well["net"].lower()
        name = re.sub(r"\W", "_", well["name"].lower())
        if well["kind"] == "isolated_pwell":
            nbulay = sizing["nbulay"]["net"].lower()
            lines.append(f"xisolbox_{name} {net} {nbulay} vss isolbox "
                         f"w={well['width_um'] + ISOLBOX_GROWTH:.6g}u l={well['length_um'] + ISOLBOX_GROWTH:.6g}u")
        else:
            lines.append(f"xnwell_{name} {net} vss ddnwpsub w={well['width_um']:.6g}u l={well['length_um']:.6g}u")
    return lines


SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+ota\s", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def with_junctions(netlist, lines, folder):
    """A copy of the netlist whose ota subcircuit holds the junction lines, since the wells lie on its
    inner nets, which a line of the bench cannot reach."""
    text = Path(netlist).read_text().splitlines()
    opened = [index for index, line in enumerate(text) if SUBCIRCUIT.match(line)]
    if len(opened) != 1:
        raise BenchError(f"{netlist} holds {len(opened)} subcircuits named ota")
    closing = next((index for index in range(opened[0] + 1, len(text)) if ENDS.match(text[index])), None)
    if closing is None:
        raise BenchError(f"the ota subcircuit of {netlist} has no .ends")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_with_junctions.spice"
    path.write_text("\n".join(text[:closing] + ["* well junctions, added by the bench", *lines]
                              + text[closing:]) + "\n")
    return path


def nodesets(sizing, name):
    """The sizer's predicted voltages of the inner nets at this corner, as starting points of the
    operating point: the boosters' nets carry pA at some corners and converge poorly from zero."""
    predicted = sizing.get("corners", {}).get(name, {}).get("nodes_mv", {})
    nets = [net for net in predicted if net not in PORTS]
    return "\n".join(f".nodeset v(xdut.{net})={predicted[net] / 1e3:.6g}" for net in nets)


def outer_nodesets(kind, vdd):
    """out, and for the open loop inn and the loop's node, start at the common mode: from zero the open-loop
    bench can land in the amplifier's second state, with out, a and y at vdd and x at 0."""
    nets = ("out",) if kind == "op" else ("out", "inn", "loop")
    return [f".nodeset v({net})={vdd / 2:.6g}" for net in nets]


def probes(stack, ports):
    """Control lines that print Vds and the source-end instance's values of each stacked device."""
    lines = []
    for index, device in enumerate(stack):
        drain, source = node(device["drain"], ports), node(device["source"], ports)
        vds = f"v({drain}) - v({source})" if device["type"] == "nmos" else f"v({source}) - v({drain})"
        vector = f"@n.xdut.{device['instances'][-1].lower()}.nsg13_lv_{device['type']}"
        lines.append(f"let stack{index}_vds = {vds}")
        lines += [f"let stack{index}_{name} = {vector}[{name}]" for name in STACK_VALUES[1:]]
        lines += [f"print stack{index}_{name}" for name in STACK_VALUES]
    return "\n".join(lines)


def deck(kind, values):
    try:
        return Template(DECKS[kind].read_text()).substitute(values)
    except OSError as error:
        raise BenchError(f"cannot read the deck template {DECKS[kind]}: {error.strerror}") from None
    except (KeyError, ValueError) as error:
        raise BenchError(f"the deck template {DECKS[kind]} has an unknown placeholder: {error}") from None


def simulate(text, folder, name):
    """Run ngspice once on the deck in folder and return its log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    # a .spiceinit beside the deck would override the one that signoff points SPICE_USERINIT_DIR at
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    failures = [line.strip() for line in log.splitlines() if FAILURE.match(line)]
    if failures:
        raise BenchError(f"ngspice: {failures[0]}; see {folder / name}.log")
    return log


def read_values(log, names):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"ngspice printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {found[name]}, not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"ngspice printed {name} = {found[name]}")
    return values


def slope_factor(fits, kind, width, length):
    """n of the all-region fit of the nearest fitted geometry of that type, widths and lengths in um."""
    geometries = [entry for entry in fits["devices"].values() if entry["type"] == kind]
    nearest = min(geometries, key=lambda entry: math.log(width / entry["width"]) ** 2
                  + math.log(length / entry["length"]) ** 2)
    return nearest["all_region"]["n"]


def inversion(gm_id, n, ut):
    """Inversion coefficient from gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), 0 at or past the weak-inversion limit."""
    ratio = gm_id * n * ut
    if ratio >= 1:
        return 0.0
    charge = 1 / ratio - 1
    return charge * charge + charge


def saturation(ic, ut):
    """Vds,sat of eq. 3 and 4 without DIBL, never below 3 UT."""
    least = LEAST_SATURATION * ut
    if ic <= 1e-6:
        return least
    return max(least, float(saturation_voltage(ic, ut)))


def least_margin(margins):
    """(device, margin) with the least margin."""
    if not margins:
        raise BenchError("no stacked device to judge")
    return min(margins.items(), key=lambda item: item[1])


def margins(sizing, values, fits, ut):
    """Vds - Vds,sat of each stacked device, Vds,sat taken from its source-end instance.

    The inversion coefficient comes from ngspice's gm/ID of that instance and the slope
    factor n of the all-region fit nearest in W and L at the corner's process and
    temperature. Vds,sat is then the EKV value of eq. 3 and 4 without DIBL, which is the
    larger one, and never less than 3 UT."""
    devices = []
    for index, device in enumerate(sizing["stack"]):
        value = {name: values[f"stack{index}_{name}"] for name in STACK_VALUES}
        ids, gm = abs(value["ids"]), abs(value["gm"])
        instance = device["instances"][-1]
        if ids <= 0 or gm <= 0:
            raise BenchError(f"{device['device']}: {instance} carries no current")
        width, length = value["w"] * 1e6, value["l"] * 1e6
        n = slope_factor(fits, device["type"], width, length)
        ic = inversion(gm / ids, n, ut)
        vdsat = saturation(ic, ut)
        devices.append({"device": device["device"], "instance": instance, "type": device["type"],
                        "vds": value["vds"], "ids": ids, "gm": gm, "gds": value["gds"], "gmb": value["gmb"],
                        "width_um": width, "length_um": length, "n": n, "ic": ic, "vdsat": vdsat,
                        "margin": value["vds"] - vdsat})
    return devices


def load_fits(folder, point):
    if point["temp"] not in sweep.TEMPERATURES:
        raise BenchError(f"no device fit at {point['temp']:g} C")
    try:
        place = sweep.Corner(point["process"], int(point["temp"]))
        return fit.load(folder, [place])[place.name]
    except fit.FitError as error:
        raise BenchError(str(error)) from None


def run(kind, codes=CODES, sizing=SIZING, fits=FITS, environ=None):
    """Simulate one bench at the corner that signoff sets, and return its figures."""
    if kind not in DECKS:
        raise BenchError(f"no bench {kind}; the benches are {', '.join(DECKS)}")
    point = corner(os.environ if environ is None else environ)
    table = trim.read_codes(codes)
    code = trim.code_for(table, point["corner"], point["process"], point["temp"], point["vdd"])
    design = load_sizing(sizing)
    ports = nodes(kind, code)
    netlist = with_junctions(point["netlist"], junctions(design), point["dir"])
    values = {"header": point["header"].resolve(), "netlist": netlist.resolve(),
              "iref": f"{design['iref_na']:.6g}n", "trim": " ".join(ports[pin] for pin in ("trim0", "trim1", "trim2")),
              "probes": probes(design["stack"], ports),
              "nodesets": "\n".join([nodesets(design, point["corner"]), *outer_nodesets(kind, point["vdd"])])}
    # the fits are read first, so that a missing one fails before the run
    fitted = load_fits(fits, point) if kind == "op" else None
    log = simulate(deck(kind, values), point["dir"], f"ota_{kind}")

    names = list(FIGURES[kind])
    if kind == "op":
        names += [f"stack{index}_{name}" for index in range(len(design["stack"])) for name in STACK_VALUES]
    read = read_values(log, names)
    figures = {name: read[name] for name in FIGURES[kind]}

    if kind == "op":
        devices = margins(design, read, fitted, thermal_voltage(point["temp"]))
        least, margin = least_margin({device["device"]: device["margin"] for device in devices})
        figures["vds_margin_mv"] = 1e3 * margin
        report = {"corner": point["corner"], "code": code, "least": least, "stack": devices}
        (point["dir"] / "ota_op.json").write_text(json.dumps(report, indent=1) + "\n")
    else:
        curve = spice.read_table(point["dir"] / "ota_ac_curve.txt", CURVE, CURVE_POINTS, scale=True)
        figures = open_loop(curve["frequency"], curve["magnitude_db"], curve["phase_deg"])
    return figures


def open_loop(frequency, magnitude, phase):
    """Gain at the first frequency, the unity-gain frequency and the phase margin there.

    The gain must fall through 0 dB once and stay below: a gain that comes back above 0 dB is a
    ringing loop, for which no phase margin is defined."""
    if magnitude[0] <= 0:
        raise BenchError(f"the gain at {frequency[0]:g} Hz is {magnitude[0]:.3g} dB, so it never crosses 0 dB")
    if abs(phase[0]) >= START_PHASE:
        raise BenchError(f"the phase at {frequency[0]:g} Hz is {phase[0]:.3g} deg, so out does not follow inp")
    below = magnitude < 0
    if not below.any():
        raise BenchError(f"the gain stays above 0 dB up to {frequency[-1]:g} Hz")
    first = int(np.argmax(below))
    again = np.nonzero(~below[first:])[0]
    if len(again):
        raise BenchError(f"the gain crosses 0 dB at {frequency[first] / 1e3:.3g} kHz and comes back above it at "
                         f"{frequency[first + again[0]] / 1e3:.3g} kHz: a loop rings")
    low, high = first - 1, first
    share = magnitude[low] / (magnitude[low] - magnitude[high])
    unity = frequency[low] * (frequency[high] / frequency[low]) ** share
    angle = phase[low] + share * (phase[high] - phase[low])
    # the phase lag at unity gain, taken into one turn, so a jump of ngspice's unwrapped phase cannot pass as margin
    lag = (-angle) % 360
    return {"gain_db": float(magnitude[0]), "gbw_khz": float(unity / 1e3), "pm_deg": float(180 - lag)}


def main(kind, codes=CODES, sizing=SIZING, fits=FITS):
    try:
        figures = run(kind, codes, sizing, fits)
    except (BenchError, trim.TrimError, spice.SpiceError, KitError) as error:
        print(f"joltune bench {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
