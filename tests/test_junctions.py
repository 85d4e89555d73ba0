import re
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

from joltune import bench, spice
from joltune.layout import cells, junctions
from joltune.layout.tech import RULES

from conftest import ROOT, corner_header

FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
WIDTH = 0.3

# the rail net's Metal1 area and perimeter, as Magic puts them on one dummy of each cell
RAIL_METAL1 = {"ota_input_n": ("vss", 41.0848, 288.0), "ota_input_p": ("vdd", 8.5408, 71.04)}


def netlist(folder, name, change=lambda text: text):
    """A copy of the extracted fixture of one cell, changed."""
    path = Path(folder) / f"{name}.spice"
    path.write_text(change((FIXTURES / f"{name}.spice").read_text()))
    return path


def run(drawn, folder, name, change=lambda text: text):
    return junctions.check(drawn / f"{name}.gds", netlist(folder, name, change))


def device_line(text, name):
    return re.search(rf"^{name} .*$", text, re.MULTILINE)[0]


def set_value(name, key, value):
    """A change that sets one parameter of one device of the netlist."""
    def change(text):
        line = device_line(text, name)
        return text.replace(line, re.sub(rf"\b{key}=\S+", f"{key}={value}", line))
    return change


def assert_fails(result, phrase):
    assert result.findings, "the check passed"
    assert any(phrase in finding for finding in result.findings), result.findings


# the cells as drawn and extracted

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_passes_with_its_known_artefact(drawn, tmp_path, name):
    result = run(drawn, tmp_path, name)
    assert result.findings == []
    net, area, perimeter = RAIL_METAL1[name]
    rail = [artefact for artefact in result.artefacts if artefact.metal1]
    assert len(rail) == 1 and rail[0].net == net
    assert rail[0].metal1 == pytest.approx((area, perimeter))
    # the dummy keeps one side, 0.057 um2 and 0.68 um, beside the rail's Metal1
    assert rail[0].extracted == pytest.approx((area + 0.057, perimeter + 0.68))
    assert rail[0].drawn == pytest.approx((0.159, 1.96))
    sides = [artefact for artefact in result.artefacts if not artefact.metal1]
    assert len(sides) == 7 and {artefact.net for artefact in sides} == {net}


def test_drawn_junctions_against_closed_form(drawn):
    name, devices, _ = junctions.read_layout(drawn / "ota_input_n.gds")
    assert name == "ota_input_n" and len(devices) == 16
    # a row end is one contact wide with its enclosure and space to the gate; an inner
    # source is shared by two gates, which take half each
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    inner = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
    end_side = (WIDTH * end, 2 * (WIDTH + end))
    inner_side = (WIDTH * inner / 2, (WIDTH + inner))
    assert end_side == pytest.approx((0.102, 1.28)) and inner_side == pytest.approx((0.057, 0.68))

    fingers = [device for device in devices if device.gate == "g"]
    dummies = [device for device in devices if device.gate == "vss"]
    assert len(fingers) == 8 and len(dummies) == 8
    for device in fingers:
        assert sorted(device.terminals) == ["d1" if device.body == "inp" else "d3", "vss"]
        for figures in device.terminals.values():
            assert figures == pytest.approx(inner_side)
        assert (device.width, device.length) == pytest.approx((WIDTH, 2.0))
    for device in dummies:
        assert list(device.terminals) == ["vss"]
        assert sorted(area for _, area, _ in device.sides) == pytest.approx([inner_side[0], end_side[0]])
        assert device.terminals["vss"] == pytest.approx((end_side[0] + inner_side[0], end_side[1] + inner_side[1]))


def test_rail_metal1_is_the_whole_rail(drawn):
    # every source column's strip, the dummy pads and the whole ring
    _, _, metal1 = junctions.read_layout(drawn / "ota_input_n.gds")
    assert metal1["vss"] == pytest.approx(RAIL_METAL1["ota_input_n"][1:])
    assert metal1["d1"][0] < 2.0


# tolerance

@pytest.mark.parametrize("key", ["ad", "pd"])
def test_difference_just_inside_tolerance_passes(drawn, tmp_path, key):
    value = {"ad": "57.5643f", "pd": "0.686732u"}[key]
    result = run(drawn, tmp_path, "ota_input_n", set_value("X2", key, value))
    assert result.findings == []
    assert result.largest[0] == pytest.approx(0.99, abs=0.001) and result.largest[1] == "X2"


@pytest.mark.parametrize("key", ["ad", "pd"])
def test_difference_just_past_tolerance_fails(drawn, tmp_path, key):
    value = {"ad": "57.5757f", "pd": "0.686868u"}[key]
    result = run(drawn, tmp_path, "ota_input_n", set_value("X2", key, value))
    assert_fails(result, "X2")
    assert len(result.findings) == 1 and "1.01% off" in result.findings[0]


def test_smaller_extracted_figure_fails(drawn, tmp_path):
    result = run(drawn, tmp_path, "ota_input_p", set_value("X7", "ad", "56.4243f"))
    assert len(result.findings) == 1 and "X7" in result.findings[0] and "on vdd" in result.findings[0]


