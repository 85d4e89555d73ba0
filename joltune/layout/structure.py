from pathlib import Path

import klayout.db as db

from .cells import CELLS
from .tech import GRID, LAYER_NAMES, RULES, KitError, read_layer_map

PORTS = ("inp", "inn")
REGIONS = ("activ", "poly", "nwell", "nbulay", "psd", "cont")
STACK = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5")
CUTS = {"cont": "Cnt.a", "via1": "V1.a", "via2": "Vn.a"}


class Sheet:
    """Merged layers of one cell, in database units."""

    def __init__(self, layout, cell, layers):
        self.name = cell.name
        self.dbu = layout.dbu
        self.bbox = cell.bbox()

        def find(key):
            return layout.find_layer(*layers[key]) if key in layers else None

        def read(key):
            index = find(key)
            return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

        # a label only names a net of this cell when it lies in this cell
        def texts(key):
            index = find(key)
            return db.Texts(cell.shapes(index)) if index is not None else db.Texts()

        for key in REGIONS:
            setattr(self, key, read(key))
        self.stack = [read(key) for key in STACK if key in layers]
        self.labels = [texts(f"{key}_text") for key in STACK[::2] if key in layers]
        self.cuts = {key: read(key) for key in CUTS}
        self.gates = (self.poly & self.activ).merged()
        self.rows = self.activ.interacting(self.gates)
        taps = self.activ.not_interacting(self.gates).interacting(self.cont)
        self.p_taps = taps.inside(self.psd)
        self.n_taps = taps.outside(self.psd)

    def at(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def rings(sheet):
    """Tap diffusion closed around gates, each with the net it must reach."""
    kinds = (((sheet.activ & sheet.psd) - sheet.nwell, "vss"), ((sheet.activ - sheet.psd) & sheet.nwell, "vdd"))
    found = []
    for diffusion, net in kinds:
        for polygon in diffusion.each():
            if any(not sheet.gates.inside(hole).is_empty() for hole in holes(polygon)):
                found.append((polygon, net))
    return found


def guard_ring(sheet):
    ring = (sheet.activ & sheet.psd) - sheet.nwell
    for polygon in ring.each():
        for hole in holes(polygon):
            if sheet.gates.not_inside(hole).is_empty():
                return []
    if ring.is_empty() or not sheet.gates.bbox().inside(ring.bbox()):
        return [f"guard ring missing around the gates at {sheet.at(sheet.gates.bbox())}"]

    # the gates' side of the ring reaches the edge of its box through each gap
    box = db.Region(ring.bbox())
    gaps = (box - ring).interacting(sheet.gates).edges() & box.edges()
    if not gaps.is_empty():
        return [f"guard ring open at {sheet.at(gap.bbox())}" for gap in gaps.merged().each()]

    # closed, yet no one hole holds every gate
    enclosed, outline = db.Region(), db.Box()
    for polygon in ring.each():
        for hole in holes(polygon):
            if not sheet.gates.inside(hole).is_empty():
                enclosed.insert(hole)
                outline += polygon.bbox()
    findings = [f"gate on the guard ring at {sheet.at(gate.bbox())}"
                for gate in sheet.gates.not_inside(enclosed).each()]
    if enclosed.count() > 1:
        findings.append(f"guard ring split into {enclosed.count()} holes at {sheet.at(outline)}")
    return findings


def ties(sheet):
    findings = []
    for polygon, net in rings(sheet):
        if net not in nets(sheet, db.Region(polygon)):
            findings.append(f"guard ring not tied to {net} at {sheet.at(polygon.bbox())}")
    return findings


def dummies(sheet):
    """Findings, and the gates that serve as dummies."""
    findings, found = [], db.Region()
    for row in sheet.rows.each():
        gates = sorted(sheet.gates.interacting(db.Region(row)).each(), key=lambda gate: gate.bbox().left)
        box = row.bbox()
        for side, gate, x in (("left", gates[0], box.left), ("right", gates[-1], box.right)):
            poly = sheet.poly.interacting(db.Region(gate))
            if sheet.gates.interacting(poly).count() == 1:
                found.insert(gate)
            else:
                end = db.Box(x, box.bottom, x, box.top)
                findings.append(f"dummy missing at {side} end of row at {sheet.at(end)}")
    return findings, found


def wells(sheet):
    """Findings, and each well holding gates with its gates and body taps."""
    findings, found = [], []
    nmos = sheet.gates.not_inside(sheet.psd)
    pmos = sheet.gates.inside(sheet.psd)
    grow = int(round(1.0 / sheet.dbu))
    substrate = db.Region(sheet.bbox.enlarged(grow, grow)) - sheet.nwell

    isolated = sheet.nbulay - sheet.nwell
    for gate in nmos.not_inside(isolated).each():
        findings.append(f"nmos gate outside an isolated well at {sheet.at(gate.bbox())}")
    for polygon in isolated.each():
        well = db.Region(polygon)
        gates = nmos.inside(well)
        if gates.is_empty():
            continue
        taps = sheet.p_taps.inside(well)
        if not (substrate.interacting(gates) - sheet.nbulay).is_empty():
            leak = well.edges() & sheet.nbulay.edges()
            findings.append(f"isolated well open at {sheet.at((leak if not leak.is_empty() else well).bbox())}")
        if sheet.rows.interacting(gates).count() > 1 or taps.count() > 1:
            findings.append(f"isolated well shared at {sheet.at(polygon.bbox())}")
        found.append((polygon, gates, taps))

    for gate in pmos.not_inside(sheet.nwell).each():
        findings.append(f"pmos gate outside an n-well at {sheet.at(gate.bbox())}")
    for polygon in sheet.nwell.each():
        well = db.Region(polygon)
        gates = pmos.inside(well)
        if gates.is_empty():
            continue
        if sheet.rows.interacting(gates).count() > 1:
            findings.append(f"n-well shared at {sheet.at(polygon.bbox())}")
        found.append((polygon, gates, sheet.n_taps.inside(well)))
    return findings, found


def connected(sheet, reached):
    """The metal of every level joined through the vias to the metal reached so far, one region a level."""
    metals, vias = sheet.stack[0::2], sheet.stack[1::2]
    reached = list(reached) + [db.Region() for _ in metals[len(reached):]]
    count = None
    while count != sum(region.count() for region in reached):
        count = sum(region.count() for region in reached)
        for level, via in enumerate(vias):
            upper = reached[level + 1] + via.interacting(reached[level])
            reached[level + 1] = metals[level + 1].interacting(upper)
            lower = reached[level] + via.interacting(reached[level + 1])
            reached[level] = metals[level].interacting(lower)
    return reached


def nets(sheet, diffusion):
    """Label names reached from diffusion through Cont and the metal and via stack."""
    reached = connected(sheet, [sheet.stack[0].interacting(sheet.cont.interacting(diffusion))])
    names = set()
    for texts, metal in zip(sheet.labels, reached):
        names.update(text.string for text in texts.interacting(metal).each())
    return names


def cut_sizes(sheet):
    findings = []
    for key, rule in CUTS.items():
        layer = LAYER_NAMES[key].split(".")[0]
        size = RULES[rule]
        side = int(round(size / sheet.dbu))
        limit = f"rule {rule} is {size:.3f} um square"
        for polygon in sheet.cuts[key].each():
            box = polygon.bbox()
            if not polygon.is_box():
                findings.append(f"{layer} not rectangular at {sheet.at(box)}, {limit}")
            elif box.width() != side or box.height() != side:
                drawn = f"{box.width() * sheet.dbu:.3f} x {box.height() * sheet.dbu:.3f} um"
                findings.append(f"{layer} {drawn} at {sheet.at(box)}, {limit}")
    return findings


def centroid(region):
    twice_area = x = y = 0.0
    for polygon in region.each():
        points = list(polygon.each_point_hull())
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            twice_area += cross
            x += (p.x + q.x) * cross
            y += (p.y + q.y) * cross
    return x / (3 * twice_area), y / (3 * twice_area)


def centroids(sheet, found, dummy_gates):
    findings = []
    devices = {port: db.Region() for port in PORTS}
    for polygon, gates, taps in found:
        where = sheet.at(polygon.bbox())
        reached = sorted(nets(sheet, taps) & set(PORTS)) if not taps.is_empty() else None
        if reached is None:
            findings.append(f"no body tap in the well at {where}")
        elif not reached:
            findings.append(f"body tap not connected to a port in the well at {where}")
        elif len(reached) > 1:
            findings.append(f"body reaches both {' and '.join(reached)} in the well at {where}")
        else:
            devices[reached[0]] += gates - dummy_gates
    for port, gates in devices.items():
        if gates.is_empty():
            findings.append(f"no device gates on body {port}")
    if findings:
        return findings

    (px, py), (nx, ny) = (centroid(devices[port]) for port in PORTS)
    dx, dy = (px - nx) * sheet.dbu, (py - ny) * sheet.dbu
    if abs(dx) > GRID + 1e-9 or abs(dy) > GRID + 1e-9:
        d = sheet.dbu
        return [f"centroids differ by {dx:.3f}, {dy:.3f} um "
                f"(inp at ({px * d:.3f}, {py * d:.3f}), inn at ({nx * d:.3f}, {ny * d:.3f}))"]
    return []


def check_layout(layout, layers=None):
    """The cell name and the findings for the one top cell of a layout."""
    tops = layout.top_cells()
    if len(tops) != 1:
        return None, ["holds no cell" if not tops else f"holds {len(tops)} top cells, not one"]
    sheet = Sheet(layout, tops[0], layers or read_layer_map())
    findings = [] if sheet.name in CELLS else [f"top cell {sheet.name} is not a known cell"]
    if sheet.gates.is_empty():
        return sheet.name, findings + ["has no gates"]

    findings += guard_ring(sheet) + ties(sheet)
    dummy_findings, dummy_gates = dummies(sheet)
    well_findings, found = wells(sheet)
    findings += dummy_findings + well_findings + cut_sizes(sheet)
    return sheet.name, findings + centroids(sheet, found, dummy_gates)


def check_file(path, layers=None):
    path = Path(path)
    if not path.is_file():
        return path.stem, [f"no such file {path}"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return path.stem, [f"cannot read {path}: {error}"]
    try:
        name, findings = check_layout(layout, layers)
    except KitError as error:
        return path.stem, [f"cannot map layers: {error}"]
    if name is not None and name != path.stem:
        findings = [f"top cell {name} does not match the file name {path.name}"] + findings
    return name or path.stem, findings


def main(paths):
    failed = False
    for path in paths:
        name, findings = check_file(path)
        for finding in findings:
            print(f"{name}: {finding}")
        count = len(findings)
        verdict = f"fail ({count} finding{'s' if count > 1 else ''})" if count else "pass"
        print(f"structure {name}: {verdict}")
        failed = failed or bool(findings)
    return 1 if failed else 0
