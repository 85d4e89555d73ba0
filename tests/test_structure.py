import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from joltune.layout import cells, structure
from joltune.layout.input_pair import BODY, PATTERN
from joltune.layout.tech import RULES, read_layer_map

ROOT = Path(__file__).resolve().parents[1]
LAYERS = read_layer_map()


def load(drawn, name):
    layout = db.Layout()
    layout.read(str(drawn / f"{name}.gds"))
    return layout


def shapes(layout, key):
    return layout.top_cell().shapes(layout.layer(*LAYERS[key]))


def boxes(layout, key):
    return [shape for shape in shapes(layout, key).each() if shape.is_box() or shape.is_polygon()]


def delete(layout, key, pick):
    shapes(layout, key).erase(pick(boxes(layout, key)))


def replace(layout, key, region):
    layer = shapes(layout, key)
    layer.clear()
    layer.insert(region)


def region(layout, key):
    return db.Region(shapes(layout, key)).merged()


def rows(layout):
    gates = region(layout, "poly") & region(layout, "activ")
    return sorted(region(layout, "activ").interacting(gates).each(), key=lambda row: row.bbox().left)


def findings(layout):
    return structure.check_layout(layout)[1]


def assert_only(layout, phrase):
    found = findings(layout)
    assert found and all(phrase in finding for finding in found), found


def um(layout, value):
    return int(round(value / layout.dbu))


