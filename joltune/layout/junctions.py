import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import linear_sum_assignment

from . import structure
from .tech import KitError, read_layer_map

TOLERANCE = 0.01

# Magic 8.3 merges the source and drain of a device whose two sides lie on one net into one terminal
# that keeps one side's diffusion, and ext2spice fills the other terminal of one such device
# with its net's Metal1 area and perimeter; the rail of each cell where the dummies show it
ARTEFACT_NETS = {"ota_input_n": "vss", "ota_input_p": "vdd"}

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
FLOOR = (1e-4, 1e-3)
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
PARAMETERS = ("w", "l", "as", "ad", "ps", "pd")


class JunctionError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    gate: str
    body: str
    width: float
    length: float
    nodes: tuple
    terminals: dict
    sides: list = field(default_factory=list)

    def signature(self):
        return (self.model, self.gate, self.body, tuple(sorted(self.terminals)), round(self.width, 3),
                round(self.length, 3))

    def describe(self):
        first, second = self.nodes
        return f"{self.model} {first} {self.gate} {second} {self.body}, W {self.width:g} L {self.length:g} um"


@dataclass
class Artefact:
    device: str
    net: str
    body: str
    extracted: tuple
    drawn: tuple
    side: tuple
    metal1: tuple = None


@dataclass
class Result:
    cell: str
    findings: list = field(default_factory=list)
    artefacts: list = field(default_factory=list)
    largest: tuple = None
    compared: int = 0


# extracted netlist

def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise JunctionError(f"{where}: {text!r} is not a number")
    number = float(match[1]) * UNITS.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(number) or number < 0:
        raise JunctionError(f"{where}: {text!r} is not a finite size")
    return number


def extracted_device(fields, where):
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6 or any("=" not in field for field in fields[6:]):
        raise JunctionError(f"{where}: a device needs four nodes and a model before its parameters")
    name, drain, gate, source, body, model = positional
    if model not in MODELS.values():
        raise JunctionError(f"{where}: {name} is a {model}, which the check does not know")
    parameters = dict(field.split("=", 1) for field in fields[6:])
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise JunctionError(f"{where}: {name} has no {', '.join(missing)}")
    size = {key: value(parameters[key], where) for key in PARAMETERS}
    drain_side = (size["ad"] * 1e12, size["pd"] * 1e6)
    source_side = (size["as"] * 1e12, size["ps"] * 1e6)
    if drain == source:
        terminals = {drain: (drain_side[0] + source_side[0], drain_side[1] + source_side[1])}
    else:
        terminals = {drain: drain_side, source: source_side}
    return Device(name, model, gate, body, size["w"] * 1e6, size["l"] * 1e6, (drain, source), terminals)