@pytest.mark.parametrize("order", [("X2", "X3"), ("X3", "X2")])
def test_largest_difference_in_either_order(drawn, tmp_path, order):
    smaller, larger = order
    change = lambda text: set_value(larger, "ad", "57.4f")(set_value(smaller, "ad", "57.2f")(text))
    result = run(drawn, tmp_path, "ota_input_n", change)
    assert result.findings == []
    assert result.largest[1] == larger and result.largest[0] == pytest.approx(100 * 0.4 / 57)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_device_order_does_not_matter(drawn, tmp_path, name):
    def reverse(text):
        lines = text.splitlines()
        devices = [line for line in lines if line.startswith("X")]
        others = [line for line in lines if not line.startswith("X")]
        return "\n".join(others[:2] + devices[::-1] + others[2:]) + "\n"
    result = run(drawn, tmp_path, name, reverse)
    assert result.findings == [] and len(result.artefacts) == 8


def finger(name, drain_area):
    terminals = {"d": (drain_area, 1.0), "s": (0.1, 1.0)}
    sides = [("d", drain_area, 1.0), ("s", 0.1, 1.0)]
    return junctions.Device(name, "sg13_lv_nmos", "g", "b", 1.0, 1.0, ("d", "s"), terminals, sides)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_like_devices_pair_by_their_figures(order):
    extracted = [finger("X1", 0.1), finger("X2", 0.2)]
    drawn = [finger("at left", 0.2), finger("at right", 0.1)]
    result = junctions.compare("pair", [extracted[index] for index in order], drawn, {})
    assert result.findings == [] and result.compared == 2 and result.largest[0] == 0


# the known artefact, where it is expected and nowhere else

def test_artefact_gone_fails(drawn, tmp_path):
    change = lambda text: set_value("X0", "ps", "1.28u")(set_value("X0", "as", "0.102p")(text))
    result = run(drawn, tmp_path, "ota_input_n", change)
    assert_fails(result, "Metal1 of vss on no device")
    assert_fails(result, "X0 on vss carries both sides")


def test_dummy_with_both_sides_fails(drawn, tmp_path):
    change = lambda text: set_value("X1", "pd", "1.96u")(set_value("X1", "ad", "0.159p")(text))
    result = run(drawn, tmp_path, "ota_input_n", change)
    assert len(result.findings) == 1 and "X1 on vss carries both sides" in result.findings[0]


def test_artefact_on_a_finger_fails(drawn, tmp_path):
    change = lambda text: set_value("X2", "ps", "288.68u")(set_value("X2", "as", "41.1418p")(text))
    result = run(drawn, tmp_path, "ota_input_n", change)
    assert len(result.findings) == 1
    assert "X2" in result.findings[0] and "not expected" in result.findings[0]


def test_artefact_twice_fails(drawn, tmp_path):
    change = lambda text: set_value("X1", "as", "41.0848p")(set_value("X1", "ps", "288u")(text))
    result = run(drawn, tmp_path, "ota_input_n", change)
    assert_fails(result, "Metal1 of vss on 2 devices")


def test_artefact_on_a_net_not_named_fails(drawn, tmp_path, monkeypatch):
    monkeypatch.setitem(junctions.ARTEFACT_NETS, "ota_input_p", "inp")
    result = run(drawn, tmp_path, "ota_input_p")
    assert_fails(result, "not expected")
    assert_fails(result, "Metal1 of inp on no device")


def test_cell_without_expected_artefact_fails(drawn, tmp_path, monkeypatch):
    monkeypatch.delitem(junctions.ARTEFACT_NETS, "ota_input_n")
    assert_fails(run(drawn, tmp_path, "ota_input_n"), "not expected")


# devices on one side only

def test_netlist_device_absent_from_layout_fails(drawn, tmp_path):
    def extra(text):
        line = device_line(text, "X6")
        return text.replace(line, line + "\n" + line.replace("X6 ", "X99 ", 1))
    result = run(drawn, tmp_path, "ota_input_n", extra)
    assert result.findings == ["X99 (sg13_lv_nmos d1 g vss inp, W 0.3 L 2 um) has no drawn device"]


def test_drawn_device_absent_from_netlist_fails(drawn, tmp_path):
    result = run(drawn, tmp_path, "ota_input_p", lambda text: text.replace(device_line(text, "X11") + "\n", ""))
    assert len(result.findings) == 1
    assert re.fullmatch(r"gate at \(\S+, \S+\) \(sg13_lv_pmos d1 g vdd inp, W 0.3 L 2 um\) has no extracted device",
                        result.findings[0])


# inputs that cannot be read