def at(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def ring(layout):
    """The p+ substrate ring: the Activ under pSD outside NWell that has a hole."""
    diffusion = (region(layout, "activ") & region(layout, "psd")) - region(layout, "nwell")
    return next(polygon for polygon in diffusion.each() if polygon.holes())


def taps(layout, well):
    """Activ shapes of the body taps inside one well."""
    inside, poly = db.Region(well), region(layout, "poly")
    return [shape for shape in boxes(layout, "activ")
            if db.Region(shape.bbox()).inside(inside).not_interacting(poly).count() == 1]


def isolated(layout):
    return sorted((region(layout, "nbulay") - region(layout, "nwell")).each(), key=lambda well: well.bbox().left)


def n_wells(layout):
    return sorted(region(layout, "nwell").each(), key=lambda well: well.bbox().left)


def remove_texts(layout, string):
    top = layout.top_cell()
    removed = []
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == string:
                removed.append((index, shape.text))
                top.shapes(index).erase(shape)
    return removed


# clean cells

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_clean_cell_passes(tmp_path, name):
    cells.draw(name, tmp_path, tmp_path)
    assert structure.check_file(tmp_path / f"{name}.gds") == (name, [])


# guard ring and dummies

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_guard_ring_side_removed(drawn, name):
    layout = load(drawn, name)
    ring = region(layout, "activ").not_interacting(region(layout, "poly")).bbox()
    delete(layout, "activ", lambda found: min(found, key=lambda shape: shape.bbox().right))
    assert_only(layout, "guard ring open")
    assert f"({ring.left * layout.dbu:.3f}," in findings(layout)[0]


def test_guard_ring_removed(drawn):
    layout = load(drawn, "ota_input_p")
    ring = region(layout, "activ").not_interacting(region(layout, "poly")).inside(region(layout, "psd"))
    replace(layout, "activ", region(layout, "activ") - ring)
    assert_only(layout, "guard ring missing")


def test_left_dummy_removed(drawn):
    layout = load(drawn, "ota_input_n")
    delete(layout, "poly", lambda found: min(found, key=lambda shape: shape.bbox().left))
    assert findings(layout) == ["dummy missing at left end of row at (0.000, 0.150)"]


def test_right_dummy_removed(drawn):
    layout = load(drawn, "ota_input_p")
    right = rows(layout)[-1].bbox().right * layout.dbu
    delete(layout, "poly", lambda found: max(found, key=lambda shape: shape.bbox().right))
    assert findings(layout) == [f"dummy missing at right end of row at ({right:.3f}, 0.150)"]


def test_guard_ring_split(drawn):
    layout = load(drawn, "ota_input_p")
    outline = ring(layout).bbox()
    left, right = n_wells(layout)[1].bbox(), n_wells(layout)[2].bbox()
    middle = (left.right + right.left) // 2
    half = um(layout, 0.15)
    bar = db.Box(middle - half, outline.bottom, middle + half, outline.top)
    shapes(layout, "activ").insert(bar)
    shapes(layout, "psd").insert(bar)
    assert findings(layout) == [f"guard ring split into 2 holes at {at(layout, outline)}"]


def test_gate_on_guard_ring(drawn):
    layout = load(drawn, "ota_input_p")
    outline = ring(layout).bbox()
    middle, width = outline.center().x, um(layout, 0.5)
    crossing = db.Box(middle, outline.top - um(layout, 0.5), middle + width, outline.top + um(layout, 0.2))
    shapes(layout, "poly").insert(crossing)
    where = at(layout, (db.Region(crossing) & region(layout, "activ")).bbox())
    assert findings(layout) == [f"gate on the guard ring at {where}", f"pmos gate outside an n-well at {where}"]


# isolated wells

def nwell_walls(layout):
    outer = region(layout, "nwell").bbox()
    walls = [shape for shape in boxes(layout, "nwell")
             if shape.bbox().left > outer.left and shape.bbox().right < outer.right]
    return sorted(walls, key=lambda shape: shape.bbox().left)


def test_isolation_gap_to_outside(drawn):
    layout = load(drawn, "ota_input_n")
    row = rows(layout)[1].bbox()
    bottom = region(layout, "nbulay").bbox().bottom
    half = um(layout, 0.5)
    gap = db.Box(row.center().x - half, bottom - half, row.center().x + half, row.bottom)
    replace(layout, "nwell", region(layout, "nwell") - db.Region(gap))
    assert_only(layout, "isolated well open")
    assert f"({row.center().x * layout.dbu:.3f}, {bottom * layout.dbu:.3f})" in findings(layout)[0]


def test_isolation_outer_side_removed(drawn):
    layout = load(drawn, "ota_input_n")
    delete(layout, "nwell", lambda found: min(found, key=lambda shape: shape.bbox().right))
    assert_only(layout, "isolated well open")


def test_isolation_wall_removed(drawn):
    layout = load(drawn, "ota_input_n")
    shapes(layout, "nwell").erase(nwell_walls(layout)[1])
    assert_only(layout, "isolated well shared")


def test_isolation_wall_removed_between_devices(drawn):
    layout = load(drawn, "ota_input_n")
    shapes(layout, "nwell").erase(nwell_walls(layout)[0])
    found = findings(layout)
    assert any("isolated well shared" in finding for finding in found), found
    assert any("body reaches both inn and inp" in finding for finding in found), found


def test_n_wells_joined(drawn):
    layout = load(drawn, "ota_input_p")
    wells = sorted(region(layout, "nwell").each(), key=lambda well: well.bbox().left)
    left, right = wells[1].bbox(), wells[2].bbox()
    shapes(layout, "nwell").insert(db.Box(left.right, left.bottom, right.left, left.top))
    assert_only(layout, "n-well shared")


def test_isolated_well_shared_by_taps(drawn):
    layout = load(drawn, "ota_input_n")
    well = isolated(layout)[0]
    tap = taps(layout, well)[0].bbox()
    cuts = sorted((cut.bbox() for cut in boxes(layout, "cont") if cut.bbox().inside(tap)), key=lambda cut: cut.left)
    middle = len(cuts) // 2
    slot = db.Box(cuts[middle - 1].right, tap.bottom, cuts[middle].left, tap.top)
    replace(layout, "activ", region(layout, "activ") - db.Region(slot))
    assert findings(layout) == [f"isolated well shared at {at(layout, well.bbox())}"]


def test_isolated_well_shared_by_rows(drawn):
    layout = load(drawn, "ota_input_n")
    shapes(layout, "nwell").erase(nwell_walls(layout)[1])
    well = isolated(layout)[1]
    shapes(layout, "activ").erase(taps(layout, well)[-1])
    assert len(taps(layout, well)) == 1
    assert findings(layout) == [f"isolated well shared at {at(layout, well.bbox())}"]


def gates_of_row(layout, index):
    gates = (region(layout, "poly") & region(layout, "activ")).interacting(db.Region(rows(layout)[index]))
    return sorted(gates.each(), key=lambda gate: gate.bbox().left)


@pytest.mark.parametrize("name, layer, wells, message", [
    ("ota_input_p", "nwell", n_wells, "pmos gate outside an n-well"),
    ("ota_input_n", "nbulay", isolated, "nmos gate outside an isolated well"),
])
def test_gate_outside_its_well(drawn, name, layer, wells, message):
    layout = load(drawn, name)
    gates = gates_of_row(layout, 0)
    replace(layout, layer, region(layout, layer) - db.Region(wells(layout)[0]))
    found = [finding for finding in findings(layout) if "outside" in finding]
    assert sorted(found) == sorted(f"{message} at {at(layout, gate.bbox())}" for gate in gates)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_well_without_body_tap(drawn, name):
    layout = load(drawn, name)
    well = (isolated if name == "ota_input_n" else n_wells)(layout)[1]
    shapes(layout, "activ").erase(taps(layout, well)[0])
    assert findings(layout) == [f"no body tap in the well at {at(layout, well.bbox())}"]


# centroid

def shift_device(layout, port, distance):
    """Move the joined fingers of every row of one device, leaving its dummies."""
    gates = region(layout, "poly") & region(layout, "activ")
    chosen = db.Region()
    for role, row in zip(PATTERN, rows(layout)):
        if BODY[role] == port:
            chosen.insert(row)
    poly = region(layout, "poly")
    fingers = db.Region([piece for piece in poly.interacting(chosen).each()
                         if gates.interacting(db.Region(piece)).count() > 1])
    replace(layout, "poly", (poly - fingers) + fingers.moved(um(layout, distance), 0))


@pytest.mark.parametrize("name", sorted(cells.CELLS))
@pytest.mark.parametrize("port, sign", [("inp", ""), ("inn", "-")])
def test_centroid_moved(drawn, name, port, sign):
    layout = load(drawn, name)
    shift_device(layout, port, 0.01)
    found = findings(layout)
    assert len(found) == 1 and found[0].startswith(f"centroids differ by {sign}0.010, 0.000 um"), found


@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)])
def test_centroid_limit(drawn, steps, passes):
    layout = load(drawn, "ota_input_n")
    shift_device(layout, "inn", steps * 0.005)
    assert (findings(layout) == []) == passes


