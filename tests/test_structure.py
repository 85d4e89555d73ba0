import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from joltune.layout import cells, structure
from joltune.layout.input_pair import BODY, PATTERN
from joltune.layout.tech import read_layer_map

ROOT = Path(__file__).resolve().parents[1]
LAYERS = read_layer_map()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for name in cells.CELLS:
        cells.draw(name, folder, folder)
    return folder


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
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*LAYERS["activ"])).insert(db.Box(0, 0, 1000, 300))
    assert structure.check_layout(layout) == ("bare", ["has no gates"])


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
