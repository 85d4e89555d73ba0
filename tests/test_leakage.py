import json

import numpy as np
import pytest

from joltune import spice
from joltune.model import fit, leakage, sweep

from conftest import FITS

VOLTAGES = sweep.grid(*sweep.LEAKAGE)
LONG, SHORT = max(sweep.GATE_LENGTHS), min(sweep.GATE_LENGTHS)
WIDTH = sweep.GATE_WIDTH
DIFFUSION = {name: (width, area, perimeter) for name, width, area, perimeter in sweep.JUNCTIONS}
Z1 = 0.34   # diffusion length the kit's sg13_lv subcircuits take when AS is not given, um


def raw(corner):
    return spice.read_table(FITS / "runs" / corner / "leakage.txt", sweep.leakage_columns(),
                            sweep.points("leakage"))


def at(voltage):
    return int(np.argmin(np.abs(VOLTAGES - voltage)))


# hand calculations from the raw ngspice tables

@pytest.mark.parametrize("kind", sweep.TYPES)
def test_gate_hand_calculation(fits, kind):
    data, table, index = fits["tt_27c"]["leakage"], raw("tt_27c"), at(0.5)
    long = table[f"{kind}_gate_l{LONG:g}"][index]
    short = table[f"{kind}_gate_l{SHORT:g}"][index]
    assert leakage.gate_current(kind, WIDTH, LONG, 0.5, data) == pytest.approx(long, rel=1e-9)
    assert leakage.gate_current(kind, WIDTH, SHORT, 0.5, data) == pytest.approx(short, rel=1e-9)

    # I = Ja W L + Je W at both lengths
    area = (long - short) / (WIDTH * (LONG - SHORT))
    edge = short / WIDTH - area * SHORT
    assert data[kind]["gate"]["area"][index] == pytest.approx(area, rel=1e-9)
    assert data[kind]["gate"]["edge"][index] == pytest.approx(edge, rel=1e-9)
    assert leakage.gate_current(kind, 3.0, 4.0, 0.5, data) == pytest.approx(area * 12.0 + edge * 3.0, rel=1e-9)


@pytest.mark.parametrize("kind", sweep.TYPES)
def test_junction_hand_calculation(fits, kind):
    data, table, index = fits["tt_27c"]["leakage"], raw("tt_27c"), at(0.3)
    current = {name: table[f"{kind}_junction_{name}"][index] for name in DIFFUSION}

    # each device has a drain and a source, and each one differs from the base in one figure
    area = (current["area"] - current["base"]) / (2 * (DIFFUSION["area"][1] - DIFFUSION["base"][1]))
    perimeter = (current["perimeter"] - current["base"]) / (2 * (DIFFUSION["perimeter"][2] - DIFFUSION["base"][2]))
    gate_edge = (current["base"] - current["width"]) / (2 * (DIFFUSION["base"][0] - DIFFUSION["width"][0]))
    junction = data[kind]["junction"]
    assert junction["area"][index] == pytest.approx(area, rel=1e-6)
    assert junction["perimeter"][index] == pytest.approx(perimeter, rel=1e-6)
    assert junction["gate_edge"][index] == pytest.approx(gate_edge, rel=1e-6)

    width, diffusion_area, diffusion_perimeter = DIFFUSION["base"]
    one = leakage.junction_current(kind, diffusion_area, 0.3, data, diffusion_perimeter, gate_edge_um=width)
    assert 2 * one == pytest.approx(current["base"], rel=leakage.UNEXPLAINED)


def test_gate_off_is_split_like_the_gate(fits):
    data, table, index = fits["ss_80c"]["leakage"], raw("ss_80c"), at(0.45)
    long = table[f"nmos_gate_off_l{LONG:g}"][index]
    short = table[f"nmos_gate_off_l{SHORT:g}"][index]
    assert leakage.gate_off_current("nmos", WIDTH, LONG, 0.45, data) == pytest.approx(long, rel=1e-9)
    assert data["nmos"]["gate_off"]["area"][index] == pytest.approx((long - short) / (WIDTH * (LONG - SHORT)),
                                                                    rel=1e-9)


# a second method: another geometry in a deck of its own