@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)])
def test_centroid_limit_vertical(drawn, steps, passes):
    layout = load(drawn, "ota_input_n")
    chosen = db.Region([row for role, row in zip(PATTERN, rows(layout)) if BODY[role] == "inn"])
    moved = chosen.moved(0, um(layout, steps * 0.005))
    replace(layout, "activ", (region(layout, "activ") - chosen) + moved)
    found = findings(layout)
    assert (found == []) == passes, found
    if not passes:
        assert len(found) == 1 and found[0].startswith(f"centroids differ by 0.000, -{steps * 0.005:.3f} um"), found


def test_body_label_removed(drawn):
    layout = load(drawn, "ota_input_p")
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "inp":
                top.shapes(index).erase(shape)
    found = findings(layout)
    assert sum("body tap not connected to a port" in finding for finding in found) == 2, found
    assert "no device gates on body inp" in found


# guard ring tie

def test_guard_ring_strap_to_vss_removed(drawn):
    layout = load(drawn, "ota_input_n")
    outline = ring(layout)
    strap = max(boxes(layout, "metal2"), key=lambda shape: shape.bbox().width())
    cuts = [cut for cut in boxes(layout, "via1") if db.Region(cut.bbox()).inside(db.Region(outline)).count() == 1]
    assert len(cuts) == 2
    shapes(layout, "metal2").erase(strap)
    for cut in cuts:
        shapes(layout, "via1").erase(cut)
    assert findings(layout) == [f"guard ring not tied to vss at {at(layout, outline.bbox())}"]


def test_guard_ring_label_removed(drawn):
    layout = load(drawn, "ota_input_p")
    assert len(remove_texts(layout, "vss")) == 1
    assert findings(layout) == [f"guard ring not tied to vss at {at(layout, ring(layout).bbox())}"]


def test_guard_ring_label_in_subcell(drawn):
    layout = load(drawn, "ota_input_p")
    top = layout.top_cell()
    removed = remove_texts(layout, "vss")
    child = layout.create_cell("vss_label")
    for index, text in removed:
        child.shapes(index).insert(text)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    assert findings(layout) == [f"guard ring not tied to vss at {at(layout, ring(layout).bbox())}"]


# cut sizes

CUTS = {"cont": ("Cont", "Cnt.a"), "via1": ("Via1", "V1.a"), "via2": ("Via2", "Vn.a")}
SOURCE_CONT = (7.29, 0.15)


def resize_cut(layout, key, width, height):
    """Redraw one cut about its centre: a source Cont of the first row, else the leftmost cut."""
    if key == "cont":
        centre = db.Point(*(um(layout, value) for value in SOURCE_CONT))
        cut = next(shape for shape in boxes(layout, key) if shape.bbox().center() == centre)
    else:
        cut = min(boxes(layout, key), key=lambda shape: shape.bbox().left)
    centre = cut.bbox().center()
    shapes(layout, key).erase(cut)
    half_width, half_height = um(layout, width) // 2, um(layout, height) // 2
    box = db.Box(centre.x - half_width, centre.y - half_height, centre.x + half_width, centre.y + half_height)
    shapes(layout, key).insert(box)
    return box


