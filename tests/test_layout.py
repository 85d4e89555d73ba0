import gdstk
import pytest

from joltune.layout import cells
from joltune.layout.input_pair import PairSize, draw_input_pair, write_schematic
from joltune.layout.primitives import Canvas, LayoutError, mos_row, squares_along, via_stack
from joltune.layout.tech import KitError, read_layer_map, snap


def test_row_length_matches_hand_calculation():
    canvas = Canvas("row")
    row = mos_row(canvas, 0.0, 0.0, 0.3, 2.0, 2, p_type=False)
    # two ends of 0.34, four gates of 2 um, three inner gaps of 0.38
    assert row.activ.width == pytest.approx(2 * 0.34 + 4 * 2.0 + 3 * 0.38)
    assert len(row.gates) == 2 and len(row.dummies) == 2
    assert len(row.sources) == 2 and len(row.drains) == 1


def test_row_refuses_odd_fingers():
    with pytest.raises(LayoutError, match="even number"):
        mos_row(Canvas("row"), 0, 0, 0.3, 2.0, 3, p_type=False)


def test_row_refuses_width_below_one_contact():
    mos_row(Canvas("row"), 0, 0, 0.30, 2.0, 2, p_type=False)
    with pytest.raises(LayoutError, match="below one contact row"):
        mos_row(Canvas("row"), 0, 0, 0.295, 2.0, 2, p_type=False)


def test_row_refuses_gate_too_short_for_its_pad():
    mos_row(Canvas("row"), 0, 0, 0.3, 0.54, 2, p_type=False)
    with pytest.raises(LayoutError, match="contact pad"):
        mos_row(Canvas("row"), 0, 0, 0.3, 0.535, 2, p_type=False)


@pytest.mark.parametrize("fingers", [2, 6])
def test_pair_refuses_fingers_that_do_not_split_evenly(fingers):
    with pytest.raises(LayoutError, match="multiple of 4"):
        draw_input_pair("pair", PairSize(fingers=fingers), n_type=True)


@pytest.mark.parametrize("length", [0.125, 10.005])
def test_pair_refuses_length_outside_the_model(length):
    with pytest.raises(LayoutError, match="outside the model"):
        draw_input_pair("pair", PairSize(length=length), n_type=True)


def test_contacts_pack_symmetrically():
    assert squares_along(0.0, 0.16, 0.16, 0.34) == [0.08]
    centres = squares_along(0.0, 1.0, 0.16, 0.34)
    assert len(centres) == 3
    assert centres[0] - 0.08 == pytest.approx(1.0 - centres[-1] - 0.08)
    with pytest.raises(LayoutError):
        squares_along(0.0, 0.155, 0.16, 0.34)


def test_via_stack_refuses_a_stack_downwards():
    with pytest.raises(LayoutError):
        via_stack(Canvas("stack"), 0, 0, "metal3", "metal1")
    pads = via_stack(Canvas("stack"), 0, 0, "metal1", "metal3")
    assert pads["metal2"].width * pads["metal2"].height >= 0.144


def test_unknown_kit_fails():
    with pytest.raises(KitError):
        read_layer_map("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        read_layer_map()


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(KeyError):
        cells.draw("ota_nothing", tmp_path, tmp_path)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_schematic_and_layout_agree(tmp_path, name):
    cells.draw(name, tmp_path, tmp_path)
    library = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
    layers = read_layer_map()
    top = library.top_level()[0]
    activ = [p for p in top.polygons if (p.layer, p.datatype) == layers["activ"]]
    poly = [p for p in top.polygons if (p.layer, p.datatype) == layers["poly"]]
    gates = gdstk.boolean(activ, poly, "and", layer=0)
    devices = [line for line in (tmp_path / f"{name}.spice").read_text().splitlines() if line.startswith("X")]
    assert len(gates) == len(devices)
    size = cells.CELLS[name]["size"]
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert snap(x1 - x0) == pytest.approx(size.length)
        assert snap(y1 - y0) == pytest.approx(size.width)
    labels = {label.text for label in top.labels}
    assert labels == {"d1", "d3", "g", "inp", "inn", "vdd", "vss"}


def test_committed_schematics_are_current(tmp_path):
    for name, entry in cells.CELLS.items():
        path = tmp_path / f"{name}.spice"
        write_schematic(path, name, entry["size"], entry["n_type"])
        committed = cells.Path(__file__).resolve().parent.parent / "cells" / f"{name}.spice"
        assert committed.read_text() == path.read_text(), f"cells/{name}.spice is stale: run make cells"
