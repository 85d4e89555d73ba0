import json
import math
import re

import numpy as np
import pytest

from joltune import cli, spice
from joltune.kit import KitError
from joltune.model import check, fit, summary, sweep
from joltune.model.device import (AllRegion, Body, as_dict, cascode_margin_db, crossover, intrinsic_gain,
                                  saturation_voltage, thermal_voltage, triode, vdd_min)

from conftest import FITS
from test_pending import PENDING, rows

UT27 = thermal_voltage(27)
CORNERS = [c.name for c in sweep.corners()]


# equations of the regulated-cascode paper

def test_triode_factor_at_three_ut():
    assert triode(3 * UT27, UT27) == pytest.approx(0.950, abs=5e-4)


def test_gain_tends_to_inverse_dibl():
    assert 20 * math.log10(intrinsic_gain(10.0, 1.3, 0.01, UT27)) == pytest.approx(40.0, abs=0.01)


def test_vdd_min_of_the_paper():
    assert vdd_min(0.4, 0.2, 0.1) == pytest.approx(0.4)


@pytest.mark.parametrize("n, dibl, celsius", [(1.2, 0.01, 27), (1.5, 0.01, 27), (1.25, 0.003, 80),
                                              (1.2, 0.02, 0)])
def test_cascode_wins_above_crossover_only(n, dibl, celsius):
    ut = thermal_voltage(celsius)
    vds = crossover(n, dibl, ut)
    for below in (0.5 * vds, 0.99 * vds):
        assert cascode_margin_db(below, n, dibl, ut) < 0
    for above in (1.01 * vds, 2 * vds, 0.5):
        assert cascode_margin_db(above, n, dibl, ut) > 0


def test_no_crossover_without_dibl():
    assert crossover(1.2, 0.0, UT27) is None


# hand calculations, one point each

def test_gain_hand_calculation():
    # n 1.5, lambda_D 0.01, Vds 0.1 V at 27 C (UT 25.865 mV): xi 3.8662, exp(-xi) 0.020948,
    # alpha 0.006667, A0 = 0.979052 / (1.5 * (0.006667 + 0.993333 * 0.020948)) = 23.77
    assert intrinsic_gain(0.1, 1.5, 0.01, UT27) == pytest.approx(23.77, rel=2e-3)


def test_saturation_voltage_hand_calculation():
    # weak inversion: UT ln 20 = 77.48 mV at 27 C
    assert saturation_voltage(1e-6, UT27) == pytest.approx(0.07748, rel=1e-3)
    # IC 1: qf 0.6180, qr 0.04772 (qr^2 + qr = 0.05), 2 (qf - qr) + ln(qf / qr) = 1.1406 + 2.5611
    assert saturation_voltage(1.0, UT27) == pytest.approx(3.7017 * UT27, rel=1e-3)


def test_crossover_hand_calculation():
    # n 1.5, lambda_D 0.01, 27 C. At 65 mV A0 = 7.031 and A0(130 mV) = 50.23, and 7.031^2 = 49.4
    # loses; at 66 mV A0 = 7.309 and A0(132 mV) = 52.17, and 7.309^2 = 53.4 wins
    assert 0.065 < crossover(1.5, 0.01, UT27) < 0.066


def test_body_transconductance_hand_calculation():
    # deep weak inversion, body coefficient 0.16, n 1.25: gmb/ID = 0.16 / (1.25 UT) = 4.949 /V
    model = AllRegion(1e-7, 0.3, 1.25, 0.01, Body(0.16, 0.0, 0.3, 2 * 1.25 * UT27))
    gm_id, gmb_id, _ = model.small_signal(0.0, 0.25, 0.0, UT27)
    assert gmb_id == pytest.approx(0.16 / (1.25 * UT27), rel=5e-3)
    assert gm_id == pytest.approx(1 / (1.25 * UT27), rel=5e-3)
    # forward body bias raises the current
    assert model.current(0.0, 0.25, 0.1, UT27) > model.current(0.0, 0.25, 0.0, UT27)


def test_strong_inversion_gm_hand_calculation():
    # IC 3 in saturation: gm/ID = 2 / (n UT (1 + sqrt(13))) = 2 / (1.25 * 0.025865 * 4.6056) = 13.43 /V
    model = AllRegion(1e-7, 0.3, 1.25, 0.0, Body(0.0, 0.0, 0.3, 2 * 1.25 * UT27))
    vgs = model.gate_voltage(3.0, 0.5, 0.0, UT27)
    assert model.small_signal(vgs, 0.5, 0.0, UT27)[0] == pytest.approx(13.43, rel=5e-3)


# picks of a worst and a nearest value

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                              ([0.5, 0.4], 0.5), ([0.4, 0.5], 0.5)])
def test_worst_takes_the_largest_magnitude(values, expected):
    assert check.worst(values) == expected


def test_nearest_on_a_log_scale():
    assert check.nearest([0.001, 0.02, 1.0], 0.01) == 1
    assert check.nearest([1.0, 0.02, 0.001], 0.01) == 1


def test_worst_device_in_both_orders():
    entries = [("a", {"x": 1.0}), ("b", {"x": -2.5})]
    assert summary.worst_device(entries, lambda e: e["x"]) == ("b", -2.5)
    assert summary.worst_device(entries[::-1], lambda e: e["x"]) == ("b", -2.5)


