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


def synthetic(gain_n, gain_p, gate_p, region_p=-0.02, sub_p=0.03):
    devices = {}
    for kind, gain in (("nmos", gain_n), ("pmos", gain_p)):
        for width in sweep.WIDTHS:
            devices[f"{kind}_w{width:g}_l10"] = {
                "type": kind, "width": width,
                "checks": {"subthreshold": sub_p if kind == "pmos" else 0.01,
                           "gain": {"worst_db": gain},
                           "region": {"worst_gm": 0.01, "worst_gmb": region_p if kind == "pmos" else -0.02},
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


def test_limits_just_inside_and_just_past():
    found = summary.misses({"tt_27c": synthetic(2.99, -2.99, -4.99, -0.099, -0.099),
                            "ff_80c": synthetic(3.01, 0.0, -5.01, 0.101, 0.101),
                            "ss_0c": synthetic(-3.01, 0.0, 0.0, -0.101, -0.101)})
    assert set(found) == {f"joltune:model:{check}_fit_{corner}" for corner in ("ff_80c", "ss_0c")
                          for check in ("gain", "region", "subthreshold")} | {"joltune:model:narrow_fit_ff_80c"}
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
