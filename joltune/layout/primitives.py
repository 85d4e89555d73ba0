import math
from dataclasses import dataclass, field

import gdstk

from .tech import RULES, read_layer_map, snap, snap_up

CONT = RULES["Cnt.a"]
CONT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
VIA = RULES["V1.a"]
VIA_PITCH = RULES["V1.a"] + RULES["V1.b"]
TIE = CONT + 2 * RULES["Cnt.c"]
STRIP = CONT + 2 * RULES["M1.c1"]
BUS = 0.30


class LayoutError(Exception):
    pass


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


class Canvas:
    def __init__(self, name, layers=None):
        self.layers = layers or read_layer_map()
        self.cell = gdstk.Cell(name)
        self.extent = None

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty {layer} shape at ({x0}, {y0})")
        number, datatype = self.layers[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        box = Box(x0, y0, x1, y1)
        if self.extent is None:
            self.extent = Box(x0, y0, x1, y1)
        else:
            e = self.extent
            self.extent = Box(min(e.x0, x0), min(e.y0, y0), max(e.x1, x1), max(e.y1, y1))
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, metal, text, x, y, half=0.08):
        self.rect(f"{metal}_pin", x - half, y - half, x + half, y + half)
        number, datatype = self.layers[f"{metal}_text"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))


def squares_along(start, stop, size, pitch):
    """Centres of squares of the given size packed between start and stop."""
    span = stop - start
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise LayoutError(f"no room for a {size} um cut in {span:.3f} um")
    used = (count - 1) * pitch
    first = start + (span - used) / 2
    return [snap(first + i * pitch) for i in range(count)]


def contacts(canvas, box):
    """Cont squares filling a box that already allows for their enclosure."""
    half = CONT / 2
    for x in squares_along(box.x0, box.x1, CONT, CONT_PITCH):
        for y in squares_along(box.y0, box.y1, CONT, CONT_PITCH):
            canvas.rect("cont", x - half, y - half, x + half, y + half)


def via1(canvas, x, y):
    half = VIA / 2
    canvas.rect("via1", x - half, y - half, x + half, y + half)


def via1_row(canvas, x0, x1, y):
    for x in squares_along(x0, x1, VIA, VIA_PITCH):
        via1(canvas, x, y)


def tie_strip(canvas, x0, x1, y0, p_type, psd_grow=None):
    """Draw a tap of one contact row (Activ, Cont, Metal1, and pSD for p+) and return its Metal1 box."""
    activ = canvas.rect("activ", x0, y0, x1, y0 + TIE)
    enclosure = RULES["Cnt.c"]
    contacts(canvas, activ.grown(-enclosure))
    metal = canvas.box("metal1", activ)
    if p_type:
        grow = RULES["pSD.c1"] if psd_grow is None else psd_grow
        grow = max(grow, (RULES["pSD.a"] - TIE) / 2)
        canvas.box("psd", activ.grown(grow))
    return metal


def guard_ring(canvas, inner):
    """Draw a closed p+ substrate ring around the inner box and return the ring's outer box."""
    outer = inner.grown(TIE)
    pieces = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    enclosure = RULES["Cnt.c"]
    grow = max(RULES["pSD.c1"], (RULES["pSD.a"] - TIE) / 2)
    for piece in pieces:
        canvas.box("activ", piece)
        canvas.box("metal1", piece)
    # contacts on the straight runs, kept off the corners so the pitch holds
    for piece in pieces[:2]:
        contacts(canvas, Box(piece.x0 + TIE, piece.y0 + enclosure, piece.x1 - TIE, piece.y1 - enclosure))
    for piece in pieces[2:]:
        contacts(canvas, Box(piece.x0 + enclosure, piece.y0, piece.x1 - enclosure, piece.y1))
    g = grow
    canvas.rect("psd", outer.x0 - g, outer.y0 - g, outer.x1 + g, inner.y0 + g)
    canvas.rect("psd", outer.x0 - g, inner.y1 - g, outer.x1 + g, outer.y1 + g)
    canvas.rect("psd", outer.x0 - g, inner.y0 + g, inner.x0 + g, inner.y1 - g)
    canvas.rect("psd", inner.x1 - g, inner.y0 + g, outer.x1 + g, inner.y1 - g)
    return outer


@dataclass
class Row:
    """One diffusion row: a dummy gate at each end and fingers of one device."""
    activ: Box
    gates: list
    dummies: list
    sources: list
    drains: list
    ends: list
    gate_pads: list = field(default_factory=list)