@pytest.mark.parametrize("text, phrase", [
    ("", "is empty"),
    ("* ota_input_n\n", "no subcircuit ota_input_n"),
    ("garbled\n", "line 1"),
    (".subckt ota_input_n d1 vss\nX0 vss vss vss inn sg13_lv_nmos ad=57f\n.ends\n", "line 2"),
    (".subckt ota_input_n d1 vss\nX0 vss vss vss inn sg13_lv_nmos ad=57q pd=1u as=1p ps=1u w=1u l=1u\n.ends\n",
     "line 2"),
    (".subckt ota_input_n d1 vss\nX0 vss vss inn sg13_lv_nmos ad=57f pd=1u as=1p ps=1u w=1u l=1u\n.ends\n", "line 2"),
    (".subckt ota_input_n d1 vss\n.ends\n", "no devices"),
    (".subckt ota_input_n d1 vss\nX0 vss vss vss inn sg13_lv_nmos ad=57f pd=1u as=1p ps=1u w=1u l=1u\n", "no .ends"),
])
def test_garbled_netlist_fails(drawn, tmp_path, text, phrase):
    path = tmp_path / "ota_input_n.spice"
    path.write_text(text)
    result = junctions.check(drawn / "ota_input_n.gds", path)
    assert_fails(result, phrase)


def test_missing_netlist_fails(drawn, tmp_path):
    assert_fails(junctions.check(drawn / "ota_input_n.gds", tmp_path / "nothing.spice"), "no such file")


@pytest.mark.parametrize("content, phrase", [(None, "no such file"), (b"", "cannot read"),
                                             (b"\x00\x06\x00\x02garbled" * 40, "cannot read")])
def test_unreadable_layout_fails(tmp_path, content, phrase):
    path = tmp_path / "ota_input_n.gds"
    if content is not None:
        path.write_bytes(content)
    assert_fails(junctions.check(path, FIXTURES / "ota_input_n.spice"), phrase)


def test_layout_of_another_cell_fails(drawn, tmp_path):
    copy = tmp_path / "ota_input_n.gds"
    copy.write_bytes((drawn / "ota_input_p.gds").read_bytes())
    assert_fails(junctions.check(copy, FIXTURES / "ota_input_n.spice"), "does not match the file name")


# command

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "joltune", "junctions", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_passes_and_names_the_artefact(drawn):
    result = command(drawn / "ota_input_n.gds", drawn / "ota_input_p.gds", "--extracted", FIXTURES)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    verdicts = [line for line in lines if line.startswith("junctions ")]
    assert verdicts == ["junctions ota_input_n: pass (16 devices, 8 artefacts where expected, largest difference "
                        "0.00% on X10 d3)", "junctions ota_input_p: pass (16 devices, 8 artefacts where expected, "
                        "largest difference 0.00% on X1 d3)"]
    assert any(line.startswith("ota_input_n: artefact X0 on vss") and "41.0848 um2" in line for line in lines)


def test_command_fails_on_a_missing_netlist(drawn, tmp_path):
    result = command(drawn / "ota_input_n.gds", "--extracted", tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stdout and result.stdout.splitlines()[-1].startswith("junctions ota_input_n: fail")


# forward current of the artefact

def forward(folder, process, temp):
    header = corner_header(folder, process, temp)
    deck = Template((CASES / "dummy_junction.sp").read_text()).substitute(header=header)
    log = spice.run(deck, folder / "run", ())
    names = [f"{kind}_{part}_pa" for kind in ("n", "p") for part in ("extracted", "drawn", "area", "edge")]
    return bench.read_values(log, names)


def deck_figures():
    """Source area and perimeter of each instance of the deck, in um2 and um."""
    found = {}
    for line in (CASES / "dummy_junction.sp").read_text().splitlines():
        match = re.match(r"^x(\w+) .* as=(\S+)p ps=(\S+)u ad=(\S+)f pd=(\S+)u$", line)
        if match:
            found[match[1]] = (float(match[2]) + float(match[4]) / 1e3, float(match[3]) + float(match[5]))
    return found


def test_deck_holds_the_artefact_as_checked(drawn, tmp_path):
    figures = deck_figures()
    for kind, name in (("n", "ota_input_n"), ("p", "ota_input_p")):
        rail = next(artefact for artefact in run(drawn, tmp_path, name).artefacts if artefact.metal1)
        assert figures[f"{kind}_extracted"] == pytest.approx(rail.extracted, abs=1e-4)
        assert figures[f"{kind}_drawn"] == pytest.approx(rail.drawn, abs=1e-4)


@pytest.mark.parametrize("process, temp", [("ff", 80), ("tt", 27)])
def test_forward_current_against_unit_junctions(tmp_path, process, temp):
    # the extra current of the artefact against the one that 10 um2 of area and 100 um of edge give on
    # their own, so a swapped sense or a factor of 2 cannot pass
    currents = forward(tmp_path, process, temp)
    figures = deck_figures()
    for kind in ("n", "p"):
        extracted, drawn = figures[f"{kind}_extracted"], figures[f"{kind}_drawn"]
        base = currents[f"{kind}_drawn_pa"]
        per_area = (currents[f"{kind}_area_pa"] - base) / 10.0
        per_edge = (currents[f"{kind}_edge_pa"] - base) / 100.0
        expected = (extracted[0] - drawn[0]) * per_area + (extracted[1] - drawn[1]) * per_edge
        extra = currents[f"{kind}_extracted_pa"] - base
        assert extra > 0 and per_area > 0 and per_edge > 0
        assert extra == pytest.approx(expected, rel=0.05)