def read_netlist(path, cell):
    """The MOS devices of the cell's subcircuit, with their junctions per net in um2 and um."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no such file {path}")
    text = path.read_text()
    if not text.strip():
        raise JunctionError(f"{path} is empty")

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    devices, opened, closed = [], False, False
    for number, line in lines:
        where = f"{path} line {number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if opened or len(fields) < 2 or fields[1] != cell:
                raise JunctionError(f"{where}: a second subcircuit or not {cell}")
            opened = True
        elif head == ".ends":
            if not opened or closed:
                raise JunctionError(f"{where}: .ends without its .subckt")
            closed = True
        elif not opened or closed:
            raise JunctionError(f"{where} lies outside the subcircuit {cell}: {line.strip()!r}")
        elif head.startswith("x"):
            devices.append(extracted_device(fields, where))
        elif head[0] in "cr" and len(fields) == 4:
            value(fields[3], where)
        else:
            raise JunctionError(f"{where} is not a device, capacitor or resistor: {line.strip()!r}")
    if not opened:
        raise JunctionError(f"{path} holds no subcircuit {cell}")
    if not closed:
        raise JunctionError(f"{path} has no .ends for {cell}")
    if not devices:
        raise JunctionError(f"{path} holds no devices")
    return devices


# drawn layout

def one_net(sheet, region, what):
    names = structure.nets(sheet, region)
    if len(names) != 1:
        raise JunctionError(f"{what} reaches {', '.join(sorted(names)) if names else 'no label'}, not one net")
    return names.pop()


def rail_metal1(sheet):
    """Metal1 area and perimeter of every labelled net, in um2 and um."""
    metals = sheet.stack[0::2]
    names = {text.string for texts in sheet.labels for text in texts.each()}
    found = {}
    for name in names:
        reached = structure.connected(sheet, [metal.interacting(texts.with_text(name, False))
                                              for metal, texts in zip(metals, sheet.labels)])
        found[name] = (reached[0].area() * sheet.dbu ** 2, reached[0].perimeter() * sheet.dbu)
    return found


def bodies(sheet):
    _, wells = structure.wells(sheet)
    found = []
    for polygon, gates, taps in wells:
        if not taps.is_empty():
            found.append((gates, one_net(sheet, taps, f"the body tap of the well at {sheet.at(polygon.bbox())}")))
    return found


def read_layout(path, layers=None):
    """The cell name, its MOS devices with the diffusion drawn beside each gate, and the Metal1 of each net.

    A diffusion region between two gates is shared by both, each taking half its area and perimeter, as
    Magic shares it. The perimeter includes the edge along the gate.
    """
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise JunctionError(f"{path} holds {len(tops)} top cells, not one")
    try:
        sheet = structure.Sheet(layout, tops[0], layers or read_layer_map())
    except KitError as error:
        raise JunctionError(f"cannot map layers: {error}") from None
    if sheet.name != path.stem:
        raise JunctionError(f"top cell {sheet.name} does not match the file name {path.name}")
    if sheet.gates.is_empty():
        raise JunctionError(f"{path} has no gates")

    dbu = sheet.dbu
    diffusion = (sheet.activ - sheet.poly).interacting(sheet.gates)
    wells = bodies(sheet)
    devices = []
    for gate in sheet.gates.each():
        where = sheet.at(gate.bbox())
        region = db.Region(gate)
        if not gate.is_box():
            raise JunctionError(f"gate at {where} is not a rectangle")
        touching = list(diffusion.interacting(region).each())
        if len(touching) != 2:
            raise JunctionError(f"gate at {where} has {len(touching)} diffusion sides, not 2")

        sides = []
        for polygon in touching:
            side = db.Region(polygon)
            share = sheet.gates.interacting(side).count()
            net = one_net(sheet, side, f"diffusion at {sheet.at(polygon.bbox())}")
            sides.append((net, polygon.area() * dbu ** 2 / share, polygon.perimeter() * dbu / share))
        terminals = {}
        for net, area, perimeter in sides:
            before = terminals.get(net, (0.0, 0.0))
            terminals[net] = (before[0] + area, before[1] + perimeter)

        width = (region.edges() & db.Region(touching[0]).edges()).length() * dbu
        length = gate.area() * dbu ** 2 / width
        body = [net for gates, net in wells if not gates.interacting(region).is_empty()]
        if len(body) != 1:
            raise JunctionError(f"gate at {where} has no body tap in its well")
        kind = "n" if region.inside(sheet.psd).is_empty() else "p"
        gate_net = one_net(sheet, sheet.poly.interacting(region), f"gate at {where}")
        nodes = tuple(sorted(net for net, _, _ in sides))
        devices.append(Device(f"at {where}", MODELS[kind], gate_net, body[0], width, length, nodes, terminals, sides))
    return sheet.name, devices, rail_metal1(sheet)


# comparison

def difference(extracted, figures):
    """The largest difference in percent of the reference figure, and its net."""
    worst = (0.0, None)
    for net, reference in figures.items():
        for found, expected, floor in zip(extracted.terminals[net], reference, FLOOR):
            percent = 100 * abs(found - expected) / max(expected, floor)
            if percent > worst[0] or worst[1] is None:
                worst = (percent, net)
    return worst


def readings(device, metal1):
    """Each set of figures that Magic may give a drawn device, as (kind, side kept, figures by net)."""
    yield "drawn", None, dict(device.terminals)
    if len(device.terminals) == 1:
        net = next(iter(device.terminals))
        for _, area, perimeter in device.sides:
            yield "side", (area, perimeter), {net: (area, perimeter)}
            if net in metal1:
                rail = metal1[net]
                yield "rail", (area, perimeter), {net: (area + rail[0], perimeter + rail[1])}
    else:
        for net in device.terminals:
            if net in metal1:
                figures = dict(device.terminals)
                figures[net] = (figures[net][0] + metal1[net][0], figures[net][1] + metal1[net][1])
                yield "rail", None, figures


def best_reading(extracted, drawn, metal1):
    scored = [(difference(extracted, figures), kind, side, figures) for kind, side, figures in readings(drawn, metal1)]
    return min(scored, key=lambda entry: entry[0][0])


def figures(pair):
    return f"{pair[0]:.6g} um2, {pair[1]:.6g} um"


def compare(cell, extracted, drawn, metal1):
    result = Result(cell)
    rail = ARTEFACT_NETS.get(cell)
    carriers = []
    limit = 100 * TOLERANCE

    groups = defaultdict(lambda: ([], []))
    for device in extracted:
        groups[device.signature()][0].append(device)
    for device in drawn:
        groups[device.signature()][1].append(device)

    for signature in sorted(groups):
        found, placed = groups[signature]
        pairs = []
        if found and placed:
            cost = np.array([[min(best_reading(one, other, metal1)[0][0], 1e9) for other in placed] for one in found])
            pairs = list(zip(*linear_sum_assignment(cost)))
        matched = {row for row, _ in pairs}, {column for _, column in pairs}
        for index, device in enumerate(found):
            if index not in matched[0]:
                result.findings.append(f"{device.name} ({device.describe()}) has no drawn device")
        for index, device in enumerate(placed):
            if index not in matched[1]:
                result.findings.append(f"gate {device.name} ({device.describe()}) has no extracted device")

        result.compared += len(pairs)
        for row, column in pairs:
            one, other = found[row], placed[column]
            (percent, net), kind, side, reference = best_reading(one, other, metal1)
            expected = rail is not None and list(other.terminals) == [rail]
            if percent > limit:
                percent, net = difference(one, other.terminals)
                result.findings.append(
                    f"{one.name} ({one.describe()}) on {net}: {figures(one.terminals[net])} extracted against "
                    f"{figures(other.terminals[net])} drawn, {percent:.2f}% off, past {limit:g}%")
                continue
            if kind == "drawn" and expected:
                result.findings.append(
                    f"{one.name} on {net} carries both sides ({figures(one.terminals[net])}) where Magic keeps "
                    f"one: the known artefact is gone")
                continue
            if kind != "drawn" and not expected:
                what = "one side only" if kind == "side" else f"the Metal1 of {net} added"
                result.findings.append(
                    f"{one.name} ({one.describe()}) on {net}: {figures(one.terminals[net])} extracted against "
                    f"{figures(other.terminals[net])} drawn, {what}, an artefact not expected here")
                continue
            if kind != "drawn":
                artefact = Artefact(one.name, net, one.body, one.terminals[net], other.terminals[net], side,
                                    metal1[net] if kind == "rail" else None)
                result.artefacts.append(artefact)
                if kind == "rail":
                    carriers.append(one.name)
            if result.largest is None or percent > result.largest[0]:
                result.largest = (percent, one.name, net)

    if rail is not None and len(carriers) != 1:
        where = "no device" if not carriers else f"{len(carriers)} devices ({', '.join(carriers)})"
        result.findings.append(f"the Metal1 of {rail} on {where}, where Magic puts it on one dummy")
    return result


def check(gds, netlist, layers=None):
    try:
        cell, drawn, metal1 = read_layout(gds, layers)
        extracted = read_netlist(netlist, cell)
    except JunctionError as error:
        return Result(Path(gds).stem, [str(error)])
    return compare(cell, extracted, drawn, metal1)


def main(paths, extracted):
    failed = False
    for path in paths:
        result = check(path, Path(extracted) / f"{Path(path).stem}.spice")
        name = result.cell
        for artefact in result.artefacts:
            kept = f"one side ({figures(artefact.side)})"
            cause = f"{kept} and the Metal1 of {artefact.net} ({figures(artefact.metal1)})" if artefact.metal1 \
                else f"{kept} only"
            print(f"{name}: artefact {artefact.device} on {artefact.net} (body {artefact.body}): "
                  f"{figures(artefact.extracted)} extracted against {figures(artefact.drawn)} drawn, {cause}")
        for finding in result.findings:
            print(f"{name}: {finding}")
        if result.findings:
            count = len(result.findings)
            print(f"junctions {name}: fail ({count} finding{'s' if count > 1 else ''})")
            failed = True
            continue
        percent, device, net = result.largest
        print(f"junctions {name}: pass ({result.compared} devices, {len(result.artefacts)} artefacts where expected, largest difference "
              f"{percent:.2f}% on {device} {net})")
    return 1 if failed else 0