@pytest.mark.parametrize("key, width, height", [
    ("cont", 0.16, 0.16), ("cont", 0.16, 0.04), ("cont", 0.12, 0.16), ("cont", 0.15, 0.16),
    ("cont", 0.16, 0.15), ("cont", 0.17, 0.16),
    ("via1", 0.19, 0.19), ("via1", 0.18, 0.19), ("via1", 0.19, 0.20),
    ("via2", 0.19, 0.19), ("via2", 0.19, 0.18), ("via2", 0.20, 0.19),
])
def test_cut_size(drawn, key, width, height):
    layout = load(drawn, "ota_input_n")
    box = resize_cut(layout, key, width, height)
    name, rule = CUTS[key]
    size = RULES[rule]
    if abs(width - size) < 1e-9 and abs(height - size) < 1e-9:
        assert findings(layout) == []
    else:
        assert findings(layout) == [f"{name} {width:.3f} x {height:.3f} um at {at(layout, box)}, "
                                    f"rule {rule} is {size:.3f} um square"]


def test_cut_size_reported(drawn):
    layout = load(drawn, "ota_input_n")
    resize_cut(layout, "cont", 0.16, 0.04)
    assert findings(layout) == ["Cont 0.160 x 0.040 um at (7.290, 0.150), rule Cnt.a is 0.160 um square"]


def test_cut_not_rectangular(drawn):
    layout = load(drawn, "ota_input_n")
    box = resize_cut(layout, "cont", 0.16, 0.16)
    notch = um(layout, 0.04)
    shapes(layout, "cont").erase(next(shape for shape in boxes(layout, "cont") if shape.bbox() == box))
    shapes(layout, "cont").insert(db.Region(box) - db.Region(db.Box(box.p1, box.p1 + db.Vector(notch, notch))))
    assert findings(layout) == [f"Cont not rectangular at {at(layout, box)}, rule Cnt.a is 0.160 um square"]


# files

def test_missing_file(tmp_path):
    name, found = structure.check_file(tmp_path / "absent.gds")
    assert found and "no such file" in found[0]


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    name, found = structure.check_file(path)
    assert found and "cannot read" in found[0]


def test_empty_layout(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert structure.check_file(path) == ("empty", ["holds no cell"])


def test_cell_without_gates(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("ota_input_n")
    cell.shapes(layout.layer(*LAYERS["activ"])).insert(db.Box(0, 0, 1000, 300))
    assert structure.check_layout(layout) == ("ota_input_n", ["has no gates"])


def test_unknown_top_cell(drawn):
    layout = load(drawn, "ota_input_n")
    layout.top_cell().name = "ota_input_x"
    assert structure.check_layout(layout) == ("ota_input_x", ["top cell ota_input_x is not a known cell"])


def test_top_cell_not_named_by_file(drawn, tmp_path):
    path = tmp_path / "ota_input_n.gds"
    path.write_bytes((drawn / "ota_input_p.gds").read_bytes())
    assert structure.check_file(path) == (
        "ota_input_p", ["top cell ota_input_p does not match the file name ota_input_n.gds"])


def run(*paths):
    command = [sys.executable, "-m", "joltune", "structure", *map(str, paths)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_command_exit_codes(drawn, tmp_path):
    clean = run(drawn / "ota_input_n.gds", drawn / "ota_input_p.gds")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert clean.stdout.splitlines() == ["structure ota_input_n: pass", "structure ota_input_p: pass"]

    layout = load(drawn, "ota_input_n")
    delete(layout, "poly", lambda found: min(found, key=lambda shape: shape.bbox().left))
    faulty = tmp_path / "ota_input_n.gds"
    layout.write(str(faulty))
    result = run(faulty, drawn / "ota_input_p.gds")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "ota_input_n: dummy missing at left end of row at (0.000, 0.150)",
        "structure ota_input_n: fail (1 finding)",
        "structure ota_input_p: pass",
    ]


def n_ring_layout(label):
    """A pmos gate inside an N+ ring in NWell, with its Metal1 labelled as given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota_input_p")

    def draw(key, *box):
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))

    draw("nwell", 0, 0, 6000, 6000)
    draw("activ", 2500, 2500, 3500, 2800)
    draw("psd", 2200, 2200, 3800, 3100)
    draw("poly", 2900, 2300, 3100, 3000)
    ring = db.Region(db.Box(500, 500, 5500, 5500)) - db.Region(db.Box(800, 800, 5200, 5200))
    for key in ("activ", "metal1"):
        cell.shapes(layout.layer(*LAYERS[key])).insert(ring)
    draw("cont", 570, 570, 730, 730)
    cell.shapes(layout.layer(*LAYERS["metal1_text"])).insert(db.Text(label, db.Trans(650, 650)))
    return layout


@pytest.mark.parametrize("label, tied", [("vdd", True), ("vss", False)])
def test_n_ring_tied_to_vdd(label, tied):
    found = [finding for finding in findings(n_ring_layout(label)) if "guard ring not tied" in finding]
    assert found == ([] if tied else ["guard ring not tied to vdd at (3.000, 3.000)"])