def mos_row(canvas, x0, y0, width, length, fingers, p_type):
    """Draw one diffusion row, dummy S G D G S ... S dummy, whose fingers share their drains.

    Returns a Row with the Activ box, the gate and dummy boxes, the contact columns of the
    sources, drains and row ends, and the Metal1 pads of the gates.
    """
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"a row needs an even number of fingers, not {fingers}")
    if width < TIE - 1e-9:
        raise LayoutError(f"finger width {width} um is below one contact row ({TIE} um)")
    pad = TIE
    least_length = pad + 2 * (RULES["M1.b"] - (RULES["Cnt.f"] - RULES["M1.c1"]))
    if length < least_length - 1e-9:
        raise LayoutError(f"gate length {length} um leaves no room for its contact pad (least {least_length:.2f} um)")

    end = RULES["Cnt.c"] + CONT + RULES["Cnt.f"]
    inner = 2 * RULES["Cnt.f"] + CONT
    gate_count = fingers + 2
    total = 2 * end + gate_count * length + (gate_count - 1) * inner
    activ = canvas.rect("activ", x0, y0, x0 + total, y0 + width)

    cap = RULES["Gat.c"]
    bar_top = y0 - cap
    bar_bottom = bar_top - pad
    gate_boxes = []
    x = x0 + end
    for index in range(gate_count):
        gate_boxes.append(Box(snap(x), y0, snap(x + length), y0 + width))
        x += length + inner

    # diffusion contact columns
    columns = []
    edges = [x0] + [g.x0 for g in gate_boxes] + [gate_boxes[-1].x1]
    lefts = [x0 + RULES["Cnt.c"]] + [g.x1 + RULES["Cnt.f"] for g in gate_boxes]
    for left in lefts:
        column = Box(snap(left), y0 + RULES["Cnt.c"], snap(left + CONT), y0 + width - RULES["Cnt.c"])
        contacts(canvas, column)
        columns.append(column)

    row = Row(activ=activ, gates=gate_boxes[1:-1], dummies=[gate_boxes[0], gate_boxes[-1]],
              sources=[], drains=[], ends=[])
    for index, column in enumerate(columns):
        if index in (0, len(columns) - 1):
            row.ends.append(column)
        elif index % 2 == 1:
            row.sources.append(column)
        else:
            row.drains.append(column)

    # poly: fingers, a bar joining the device fingers, a head on each dummy
    top = y0 + width + cap
    for gate in gate_boxes:
        canvas.rect("poly", gate.x0, bar_bottom, gate.x1, top)
    first, last = row.gates[0], row.gates[-1]
    canvas.rect("poly", first.x0, bar_bottom, last.x1, bar_top)
    pad_y = (bar_bottom + bar_top) / 2
    for gate in gate_boxes:
        cx = gate.cx
        contacts(canvas, Box(cx - CONT / 2, pad_y - CONT / 2, cx + CONT / 2, pad_y + CONT / 2))
        box = canvas.rect("metal1", cx - pad / 2, bar_bottom, cx + pad / 2, bar_top)
        if gate in row.gates:
            row.gate_pads.append(box)
        else:
            # dummy gate pad joins the neighbouring end column
            column = row.ends[0] if gate is gate_boxes[0] else row.ends[-1]
            canvas.rect("metal1", min(column.cx, cx), bar_bottom, max(column.cx, cx), bar_top)

    if p_type:
        grow_x = max(RULES["pSD.c"], RULES["pSD.i"] - end)
        canvas.rect("psd", activ.x0 - grow_x, y0 - RULES["pSD.i"], activ.x1 + grow_x, y0 + width + RULES["pSD.i"])
    return row


def strip_down(canvas, column, bottom):
    """Metal1 from the top of a contact column down to a bus centred at bottom."""
    half = STRIP / 2
    top = column.y1 + RULES["M1.c1"]
    low = bottom - VIA / 2 - RULES["V1.c1"]
    canvas.rect("metal1", column.cx - half, low, column.cx + half, top)
    via1(canvas, column.cx, bottom)


STACK = ("metal1", "via1", "metal2", "via2", "metal3")


def via_stack(canvas, x, y, bottom="metal1", top="metal3"):
    """A square stack of vias from one metal to another, each metal padded to its least area."""
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high or bottom.startswith("via") or top.startswith("via"):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    cut = {"via1": RULES["V1.a"], "via2": RULES["Vn.a"]}
    cap = {"metal1": RULES["V1.c1"], "metal2": RULES["M2.c1"], "metal3": RULES["Mn.c1"]}
    area = {"metal1": RULES["M1.d"], "metal2": RULES["Mn.d"], "metal3": RULES["Mn.d"]}
    pads = {}
    for layer in STACK[low:high + 1]:
        if layer.startswith("via"):
            half = cut[layer] / 2
            canvas.rect(layer, x - half, y - half, x + half, y + half)
        else:
            side = max(RULES["V1.a"] + 2 * cap[layer], math.sqrt(area[layer]))
            half = snap_up(side / 2)
            pads[layer] = canvas.rect(layer, x - half, y - half, x + half, y + half)
    return pads


def isolated_wells(canvas, activ_boxes, tie_y):
    """Draw one isolated p-well around each Activ box, over a shared nBuLay inside one NWell frame.

    The frame is tied by an N+ strip along its top at tie_y. Returns that strip's Metal1 box,
    where the cell takes vdd.
    """
    grow = RULES["nmosi.b"]
    hole = RULES["nmosi.c"]
    bottom = min(b.y0 for b in activ_boxes)
    top = max(b.y1 for b in activ_boxes)
    left = min(b.x0 for b in activ_boxes)
    right = max(b.x1 for b in activ_boxes)
    frame_top = snap_up(max(tie_y + TIE + RULES["NW.e"], top + grow))
    if tie_y < top + hole + RULES["NW.e"] - 1e-9:
        raise LayoutError("the well tie sits inside the isolated well")
    outer = Box(left - grow, bottom - grow, right + grow, frame_top)
    canvas.box("nbulay", outer)

    holes = sorted((b.grown(hole) for b in activ_boxes), key=lambda b: b.x0)
    for a, b in zip(holes, holes[1:]):
        if b.x0 - a.x1 < max(RULES["NW.a"], RULES["nmosi.d"]) - 1e-9:
            raise LayoutError("the NWell wall between two isolated wells is too thin")
    low, high = min(h.y0 for h in holes), max(h.y1 for h in holes)
    canvas.rect("nwell", outer.x0, outer.y0, outer.x1, low)
    canvas.rect("nwell", outer.x0, high, outer.x1, outer.y1)
    edges = [outer.x0] + [v for h in holes for v in (h.x0, h.x1)] + [outer.x1]
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        canvas.rect("nwell", x0, low, x1, high)

    inset = RULES["NW.e"] + 0.06
    return tie_strip(canvas, outer.x0 + inset, outer.x1 - inset, tie_y, p_type=False)
