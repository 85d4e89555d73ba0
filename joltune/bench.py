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
from .measure import BenchError, loop_margin, open_loop, return_ratio, settling_time, step_response
from .model import fit, sweep
from .model.device import saturation_voltage, thermal_voltage
from .size.forms import CHOSEN

ROOT = Path(__file__).resolve().parents[1]
KINDS = ("op", "ac", "cm", "offset", "step", "boost", "start")
DECKS = {kind: ROOT / "benches" / f"ota_{kind}.sp" for kind in KINDS}
# inn on out: the unity-gain buffer
BUFFERS = ("op", "offset", "step", "boost", "start")
CODES = Path("trim/ota_codes.csv")
SIZING = Path("build/size") / CHOSEN / "ota.json"
FITS = Path("build/fit")

PORTS = ("inp", "inn", "out", "iref", "trim0", "trim1", "trim2", "vdd", "vss")
FIGURES = {"op": ("idd_na", "vout_mv", "vos_mv", "va_mv", "vx_mv", "vy_mv"), "cm": ("cmrr_db",),
           "offset": ("vout_mv", "vos_mv")}
CURVE = ("magnitude_db", "phase_deg")
CURVE_POINTS = 12 * 50 + 1          # ac dec 50 1m 1g
STACK_VALUES = ("vds", "ids", "gm", "gds", "gmb", "w", "l")
WELLS = ("isolated_pwell", "nwell")
TERMINALS = ("drain", "gate", "source", "body")
TYPES = ("nmos", "pmos")

# the isolbox's p-well lies 1.05 um inside its box on every side
ISOLBOX_GROWTH = 2.1
LEAST_SATURATION = 3.0    # Vds,sat in UT
# um past the fitted span of W and L: five sigma of the kit's mismatch of W (4 nm) and L (2 nm), which moves
# the printed size of a sample
GRID_TOLERANCE = {"width": 0.02, "length": 0.01}

# step bench
STEP = 10e-3              # V
STEP_DELAY = 100e-6       # s
STEP_RUN = 3e-3           # s after the step
STEP_MAX = 1e-6           # s, the longest time step

# boost bench
LOOP_POINTS = 9 * 50 + 1  # ac dec 50 1 1g
LOOP_DRIVER = ("driver_re", "driver_im", "load_re", "load_im")
LOOP_CURRENT = ("current_re", "current_im")

# start bench: the reference sink starts with the rail, and out must come within 1 mV of its operating point
START_ON = 0.25           # V of VDD below which the sink carries nothing
START_FULL = 0.45         # V of VDD from which it carries iref
START_KNEE = 0.025        # V, the sink's compliance above vss
START_BAND = 1e-3         # V
START_BUFFER = 50e-3      # V, the most that out of a buffer's operating point lies from inp
START_RUN = 5e-3          # s after the ramp
START_MAX = {10e-6: 1e-6, 100e-3: 10e-6}  # s, the longest time step for each ramp
SUPPLY_TOLERANCE = 1e-4   # V

# ngspice goes on after most of these with exit status 0
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*\baborted\b|.*singular matrix|.*timestep too small"
                     r"|.*no such (vector|command)|.*could not find|.*unknown (model|subckt|parameter)"
                     r"|.*\bfailed!|.*undefined parameter|.*unable to open|too (few|many) parameters"
                     r"|.*is not a valid .* line, ignored)", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def corner(environ):
    """The point that signoff runs, from its SIGNOFF_* variables."""
    names = ("CORNER", "PROCESS", "TEMP", "VDD", "DIR", "HEADER", "NETLIST")
    values = {name: environ.get(f"SIGNOFF_{name}", "").strip() for name in names}
    missing = [f"SIGNOFF_{name}" for name in names if not values[name]]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the benches run inside the sign-off, and "
                         f"signoff sim signoff/ota.toml BENCH --corner CORNER runs one bench at one corner")
    numbers = {name: number(values[name]) for name in ("TEMP", "VDD")}
    for name, value in numbers.items():
        if value is None:
            raise BenchError(f"SIGNOFF_{name} {values[name]!r} is not a number")
    point = {"corner": values["CORNER"], "process": values["PROCESS"], "temp": numbers["TEMP"], "vdd": numbers["VDD"],
             "dir": Path(values["DIR"]), "header": Path(values["HEADER"]), "netlist": Path(values["NETLIST"])}
    for key in ("header", "netlist"):
        if not point[key].is_file():
            raise BenchError(f"the {key} {point[key]} is missing")
    return point


