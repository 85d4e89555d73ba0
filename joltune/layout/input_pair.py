from dataclasses import dataclass

from .primitives import (BUS, STRIP, TIE, Box, Canvas, LayoutError, guard_ring, isolated_wells,
                         mos_row, strip_down, tie_strip, via1, via1_row, via_stack)
from .tech import RULES, snap, snap_up

# well order along the row; each device is split in two halves about the centre
PATTERN = ("a", "b", "b", "a")
BODY = {"a": "inp", "b": "inn"}
DRAIN = {"a": "d1", "b": "d3"}


@dataclass
class PairSize:
    width: float = 0.3
    length: float = 2.0
    fingers: int = 4

    def check(self):
        if self.fingers < 4 or self.fingers % 4:
            raise LayoutError(f"fingers per device must be a multiple of 4, not {self.fingers}")
        if not 0.13 <= self.length <= 10.0:
            raise LayoutError(f"L = {self.length} um is outside the model's 0.13 to 10 um")


def _bus_levels(top):
    """Centres of the Metal2 buses under the rows, from the gate bar down."""
    pitch = 2 * BUS
    names = ("g", "rail", "d1", "d3")
    return {name: snap(top - BUS / 2 - index * pitch) for index, name in enumerate(names)}


def draw_input_pair(name, size, n_type):
    """Body-driven input pair in common centroid: one well per device half, A B B A."""
    size.check()
    canvas = Canvas(name)
    width, length = size.width, size.length
    half = size.fingers // 2
    rail = "vss" if n_type else "vdd"

    # spacing between the Activ of neighbouring wells
    if n_type:
        gap = 2 * RULES["nmosi.c"] + max(RULES["NW.a"], RULES["nmosi.d"])
    else:
        gap = 2 * RULES["NW.c"] + RULES["NW.b1"]
    gap = snap_up(gap)

    # tap above the row: clear of the poly end cap and of the gate's implant rule
    if n_type:
        tap_gap = max(RULES["Gat.c"] + RULES["Gat.d"], RULES["pSD.j"] + RULES["pSD.c1"])
    else:
        tap_gap = max(RULES["Gat.c"] + RULES["Gat.d"], RULES["pSD.i"] + RULES["pSD.d1"])
    tap_gap = snap_up(tap_gap + 0.03)
    tap_y = width + tap_gap

    rows = []
    taps = []
    x = 0.0
    for role in PATTERN:
        row = mos_row(canvas, x, 0.0, width, length, half, p_type=not n_type)
        tap = tie_strip(canvas, row.activ.x0, row.activ.x1, tap_y, p_type=n_type)
        rows.append((role, row))
        taps.append((role, tap))
        x = row.activ.x1 + gap

    # wells
    if n_type:
        wells = [Box(row.activ.x0, 0.0, row.activ.x1, tap_y + TIE) for _, row in rows]
        tie_y = snap_up(tap_y + TIE + RULES["nmosi.c"] + RULES["NW.e"] + 0.06)
        top_extent = isolated_wells(canvas, wells, tie_y)
    else:
        top_extent = _n_wells(canvas, rows, tap_y)

    # metal2 buses under the rows
    bar_top = -RULES["Gat.c"]
    levels = _bus_levels(bar_top)
    left = min(r.ends[0].cx for _, r in rows) - STRIP / 2 - RULES["M2.c1"]
    right = max(r.ends[-1].cx for _, r in rows) + STRIP / 2 + RULES["M2.c1"]
    for level in levels.values():
        canvas.rect("metal2", left, level - BUS / 2, right, level + BUS / 2)
    for role, row in rows:
        for pad in row.gate_pads:
            via1(canvas, pad.cx, levels["g"])
        for column in row.sources + row.ends:
            strip_down(canvas, column, levels["rail"])
        for column in row.drains:
            strip_down(canvas, column, levels[DRAIN[role]])

    # bodies: the inner halves join on metal2, the outer halves on metal3 over them
    inner = [tap for role, tap in taps if role == "b"]
    outer = [tap for role, tap in taps if role == "a"]
    for tap in inner:
        via1_row(canvas, tap.x0 + 0.1, tap.x1 - 0.1, tap.cy)
    canvas.rect("metal2", inner[0].x0, inner[0].y0, inner[-1].x1, inner[-1].y1)
    stacks = [via_stack(canvas, tap.cx, tap.cy, "metal1", "metal3") for tap in outer]
    line = stacks[0]["metal3"]
    canvas.rect("metal3", line.x0, line.y0, stacks[-1]["metal3"].x1, line.y1)

    # guard ring around everything, tied to vss
    lowest = levels["d3"] - BUS / 2
    content = Box(canvas.extent.x0, min(canvas.extent.y0, lowest), canvas.extent.x1, canvas.extent.y1)
    clearance = max(RULES["NW.f"], RULES["NBL.f"] if n_type else 0.0, RULES["M1.b"]) + 0.3
    ring = guard_ring(canvas, content.grown(snap_up(clearance)))
    ring_inner = content.grown(snap_up(clearance))

    if n_type:
        # the source rail reaches the ring sides through via1
        reach_left, reach_right = ring_inner.x0 - TIE, ring_inner.x1 + TIE
        canvas.rect("metal2", reach_left, levels["rail"] - BUS / 2, reach_right, levels["rail"] + BUS / 2)
        via1(canvas, ring_inner.x0 - TIE / 2, levels["rail"])
        via1(canvas, ring_inner.x1 + TIE / 2, levels["rail"])

    # ports
    cx = (left + right) / 2
    canvas.label("metal2", "g", cx, levels["g"])
    canvas.label("metal2", "d1", cx, levels["d1"])
    canvas.label("metal2", "d3", cx, levels["d3"])
    canvas.label("metal2", rail, cx, levels["rail"])
    canvas.label("metal3", "inp", outer[0].cx, outer[0].cy)
    canvas.label("metal2", "inn", (inner[0].x1 + inner[-1].x0) / 2, inner[0].cy)
    if n_type:
        canvas.label("metal1", "vdd", top_extent.cx, top_extent.cy)
    else:
        canvas.label("metal1", "vss", ring.cx, ring.y1 - TIE / 2)
    return canvas, rows


def _n_wells(canvas, rows, tap_y):
    """A separate NWell around each half, its body tap inside."""
    enclosure = RULES["NW.c"]
    top = tap_y + TIE + RULES["NW.e"]
    for _, row in rows:
        canvas.rect("nwell", row.activ.x0 - enclosure, -enclosure, row.activ.x1 + enclosure, top)
    return None


def write_schematic(path, name, size, n_type):
    model = "sg13_lv_nmos" if n_type else "sg13_lv_pmos"
    rail = "vss" if n_type else "vdd"
    w = f"{size.width:g}u"
    l = f"{size.length:g}u"
    lines = [
        f"* {name}: generated by joltune.layout.input_pair from the same sizes as its layout",
        f".subckt {name} d1 d3 g inp inn vdd vss",
    ]
    for index, role in enumerate(PATTERN):
        body = BODY[role]
        device = "1" if role == "a" else "3"
        lines.append(f"XD{index}l {rail} {rail} {rail} {body} {model} w={w} l={l} ng=1")
        for finger in range(size.fingers // 2):
            lines.append(f"XM{device}_{index}_{finger} {DRAIN[role]} g {rail} {body} {model} w={w} l={l} ng=1")
        lines.append(f"XD{index}r {rail} {rail} {rail} {body} {model} w={w} l={l} ng=1")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
