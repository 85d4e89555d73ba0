import json
import math

import numpy as np
import pytest

from joltune import cli, spice
from joltune.kit import KitError
from joltune.model import check, fit, summary, sweep
from joltune.model.device import (AllRegion, Body, cascode_margin_db, crossover, intrinsic_gain,
                                  saturation_voltage, thermal_voltage, triode, vdd_min)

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


def synthetic(gain_n, gain_p, gate_p, region_p=-0.02):
    devices = {}
    for kind, gain in (("nmos", gain_n), ("pmos", gain_p)):
        for width in sweep.WIDTHS:
            devices[f"{kind}_w{width:g}_l10"] = {
                "type": kind, "width": width,
                "checks": {"gain": {"worst_db": gain}, "region": {"worst_gm": 0.01,
                                                                    "worst_gmb": region_p if kind == "pmos" else -0.02},
                           "gate_mv": gate_p if kind == "pmos" else 1.0}}
    return {"devices": devices}


def test_misses_pick_the_worse_type_in_both_orders():
    found = summary.misses({"tt_27c": synthetic(-4.0, 6.5, 5.1), "ss_0c": synthetic(7.5, -3.5, 4.9)})
    assert "+6.5 dB" in found["joltune:model:gain_fit_tt_27c"]
    assert "+7.5 dB" in found["joltune:model:gain_fit_ss_0c"]
    assert "joltune:model:narrow_fit_tt_27c" in found
    assert "joltune:model:narrow_fit_ss_0c" not in found
    assert not any("region_fit" in key for key in found)


def test_limits_just_inside_and_just_past():
    found = summary.misses({"tt_27c": synthetic(2.99, -2.99, -4.99, -0.099),
                            "ff_80c": synthetic(3.01, 0.0, -5.01, 0.101)})
    assert set(found) == {"joltune:model:gain_fit_ff_80c", "joltune:model:narrow_fit_ff_80c",
                          "joltune:model:region_fit_ff_80c"}
    assert "+10.1%" in found["joltune:model:region_fit_ff_80c"]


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
    assert model.specific_current == pytest.approx(stored["all_region"]["specific_current"], rel=1e-6)
    assert sub.dibl == pytest.approx(stored["subthreshold"]["dibl"], rel=1e-6)


def test_fit_files_name_their_corner_and_kit(fits):
    for name, result in fits.items():
        assert result["corner"] == name and result["kit"] == "ihp-sg13g2"
        assert len(result["devices"]) == len(sweep.geometries())
        assert result["range"]["inversion"][1] == fit.STRONG
        json.dumps(result)