def second_deck(corner):
    """Gate and channel-off devices of W 2 um and L 5 um, and a junction device with the kit's own diffusion."""
    lines = ["leakage of another geometry", f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temperature}", "vr r 0 0", "erp rp 0 r 0 -1"]
    for kind, rail in (("nmos", "r"), ("pmos", "rp")):
        lines += [f"vg{kind} {rail} g{kind} 0", f"xg{kind} 0 g{kind} 0 0 sg13_lv_{kind} w=2u l=5u",
                  f"vo{kind} o{kind} 0 0", f"xo{kind} {rail} o{kind} 0 0 sg13_lv_{kind} w=2u l=5u",
                  f"vj{kind} j{kind} 0 0", f"xj{kind} {rail} {rail} {rail} j{kind} sg13_lv_{kind} w=2u l=5u"]
    names = [f"{part}{kind}" for kind in sweep.TYPES for part in ("g", "o", "j")]
    lines += [".control", "option numdgt=8", "set wr_singlescale", "set wr_vecnames", "dc vr 0.41 0.5 0.09",
              "let vr = v(r)", *[f"let {name} = abs(i(v{name}))" for name in names],
              f"wrdata second.txt vr {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["vr"] + names


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    deck, names = second_deck(sweep.Corner("tt", 27))
    spice.run(deck, folder, ["second.txt"])
    return spice.read_table(folder / "second.txt", names, 2)


@pytest.mark.parametrize("kind", sweep.TYPES)
@pytest.mark.parametrize("voltage", [0.41, 0.5])
def test_another_geometry_in_its_own_deck(fits, second, kind, voltage):
    index = int(np.argmin(np.abs(second["vr"] - voltage)))
    assert second["vr"][index] == pytest.approx(voltage)
    data = fits["tt_27c"]["leakage"]
    assert leakage.gate_current(kind, 2.0, 5.0, voltage, data) == pytest.approx(second[f"g{kind}"][index], rel=0.1)
    assert leakage.gate_off_current(kind, 2.0, 5.0, voltage, data) == pytest.approx(second[f"o{kind}"][index],
                                                                                    rel=0.1)
    # the kit gives each diffusion AS = W Z1 and PS = 2 (W + Z1) when they are not set
    one = leakage.junction_current(kind, 2.0 * Z1, voltage, data, 2 * (2.0 + Z1), gate_edge_um=2.0)
    assert 2 * one == pytest.approx(second[f"j{kind}"][index], rel=0.1)


# a short wide gate

@pytest.mark.parametrize("name", [c.name for c in sweep.corners()])
@pytest.mark.parametrize("kind", sweep.TYPES)
def test_short_wide_gate_counts_its_edge(fits, name, kind):
    data = fits[name]["leakage"]
    area = data[kind]["gate"]["area"][at(sweep.VDD)] * WIDTH * SHORT
    edge = data[kind]["gate"]["edge"][at(sweep.VDD)] * WIDTH
    current = leakage.gate_current(kind, WIDTH, SHORT, sweep.VDD, data)
    assert current > area > 0
    assert current == pytest.approx(area + edge, rel=1e-9)


# limits

@pytest.mark.parametrize("voltage", [-0.001, 0.551, float("nan")])
def test_voltage_outside_the_table_is_refused(fits, voltage):
    data = fits["tt_27c"]["leakage"]
    with pytest.raises(leakage.LeakageError, match="outside the leakage table"):
        leakage.gate_current("nmos", 1.0, 1.0, voltage, data)
    with pytest.raises(leakage.LeakageError, match="outside the leakage table"):
        leakage.junction_current("pmos", 1.0, voltage, data, gate_edge_um=1.0)


def test_table_ends_are_taken(fits):
    data = fits["tt_27c"]["leakage"]
    assert leakage.gate_current("nmos", 1.0, 1.0, 0.0, data) == 0.0
    last = data["nmos"]["gate"]["area"][-1] + data["nmos"]["gate"]["edge"][-1]
    assert leakage.gate_current("nmos", 1.0, 1.0, sweep.LEAKAGE[1], data) == pytest.approx(last, rel=1e-9)


@pytest.mark.parametrize("call, name", [
    (lambda data: leakage.gate_current("nmos", -0.001, 1.0, 0.3, data), "width_um"),
    (lambda data: leakage.gate_off_current("pmos", 1.0, -1.0, 0.3, data), "length_um"),
    (lambda data: leakage.junction_current("nmos", -0.001, 0.3, data, gate_edge_um=1.0), "area_um2"),
    (lambda data: leakage.junction_current("nmos", 1.0, 0.3, data, -0.001, gate_edge_um=1.0), "perimeter_um"),
    (lambda data: leakage.junction_current("pmos", 1.0, 0.3, data, 1.0, gate_edge_um=-0.001), "gate_edge_um"),
])
def test_negative_size_is_refused(fits, call, name):
    with pytest.raises(leakage.LeakageError, match=f"{name} is -"):
        call(fits["tt_27c"]["leakage"])


def test_zero_size_leaks_nothing(fits):
    data = fits["tt_27c"]["leakage"]
    assert leakage.gate_current("pmos", 0.0, 1.0, 0.3, data) == 0.0
    assert leakage.junction_current("nmos", 0.0, 0.3, data, gate_edge_um=0.0) == 0.0


@pytest.mark.parametrize("length", [SHORT - 0.001, LONG + 0.001])
def test_length_outside_the_measured_ones_is_refused(fits, length):
    with pytest.raises(leakage.LeakageError, match="outside the lengths measured"):
        leakage.gate_current("nmos", 1.0, length, 0.3, fits["tt_27c"]["leakage"])


def test_junction_needs_its_gate_edge(fits):
    with pytest.raises(TypeError, match="gate_edge_um"):
        leakage.junction_current("nmos", 1.0, 0.3, fits["tt_27c"]["leakage"], 1.0)


def test_unknown_type_is_refused(fits):
    with pytest.raises(leakage.LeakageError, match="nokit"):
        leakage.gate_current("nokit", 1.0, 1.0, 0.3, fits["tt_27c"]["leakage"])


# interpolation

def test_log_linear_between_points():
    voltages, currents = [0.0, 0.1, 0.2], [0.0, 1e-12, 4e-12]
    # halfway in log between 1 pA and 4 pA is 2 pA; next to the zero it is linear
    assert leakage.interpolate(voltages, currents, 0.15) == pytest.approx(2e-12)
    assert leakage.interpolate(voltages, currents, 0.05) == pytest.approx(0.5e-12)
    assert leakage.interpolate(voltages, currents, 0.2) == pytest.approx(4e-12)


def test_negative_current_is_refused():
    with pytest.raises(leakage.LeakageError, match="negative"):
        leakage.interpolate([0.0, 0.1, 0.2], [0.0, -1e-15, 4e-12], 0.05)


# the split, on a table made here, with the lengths and devices in both orders

def synthetic(rest=0.0):
    """A leakage table of known densities and a current of rest times the base junction that no geometry carries."""
    voltages = sweep.grid(*sweep.LEAKAGE)
    known = {"gate": {"area": 1e-12 * voltages ** 3, "edge": 2e-13 * voltages ** 2},
             "gate_off": {"area": 1e-17 * voltages, "edge": 5e-14 * voltages},
             "junction": {"area": 1e-17 * voltages, "perimeter": 4e-17 * voltages, "gate_edge": 4e-16 * voltages}}
    table = {"vl": voltages}
    for column, part, kind, width, length, area, perimeter in sweep.leakage_devices():
        density = known[part]
        if part == "junction":
            table[column] = 2 * (density["area"] * area + density["perimeter"] * perimeter
                                 + density["gate_edge"] * width)
        else:
            table[column] = density["area"] * width * length + density["edge"] * width
    constant = rest / (1 - rest) * table["nmos_junction_base"]
    for name in DIFFUSION:
        table[f"nmos_junction_{name}"] = table[f"nmos_junction_{name}"] + constant
    return table, known


@pytest.mark.parametrize("lengths", [(10.0, 1.0), (1.0, 10.0)])
def test_split_recovers_known_densities_in_both_orders(monkeypatch, lengths):
    monkeypatch.setattr(sweep, "GATE_LENGTHS", lengths)
    table, known = synthetic()
    data = {"voltages": list(VOLTAGES)}
    for kind in sweep.TYPES:
        data[kind] = {part: leakage.densities(kind, part, table) for part in leakage.PARTS}
        for part, keys in leakage.PARTS.items():
            for key in keys:
                assert np.allclose(data[kind][part][key], known[part][key], rtol=1e-9, atol=1e-30), (kind, part, key)

    index = at(0.5)
    expected = known["gate"]["area"][index] * 2.0 * 5.0 + known["gate"]["edge"][index] * 2.0
    assert leakage.gate_current("pmos", 2.0, 5.0, 0.5, data) == pytest.approx(expected, rel=1e-9)
    for length in (SHORT - 0.001, LONG + 0.001):
        with pytest.raises(leakage.LeakageError, match="outside the lengths measured"):
            leakage.gate_current("pmos", 2.0, length, 0.5, data)


def test_split_with_the_junction_devices_reordered(monkeypatch):
    monkeypatch.setattr(sweep, "JUNCTIONS", (sweep.JUNCTIONS[0],) + sweep.JUNCTIONS[:0:-1])
    table, known = synthetic()
    found = leakage.densities("pmos", "junction", table)
    for key in leakage.PARTS["junction"]:
        assert np.allclose(found[key], known["junction"][key], rtol=1e-9, atol=1e-30), key


@pytest.mark.parametrize("rest, refused", [(0.0099, False), (0.0101, True), (-0.0101, True)])
def test_junction_current_no_geometry_explains(rest, refused):
    table, _ = synthetic(rest)
    if refused:
        with pytest.raises(leakage.LeakageError, match="scales with no diffusion figure"):
            leakage.densities("nmos", "junction", table)
    else:
        leakage.densities("nmos", "junction", table)


# inputs that must fail

def copy_run(tmp_path, change):
    text = (FITS / "runs" / "tt_27c" / "leakage.txt").read_text()
    (tmp_path / "leakage.txt").write_text(change(text))
    return tmp_path


def test_table_reads_back(fits, tmp_path):
    assert leakage.read(copy_run(tmp_path, lambda text: text)) == fits["tt_27c"]["leakage"]


def test_table_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        leakage.read(tmp_path)


def field(text, change):
    """The text with change applied to the fourth field of its fifth line."""
    lines = text.splitlines()
    fields = lines[5].split()
    fields[3] = change(fields[3])
    return "\n".join(lines[:5] + [" ".join(fields)] + lines[6:]) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text[:len(text) // 2], "fields|rows"),
    (lambda text: text.replace("nmos_gate_l1 ", "nmos_gate_l2 "), "columns"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "rows"),
    (lambda text: field(text, lambda value: value.replace("e", "x")), "not numeric"),
    (lambda text: text.replace("5.00000000e-01", "5.10000000e-01"), "sweep is not"),
    (lambda text: field(text, lambda value: "-" + value), "negative current"),
])
def test_table_garbled(fits, tmp_path, change, message):
    with pytest.raises(spice.SpiceError, match=message):
        leakage.read(copy_run(tmp_path, change))