def synthetic(gain_n, gain_p, gate_p, region_p=-0.02, sub_p=0.03, region_gain_p=1.0, region_gain_n=0.5):
    devices = {}
    for kind, gain in (("nmos", gain_n), ("pmos", gain_p)):
        for width in sweep.WIDTHS:
            # the attempts other than the one in use lie further off, so the one in use is the best
            tried = {"log_id": gain, "gain": 2 * gain - 0.5, "zero": 40.0}
            devices[f"{kind}_w{width:g}_l10"] = {
                "type": kind, "width": width,
                "checks": {"subthreshold": sub_p if kind == "pmos" else 0.01,
                           "gain": {"worst_db": gain, "attempts": {k: {"worst_db": v} for k, v in tried.items()}},
                           "region": {"worst_gm": 0.01, "worst_gmb": region_p if kind == "pmos" else -0.02},
                           "region_gain": {"worst_db": region_gain_p if kind == "pmos" else region_gain_n,
                                           "weak_db": 0.4, "ic": 2.0, "vds": 0.3},
                           "gate_mv": gate_p if kind == "pmos" else 1.0,
                           "gate_ic_limit": 3.0 if kind == "pmos" else check.STRONG,
                           "gate_worst": {"ic": 5.0, "vds": 0.2, "vbs": -0.25}}}
    return {"devices": devices}


def test_misses_pick_the_worse_type_in_both_orders():
    found = summary.misses({"tt_27c": synthetic(-4.0, 6.5, 5.1), "ss_0c": synthetic(7.5, -3.5, 4.9)})
    assert "+6.5 dB" in found["joltune:model:gain_fit_tt_27c"]
    assert "+7.5 dB" in found["joltune:model:gain_fit_ss_0c"]
    assert "joltune:model:narrow_fit_tt_27c" in found
    assert "joltune:model:narrow_fit_ss_0c" not in found
    assert not any("region_fit" in key for key in found)


def test_region_gain_miss_takes_the_greater_type_in_both_orders():
    found = summary.misses({"tt_27c": synthetic(0, 0, 0, region_gain_p=4.0, region_gain_n=7.5),
                            "ss_0c": synthetic(0, 0, 0, region_gain_p=7.5, region_gain_n=-9.0)})
    assert found["joltune:model:region_gain_fit_tt_27c"].startswith(
        "the all-region gm/gds lies up to +7.5 dB above ngspice's (nmos_w")
    assert found["joltune:model:region_gain_fit_ss_0c"].startswith(
        "the all-region gm/gds lies up to +7.5 dB above ngspice's (pmos_w")


def test_limits_just_inside_and_just_past():
    found = summary.misses({"tt_27c": synthetic(2.99, -2.99, -4.99, -0.099, -0.099, 2.99),
                            "ff_80c": synthetic(3.01, 0.0, -5.01, 0.101, 0.101, 3.01),
                            "ss_0c": synthetic(-3.01, 0.0, 0.0, -0.101, -0.101, -20.0)})
    assert set(found) == {f"joltune:model:{check}_fit_{corner}" for corner in ("ff_80c", "ss_0c")
                          for check in ("gain", "region", "subthreshold")} | {
        "joltune:model:narrow_fit_ff_80c", "joltune:model:region_gain_fit_ff_80c"}
    assert "+3.0 dB above" in found["joltune:model:region_gain_fit_ff_80c"]
    assert "+10.1%" in found["joltune:model:region_fit_ff_80c"]
    assert "-10.1%" in found["joltune:model:region_fit_ss_0c"]
    assert "-3.0 dB" in found["joltune:model:gain_fit_ss_0c"]
    assert "below IC 3.00" in found["joltune:model:narrow_fit_ff_80c"]


def test_region_takes_gm_or_gmb_whichever_is_worse():
    entry = {"checks": {"region": {"worst_gm": 0.04, "worst_gmb": -0.06}}}
    assert summary.region(entry) == -0.06
    entry = {"checks": {"region": {"worst_gm": -0.06, "worst_gmb": 0.04}}}
    assert summary.region(entry) == -0.06


@pytest.mark.parametrize("values", [[1.0, float("nan")], [float("nan"), 1.0], []])
def test_worst_refuses_nan_and_nothing(values):
    with pytest.raises(check.CheckError):
        check.worst(values)


def test_worst_device_refuses_nan_and_nothing():
    with pytest.raises(check.CheckError, match="b"):
        summary.worst_device([("a", 1.0), ("b", float("nan"))], lambda v: v)
    with pytest.raises(check.CheckError):
        summary.worst_device([], lambda v: v)


def test_saturation_voltage_with_dibl_hand_calculation():
    # weak inversion, n 1.25, lambda_D 0.05: exp(0.04 x) (1 - exp(-x)) = 0.95 at x = 2.075
    # (exp(0.083) 1.08654 times 0.87444 is 0.95011), so Vds,sat = 2.075 UT = 53.7 mV at 27 C
    assert saturation_voltage(1e-6, UT27, n=1.25, dibl=0.05) == pytest.approx(0.05367, rel=2e-3)
    # DIBL lowers Vds,sat at every level
    assert saturation_voltage(1.0, UT27, n=1.25, dibl=0.05) < saturation_voltage(1.0, UT27)