def number(text):
    """A finite number from text, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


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
    text(sizing["form"], "form")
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

    corners = sizing["corners"]
    if not isinstance(corners, dict) or not corners:
        raise ValueError("corners is not an object of corners")
    for name, point in corners.items():
        # a corner that the sizer could not predict carries no nodes, and only its own bench fails on it
        if not isinstance(point, dict):
            raise ValueError(f"corners.{name} is not an object")
        if not isinstance(point["misses"], list):
            raise ValueError(f"corners.{name}.misses is not a list")
        if "nodes_mv" not in point:
            continue
        predicted = point["nodes_mv"]
        if not isinstance(predicted, dict) or not predicted:
            raise ValueError(f"corners.{name}.nodes_mv is not an object of nets")
        for net, value in predicted.items():
            text(net, f"corners.{name}.nodes_mv")
            finite(value, f"corners.{name}.nodes_mv.{net}")


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where} is {value!r}, not a positive number")


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} is {value!r}, not a number")


def text(value, where):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][\w.\[\]]*", value):
        raise ValueError(f"{where} is {value!r}, not a net or instance name")


def nodes(kind, code):
    """Bench node of each port of the OTA."""
    ports = dict(zip(PORTS, PORTS))
    ports.update(zip(("trim0", "trim1", "trim2"), trim.pins(code)))
    if kind in BUFFERS:
        ports["inn"] = "out"
    return ports


def node(net, ports):
    net = net.lower()
    return ports.get(net, f"xdut.{net}")


def junctions(sizing, wells=None):
    """The kit's isolbox for each isolated p-well and its n-well diode for each n-well, as lines of the
    ota subcircuit, on its own net names.

    ddnwpsub, the outer diode of isolbox, is the only NWell-to-substrate junction in
    diodes.lib, so it stands for each n-well at its drawn size."""
    # every isolbox holds its own nBuLay-to-substrate diode as well, so the shared nBuLay
    # junction is counted once per well; it lies across vdd and vss and adds a few pA
    lines = []
    for well in sizing["wells"] if wells is None else wells:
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
FORM = re.compile(r"^\*\s*ota, booster form (\w+)")
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subcircuit(text, netlist):
    """Indices of the .subckt ota line and of its .ends among the lines of the netlist."""
    opened = [index for index, line in enumerate(text) if SUBCIRCUIT.match(line)]
    if len(opened) != 1:
        raise BenchError(f"{netlist} holds {len(opened)} subcircuits named ota")
    closing = next((index for index in range(opened[0] + 1, len(text)) if ENDS.match(text[index])), None)
    if closing is None:
        raise BenchError(f"the ota subcircuit of {netlist} has no .ends")
    return opened[0], closing


def with_junctions(netlist, lines, folder, loops=()):
    """A copy of the netlist whose ota subcircuit holds the junction lines, since the wells lie on its
    inner nets, which a line of the bench cannot reach, and each loop broken at its sense device."""
    text = Path(netlist).read_text().splitlines()
    opened, closing = subcircuit(text, netlist)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_with_junctions.spice"
    body = broken(text[opened + 1:closing], loops)
    path.write_text("\n".join(text[:opened + 1] + body + ["* well junctions, added by the bench", *lines]
                              + text[closing:]) + "\n")
    return path


def check_form(netlist, sizing, path):
    """The netlist must be of the sizing's booster form, by its title line where it has one, and must hold
    every instance of the sizing's stack and loops, which the bench probes and breaks by name."""
    text = Path(netlist).read_text().splitlines()
    forms = sorted({match[1] for match in map(FORM.match, text) if match})
    if len(forms) > 1:
        raise BenchError(f"the netlist {netlist} names the booster forms {' and '.join(forms)}")
    if forms and forms[0] != sizing["form"]:
        raise BenchError(f"the netlist {netlist} is of booster form {forms[0]}, and the sizing {path} of form "
                         f"{sizing['form']}")

    # signoff writes the netlist again without its comments, so there the instances alone tell the form
    opened, closing = subcircuit(text, netlist)
    held = {line.split()[0].lower() for line in text[opened + 1:closing] if line.strip()}
    named = [device["instances"] for device in sizing["stack"]]
    named += [loop["instances"] for loop in sizing.get("loops") or () if isinstance(loop, dict)
              and isinstance(loop.get("instances"), list)]
    missing = [instance for instances in named for instance in instances if str(instance).lower() not in held]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise BenchError(f"the ota subcircuit of {netlist} holds no instance {shown} of the sizing {path}, which "
                         f"is of booster form {sizing['form']}")