def stored(fits, tmp_path, change):
    result = json.loads(json.dumps(fits["tt_27c"]))
    change(result)
    (tmp_path / "tt_27c.json").write_text(json.dumps(result))
    return [sweep.Corner("tt", 27)]


def drop(result):
    del result["leakage"]


def shorten(result):
    result["leakage"]["pmos"]["junction"]["gate_edge"].pop()


def word(result):
    result["leakage"]["nmos"]["gate"]["area"][3] = "1e-15"


def rename(result):
    result["leakage"]["nmos"]["gate_off"]["overlap"] = result["leakage"]["nmos"]["gate_off"].pop("edge")


def falling(result):
    result["leakage"]["voltages"].reverse()


def flag(result):
    result["leakage"]["pmos"]["gate"]["edge"][0] = True


def not_a_number(result):
    result["leakage"]["nmos"]["junction"]["area"][4] = float("nan")


def not_a_table(result):
    result["leakage"] = [1.0, 2.0]


@pytest.mark.parametrize("change, message", [
    (drop, "lacks one of"),
    (shorten, "pmos junction gate_edge: not one density per voltage"),
    (word, "nmos gate area is not a list of numbers"),
    (rename, "no nmos gate_off edge density"),
    (falling, "do not rise"),
    (flag, "not a list of numbers"),
    (not_a_number, "not a finite number"),
    (not_a_table, "no voltages"),
])
def test_garbled_leakage_fails_the_fit_load(fits, tmp_path, change, message):
    corners = stored(fits, tmp_path, change)
    with pytest.raises(fit.FitError, match=message):
        fit.load(tmp_path, corners)


def test_stored_leakage_reads_back(fits, tmp_path):
    corners = stored(fits, tmp_path, lambda result: None)
    assert fit.load(tmp_path, corners)["tt_27c"]["leakage"] == fits["tt_27c"]["leakage"]


# the run itself

def test_leakage_is_swept_in_the_fit_deck(fits):
    deck = (FITS / "runs" / "tt_27c" / "deck.sp").read_text()
    assert deck.count(".lib cornerMOSlv.lib") == 1
    assert "wrdata leakage.txt" in deck and deck.count("wrdata ") == 3
