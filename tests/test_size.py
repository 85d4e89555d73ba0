import json
import math
import os
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from conftest import FITS, corner_header
from joltune import bench, cli
from joltune.size import forms, limits, ota
from joltune.size.devices import Devices, SizeError, overlap_length, oxide_capacitance
from joltune.size.netlist import Size

LIMITS = "signoff/ota.limits.toml"


@pytest.fixture(scope="module")
def setting(fits):
    corners, rows = ota.targets(LIMITS)
    return corners, rows, (oxide_capacitance(), overlap_length())


def corner(corners, name):
    return next(c for c in corners if c.name == name)


# the sizer's predictions at the extreme corners

@pytest.mark.parametrize("name", ["ff_80c_475mv", "ss_0c_475mv"])
def test_nodes_inside_their_windows_at_the_extremes(fits, setting, name):
    corners, rows, cox = setting
    form = forms.CHOSEN
    sizes, iref = forms.start(form)
    codes = ota.choose_codes(fits, sizes, form, corners, iref, cox, rows)
    point = ota.predict(fits, sizes, form, corner(corners, name), codes[name[:2]], iref, cox)
    for device in ("mn3", "mn4", "mp3", "mp4"):
        assert point.devices[device]["margin"] > 0, f"{device} at {name}"
    position = point.figures["a_window_mv"]
    assert position["low"] < position["high"] and math.isfinite(position["inside"])
    assert math.isfinite(point.figures["offset_mv"])


# (row, the kind of miss it gives, the predicted figure in the row's unit, the least or the largest is worst)
JUDGED = [("dc_gain", "gain", lambda f: f["gain_db"], True),
          ("gbw", "gbw", lambda f: f["gbw_hz"] / 1e3 / ota.GBW_MARGIN, True),
          ("supply_current", "supply_current", lambda f: f["idd_na"], False)]


@pytest.mark.parametrize("row, kind, figure, least", JUDGED, ids=[entry[0] for entry in JUDGED])
def test_a_row_just_past_reach_is_reported(fits, setting, row, kind, figure, least):
    corners, rows, cox = setting
    form = forms.CHOSEN
    sizes, iref = forms.start(form)
    codes = {process: 0 for process in ("tt", "ss", "ff", "sf", "fs")}
    points = ota.sweep(fits, sizes, form, corners, codes, iref, cox, rows)
    worst = (min if least else max)(figure(p.figures) for p in points if p.figures)
    past = 0.01 * (1 if least else -1)
    for limit, reported in ((worst + past, True), (worst - past, False)):
        again = ota.sweep(fits, sizes, form, corners, codes, iref, cox, dict(rows, **{row: limit}))
        assert (kind in ota.summary(again)) is reported, limit


def test_a_figure_that_is_not_a_number_is_refused(fits, setting):
    corners, rows, cox = setting
    sizes, iref = forms.start(forms.CHOSEN)
    point = ota.predict(fits, sizes, forms.CHOSEN, corner(corners, "tt_27c_500mv"), 1, iref, cox)
    assert "gain" not in [kind for kind, _, _ in ota.judge(point, rows)]
    point.figures["gain_db"] = math.nan
    with pytest.raises(SizeError, match="gain"):
        ota.judge(point, rows)


# hand calculations