def nodesets(sizing, name):
    """The sizer's predicted voltages of the inner nets at this corner, as starting points of the
    operating point: the boosters' nets carry pA at some corners, and from zero a bench can land in
    the amplifier's second state."""
    if name not in sizing["corners"]:
        raise BenchError(f"the sizing predicts no operating point at {name}, which the bench starts from; "
                         f"its corners are {', '.join(sizing['corners'])}")
    point = sizing["corners"][name]
    if "nodes_mv" not in point:
        reasons = "; ".join(str(miss[2]) for miss in point.get("misses", []) if len(miss) > 2) or "no reason given"
        raise BenchError(f"the sizing predicts no operating point at {name}, which the bench starts from "
                         f"({reasons})")
    predicted = point["nodes_mv"]
    nets = [net for net in predicted if net not in PORTS]
    return "\n".join(f".nodeset v(xdut.{net})={predicted[net] / 1e3:.6g}" for net in nets)


def outer_nodesets(kind, vdd):
    """out, and for the open loop inn and the loop's node, start at the common mode: from zero the open-loop
    bench can land in the amplifier's second state, with out, a and y at vdd and x at 0."""
    nets = ("out", "inn", "loop") if kind == "ac" else ("out",)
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


def simulate(text, folder, name, tables=()):
    """Run ngspice once on the deck in folder and return its log; each table that the deck writes is
    deleted first, so that a run which writes none is not read from the run before."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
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
    for table in tables:
        if not (folder / table).is_file():
            raise BenchError(f"ngspice wrote no {table}; see {folder / name}.log")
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
    """n of the all-region fit of the nearest fitted geometry of that type, widths and lengths in um.

    The sizer draws every instance at a fitted W and L, and a channel longer than 10 um as instances in
    series, so the source-end instance lies on the grid. A geometry outside the grid's span is refused
    rather than given the n of its edge."""
    geometries = [entry for entry in fits["devices"].values() if entry["type"] == kind]
    spans = {name: (min(entry[name] for entry in geometries), max(entry[name] for entry in geometries))
             for name in ("width", "length")}
    for name, value in (("width", width), ("length", length)):
        low, high = spans[name]
        if not low - GRID_TOLERANCE[name] <= value <= high + GRID_TOLERANCE[name]:
            raise BenchError(f"{kind} W {width:.4g} um, L {length:.4g} um lies outside the fitted W "
                             f"{spans['width'][0]:g} to {spans['width'][1]:g} um and L {spans['length'][0]:g} to "
                             f"{spans['length'][1]:g} um")
    nearest = min(geometries, key=lambda entry: math.log(width / entry["width"]) ** 2
                  + math.log(length / entry["length"]) ** 2)
    return nearest["all_region"]["n"]


def inversion(gm_id, n, ut):
    """Inversion coefficient from gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), 0 at or past the weak-inversion limit."""
    if not gm_id > 0 or not math.isfinite(gm_id):
        raise BenchError(f"gm/ID is {gm_id:.4g} /V, so the inversion coefficient is not defined")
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
        if ids <= 0:
            raise BenchError(f"{device['device']}: {instance} carries no current")
        width, length = value["w"] * 1e6, value["l"] * 1e6
        try:
            n = slope_factor(fits, device["type"], width, length)
            ic = inversion(gm / ids, n, ut)
        except BenchError as error:
            raise BenchError(f"{device['device']}: {instance}: {error}") from None
        vdsat = saturation(ic, ut)
        devices.append({"device": device["device"], "instance": instance, "type": device["type"],
                        "vds": value["vds"], "ids": ids, "gm": gm, "gds": value["gds"], "gmb": value["gmb"],
                        "width_um": width, "length_um": length, "n": n, "ic": ic, "vdsat": vdsat,
                        "margin": value["vds"] - vdsat})
    return devices


def load_fits(folder, point):
    if point["temp"] not in sweep.TEMPERATURES:
        raise BenchError(f"the op bench takes Vds,sat from the device fits, which are made at "
                         f"{', '.join(map(str, sweep.TEMPERATURES[:-1]))} and {sweep.TEMPERATURES[-1]} C only, "
                         f"not at {point['temp']:g} C")
    try:
        place = sweep.Corner(point["process"], int(point["temp"]))
        return fit.load(folder, [place])[place.name]
    except fit.FitError as error:
        raise BenchError(str(error)) from None


def run(kind, codes=CODES, sizing=SIZING, fits=FITS, environ=None, ramp=None, loop=None):
    """Simulate one bench at the corner that signoff sets, and return its figures."""
    if kind not in DECKS:
        raise BenchError(f"no bench {kind}; the benches are {', '.join(DECKS)}")
    if (kind == "start") != (ramp is not None):
        raise BenchError("the start bench, and only it, takes a ramp")
    if (kind == "boost") != (loop is not None):
        raise BenchError("the boost bench, and only it, takes a loop")
    if ramp is not None:
        known = [value for value in START_MAX if math.isclose(ramp, value, rel_tol=1e-6)]
        if not known:
            ramps = [f"{1e6 * value:g} us" for value in START_MAX]
            raise BenchError(f"no start run with a ramp of {1e6 * ramp:g} us; the ramps are "
                             f"{', '.join(ramps[:-1])} and {ramps[-1]}")
        ramp = known[0]
    point = corner(os.environ if environ is None else environ)
    table = trim.read_codes(codes)
    code = trim.code_for(table, point["corner"], point["process"], point["temp"], point["vdd"])
    design = load_sizing(sizing)
    check_form(point["netlist"], design, sizing)
    ports = nodes(kind, code)

    wells, extra = design["wells"], []
    broken_loops = []
    if kind == "boost":
        loops = {entry["name"]: entry for entry in check_loops(design)}
        if loop not in loops:
            raise BenchError(f"the sizing has no booster loop {loop}; its loops are {', '.join(loops)}")
        broken_loops = [loops[loop]]
        wells, extra = loop_breaks(broken_loops, wells)
    netlist = with_junctions(point["netlist"], [*junctions(design, wells), *extra], point["dir"], broken_loops)
    values = {"header": point["header"].resolve(), "netlist": netlist.resolve(),
              "iref": f"{design['iref_na']:.6g}n", "trim": " ".join(ports[pin] for pin in ("trim0", "trim1", "trim2")),
              "probes": probes(design["stack"], ports),
              "nodesets": "\n".join([nodesets(design, point["corner"]), *outer_nodesets(kind, point["vdd"])])}

    if kind == "op":
        # the fits are read first, so that a missing one fails before the run
        return operating_point(values, point, design, code, load_fits(fits, point))
    if kind == "ac":
        return open_loops(values, point)
    if kind in ("cm", "offset"):
        log = simulate(deck(kind, values), point["dir"], f"ota_{kind}")
        return read_values(log, FIGURES[kind])
    if kind == "step":
        return step(values, point)
    if kind == "boost":
        return boost(values, point, broken_loops[0])
    return start(values, point, ramp)


def operating_point(values, point, design, code, fitted):
    report = point["dir"] / "ota_op.json"
    report.unlink(missing_ok=True)
    log = simulate(deck("op", values), point["dir"], "ota_op")
    names = list(FIGURES["op"])
    names += [f"stack{index}_{name}" for index in range(len(design["stack"])) for name in STACK_VALUES]
    read = read_values(log, names)
    figures = {name: read[name] for name in FIGURES["op"]}
    devices = margins(design, read, fitted, thermal_voltage(point["temp"]))
    least, margin = least_margin({device["device"]: device["margin"] for device in devices})
    figures["vds_margin_mv"] = 1e3 * margin
    report.write_text(json.dumps({"corner": point["corner"], "code": code, "least": least, "stack": devices},
                                 indent=1) + "\n")
    return figures


def open_loops(values, point):
    """Open-loop gain, GBW and phase margin from inp and from inn, and the worse of the two: a loop closed
    through inn sees poles, at y say, that the path from inp does not."""
    tables = {"inp": "ota_ac_curve.txt", "inn": "ota_ac_inverting.txt"}
    simulate(deck("ac", values), point["dir"], "ota_ac", tables.values())
    paths = {}
    for path, name in tables.items():
        curve = spice.read_table(point["dir"] / name, CURVE, CURVE_POINTS, scale=True)
        try:
            paths[path] = open_loop(curve["frequency"], curve["magnitude_db"], curve["phase_deg"])
        except BenchError as error:
            raise BenchError(f"from {path}: {error}") from None
    return worse_path(paths)


def worse_path(paths):
    """The least gain, GBW and margin over the input paths, then each path's own figures."""
    figures = {key: min(found[key] for found in paths.values()) for key in ("gain_db", "gbw_khz", "pm_deg")}
    for path, found in paths.items():
        figures.update({key.replace("_", f"_{path}_", 1): value for key, value in found.items()})
    return figures