def test_body_transconductance_with_slope_hand_calculation():
    # coefficient 0.16, slope 0.1, vbs 0.2, vgs -0.1 V far below the knee (gate term -0.1001):
    # gmb/gm at low current = 0.16 + 0.1 (0.2 + 0.1) = 0.19, and the threshold falls by
    # slope vbs = 0.02 per volt of vgs, so gm/ID = 0.98 / (n UT)
    model = AllRegion(1e-7, 0.3, 1.25, 0.01, Body(0.16, 0.1, 0.3, 2 * 1.25 * UT27))
    gm_id, gmb_id, _ = model.small_signal(-0.1, 0.25, 0.2, UT27)
    assert gmb_id == pytest.approx(0.19 / (1.25 * UT27), rel=2e-3)
    assert gm_id == pytest.approx(0.98 / (1.25 * UT27), rel=2e-3)


def gate_table(model, ids_scale):
    vgs = np.array([model.gate_voltage(ic, 0.3, 0.0, UT27) for ic in (0.0099, 0.0101, 1.0, 9.9, 10.1)])
    vds, vbs = np.full_like(vgs, 0.3), np.zeros_like(vgs)
    ids = model.current(vgs, vds, vbs, UT27) * ids_scale
    gm = ids * model.small_signal(vgs, vds, vbs, UT27)[0]
    table = {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": ids, "gm": gm}
    return {"vgs_vds": table, "vgs_vbs": table}


def test_gate_check_holds_to_its_range():
    # points at IC 0.0099 and 10.1 lie just outside 0.01 to 10 and are not judged
    model = AllRegion(1e-7, 0.3, 1.25, 0.0, Body(0.0, 0.0, 0.3, 2 * 1.25 * UT27))
    points = check.gate_points(model, gate_table(model, 1.0), UT27)
    assert len(points["ic"]) == 2 * 3
    assert points["ic"].min() == pytest.approx(0.0101, rel=1e-3)
    assert points["ic"].max() == pytest.approx(9.9, rel=1e-3)
    assert np.allclose(points["error"], 0.0, atol=1e-6)
    assert check.gate(model, gate_table(model, 1.0), UT27)["ic_limit"] == check.STRONG
    # ngspice's current 20% below the model's: ln(1.25) / (gm/ID) is 7.2 mV at IC 0.01
    points = check.gate_points(model, gate_table(model, 0.8), UT27)
    low = np.argmin(points["ic"])
    assert points["error"][low] == pytest.approx(1e3 * math.log(1.25) * 1.25 * UT27, rel=0.02)
    assert check.gate(model, gate_table(model, 0.8), UT27)["ic_limit"] == pytest.approx(0.0101, rel=1e-3)


def test_gate_check_names_its_worst_point_in_both_orders():
    model = AllRegion(1e-7, 0.3, 1.25, 0.0, Body(0.0, 0.0, 0.3, 2 * 1.25 * UT27))
    table = gate_table(model, 1.0)["vgs_vds"]
    low = dict(table, ids=table["ids"] * np.array([1, 1, 1, 1.3, 1]))
    # ngspice 30% high at IC 9.9 only: the worst point and the limit lie there
    for order in (slice(None), slice(None, None, -1)):
        part = {key: value[order] for key, value in low.items()}
        found = check.gate(model, {"vgs_vds": part, "vgs_vbs": part}, UT27)
        assert found["ic"] == pytest.approx(9.9, rel=1e-3) and found["mv"] < -check.GATE_MV
        assert found["ic_limit"] == pytest.approx(9.9, rel=1e-3)


# inputs that must fail

COLUMNS = ["vg", "d0_ids"]


def test_table_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_table(tmp_path / "none.txt", COLUMNS, 2)


def test_table_empty(tmp_path):
    (tmp_path / "t.txt").write_text("")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.read_table(tmp_path / "t.txt", COLUMNS, 2)


@pytest.mark.parametrize("text, message", [
    (" v-sweep vg d0_ids\n 0 0 1e-9\n 0.1 0.1 x\n", "not numeric"),
    (" v-sweep vg d0_gm\n 0 0 1e-9\n 0.1 0.1 2e-9\n", "columns"),
    (" v-sweep vg d0_ids\n 0 0 1e-9\n", "rows"),
    (" v-sweep vg d0_ids\n 0 0 1e-9\n 0.1 0.1\n", "fields"),
    (" v-sweep vg d0_ids\n 0 0 1e-9\n 0.1 0.1 nan\n", "not finite"),
])
def test_table_garbled(tmp_path, text, message):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(tmp_path / "t.txt", COLUMNS, 2)


def test_table_read(tmp_path):
    (tmp_path / "t.txt").write_text(" v-sweep vg d0_ids\n 0 0 1e-9\n 0.1 0.1 2.5e-9\n")
    table = spice.read_table(tmp_path / "t.txt", COLUMNS, 2)
    assert list(table["d0_ids"]) == [1e-9, 2.5e-9]


def test_kit_nokit():
    with pytest.raises(KitError, match="nokit"):
        spice.models("nokit")


def test_fit_command_refuses_nokit(tmp_path, capsys):
    assert cli.main(["fit", "--kit", "nokit", "--corner", "tt_27c", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_corner_name_garbled():
    with pytest.raises(ValueError):
        sweep.Corner.parse("tt27")
    with pytest.raises(ValueError):
        sweep.Corner.parse("tt_25c")


def test_ngspice_error_fails(tmp_path):
    deck = "bad\n.lib cornerMOSlv.lib mos_tt\n.control\nop\nwrdata out.txt v(nothere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["out.txt"])


def test_ngspice_without_output_fails(tmp_path):
    deck = "quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="wrote no out.txt"):
        spice.run(deck, tmp_path, ["out.txt"])


def test_ngspice_exit_status_fails(tmp_path):
    deck = "status\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(deck, tmp_path, [])


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("empty\n.end\n", tmp_path, [])


def test_missing_fit_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no fit"):
        fit.load(tmp_path, [sweep.Corner("tt", 27)])


def stored(fits, tmp_path, change):
    """A copy of the tt_27c fit, changed by change(text) and written to tmp_path."""
    text = json.dumps(fits["tt_27c"])
    (tmp_path / "tt_27c.json").write_text(change(text))
    return [sweep.Corner("tt", 27)]


def test_stored_fit_reads_back(fits, tmp_path):
    corners = stored(fits, tmp_path, lambda text: text)
    assert fit.load(tmp_path, corners)["tt_27c"] == fits["tt_27c"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:len(text) // 2], "not JSON"),
    (lambda text: "", "not JSON"),
    (lambda text: re.sub(r'"i0": [^,]+', '"i0": NaN', text, count=1), "not a finite number"),
    (lambda text: text.replace('"thermal_voltage": ', '"thermal_voltage": Infinity, "was": ', 1),
     "not a finite number"),
    (lambda text: text.replace('"nmos_w1_l10"', '"nmos_w1_l11"'), "lacks the devices nmos_w1_l10"),
    (lambda text: text.replace('"corner": "tt_27c"', '"corner": "tt_80c"'), "holds the fit of tt_80c"),
    (lambda text: text.replace('"specific_current"', '"current"'), "garbled model"),
    (lambda text: re.sub(r'"vth": ([^,]+)', r'"vth": "\1"', text, count=1), "not a number"),
    (lambda text: re.sub(r'"knee": [^,]+', '"knee": null', text, count=1), "not a number"),
    (lambda text: text.replace('"gate_ic_limit"', '"limit"'), "lacks a model or a check"),
    (lambda text: text.replace('"fingerprint"', '"print"'), "lacks one of"),
    (lambda text: text.replace('"leakage": [', '"leakage": ["x", ', 1), "drain leakage"),
    (lambda text: re.sub(r'"leakage": \[[^\]]*\]', '"leakage": [1e-13]', text, count=1), "drain leakage"),
    (lambda text: text.replace('"attempts"', '"tries"', 1), "attempt"),
])
def test_garbled_fit_fails(fits, tmp_path, change, message):
    corners = stored(fits, tmp_path, change)
    with pytest.raises(fit.FitError, match=message):
        fit.load(tmp_path, corners)


def test_stale_fit_fails(fits, tmp_path):
    corners = stored(fits, tmp_path, lambda text: text.replace(fit.fingerprint(), "0" * 16))
    with pytest.raises(fit.FitError, match="other sources"):
        fit.load(tmp_path, corners)
    assert fit.load(tmp_path, corners, fresh=False)


def test_fit_without_current_fails(sweeps):
    broken = {name: {device: dict(table) for device, table in data.items()}
              for name, data in sweeps["tt_27c"].items()}
    for name in broken:
        broken[name]["nmos_w1_l10"]["ids"] = np.zeros_like(broken[name]["nmos_w1_l10"]["ids"])
    with pytest.raises(fit.FitError, match="carry current"):
        fit.fit_device("nmos_w1_l10", broken, UT27, 0.1)


# the sweeps themselves

def test_one_deck_sweeps_both_types_the_right_way(tmp_path):
    devices = [sweep.Geometry("nmos", 1.0, 10.0), sweep.Geometry("pmos", 1.0, 10.0)]
    data = sweep.run(sweep.Corner("tt", 27), tmp_path, devices=devices)
    for name in ("nmos_w1_l10", "pmos_w1_l10"):
        table = data["vgs_vds"][name]
        strong = np.argmax(np.isclose(table["vgs"], 0.5) & np.isclose(table["vds"], 0.5))
        weak = np.argmax(np.isclose(table["vgs"], 0.1) & np.isclose(table["vds"], 0.5))
        assert table["ids"][strong] > 100 * table["ids"][weak] > 0
        body = data["vgs_vbs"][name]
        forward = np.argmax(np.isclose(body["vgs"], 0.1) & np.isclose(body["vbs"], 0.25))
        reverse = np.argmax(np.isclose(body["vgs"], 0.1) & np.isclose(body["vbs"], -0.25))
        assert body["ids"][forward] > 2 * body["ids"][reverse]
    assert (tmp_path / "deck.sp").read_text().count(".lib cornerMOSlv.lib mos_tt") == 1


# the fits against ngspice, recomputed from the sweeps at every corner

def recomputed(fits, sweeps, name):
    result = fits[name]
    ut = result["thermal_voltage"]
    devices = {}
    for device, entry in result["devices"].items():
        sub, model = fit.models(result, device)
        data = {s: sweeps[name][s][device] for s in sweeps[name]}
        devices[device] = dict(entry, checks=check.device(sub, model, data, ut))
    return dict(result, devices=devices)


@pytest.mark.parametrize("name", CORNERS)
def test_fit_checks_pass_or_stand_listed(fits, sweeps, name):
    again = recomputed(fits, sweeps, name)
    listed = {k: v for k, v in rows(PENDING.read_text()).items() if k.endswith(f"_fit_{name}")}
    found = summary.misses({name: again})
    assert set(listed) == set(found), "each model miss has its row, and each row is a miss"
    for key, text in found.items():
        assert listed[key].startswith(text), f"{key} gives another figure than the fit"


def test_every_model_row_names_a_corner():
    for key in rows(PENDING.read_text()):
        if key.startswith("joltune:model:"):
            assert key.rsplit("_fit_", 1)[-1] in CORNERS, key


@pytest.mark.parametrize("name", CORNERS)
def test_one_wide_fit_does_not_serve_the_narrow_device(fits, name):
    # the case for fits per width: a W = 1 um fit scaled to 0.15 um misses the gate voltage
    for device, entry in fits[name]["devices"].items():
        if entry["width"] == min(sweep.WIDTHS):
            assert abs(entry["checks"]["gate_mv_from_wide"]) > check.GATE_MV, device


def test_refit_reproduces_the_stored_fit(fits, sweeps):
    result = fits["tt_27c"]
    sub, model = fit.fit_device("pmos_w0.15_l10", sweeps["tt_27c"], result["thermal_voltage"], 0.015)
    stored = result["devices"]["pmos_w0.15_l10"]
    for kind, again in (("subthreshold", sub), ("all_region", model)):
        values = as_dict(again)
        for key, value in stored[kind].items():
            if key == "body":
                for part, number in value.items():
                    assert values["body"][part] == pytest.approx(number, rel=1e-6, abs=1e-12), (kind, part)
            else:
                assert values[key] == pytest.approx(value, rel=1e-6), (kind, key)


def test_fit_files_name_their_corner_and_kit(fits):
    for name, result in fits.items():
        assert result["corner"] == name and result["kit"] == "ihp-sg13g2"
        assert len(result["devices"]) == len(sweep.geometries())
        assert result["range"]["inversion"][1] == fit.STRONG
        assert result["fingerprint"] == fit.fingerprint() and result["ngspice"].startswith("ngspice-")
        json.dumps(result)


# the device study

def test_study_derived_row_follows_eq_14(fits):
    from joltune.model import study
    result = fits["tt_27c"]
    row = dict(zip(["process", "temperature", "a0", "limit", "vdsat", "vdsat_dibl", "vdsat_1", "crossover",
                    "underdrive", "vdd_min"], study.derived_row(result, "nmos_w1_l10")))
    _, model = fit.models(result, "nmos_w1_l10")
    vdsat, underdrive = float(row["vdsat"]), float(row["underdrive"])
    assert underdrive > 0
    assert 0 < float(row["vdsat_dibl"]) <= vdsat
    assert float(row["vdd_min"]) == pytest.approx(1e3 * model.vth - underdrive + 2 * vdsat, abs=0.15)


def test_study_refuses_a_stale_fit(fits, tmp_path, capsys):
    for name, result in fits.items():
        text = json.dumps(result)
        if name == "ss_80c":
            text = text.replace(fit.fingerprint(), "0" * 16)
        (tmp_path / f"{name}.json").write_text(text)
    assert cli.main(["study", "--fits", str(tmp_path), "--doc", str(tmp_path / "doc")]) == 1
    assert "ss_80c.json was fitted by other sources" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "device_model.rst").exists()


def test_study_writes_its_page(fits, tmp_path):
    from joltune.model import study
    study.write(FITS, tmp_path)
    text = (tmp_path / "device_model.rst").read_text()
    for title in ("Fitted parameters", "Derived figures", "Checks against ngspice", "Misses"):
        assert f"\n{title}\n" in text
    assert (tmp_path / "device_model" / "a0_vds.png").stat().st_size > 0


# the drain leakage of the all-region model and its gain check

def leaky_table(leakage, specific=1e-18, n=1.3):
    """A Vgs by Vds sweep on the fit's grid whose gds is the channel's own slope plus leakage(Vdg)."""
    vgs, vds = np.meshgrid(sweep.grid(*sweep.VGS), sweep.grid(*sweep.VDS))
    ids = specific * np.exp(vgs / (n * UT27)) * triode(vds, UT27)
    gds = specific * np.exp(vgs / (n * UT27)) * np.exp(-vds / UT27) / UT27 + leakage(vds - vgs)
    return {"vgs": vgs.ravel(), "vds": vds.ravel(), "ids": ids.ravel(), "gds": gds.ravel()}


def test_drain_leakage_recovers_its_table():
    from joltune.model.device import LEAKAGE_VDG
    leakage = lambda vdg: 2e-13 * np.exp(vdg / 0.5)
    found = fit.drain_leakage(leaky_table(leakage))
    assert len(found) == len(LEAKAGE_VDG)
    assert np.allclose(found, leakage(np.array(LEAKAGE_VDG)), rtol=0.01)


def test_drain_leakage_refuses_a_sweep_off_its_grid():
    table = leaky_table(lambda vdg: 1e-13 + 0 * vdg)
    with pytest.raises(fit.FitError, match="grid"):
        fit.drain_leakage(dict(table, vgs=table["vgs"] + 0.003))
    with pytest.raises(fit.FitError, match="points"):
        fit.drain_leakage({key: value[:-1] for key, value in table.items()})


def test_all_region_gds_with_leakage_hand_calculation():
    # deep weak inversion at Vds 0.25 V, 27 C: channel gds/ID = lambda_D / (n UT) + exp(-Vds / UT) / UT
    # = 0.01 / (1.25 * 0.025865) + 6.33e-5 / 0.025865 = 0.3093 + 0.0024 = 0.3117 /V. The drive is
    # (-0.3 + 0.01 * 0.25) / (1.25 UT) = -9.2017, so qf = 1.0085e-4 and ID = 1e-7 (qf^2 + qf) = 1.0086e-11 A,
    # and 1 pS of leakage adds 1e-12 / 1.0086e-11 = 0.0991 /V
    body = Body(0.0, 0.0, 0.3, 2 * 1.25 * UT27)
    model = AllRegion(1e-7, 0.3, 1.25, 0.01, body)
    leaky = AllRegion(1e-7, 0.3, 1.25, 0.01, body, tuple(1e-12 for _ in range(15)))
    assert model.small_signal(0.0, 0.25, 0.0, UT27)[2] == pytest.approx(0.3117, rel=2e-3)
    assert leaky.small_signal(0.0, 0.25, 0.0, UT27)[2] == pytest.approx(0.3117 + 0.0991, rel=2e-3)
    assert leaky.small_signal(0.0, 0.25, 0.0, UT27)[0] == model.small_signal(0.0, 0.25, 0.0, UT27)[0]


def test_leakage_is_interpolated_in_log_and_held_past_its_ends():
    from joltune.model.device import LEAKAGE_VDG, log_interpolate
    values = [1e-13 * 2 ** k for k in range(len(LEAKAGE_VDG))]
    # halfway between 2 and 4 units in log is 2 sqrt(2) units
    assert log_interpolate(LEAKAGE_VDG, values, 0.075) == pytest.approx(2 * math.sqrt(2) * 1e-13, rel=1e-9)
    assert log_interpolate(LEAKAGE_VDG, values, -0.3) == pytest.approx(1e-13)
    assert log_interpolate(LEAKAGE_VDG, values, 0.9) == pytest.approx(values[-1])


def test_drain_leakage_against_the_terminal_current(fits, tmp_path):
    # the table stands for a real conductance: a second run with the pmos held off (Vsg = -0.2 V, so the
    # channel carries none of it) gives the slope of its drain terminal current at Vsd = 0.2 V
    deck = "\n".join([
        "terminal conductance", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
        "vg gp 0 0.2", "vd dp 0 -0.2", "xd dp gp 0 0 sg13_lv_pmos w=1u l=10u",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "dc vd -0.19 -0.21 -0.02",
        "wrdata out.txt i(vd)", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, ["out.txt"])
    currents = spice.read_table(tmp_path / "out.txt", ["i(vd)"], 2)["i(vd)"]
    measured = abs(currents[1] - currents[0]) / 0.02
    _, model = fit.models(fits["tt_27c"], "pmos_w1_l10")
    assert model.drain_leakage(-0.2, 0.2) == pytest.approx(measured, rel=0.2)
    assert 0.1e-12 < measured < 1e-12


def region_gain_table(model, scale):
    """ngspice's gm and gds as the model gives them, with gds scaled by scale at IC 0.001 only."""
    vgs, vds = np.meshgrid(sweep.grid(*sweep.VGS), sweep.grid(*sweep.VDS))
    vgs, vds = vgs.ravel(), vds.ravel()
    # the deepest points carry no current in double precision, and the check leaves them out
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id, _, gds_id = model.small_signal(vgs, vds, 0.0, UT27)
    current = model.current(vgs, vds, 0.0, UT27)
    target = model.gate_voltage(1e-3, 0.3, 0.0, UT27)
    picked = np.isclose(vgs, vgs[np.argmin(np.abs(vgs - target))])
    with np.errstate(invalid="ignore"):
        return {"vgs_vds": {"vgs": vgs, "vds": vds, "gm": gm_id * current,
                            "gds": gds_id * current * np.where(picked, scale, 1.0)}}


def test_region_gain_hand_calculation():
    model = AllRegion(1e-7, 0.3, 1.25, 0.01, Body(0.0, 0.0, 0.3, 2 * 1.25 * UT27))
    found = check.region_gain(model, region_gain_table(model, 1.0), UT27)
    assert found["worst_db"] == pytest.approx(0.0, abs=1e-9) and found["least_db"] == pytest.approx(0.0, abs=1e-9)
    # ngspice's gds twice the model's near IC 0.001: the model overstates the gain by 20 log 2 = 6.02 dB there
    found = check.region_gain(model, region_gain_table(model, 2.0), UT27)
    assert found["worst_db"] == pytest.approx(6.02, abs=0.01)
    assert found["weak_db"] == pytest.approx(6.02, abs=0.01)
    assert found["ic"] == pytest.approx(1e-3, rel=0.5)
    # and half of it: the model understates, which is the least error and no worst
    found = check.region_gain(model, region_gain_table(model, 0.5), UT27)
    assert found["least_db"] == pytest.approx(-6.02, abs=0.01) and found["worst_db"] == pytest.approx(0, abs=1e-9)


def test_region_gain_holds_to_the_fitted_range():
    model = AllRegion(1e-7, 0.3, 1.25, 0.01, Body(0.0, 0.0, 0.3, 2 * 1.25 * UT27))
    table = region_gain_table(model, 1.0)["vgs_vds"]
    # ngspice's gain far below the model's everywhere but just below LEAST_IC, and far above just there
    ic = model.inversion(table["vgs"], table["vds"], 0.0, UT27)
    below = (ic < check.LEAST_IC) & (ic > check.LEAST_IC / 3)
    assert below.any()
    found = check.region_gain(model, {"vgs_vds": dict(table, gds=table["gds"] * np.where(below, 1e3, 1.0))}, UT27)
    assert found["worst_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["ic"] >= check.LEAST_IC
    above = (ic >= check.LEAST_IC) & (ic < 3 * check.LEAST_IC)
    found = check.region_gain(model, {"vgs_vds": dict(table, gds=table["gds"] * np.where(above, 1e3, 1.0))}, UT27)
    assert found["worst_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("errors, expected", [([1.0, 4.0, -9.0], 4.0), ([-9.0, 4.0, 1.0], 4.0)])
def test_region_gain_takes_the_greatest_in_both_orders(errors, expected):
    points = {"ic": [1e-3, 1e-4, 0.5], "vgs": [0.1, 0.0, 0.3], "vds": [0.2] * 3, "error": errors}
    found = check.greatest(points)
    assert found["worst_db"] == expected and found["least_db"] == -9.0 and found["ic"] == 1e-4


@pytest.mark.parametrize("points", [
    {"ic": [1e-3, 0.5], "vgs": [0, 0], "vds": [0.2, 0.2], "error": [1.0, float("nan")]},
    {"ic": [1e-3, 2e-3], "vgs": [0, 0], "vds": [0.2, 0.2], "error": [1.0, 2.0]},
    {"ic": [], "vgs": [], "vds": [], "error": []}])
def test_region_gain_refuses_nan_and_a_missing_side(points):
    with pytest.raises(check.CheckError):
        check.greatest(points)


def test_greatest_device_in_both_orders():
    entries = [("a", {"x": -9.0}), ("b", {"x": 2.5})]
    assert summary.greatest_device(entries, lambda e: e["x"]) == ("b", 2.5)
    assert summary.greatest_device(entries[::-1], lambda e: e["x"]) == ("b", 2.5)


def test_sizer_refuses_a_device_just_below_the_fitted_range(fits):
    from joltune.size.devices import Devices, SizeError
    from joltune.size.netlist import Size
    devices = Devices(fits["tt_27c"], "tt_27c")
    size = Size("pmos", 1, 10)
    _, model = fit.models(fits["tt_27c"], "pmos_w1_l10")
    ut = fits["tt_27c"]["thermal_voltage"]
    assert fits["tt_27c"]["range"]["inversion"] == [check.LEAST_IC, check.STRONG]
    for factor, refused in ((0.98, True), (1.02, False)):
        vgs = model.gate_voltage(factor * check.LEAST_IC, 0.3, 0.0, ut)
        current = float(model.current(vgs, 0.3, 0.0, ut))
        if refused:
            with pytest.raises(SizeError, match="below the fitted range"):
                devices.gate("mp", size, current, 0.3, 0.0)
            with pytest.raises(SizeError, match="below the fitted range"):
                devices.point("mp", size, vgs, 0.3, 0.0)
        else:
            assert devices.gate("mp", size, current, 0.3, 0.0) == pytest.approx(vgs, abs=1e-6)
            assert devices.point("mp", size, vgs, 0.3, 0.0)["ic"] > check.LEAST_IC


def test_sizer_scales_the_leakage_with_parallel_devices(fits):
    from joltune.size.devices import Devices
    from joltune.size.netlist import Size
    devices = Devices(fits["tt_27c"], "tt_27c")
    one = devices.model("mp", Size("pmos", 1, 10))
    four = devices.model("mp", Size("pmos", 1, 10, 1, 4))
    assert four.drain_leakage(0.0, 0.2) == pytest.approx(4 * one.drain_leakage(0.0, 0.2))


# the attempts at the eq. 9 gain

def test_gain_attempt_recovers_dibl():
    # eq. 9 points of n 1.4, lambda_D 0.002 at 27 C: the fit over 0.25 to 0.5 V gives lambda_D back
    vds = np.array(check.GAIN_VDS)
    simulated = 20 * np.log10(intrinsic_gain(vds, 1.4, 0.002, UT27))
    points = [[v, 0.0, s, 0.0] for v, s in zip(vds, simulated)]
    found = check.attempts(points, 1.4, 0.01, UT27)
    assert found["gain"]["dibl"] == pytest.approx(0.002, rel=1e-3)
    assert found["gain"]["worst_db"] == pytest.approx(0.0, abs=1e-3)
    # lambda_D = 0 at 0.15 V: A0 = (exp(0.15 / UT) - 1) / n = (330.09 - 1) / 1.4 = 235.06, 47.42 dB, against
    # eq. 9 with 0.002: (1 - 0.0030295) / (1.4 (0.0014286 + 0.9985714 * 0.0030295)) = 159.89, 44.08 dB
    assert found["zero"]["errors"][2] == pytest.approx(47.42 - 44.08, abs=0.02)
    assert found["log_id"]["dibl"] == 0.01 and found["log_id"]["worst_db"] < 0


def test_gain_attempt_of_no_dibl_when_none_fits_better():
    # ngspice above what eq. 9 allows at every Vds: lambda_D = 0 comes closest
    vds = np.array(check.GAIN_VDS)
    simulated = 20 * np.log10(intrinsic_gain(vds, 1.4, 0.0, UT27)) + 10
    found = check.attempts([[v, 0.0, s, 0.0] for v, s in zip(vds, simulated)], 1.4, 0.01, UT27)
    assert found["gain"]["dibl"] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_best_attempt_in_both_orders(order):
    def entry(log_id, gain, zero):
        return {"checks": {"gain": {"attempts": {"log_id": {"worst_db": log_id}, "gain": {"worst_db": gain},
                                                 "zero": {"worst_db": zero}}}}}
    entries = [("a", entry(-10.0, -6.0, 40.0)), ("b", entry(-3.0, -7.5, 9.0))][::order]
    assert summary.best_attempt(entries) == ("gain", ("b", -7.5))


# the region check's body biases

def test_region_check_includes_half_the_supply_as_body_bias():
    # fresh=False, so that a scratch edit of the check does not set off a refit
    result = fit.load(FITS, [sweep.Corner("tt", 27)], fresh=False)["tt_27c"]
    data = sweep.load(FITS / "runs" / "tt_27c")
    _, model = fit.models(result, "nmos_w1_l10")
    found = check.region(model, {name: data[name]["nmos_w1_l10"] for name in data}, result["thermal_voltage"])
    biases = sorted({round(point["vbs"], 6) for point in found["points"]})
    assert biases == [0.0, sweep.VDD / 2]


# a fit that fails, and progress

def earlier_fit(folder):
    """A fit folder as an earlier good fit left it: a fit file, its run and its stamp."""
    (folder / "runs" / "tt_27c").mkdir(parents=True)
    (folder / "runs" / "tt_27c" / "vgs_vds.txt").write_text("earlier sweep\n")
    (folder / "tt_27c.json").write_text("earlier fit\n")
    (folder / ".fitted-ihp-sg13g2").write_text("")
    return snapshot(folder)


def snapshot(folder):
    return {str(path.relative_to(folder)): path.read_text() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


def test_fit_of_nokit_leaves_the_earlier_fit(tmp_path):
    folder = tmp_path / "fit"
    before = earlier_fit(folder)
    assert cli.main(["fit", "--kit", "nokit", "--corner", "tt_27c", "--corner", "ss_80c", "--out", str(folder)]) == 1
    assert snapshot(folder) == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["fit"]


def test_fit_that_fails_midway_leaves_the_earlier_fit(tmp_path, monkeypatch):
    folder = tmp_path / "fit"
    before = earlier_fit(folder)

    def job(work):
        corner, run, kit = work
        run.mkdir(parents=True, exist_ok=True)
        (run / "vgs_vds.txt").write_text("new sweep\n")
        if corner.name == "ss_80c":
            raise spice.SpiceError(f"ngspice exited with 1 in {run}")
        return {"corner": corner.name}

    monkeypatch.setattr(fit, "corner_job", job)
    with pytest.raises(spice.SpiceError):
        fit.run([sweep.Corner("tt", 27), sweep.Corner("ss", 80)], folder, workers=1)
    assert snapshot(folder) == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["fit"]


def test_make_fit_of_nokit_keeps_the_stamp(tmp_path):
    import shutil
    import subprocess
    from conftest import ROOT
    shutil.copy2(ROOT / "Makefile", tmp_path)
    shutil.copy2(ROOT / "requirements.txt", tmp_path)
    shutil.copytree(ROOT / "joltune", tmp_path / "joltune", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "installed").write_text("")
    before = earlier_fit(tmp_path / "build" / "fit")
    result = subprocess.run(["make", "fit", "PDK=nokit", f"VENV={ROOT / '.venv'}",
                             f"SETUP={tmp_path / 'installed'}"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert snapshot(tmp_path / "build" / "fit") == before
    assert sorted(p.name for p in (tmp_path / "build").iterdir()) == ["fit"]


def test_fit_reports_each_corner_as_it_is_done(tmp_path, monkeypatch):
    def job(work):
        corner, run, kit = work
        run.mkdir(parents=True)
        return {"corner": corner.name}

    monkeypatch.setattr(fit, "corner_job", job)
    lines = []
    corners = [sweep.Corner("tt", 27), sweep.Corner("ss", 80)]
    fit.run(corners, tmp_path / "fit", workers=1, report=lines.append)
    assert lines == ["tt_27c done, 1 of 2", "ss_80c done, 2 of 2"]
    assert sorted(p.name for p in (tmp_path / "fit").iterdir()) == ["runs", "ss_80c.json", "tt_27c.json"]


def test_fit_command_prints_progress(fits, tmp_path, monkeypatch, capsys):
    def job(work):
        corner, run, kit = work
        run.mkdir(parents=True)
        return json.loads(json.dumps(fits[corner.name]))

    monkeypatch.setattr(fit, "corner_job", job)
    assert cli.main(["fit", "--corner", "ss_80c", "--out", str(tmp_path), "--workers", "1"]) == 0
    captured = capsys.readouterr()
    assert captured.err.splitlines() == ["ss_80c done, 1 of 1"]
    assert "ss_80c   pmos" in captured.out


def test_study_names_each_file_it_writes(fits, tmp_path, capsys):
    assert cli.main(["study", "--fits", str(FITS), "--doc", str(tmp_path)]) == 0
    written = [line.removeprefix("joltune study: wrote ") for line in capsys.readouterr().out.splitlines()]
    expected = [tmp_path / "device_model" / "a0_vds.png", tmp_path / "device_model" / "cascode.png",
                tmp_path / "device_model.rst"]
    assert sorted(written) == sorted(str(path) for path in expected)
    assert all(path.stat().st_size > 0 for path in expected)
