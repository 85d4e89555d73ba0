from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..kit import KIT

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 27, 80)
TYPES = ("nmos", "pmos")
WIDTHS = (0.15, 0.3, 1.0)
LENGTHS = (1.0, 2.0, 5.0, 10.0)
VDD = 0.5

# sweep grids in V, magnitudes for both types
VGS = (-0.2, 0.7, 0.01)
VDS = (0.0, 0.5, 0.01)
VBS = (-0.25, 0.275, 0.025)    # past VDD/2 at the highest supply, 0.2625 V
VDS_BODY = 0.25
QUANTITIES = ("ids", "gm", "gds", "gmb")

# leakage sweep, V in magnitudes
LEAKAGE = (0.0, 0.55, 0.025)
GATE_WIDTH = 10.0
GATE_LENGTHS = (10.0, 1.0)
JUNCTION_LENGTH = 1.0
# junction devices as (name, W um, AS = AD um2, PS = PD um); each later one changes one figure of the first
JUNCTIONS = (("base", 10.0, 10.0, 20.0), ("area", 10.0, 100.0, 20.0), ("perimeter", 10.0, 10.0, 200.0),
             ("width", 1.0, 10.0, 20.0))


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: int

    @property
    def name(self):
        return f"{self.process}_{self.temperature}c"

    @classmethod
    def parse(cls, name):
        process, _, temperature = name.partition("_")
        if process not in PROCESSES or not temperature.endswith("c"):
            raise ValueError(f"corner {name!r} is not PROCESS_TEMPc, e.g. tt_27c")
        value = int(temperature[:-1])
        if value not in TEMPERATURES:
            raise ValueError(f"corner {name!r}: temperature {value} C is not swept")
        return cls(process, value)


@dataclass(frozen=True)
class Geometry:
    type: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.type}_w{self.width:g}_l{self.length:g}"


def corners():
    return [Corner(p, t) for p in PROCESSES for t in TEMPERATURES]


def geometries():
    return [Geometry(t, w, l) for t in TYPES for w in WIDTHS for l in LENGTHS]


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def points(sweep):
    if sweep == "leakage":
        return len(grid(*LEAKAGE))
    inner, outer = (VGS, VDS) if sweep == "vgs_vds" else (VGS, VBS)
    return len(grid(*inner)) * len(grid(*outer))


def instance(index, geometry):
    if geometry.type == "nmos":
        return (f"xd{index} d g 0 b sg13_lv_nmos w={geometry.width:g}u l={geometry.length:g}u",
                f"n.xd{index}.nsg13_lv_nmos")
    return (f"xd{index} dp gp 0 bp sg13_lv_pmos w={geometry.width:g}u l={geometry.length:g}u",
            f"n.xd{index}.nsg13_lv_pmos")


def columns(devices):
    return ["vg", "vd", "vb"] + [f"d{i}_{q}" for i in range(len(devices)) for q in QUANTITIES]


def leakage_devices():
    """(column, part, type, W, L, AS, PS) of every leakage device."""
    found = []
    for kind in TYPES:
        for part in ("gate", "gate_off"):
            for length in GATE_LENGTHS:
                found.append((f"{kind}_{part}_l{length:g}", part, kind, GATE_WIDTH, length, 0.0, 0.0))
        for name, width, area, perimeter in JUNCTIONS:
            found.append((f"{kind}_junction_{name}", "junction", kind, width, JUNCTION_LENGTH, area, perimeter))
    return found


def leakage_columns():
    return ["vl"] + [device[0] for device in leakage_devices()]


def leakage_lines():
    """Leakage devices on nodes of their own, each read by a 0 V source in one terminal.

    A junction device holds gate, drain and source at the rail, so neither the channel nor the oxide
    carries current and its body current is that of the two diffusions alone."""
    lines = ["vl l 0 0", "elp lp 0 l 0 -1"]
    for index, (column, part, kind, width, length, area, perimeter) in enumerate(leakage_devices()):
        rail = "l" if kind == "nmos" else "lp"
        terminal = f"t{index}"
        pins = {"gate": f"0 {terminal} 0 0", "gate_off": f"{rail} {terminal} 0 0",
                "junction": f"{rail} {rail} {rail} {terminal}"}[part]
        supply = rail if part == "gate" else "0"
        # the source is turned so that the leakage reads positive for both types
        if (kind == "nmos") == (part == "gate"):
            lines.append(f"vl{index} {supply} {terminal} 0")
        else:
            lines.append(f"vl{index} {terminal} {supply} 0")
        diffusion = f" as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u" if area else ""
        lines.append(f"xl{index} {pins} sg13_lv_{kind} w={width:g}u l={length:g}u{diffusion}")
    return lines


def deck(corner, devices):
    """One deck per corner: the models load once and every sweep runs on every device."""
    lines = [f"joltune device sweeps {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temperature}",
             "vg g 0 0",
             f"vd d 0 {VDS_BODY}",
             "vb b 0 0",
             "* the pmos sees the same magnitudes with its source at ground",
             "egp gp 0 g 0 -1",
             "edp dp 0 d 0 -1",
             "ebp bp 0 b 0 -1",
             *leakage_lines()]
    saves = ["v(g)", "v(d)", "v(b)", "v(l)"] + [f"i(vl{i})" for i in range(len(leakage_devices()))]
    aliases = ["let vg = v(g)", "let vd = v(d)", "let vb = v(b)"]
    for index, geometry in enumerate(devices):
        line, path = instance(index, geometry)
        lines.append(line)
        for quantity in QUANTITIES:
            saves.append(f"@{path}[{quantity}]")
            aliases.append(f"let d{index}_{quantity} = @{path}[{quantity}]")

    names = " ".join(columns(devices))
    lines += [".control",
              "save " + " ".join(saves),
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              f"dc vg {VGS[0]} {VGS[1]} {VGS[2]} vd {VDS[0]} {VDS[1]} {VDS[2]}",
              *aliases,
              f"wrdata vgs_vds.txt {names}",
              f"alter vd dc={VDS_BODY}",
              f"dc vg {VGS[0]} {VGS[1]} {VGS[2]} vb {VBS[0]} {VBS[1]} {VBS[2]}",
              *aliases,
              f"wrdata vgs_vbs.txt {names}",
              f"dc vl {LEAKAGE[0]} {LEAKAGE[1]} {LEAKAGE[2]}",
              "let vl = v(l)",
              *[f"let {device[0]} = i(vl{i})" for i, device in enumerate(leakage_devices())],
              f"wrdata leakage.txt {' '.join(leakage_columns())}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


SWEEPS = ("vgs_vds", "vgs_vbs")


def run(corner, folder, kit=KIT, devices=None):
    """Sweep every device at one corner and return {sweep: {geometry: {quantity: array}}}."""
    devices = devices or geometries()
    spice.run(deck(corner, devices), folder, [f"{name}.txt" for name in SWEEPS + ("leakage",)], kit=kit)
    return load(folder, devices)


def load(folder, devices=None):
    devices = devices or geometries()
    folder = Path(folder)
    return {name: split(spice.read_table(folder / f"{name}.txt", columns(devices), points(name)), devices)
            for name in SWEEPS}


def split(table, devices):
    result = {}
    for index, geometry in enumerate(devices):
        data = {"vgs": table["vg"], "vds": table["vd"], "vbs": table["vb"]}
        data.update({q: table[f"d{index}_{q}"] for q in QUANTITIES})
        result[geometry.name] = data
    return result