def step(values, point):
    stop = STEP_DELAY + STEP_RUN
    values = dict(values, step=f"{STEP:g}", delay=f"{STEP_DELAY:g}", stop=f"{stop:g}", tmax=f"{STEP_MAX:g}")
    simulate(deck("step", values), point["dir"], "ota_step", ["ota_step_wave.txt"])
    wave = spice.read_table(point["dir"] / "ota_step_wave.txt", ("vin", "vout"), None, scale=True)
    check_end(wave["time"], stop)
    return step_response(wave["time"], wave["vin"], wave["vout"], STEP_DELAY, STEP)


def check_end(time, stop):
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run ends at {time[-1]:g} s, before its stop time of {stop:g} s")


def check_loops(design):
    loops = design.get("loops")
    if not isinstance(loops, list) or not loops:
        raise BenchError("the sizing lists no booster loop")
    for index, loop in enumerate(loops):
        where = f"loops[{index}]"
        try:
            for key in ("name", "device", "net"):
                text(loop[key], f"{where}.{key}")
            if loop["terminal"] not in TERMINALS:
                raise ValueError(f"{where}.terminal is {loop['terminal']!r}, not one of {', '.join(TERMINALS)}")
            if not isinstance(loop["instances"], list) or not loop["instances"]:
                raise ValueError(f"{where}.instances is not a list of instances")
            for instance in loop["instances"]:
                text(instance, f"{where}.instances")
        except KeyError as error:
            raise BenchError(f"the sizing's {where} lacks {error}") from None
        except (TypeError, ValueError) as error:
            raise BenchError(f"the sizing: {error}") from None
    names = [loop["name"] for loop in loops]
    if len(set(names)) != len(names):
        raise BenchError("the sizing names a booster loop twice")
    return loops