def test_gbw_and_gain_hand_calculation():
    # gmb 30 nS and 20 nS: GBW = 50 nS / (2 pi 1 pF) = 7.958 kHz (eq. 16)
    # n half: boost 100, gm4 200 nS, gds4 5 nS, gds3 1 nS: Av4 40, alpha 0.2,
    #   R = 100 * 40 / 1 nS * (1 + 1.2 / 40) = 4.12e12 ohm; p half: boost 50, gm4 100 nS, gds4 2 nS, gds3 0.5 nS:
    #   Av4 50, alpha 0.25, R = 50 * 50 / 0.5 nS * (1 + 1.25 / 50) = 5.125e12 ohm (eq. 26 for each half)
    # parallel 2.2839e12 ohm; gain = 50 nS * 2.2839e12 = 114196, 101.15 dB (eq. 25)
    points = {"mn3": {"gds": 1e-9, "gmb": 30e-9}, "mn4": {"gm": 200e-9, "gds": 5e-9},
              "mp3": {"gds": 0.5e-9, "gmb": 20e-9}, "mp4": {"gm": 100e-9, "gds": 2e-9}}
    figures = ota.gain(points, 100, 50)
    assert figures["gbw_hz"] == pytest.approx(7958, rel=1e-3)
    assert figures["rout_n"] == pytest.approx(4.12e12, rel=1e-3)
    assert figures["rout_p"] == pytest.approx(5.125e12, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(101.15, abs=0.01)


def test_oxide_capacitance_of_the_kit():
    # toxo 2.2404 nm: 3.9 * 8.854e-12 / 2.2404e-9 = 15.41 fF/um2
    assert oxide_capacitance() == pytest.approx(15.41e-15, rel=1e-3)


# picks of a worst

def test_worst_in_both_orders():
    one, two = ota.Point("a", 0, figures={"x": 1.0}), ota.Point("b", 0, figures={"x": -2.0})
    for points in ([one, two], [two, one]):
        assert ota.worst(points, lambda p: p.figures["x"]) == ("b", -2.0)
        assert ota.worst(points, lambda p: p.figures["x"], least=False) == ("a", 1.0)


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(SizeError):
        ota.worst([ota.Point("a", 0, figures={"x": math.nan})], lambda p: p.figures["x"])
    with pytest.raises(SizeError):
        ota.worst([ota.Point("a", 0)], lambda p: 0.0)


def test_summary_keeps_the_largest_shortfall_in_both_orders():
    one = ota.Point("a", 0, misses=[("gain", 1.0, "gain 69.0 dB")])
    two = ota.Point("b", 0, misses=[("gain", 3.0, "gain 67.0 dB")])
    for points in ([one, two], [two, one]):
        assert ota.summary(points) == {"gain": (2, "b", "gain 67.0 dB")}
    with pytest.raises(SizeError):
        ota.summary([ota.Point("c", 0, misses=[("gain", math.nan, "")])])


# inputs that must fail

def test_a_device_outside_the_fitted_geometries_is_refused(fits):
    devices = Devices(fits["tt_27c"], "tt_27c")
    with pytest.raises(SizeError, match="mp4"):
        devices.current("mp4", Size("pmos", 4, 1), 0.2, 0.1, 0.0)


def test_a_body_bias_outside_the_fit_is_refused(fits):
    devices = Devices(fits["tt_27c"], "tt_27c")
    with pytest.raises(SizeError, match="Vbs"):
        devices.current("mn1", Size("nmos", 1, 10), 0.2, 0.1, 0.3)


@pytest.mark.parametrize("text", ["", "kind = 'analog'\n", "[[corner]]\nname = 'tt'\n", "not toml ["])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(limits.LimitsError):
        limits.read(path)


def limits_with(folder, row, change):
    """A copy of the limits file with the lines of one [[spec]] row changed."""
    blocks = Path(LIMITS).read_text().split("[[spec]]\n")
    found = [index for index, block in enumerate(blocks) if re.search(rf'^name = "{row}"$', block, re.MULTILINE)]
    assert len(found) == 1, row
    blocks[found[0]] = change(blocks[found[0]])
    path = Path(folder) / "ota.limits.toml"
    path.write_text("[[spec]]\n".join(blocks))
    return path


def refused(folder, path, row, capsys):
    """The sizer fails on the limits file and names the file and the row."""
    assert cli.main(["size", "ota", "--fits", str(FITS), "--limits", str(path), "--out", str(folder / "out")]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and re.search(rf"\b{row}\b", error), error


SIZED = [("dc_gain", "min"), ("gbw", "min"), ("supply_current", "max")]


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", '"70"', '"seventy"', "true"])
@pytest.mark.parametrize("row, bound", SIZED)
def test_a_bound_that_is_not_a_finite_number_fails(tmp_path, capsys, row, bound, value):
    path = limits_with(tmp_path, row, lambda block: re.sub(rf"^{bound} = .*$", f"{bound} = {value}", block,
                                                           flags=re.MULTILINE))
    refused(tmp_path, path, row, capsys)


@pytest.mark.parametrize("row, bound", SIZED)
def test_a_row_without_min_or_max_fails(tmp_path, capsys, row, bound):
    path = limits_with(tmp_path, row, lambda block: re.sub(rf"^{bound} = .*\n", "", block, flags=re.MULTILINE))
    refused(tmp_path, path, row, capsys)


@pytest.mark.parametrize("row, bound", SIZED)
def test_a_bound_that_the_sizer_does_not_judge_fails(tmp_path, capsys, row, bound):
    # the other sense in its place, and then beside it
    other = {"min": "max", "max": "min"}[bound]
    for change in (lambda block: re.sub(rf"^{bound} = ", f"{other} = ", block, flags=re.MULTILINE),
                   lambda block: re.sub(rf"^({bound} = .*)$", rf"\1\n{other} = 1", block, flags=re.MULTILINE)):
        path = limits_with(tmp_path, row, change)
        refused(tmp_path, path, row, capsys)


def test_the_sizer_reads_no_phase_margin_row(tmp_path):
    # it predicts no phase margin, so the row is left to the ac bench
    blocks = Path(LIMITS).read_text().split("[[spec]]\n")
    path = tmp_path / "ota.limits.toml"
    path.write_text("[[spec]]\n".join(block for block in blocks if 'name = "phase_margin"' not in block))
    corners, rows = ota.targets(path)
    assert len(corners) == 45 and "phase_margin" not in rows


@pytest.mark.parametrize("field, value", [("temp", "'27'"), ("temp", "27.5"), ("vdd", "nan"), ("vdd", "0")])
def test_a_corner_with_a_garbled_temperature_or_supply_fails(tmp_path, field, value):
    path = tmp_path / "limits.toml"
    text = Path(LIMITS).read_text()
    path.write_text(re.sub(rf"^{field} = .*$", f"{field} = {value}", text, count=1, flags=re.MULTILINE))
    with pytest.raises(limits.LimitsError, match=rf"{path}, corner tt_0c_475mv: .*{field}"):
        limits.read(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(limits.LimitsError, match="no limits"):
        limits.read(tmp_path / "none.toml")


def test_size_refuses_nokit(tmp_path, capsys):
    assert cli.main(["size", "ota", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_form_fails(tmp_path, capsys):
    assert cli.main(["size", "ota", "--form", "folded", "--out", str(tmp_path)]) == 1


def test_the_least_current_code_that_breaks_a_window_is_not_picked(monkeypatch, setting):
    # code 7 draws the least current but squeezes mn4; code 3 holds every node at more current
    corners, rows, cox = setting

    def fake(fits, sizes, form, mine, codes, iref, cox, rows):
        code = codes[mine[0].process]
        points = []
        for corner in mine:
            figures = {"idd_na": 40.0 - 4 * code, "a_window_mv": {"inside": 10.0}}
            misses = [("vds_mn4", 0.004, "mn4 Vds 80 mV, Vds,sat 84 mV")] if code == 7 else []
            if code not in (3, 7):
                misses.append(("gbw", 100.0, "GBW 5.9 kHz against twice the row"))
            points.append(ota.Point(corner.name, code, figures=figures, misses=misses))
        return points

    monkeypatch.setattr(ota, "sweep", fake)
    chosen = ota.choose_codes(None, None, "same", corners, 4e-9, cox, rows)
    assert set(chosen.values()) == {3}


# the leakage budget

def test_a_net_at_5_1_percent_is_refused_and_at_4_9_accepted():
    currents = {"gn": 1e-9, "gp": 1e-9}
    assert ota.budget({"gn": 0.051e-9, "gp": 0.049e-9}, currents) == [("gn", pytest.approx(0.051))]
    assert ota.budget({"gn": 0.049e-9, "gp": 0.051e-9}, currents) == [("gp", pytest.approx(0.051))]
    with pytest.raises(SizeError, match="gn"):
        ota.budget({"gn": 1e-12}, {"gn": 0.0})
    # a leaking inner net with no bias current is refused, a rail is not judged
    with pytest.raises(SizeError, match="vgq"):
        ota.budget({"gn": 0.049e-9, "vgq": 1e-12}, currents)
    assert ota.budget({"gn": 0.049e-9, "vdd": 1e-9}, currents) == []


def test_a_short_wide_gate_is_counted_as_well_as_a_long_one(fits):
    from joltune.model import leakage as tables
    data = fits["ff_80c"]["leakage"]
    voltages = {"vdd": 0.475, "vss": 0.0, "x": 0.119, "gn": 0.3}
    short = {"cascode_n": Size("nmos", 1, 1, 1, 10)}
    long = {"cascode_n": Size("nmos", 1, 10)}
    found = {}
    for name, sizes in (("short", short), ("long", long)):
        device = [("mn4", "x", "gn", "vss", "vss", "cascode_n")]
        found[name] = ota.leakage_of(device, sizes, voltages, data)[0]["gn"]
    # equal gate area: the short wide gate carries ten gate edges where the long one has one
    expected = 10 * tables.gate_current("nmos", 1, 1, 0.3, data) + 10 * tables.gate_off_current("nmos", 1, 1, 0.0, data)
    assert found["short"] == pytest.approx(expected, rel=1e-9)
    assert found["short"] > 0 and found["long"] > 0
    assert found["short"] != pytest.approx(found["long"], rel=0.01)


def test_every_miss_of_the_chosen_form_stands_listed(fits, setting):
    from test_pending import PENDING, rows as pending_rows
    corners, rows, cox = setting
    sizes, iref = forms.start(forms.CHOSEN)
    codes = ota.choose_codes(fits, sizes, forms.CHOSEN, corners, iref, cox, rows)
    found = ota.pending(ota.summary(ota.sweep(fits, sizes, forms.CHOSEN, corners, codes, iref, cox, rows)),
                        len(corners))
    listed = {k: v for k, v in pending_rows(PENDING.read_text()).items() if k.startswith("joltune:size:ota_")}
    assert set(listed) == set(found), "each miss of the sizer has its row, and each row is a miss"
    for key, text in found.items():
        assert listed[key].startswith(text), f"{key} gives another figure than the sizer"


def test_gate_capacitance_hand_calculation(fits):
    # seven 1 x 1 um instances: oxide 15.41 fF/um2 over 7 um2 times (n - 1)/n, and an overlap of 29.423 nm
    # at both ends of each: 15.41 fF/um2 * 2 * 0.029423 um * 1 um * 7 = 6.35 fF
    devices = Devices(fits["tt_27c"], "tt_27c")
    size = Size("nmos", 1, 1, 7)
    n = devices.model("mn4", size).n
    expected = 15.41e-15 * (7 * (n - 1) / n) + 6.35e-15
    assert devices.gate_capacitance("mn4", size, oxide_capacitance(), overlap_length()) == pytest.approx(
        expected, rel=2e-3)
    assert overlap_length() == pytest.approx(0.029423, rel=1e-4)


def test_a_mirror_leg_of_another_width_is_refused():
    sizes, _ = forms.start("same")
    ota.mirror_units(sizes)
    ota.mirror_units(dict(sizes, leg=Size("pmos", 1, 10, 1, 4)))
    with pytest.raises(SizeError, match="leg"):
        ota.mirror_units(dict(sizes, leg=Size("pmos", 0.3, 10)))


def test_mim_capacitance_of_the_kit_is_the_one_the_sizer_uses():
    from joltune.size.devices import mim_capacitance
    assert mim_capacitance() == pytest.approx(ota.MIM)


# the sizer's predictions against the sign-off benches, a second method for each kind of figure

# each corner's benches, as (kind, loop)
BENCHES = {"tt_27c_500mv": (("op", None), ("ac", None), ("boost", "n"), ("boost", "p")),
           "ff_80c_525mv": (("op", None),)}


@pytest.fixture(scope="module")
def simulated(fits, tmp_path_factory):
    """{corner: (the sizer's entry of that corner, the benches' figures)} of a sizing made afresh."""
    folder = tmp_path_factory.mktemp("size")
    ota.run(forms.CHOSEN, FITS, LIMITS, folder)
    corners, _ = limits.read(LIMITS)
    sizing = json.loads((folder / "ota.json").read_text())
    found = {}
    for name, benches in BENCHES.items():
        place = corner(corners, name)
        runs = folder / "runs" / name
        runs.mkdir(parents=True)
        environ = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
        environ.update(SIGNOFF_CORNER=name, SIGNOFF_PROCESS=place.process, SIGNOFF_TEMP=str(place.temp),
                       SIGNOFF_VDD=f"{place.vdd:g}", SIGNOFF_SEED="", SIGNOFF_NETLIST=str(folder / "ota.spice"),
                       SIGNOFF_HEADER=str(corner_header(runs, place.process, place.temp, place.vdd)))
        figures = {}
        for kind, loop in benches:
            environ["SIGNOFF_DIR"] = str(runs / (kind if loop is None else f"{kind}_{loop}"))
            figures.update(bench.run(kind, folder / "ota_codes.csv", folder / "ota.json", FITS, environ, loop=loop))
        found[name] = (sizing["corners"][name], figures)
    return found


def test_gbw_gain_and_current_predicted_at_the_typical_corner(simulated):
    predicted, bench = simulated["tt_27c_500mv"]
    predicted = predicted["figures"]
    assert predicted["gbw_hz"] / 1e3 == pytest.approx(bench["gbw_khz"], rel=0.2)
    assert predicted["gain_db"] == pytest.approx(bench["gain_db"], abs=3.0)
    assert predicted["idd_na"] == pytest.approx(bench["idd_na"], rel=0.15)


RATIO = 1.4     # a prediction off by a factor of 2 either way from a bench that it meets within this fails


def agrees(predicted, measured):
    """Both of one sign and within RATIO of each other."""
    return predicted * measured > 0 and 1 / RATIO <= predicted / measured <= RATIO


def test_agreement_catches_a_factor_of_2_in_both_orders():
    for one, two in ((1.0, 1.39), (1.39, 1.0), (-2.0, -2.7)):
        assert agrees(one, two)
    for one, two in ((1.0, 1.41), (1.41, 1.0), (2.0, 1.0), (1.0, 2.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, 0.0)):
        assert not agrees(one, two)


def test_offset_predicted_where_the_mirror_gate_leaves_its_window(simulated):
    # ff, 80 C, 0.525 V: A lies far below its window, so out sits below the input
    predicted, bench = simulated["ff_80c_525mv"]
    offset, measured = predicted["figures"]["offset_mv"], bench["vos_mv"]
    assert agrees(offset, measured), f"{offset:+.2f} mV predicted, {measured:+.2f} mV from the op bench"
    assert not agrees(2 * offset, measured) and not agrees(offset / 2, measured)


def two_pole_margin(damping, gain):
    """Phase margin in deg of the loop gain / ((1 + s/p1) (1 + s/p2)) with gain p1 = wu and p2 = 4 damping**2 wu,
    so that damping = sqrt(p2 / wu) / 2 as the sizer defines it. The loop crosses unity at the w where
    gain**2 = (1 + (w/p1)**2) (1 + (w/p2)**2), and the margin is 180 - atan(w/p1) - atan(w/p2) there;
    frequencies are in units of wu."""
    p1, p2 = 1 / gain, 4 * damping ** 2
    crossing = brentq(lambda w: gain ** 2 - (1 + (w / p1) ** 2) * (1 + (w / p2) ** 2), 1e-12, 1.0)
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


def test_two_pole_margin_hand_calculation():
    # an integrator with damping 0.5 gives atan(2 z / sqrt(sqrt(1 + 4 z**4) - 2 z**2)) = atan(1.272) = 51.83 deg
    assert two_pole_margin(0.5, 1e6) == pytest.approx(51.83, abs=0.01)
    # a gain of 10 and no second pole: 10 = sqrt(1 + (w/p1)**2), so 180 - atan(sqrt(99)) = 95.74 deg
    assert two_pole_margin(1e4, 10) == pytest.approx(95.74, abs=0.01)


NODES = ("a", "x", "y")
NODE_MV = 10.0  # a factor of 2 moves a, x and y (from either rail) by 60 mV or more at the typical corner
BENCH_ROWS = "joltune:size:bench_"


def bench_comparisons(name, predicted, bench):
    """{pending key: (held, text)} of the sizer's nodes and boosters against the op and boost benches at the
    corner name. A damping is held where the boost bench's margin lies between those of two-pole loops of the
    bench's own DC gain with the predicted damping shrunk and grown by RATIO."""
    found = {}
    for node in NODES:
        mine, theirs = predicted["nodes_mv"][node], bench[f"v{node}_mv"]
        found[f"{BENCH_ROWS}node_{node}"] = (
            abs(mine - theirs) <= NODE_MV, f"{name}: {node} {mine:.1f} mV predicted, {theirs:.1f} mV from the op bench")
    for side, boost in sorted(predicted["boosters"].items()):
        key, start = f"{BENCH_ROWS}boost_{side}", f"{name}: booster {side}"
        unity = 1e3 * bench[f"boost_{side}_ugf_khz"]
        found[f"{key}_unity"] = (agrees(boost["unity_hz"], unity),
                                 f"{start} unity-gain frequency {boost['unity_hz'] / 1e3:.2f} kHz predicted, "
                                 f"{unity / 1e3:.2f} kHz from the boost bench")
        loop = 10 ** (bench[f"boost_{side}_gain_db"] / 20)
        found[f"{key}_gain"] = (agrees(boost["gain"], loop),
                                f"{start} DC loop gain {20 * math.log10(boost['gain']):.1f} dB predicted, "
                                f"{bench[f'boost_{side}_gain_db']:.1f} dB from the boost bench")
        margin = bench[f"boost_{side}_pm_deg"]
        low, middle, high = (two_pole_margin(boost["damping"] * k, loop) for k in (1 / RATIO, 1, RATIO))
        found[f"{key}_damping"] = (low <= margin <= high,
                                   f"{start} damping {boost['damping']:.2f}, a margin of {middle:.1f} deg in a "
                                   f"two-pole loop of the bench's DC gain, {margin:.1f} deg from the boost bench")
    return found


def test_nodes_and_boosters_against_the_op_and_boost_benches_or_listed(simulated):
    from test_pending import PENDING, rows as pending_rows
    predicted, bench = simulated["tt_27c_500mv"]
    misses = {key: text for key, (held, text) in bench_comparisons("tt_27c_500mv", predicted, bench).items()
              if not held}
    listed = {k: v for k, v in pending_rows(PENDING.read_text()).items() if k.startswith(BENCH_ROWS)}
    assert set(listed) == set(misses), "each miss against the benches has its row, and each row is a miss"
    for key, text in misses.items():
        assert listed[key].startswith(text), f"{key} gives another figure than the benches"


def test_bench_comparisons_catch_a_factor_of_2(simulated):
    # a prediction equal to the benches holds, and the same off by a factor of 2 either way misses everywhere
    _, bench = simulated["tt_27c_500mv"]
    boosters = {}
    for side in ("n", "p"):
        loop = 10 ** (bench[f"boost_{side}_gain_db"] / 20)
        damping = brentq(lambda z: two_pole_margin(z, loop) - bench[f"boost_{side}_pm_deg"], 0.01, 1e3)
        boosters[side] = {"unity_hz": 1e3 * bench[f"boost_{side}_ugf_khz"], "gain": loop, "damping": damping}
    exact = {"nodes_mv": {node: bench[f"v{node}_mv"] for node in NODES}, "boosters": boosters}
    assert all(held for held, _ in bench_comparisons("tt_27c_500mv", exact, bench).values())
    for factor in (2, 0.5):
        scaled = {"nodes_mv": {node: factor * value for node, value in exact["nodes_mv"].items()},
                  "boosters": {side: {key: factor * value for key, value in boost.items()}
                               for side, boost in boosters.items()}}
        held = {key: held for key, (held, _) in bench_comparisons("tt_27c_500mv", scaled, bench).items()}
        assert not any(held.values()), (factor, held)


def test_an_offset_that_cannot_be_found_is_refused():
    # mn2 that carries nothing at any Vds cannot hold xl: no offset is a number then
    class Dead:
        range = {"vds": [0.01, 0.5]}

        def current(self, *args):
            return 0.0

        def gate(self, *args):
            return 0.1

    nodes = {"vdd": 0.5, "out": 0.25, "a": 0.1, "xl": 0.125, "yl": 0.375, "x": 0.125, "iref": 0.3}
    points = {"mn2": {"vdsat": 0.08}, "mp2": {"vdsat": 0.08}}
    with pytest.raises(SizeError, match="mn2"):
        ota.offset(Dead(), {"cascode_n": None, "input_n": None}, nodes, points, 5e-9, 50e-9, 0.4, 0.0)


class Linear:
    """Stand-in devices: mn2 conducts 2 uS and mp2 50 nS whatever their gates, mn1 needs 1 mV more gate for
    every 10 mV less Vds, mn3 carries 5 nA at a gate of 100 mV and 10% more for every mV above, and mp1
    carries 5 nA at 125 mV of Vsd with 10 nS of output conductance."""
    range = {"vds": [0.01, 0.5]}

    def current(self, name, size, vgs, vds, vbs):
        return {"mn2": 2e-6 * vds, "mp2": 50e-9 * vds, "mn3": 5e-9 * (1 + (vgs - 0.1) / 0.01),
                "mp1": 5e-9 + 10e-9 * (vds - 0.125)}[name]

    def gate(self, name, size, current, vds, vbs):
        return 0.1 + 0.1 * (0.125 - vds)


@pytest.mark.parametrize("a, expected", [(0.1, -25.0), (0.3, 25 / 6)])
def test_offset_hand_calculation_on_each_side(a, expected):
    # 5 nA branch, 50 nS of body transconductance
    # A at 100 mV: xl settles where 2 uS (0.1 + 0.1 (0.125 - xl) - xl) = 5 nA, at 100 mV; A rises to 102.5 mV,
    #   mn3 carries 6.25 nA and out falls (5 - 6.25) / 50 nS = 25 mV
    # A at 300 mV: yl settles where 50 nS (yl - 0.3) = 5 nA + 10 nS (0.375 - yl), at 395.83 mV; mp1 then
    #   carries 4.7917 nA and out rises 0.2083 nA / 50 nS = 4.17 mV
    nodes = {"vdd": 0.5, "out": 0.25, "a": a, "xl": 0.125, "yl": 0.375, "x": 0.125, "iref": 0.3}
    points = {"mn2": {"vdsat": 0.08}, "mp2": {"vdsat": 0.08}}
    sizes = {"cascode_n": None, "cascode_p": None, "input_n": None, "leg": None}
    found = ota.offset(Linear(), sizes, nodes, points, 5e-9, 50e-9, 0.4, 0.0)
    assert 1e3 * found == pytest.approx(expected, rel=1e-4)