def loop_breaks(loops, wells):
    """The wells with each sense device's own well moved to the load side of its break, and the source
    lines of every break: a 0 V source from the load side to the sensed node and a 0 A source into the node."""
    moved = []
    for well in wells:
        loop = next((loop for loop in loops if well["name"] == f"w_{loop['device']}" and well["net"] == loop["net"]),
                    None)
        moved.append(dict(well, net=f"brk_{loop['name']}") if loop else well)
    lines = []
    for loop in loops:
        lines += [f"vbrk_{loop['name']} brk_{loop['name']} {loop['net']} dc 0 ac 0",
                  f"iinj_{loop['name']} 0 {loop['net']} dc 0 ac 0"]
    return moved, lines


def broken(lines, loops):
    """Instance lines of the ota subcircuit with each sense device's terminal on its break's load side."""
    lines = list(lines)
    for loop in loops:
        position = 1 + TERMINALS.index(loop["terminal"])
        for instance in loop["instances"]:
            found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
            if len(found) != 1:
                raise BenchError(f"the ota subcircuit holds {len(found)} instances named {instance}")
            fields = lines[found[0]].split()
            if len(fields) <= position or fields[position].lower() != loop["net"].lower():
                raise BenchError(f"the {loop['terminal']} of {instance} is not on {loop['net']}")
            fields[position] = f"brk_{loop['name']}"
            lines[found[0]] = " ".join(fields)
    return lines


def loop_control(loop):
    """Control lines of one loop: a voltage run, then a current run, each written to its own table."""
    name, net = loop["name"], loop["net"].lower()
    source, inject = f"v.xdut.vbrk_{name}", f"i.xdut.iinj_{name}"
    return "\n".join([
        f"* loop {name}, broken where {net} enters {loop['device']}",
        f"alter @{source}[acmag]=1",
        "ac dec 50 1 1g",
        f"let driver_re = real(v(xdut.{net}))", f"let driver_im = imag(v(xdut.{net}))",
        f"let load_re = real(v(xdut.brk_{name}))", f"let load_im = imag(v(xdut.brk_{name}))",
        f"wrdata ota_boost_{name}_voltage.txt {' '.join(LOOP_DRIVER)}",
        f"alter @{source}[acmag]=0",
        f"alter @{inject}[acmag]=1",
        "ac dec 50 1 1g",
        f"let current_re = real(i({source}))", f"let current_im = imag(i({source}))",
        f"wrdata ota_boost_{name}_current.txt {' '.join(LOOP_CURRENT)}",
        f"alter @{inject}[acmag]=0", ""])


def boost(values, point, loop):
    """Phase margin, unity-gain frequency and DC gain of one booster loop, broken at its sense device while
    every other loop stays closed."""
    name = loop["name"]
    curve = point["dir"] / f"ota_boost_{name}.json"
    curve.unlink(missing_ok=True)
    simulate(deck("boost", dict(values, loops=loop_control(loop))), point["dir"], f"ota_boost_{name}",
             [f"ota_boost_{name}_voltage.txt", f"ota_boost_{name}_current.txt"])
    voltage = spice.read_table(point["dir"] / f"ota_boost_{name}_voltage.txt", LOOP_DRIVER, LOOP_POINTS, scale=True)
    current = spice.read_table(point["dir"] / f"ota_boost_{name}_current.txt", LOOP_CURRENT, LOOP_POINTS,
                               scale=True)
    if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise BenchError(f"the two runs of loop {name} are at different frequencies")
    loop_gain = return_ratio(voltage["driver_re"] + 1j * voltage["driver_im"], voltage["load_re"] + 1j * voltage["load_im"],
                             current["current_re"] + 1j * current["current_im"])
    curve.write_text(json.dumps({"frequency": voltage["frequency"].tolist(),
                                 "magnitude_db": (20 * np.log10(np.abs(loop_gain))).tolist(),
                                 "phase_deg": np.degrees(np.unwrap(np.angle(loop_gain))).tolist()}) + "\n")
    try:
        found = loop_margin(voltage["frequency"], loop_gain)
    except BenchError as error:
        raise BenchError(f"booster loop {name}: {error}") from None
    return {f"boost_{name}_{key}": found[key] for key in ("pm_deg", "ugf_khz", "gain_db")}


def start(values, point, ramp):
    """Time from the start of the ramp at which out settles within 1 mV of its operating point at VDD."""
    state = read_values(simulate(deck("offset", values), point["dir"], "ota_start_target"), ("vout_mv", "vos_mv"))
    target = start_target(state, point["vdd"])
    stop = ramp + START_RUN
    values = dict(values, ramp=f"{ramp:g}", stop=f"{stop:g}", tmax=f"{START_MAX[ramp]:g}", on=f"{START_ON:g}",
                  full=f"{START_FULL:g}", knee=f"{START_KNEE:g}")
    simulate(deck("start", values), point["dir"], "ota_start", ["ota_start_wave.txt"])
    wave = spice.read_table(point["dir"] / "ota_start_wave.txt", ("vsupply", "vout"), None, scale=True)
    time = wave["time"]
    check_end(time, stop)
    check_ramp(time, wave["vsupply"], point["vdd"], ramp)
    settled = settling_time(time, wave["vout"], target, START_BAND)
    # a run that never settles reports its whole length, past the row's limit
    return {"start_us": 1e6 * (stop if settled is None else settled), "start_settled": float(settled is not None)}


def start_target(state, vdd):
    """out of the operating point at VDD, or VDD/2 where that point is not a buffer's, since a buffer's
    output belongs within its offset of inp."""
    if abs(state["vos_mv"]) <= 1e3 * START_BUFFER:
        return state["vout_mv"] / 1e3
    print(f"joltune bench start: the operating point at VDD puts out {state['vos_mv']:.4g} mV from inp, "
          f"so out is judged against inp", file=sys.stderr)
    return vdd / 2


def check_ramp(time, supply, vdd, ramp):
    if abs(supply[0]) > SUPPLY_TOLERANCE:
        raise BenchError(f"VDD starts at {supply[0]:.4g} V, not 0 V")
    reached = np.nonzero(np.abs(supply - vdd) <= SUPPLY_TOLERANCE)[0]
    if not len(reached) or np.abs(supply[reached[0]:] - vdd).max() > SUPPLY_TOLERANCE:
        raise BenchError(f"VDD ends at {supply[-1]:.4g} V, so the run ends before VDD reaches {vdd:g} V")
    if time[reached[0]] > ramp * (1 + 1e-6) + 1e-9:
        raise BenchError(f"VDD reaches {vdd:g} V at {time[reached[0]]:g} s, after the ramp of {ramp:g} s")


def main(kind, codes=CODES, sizing=SIZING, fits=FITS, ramp=None, loop=None):
    try:
        figures = run(kind, codes, sizing, fits, ramp=ramp, loop=loop)
    except (BenchError, trim.TrimError, spice.SpiceError, KitError) as error:
        print(f"joltune bench {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
