import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from joltune import bench, trim
from joltune.model.device import saturation_voltage, thermal_voltage

from conftest import FITS, ROOT, corner_header, figures, tolerance

CASES = ROOT / "tests" / "cases"
STUB = CASES / "ota_stub.spice"
SIZING = CASES / "ota_stub.json"
CODES = CASES / "ota_codes.csv"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
UT27 = thermal_voltage(27)
OP_FIGURES = ["idd_na", "vout_mv", "vos_mv", "va_mv", "vx_mv", "vy_mv", "vds_margin_mv"]
AC_FIGURES = ["gain_db", "gbw_khz", "pm_deg", "gain_inp_db", "gbw_inp_khz", "pm_inp_deg", "gain_inn_db",
              "gbw_inn_khz", "pm_inn_deg"]

TABLE = """# generator: tests/test_bench.py
corner,process,temp,vdd,code
tt_27c_500mv,tt,27,0.5,3
ss_80c_475mv,ss,80,0.475,6
ff_0c_525mv,ff,0,0.525,0
"""


def table_file(folder, text, name="codes.csv"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# trim code lookup

@pytest.mark.parametrize("name, process, temp, vdd, code", [("tt_27c_500mv", "tt", 27, 0.5, 3),
                                                             ("ss_80c_475mv", "ss", 80, 0.475, 6),
                                                             ("ff_0c_525mv", "ff", 0, 0.525, 0)])
def test_name_and_point_give_one_code(tmp_path, name, process, temp, vdd, code):
    table = trim.read_codes(table_file(tmp_path, TABLE))
    assert trim.code_for(table, corner=name) == code
    assert trim.code_for(table, process=process, temp=temp, vdd=vdd) == code
    assert trim.code_for(table, name, process, str(temp), str(vdd)) == code


def test_fixture_table_holds_every_corner_of_the_limits():
    table = trim.read_codes(CODES)
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    assert len(corners) == 45
    for corner in corners:
        by_name = trim.code_for(table, corner=corner["name"])
        assert by_name == trim.code_for(table, process=corner["process"], temp=corner["temp"], vdd=corner["vdd"])


def test_vdd_matches_within_a_microvolt(tmp_path):
    table = trim.read_codes(table_file(tmp_path, TABLE))
    assert trim.code_for(table, process="tt", temp=27, vdd=0.5 + 0.9e-6) == 3
    assert trim.code_for(table, process="ss", temp=80, vdd=0.475 - 0.9e-6) == 6
    for vdd in (0.5 + 1.1e-6, 0.5 - 1.1e-6):
        with pytest.raises(trim.TrimError):
            trim.code_for(table, process="tt", temp=27, vdd=vdd)


def test_missing_corner_fails_naming_it(tmp_path):
    table = trim.read_codes(table_file(tmp_path, TABLE))
    with pytest.raises(trim.TrimError, match="fs_80c_475mv"):
        trim.code_for(table, corner="fs_80c_475mv")
    with pytest.raises(trim.TrimError, match="fs, 80 C, 0.475 V"):
        trim.code_for(table, process="fs", temp=80, vdd=0.475)


def test_name_and_point_that_disagree_fail(tmp_path):
    table = trim.read_codes(table_file(tmp_path, TABLE))
    with pytest.raises(trim.TrimError, match="tt_27c_500mv"):
        trim.code_for(table, "tt_27c_500mv", "ss", 80, 0.475)
    with pytest.raises(trim.TrimError):
        trim.code_for(table, "tt_27c_500mv", "tt", 27, None)
    with pytest.raises(trim.TrimError):
        trim.code_for(table)
    with pytest.raises(trim.TrimError):
        trim.code_for(table, process="tt", temp="warm", vdd=0.5)


GARBLED = {
    "no comment line": "corner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,3\n",
    "empty comment": "#\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,3\n",
    "bad header": "# t\ncorner,process,temperature,vdd,code\ntt_27c_500mv,tt,27,0.5,3\n",
    "columns swapped": "# t\ncorner,process,vdd,temp,code\ntt_27c_500mv,tt,0.5,27,3\n",
    "no header": "# t\n",
    "code 8": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,8\n",
    "code -1": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,-1\n",
    "repeated corner": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,3\ntt_27c_500mv,tt,27,0.5,3\n",
    "name and temp": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,80,0.5,3\n",
    "name and vdd": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.525,3\n",
    "name and process": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,ss,27,0.5,3\n",
    "unknown process": "# t\ncorner,process,temp,vdd,code\nxx_27c_500mv,xx,27,0.5,3\n",
    "text temp": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,warm,0.5,3\n",
    "text vdd": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,half,3\n",
    "fractional code": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,3.0\n",
    "short line": "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5\n",
    "empty file": "",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, case):
    with pytest.raises(trim.TrimError):
        trim.read_codes(table_file(tmp_path, GARBLED[case]))


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.read_codes(tmp_path / "none.csv")


def test_code_pins():
    assert trim.pins(0) == ["vss", "vss", "vss"]
    assert trim.pins(1) == ["vdd", "vss", "vss"]
    assert trim.pins(6) == ["vss", "vdd", "vdd"]
    for code in (-1, 8):
        with pytest.raises(trim.TrimError):
            trim.pins(code)


# Vds margin

@pytest.mark.parametrize("margins", [{"Mn3": 0.031, "Mp4": 0.052}, {"Mp4": 0.052, "Mn3": 0.031}])
def test_least_margin_in_both_orders(margins):
    assert bench.least_margin(margins) == ("Mn3", 0.031)


@pytest.mark.parametrize("margins", [{"Mn3": -0.004, "Mp4": 0.002}, {"Mp4": 0.002, "Mn3": -0.004}])
def test_least_margin_below_zero_in_both_orders(margins):
    assert bench.least_margin(margins) == ("Mn3", -0.004)


def test_no_stacked_device_fails():
    with pytest.raises(bench.BenchError):
        bench.least_margin({})


def test_inversion_hand_calculation():
    # n 1.2 at 27 C, IC 3: gm/ID = 2 / (1.2 UT (1 + sqrt(13))) = 13.9912 /V
    assert bench.inversion(13.991229844684042, 1.2, UT27) == pytest.approx(3.0, rel=1e-9)
    # at or past 1 / (n UT) the device is taken as weak
    assert bench.inversion(1 / (1.2 * UT27), 1.2, UT27) == 0.0
    assert bench.inversion(1.1 / (1.2 * UT27), 1.2, UT27) == 0.0


def test_saturation_hand_calculation():
    # IC 3: qf 1.30278, qr 0.13246 (qr^2 + qr = 0.15), 2 (qf - qr) + ln(qf / qr) = 4.62665 UT
    assert bench.saturation(3.0, UT27) == pytest.approx(4.62665 * UT27, rel=1e-5)


def test_saturation_is_three_ut_in_weak_inversion():
    # UT ln 20 + 0.95 IC UT meets 3 UT near IC 0.0045
    for ic in (0.0, 1e-9, 1e-3):
        assert bench.saturation(ic, UT27) == 3 * UT27
    assert bench.saturation(0.01, UT27) == pytest.approx(saturation_voltage(0.01, UT27))
    assert bench.saturation(0.01, UT27) > 3 * UT27


@pytest.mark.parametrize("gm_id", [0.0, -1.0, math.nan])
def test_inversion_without_gm_fails(gm_id):
    with pytest.raises(bench.BenchError, match="gm/ID"):
        bench.inversion(gm_id, 1.2, UT27)


def test_a_device_with_current_and_no_gm_fails(fits):
    stack = [{"device": "Mn3", "type": "nmos", "instances": ["xmn3_1"], "drain": "a", "source": "vss"}]
    values = {"stack0_vds": 0.14, "stack0_ids": 4e-9, "stack0_gm": 0.0, "stack0_gds": 1e-7, "stack0_gmb": 2e-8,
              "stack0_w": 1e-6, "stack0_l": 5e-6}
    with pytest.raises(bench.BenchError, match="Mn3: xmn3_1: gm/ID is 0"):
        bench.margins({"stack": stack}, values, fits["tt_27c"], UT27)


# the sizer writes a channel past 10 um as instances in series, so every instance lies on the fitted grid
@pytest.mark.parametrize("kind, width, length, geometry", [("nmos", 1.0, 10.0, "nmos_w1_l10"),
                                                           ("pmos", 0.15, 1.0, "pmos_w0.15_l1"),
                                                           ("nmos", 0.5, 3.0, "nmos_w0.3_l2")])
def test_slope_factor_of_the_nearest_fitted_geometry(fits, kind, width, length, geometry):
    fitted = fits["tt_27c"]
    assert bench.slope_factor(fitted, kind, width, length) == fitted["devices"][geometry]["all_region"]["n"]


@pytest.mark.parametrize("width, length", [(1.021, 5.0), (0.129, 5.0), (0.3, 10.011), (0.3, 0.989)])
def test_slope_factor_outside_the_fitted_grid_fails(fits, width, length):
    with pytest.raises(bench.BenchError, match="outside the fitted"):
        bench.slope_factor(fits["tt_27c"], "pmos", width, length)


@pytest.mark.parametrize("width, length, geometry", [(1.019, 5.0, "pmos_w1_l5"), (0.131, 5.0, "pmos_w0.15_l5"),
                                                     (0.3, 10.009, "pmos_w0.3_l10"), (0.3, 0.991, "pmos_w0.3_l1")])
def test_a_sample_moved_by_mismatch_takes_its_fitted_geometry(fits, width, length, geometry):
    # the kit's mismatch moves W by 4 nm and L by 2 nm at one sigma, and a sample prints the size it ran at
    fitted = fits["tt_27c"]
    assert bench.slope_factor(fitted, "pmos", width, length) == fitted["devices"][geometry]["all_region"]["n"]


# well junctions and pins

def test_junctions_of_the_stub_wells():
    sizing = bench.load_sizing(SIZING)
    assert bench.junctions(sizing) == ["xisolbox_n1a inp vdd vss isolbox w=5.2u l=14.1u",
                                       "xisolbox_n1b inn vdd vss isolbox w=5.2u l=14.1u",
                                       "xnwell_p1a inp vss ddnwpsub w=4u l=12u",
                                       "xnwell_p1b inn vss ddnwpsub w=4u l=12u"]


def test_a_well_on_an_inner_net_goes_inside_the_subcircuit(tmp_path):
    sizing = bench.load_sizing(SIZING)
    sizing["wells"][0]["net"] = "x"
    path = bench.with_junctions(STUB, bench.junctions(sizing), tmp_path)
    lines = path.read_text().splitlines()
    inside = lines.index("xisolbox_n1a x vdd vss isolbox w=5.2u l=14.1u")
    assert lines[inside + 4].lower().startswith(".ends")
    assert lines.index(next(line for line in lines if line.lower().startswith(".subckt ota "))) < inside


@pytest.mark.parametrize("text, message", [("* nothing\n", "0 subcircuits"),
                                           (".subckt ota a b\nr1 a b 1\n", "no .ends"),
                                           (".subckt ota a b\n.ends\n.subckt ota a b\n.ends\n", "2 subcircuits")])
def test_a_netlist_without_one_closed_ota_fails(tmp_path, text, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.with_junctions(netlist, ["r0 a b 1"], tmp_path / "run")


# end to end on the stub at tt, 27 C, 0.5 V

def environment(folder, netlist=STUB, **changes):
    folder = Path(folder)
    values = {"SIGNOFF_CORNER": "tt_27c_500mv", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "0.5",
              "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder / "run"),
              "SIGNOFF_HEADER": str(corner_header(folder)), "SIGNOFF_NETLIST": str(netlist)}
    values.update(changes)
    environ = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    return environ | values


def run_bench(kind, environ, codes=CODES, sizing=SIZING, fits=FITS):
    return subprocess.run([sys.executable, "-m", "joltune", "bench", kind, "--codes", str(codes),
                           "--sizing", str(sizing), "--fits", str(fits)],
                          cwd=ROOT, env=environ, capture_output=True, text=True)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, fits):
    done = {}
    for kind in ("op", "ac"):
        folder = tmp_path_factory.mktemp(kind)
        done[kind] = (run_bench(kind, environment(folder)), folder / "run")
    return done


def test_op_prints_its_figures(runs):
    result, folder = runs["op"]
    values = figures(result)
    assert list(values) == OP_FIGURES
    assert 5 < values["idd_na"] < 60
    assert values["vos_mv"] == pytest.approx(values["vout_mv"] - 250, abs=2e-3)
    assert 300 < values["vx_mv"] < 450
    report = json.loads((folder / "ota_op.json").read_text())
    least = min(device["margin"] for device in report["stack"])
    assert values["vds_margin_mv"] == pytest.approx(1e3 * least, abs=1e-3)
    assert [device["instance"] for device in report["stack"]] == ["xmp5_1", "xmp1", "xmp2", "xmn3_1", "xmn4_1"]


def test_vds_margin_hand_calculation(runs):
    # Mn3 from a to vss and Mp2 from x down to out, with the gm and ID that ngspice printed for the
    # source-end instance: sqrt(1 + 4 IC) = 2 / (n UT gm/ID) - 1, qr^2 + qr = 0.05 IC and
    # Vds,sat = UT (2 (qf - qr) + ln(qf / qr)), never below 3 UT; a swapped Vds misses by twice Vds
    result, folder = runs["op"]
    values = figures(result)
    printed = dict(re.findall(r"^(stack\d+_\w+) = (\S+)$", (folder / "ota_op.log").read_text(), re.MULTILINE))
    fitted = json.loads((FITS / "tt_27c.json").read_text())["devices"]
    report = {device["device"]: device for device in json.loads((folder / "ota_op.json").read_text())["stack"]}
    for device, index, vds, geometry in (("Mn3", 3, values["va_mv"] / 1e3, "nmos_w1_l5"),
                                         ("Mp2", 2, (values["vx_mv"] - values["vout_mv"]) / 1e3, "pmos_w0.15_l10")):
        gm, ids = float(printed[f"stack{index}_gm"]), float(printed[f"stack{index}_ids"])
        root = 2 / (fitted[geometry]["all_region"]["n"] * UT27 * gm / ids) - 1
        ic = (root ** 2 - 1) / 4
        forward, reverse = (root - 1) / 2, (math.sqrt(1 + 0.2 * ic) - 1) / 2
        vdsat = max(3 * UT27, UT27 * (2 * (forward - reverse) + math.log(forward / reverse)))
        assert 0 < vds < 0.5
        assert report[device]["margin"] == pytest.approx(vds - vdsat, abs=0.5e-3)


def test_op_deck_holds_the_code_and_the_junctions(runs):
    _, folder = runs["op"]
    deck = (folder / "ota_op.sp").read_text()
    assert deck.startswith("* ")
    assert "xdut inp out out iref vdd vdd vdd vdd vss ota" in deck
    assert "ota_with_junctions.spice" in deck
    assert "xisolbox_n1b inn vdd vss isolbox w=5.2u l=14.1u" in (folder / "ota_with_junctions.spice").read_text()
    assert "iref iref vss 5n" in deck


def test_ac_prints_its_figures(runs):
    values = figures(runs["ac"][0])
    assert list(values) == AC_FIGURES
    # the stub at tt_27c_500mv, from joltune bench ac at commit 0a9efcf
    expected = {"gain_db": 13.83, "gbw_khz": 2.478, "pm_deg": 101.5, "gain_inp_db": 13.89, "gbw_inp_khz": 2.494,
                "pm_inp_deg": 101.5, "gain_inn_db": 13.83, "gbw_inn_khz": 2.478, "pm_inn_deg": 101.6}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, **tolerance(name)), name


def test_gbw_hand_calculation(runs):
    # the stub's transconductance is the body transconductance of one pair device, so
    # GBW = gmb / (2 pi CL); its DC gain of about 5 moves the unity-gain point by 2% only
    report = json.loads((runs["op"][1] / "ota_op.json").read_text())
    pair = [device["gmb"] for device in report["stack"] if device["device"] in ("Mp1", "Mp2")]
    predicted = sum(pair) / len(pair) / (2 * math.pi * 1e-12) / 1e3
    assert figures(runs["ac"][0])["gbw_khz"] == pytest.approx(predicted, rel=0.2)


def test_supply_current_hand_calculation(runs):
    # iref and the tail Mp5 are the only paths from vdd; the junctions add pA
    report = json.loads((runs["op"][1] / "ota_op.json").read_text())
    tail = next(device["ids"] for device in report["stack"] if device["device"] == "Mp5")
    sizing = json.loads(SIZING.read_text())
    assert figures(runs["op"][0])["idd_na"] == pytest.approx(sizing["iref_na"] + 1e9 * tail, rel=0.01)


def test_code_reaches_the_trim_pins(tmp_path, fits):
    # code 0 switches in every diode leg of the stub, so the tail carries a quarter of iref
    codes = table_file(tmp_path, "# t\ncorner,process,temp,vdd,code\ntt_27c_500mv,tt,27,0.5,0\n")
    result = run_bench("op", environment(tmp_path), codes=codes)
    assert figures(result)["idd_na"] < 7.5
    assert "xdut inp out out iref vss vss vss vdd vss ota" in (tmp_path / "run" / "ota_op.sp").read_text()


def test_signoff_spiceinit_gives_the_same_figures(tmp_path, runs):
    # signoff points SPICE_USERINIT_DIR at a .spiceinit of its own, and none is written beside the deck then
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                "set numdgt=10"] + [f"osdi {path}" for path in sorted(pdk.glob("*.osdi"))]) + "\n")
    environ = environment(tmp_path, SPICE_USERINIT_DIR=str(init))
    result = run_bench("op", environ)
    assert not (tmp_path / "run" / ".spiceinit").exists()
    assert figures(result)["idd_na"] == pytest.approx(figures(runs["op"][0])["idd_na"], rel=1e-4)


# failures: each exits non-zero and prints no figure

def assert_fails(result, says):
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr


def test_missing_code_fails(tmp_path):
    codes = table_file(tmp_path, TABLE.replace("tt_27c_500mv,tt,27,0.5,3\n", ""))
    for kind in ("op", "ac"):
        assert_fails(run_bench(kind, environment(tmp_path), codes=codes), "tt_27c_500mv")


def test_code_of_another_point_fails(tmp_path):
    assert_fails(run_bench("ac", environment(tmp_path, SIGNOFF_TEMP="80")), "tt_27c_500mv")


GARBLED_SIZING = {
    "no form": lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "form"}),
    "form not a name": lambda text: json.dumps(json.loads(text) | {"form": 3}),
    "no corners": lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "corners"}),
    "corner without nodes": lambda text: json.dumps(json.loads(text) | {"corners": {"tt_27c_500mv": {}}}),
    "node not a number": lambda text: text.replace('"x": ', '"x": "high", "was": ', 1),
    "truncated": lambda text: text[:len(text) // 2],
    "no stack": lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "stack"}),
    "empty stack": lambda text: json.dumps(json.loads(text) | {"stack": []}),
    "iref text": lambda text: json.dumps(json.loads(text) | {"iref_na": "5"}),
    "iref zero": lambda text: json.dumps(json.loads(text) | {"iref_na": 0}),
    "unknown type": lambda text: text.replace('"type": "pmos"', '"type": "pfet"', 1),
    "unknown well": lambda text: text.replace('"kind": "nwell"', '"kind": "deep_nwell"', 1),
    "negative well": lambda text: text.replace('"width_um": 3.1', '"width_um": -3.1', 1),
    "no nbulay": lambda text: json.dumps(json.loads(text) | {"nbulay": None}),
    "not an object": lambda text: "[]",
    "repeated device": lambda text: text.replace('"device": "Mp2"', '"device": "Mp1"'),
}


@pytest.mark.parametrize("case", sorted(GARBLED_SIZING))
def test_garbled_sizing_fails(tmp_path, case):
    sizing = tmp_path / "ota.json"
    sizing.write_text(GARBLED_SIZING[case](SIZING.read_text()))
    assert_fails(run_bench("op", environment(tmp_path), sizing=sizing), str(sizing))


def test_missing_sizing_fails(tmp_path):
    assert_fails(run_bench("ac", environment(tmp_path), sizing=tmp_path / "none.json"), "none.json")


def test_missing_netlist_fails(tmp_path):
    assert_fails(run_bench("op", environment(tmp_path, netlist=tmp_path / "none.spice")), "none.spice")


def test_missing_header_fails(tmp_path):
    assert_fails(run_bench("op", environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice"))), "none.spice")


def test_missing_variable_fails(tmp_path):
    environ = environment(tmp_path)
    del environ["SIGNOFF_DIR"]
    assert_fails(run_bench("op", environ), "SIGNOFF_DIR")


def test_outside_the_signoff_names_the_command_that_runs_one_bench(tmp_path):
    environ = {key: value for key, value in environment(tmp_path).items() if not key.startswith("SIGNOFF_")}
    assert_fails(run_bench("ac", environ),
                 "signoff sim signoff/ota.toml BENCH --corner CORNER runs one bench at one corner")


@pytest.mark.parametrize("value", [None, "", " "])
@pytest.mark.parametrize("name", ["CORNER", "PROCESS", "TEMP", "VDD", "DIR", "HEADER", "NETLIST"])
def test_each_variable_of_the_corner_unset_or_empty_fails(tmp_path, name, value):
    environ = environment(tmp_path)
    if value is None:
        del environ[f"SIGNOFF_{name}"]
    else:
        environ[f"SIGNOFF_{name}"] = value
    with pytest.raises(bench.BenchError, match=rf"\bSIGNOFF_{name}\b"):
        bench.corner(environ)


@pytest.mark.parametrize("name, value", [("TEMP", "warm"), ("TEMP", "nan"), ("VDD", "inf"), ("VDD", "0.5 V")])
def test_a_corner_that_is_not_a_finite_number_fails(tmp_path, name, value):
    with pytest.raises(bench.BenchError, match=rf"SIGNOFF_{name} '{value}'"):
        bench.corner(environment(tmp_path, **{f"SIGNOFF_{name}": value}))


def test_the_corner_of_the_signoff(tmp_path):
    point = bench.corner(environment(tmp_path))
    assert (point["corner"], point["process"], point["temp"], point["vdd"]) == ("tt_27c_500mv", "tt", 27.0, 0.5)


@pytest.mark.parametrize("log, message", [("gain_db = high\n", "gain_db = high, not a number"),
                                          ("gain_db = nan\n", "gain_db = nan"), ("gain_db = inf\n", "gain_db = inf"),
                                          ("gain_db = -inf\n", "gain_db = -inf"), ("gain_db = 3 dB\n", "no gain_db"),
                                          ("", "no gain_db")])
def test_a_print_that_is_not_a_finite_number_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_values(log, ("gain_db",))


def test_the_last_print_of_a_figure_counts():
    assert bench.read_values("gain_db = 1\nGAIN_DB = 2.5e1\n", ("gain_db",)) == {"gain_db": 25.0}


@pytest.mark.parametrize("stdout", ["gain_db = high\n", "gain_db = nan\n", "gain_db = inf\n", "gain_db = -inf\n",
                                    "gain_db 12\n", "", "gain_db = 1\ngain_db = 2\n"])
def test_the_figure_reader_of_the_tests_refuses_a_garbled_print(stdout):
    with pytest.raises(AssertionError):
        figures(subprocess.CompletedProcess([], 0, stdout, ""))


def test_the_figure_reader_of_the_tests_refuses_a_failed_run():
    with pytest.raises(AssertionError):
        figures(subprocess.CompletedProcess([], 1, "gain_db = 1\n", "failed"))


def test_the_figure_reader_of_the_tests():
    assert figures(subprocess.CompletedProcess([], 0, "gain_db = 61.5\npm_deg = -3e1\n", "")) == {"gain_db": 61.5,
                                                                                                  "pm_deg": -30.0}


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no bench noise; the benches are op, ac, cm"):
        bench.run("noise", CODES, SIZING, FITS, environ=environment(tmp_path))
    assert_fails(run_bench("noise", environment(tmp_path)), "no bench noise; the benches are op, ac, cm")


def test_a_corner_between_the_fitted_temperatures_fails_naming_them(tmp_path):
    # a code and a sizing at 50 C, so that the fits are what is missing
    codes = table_file(tmp_path, "# t\ncorner,process,temp,vdd,code\ntt_50c_500mv,tt,50,0.5,7\n")
    stub = json.loads(SIZING.read_text())
    stub["corners"]["tt_50c_500mv"] = stub["corners"]["tt_27c_500mv"]
    sizing = tmp_path / "ota.json"
    sizing.write_text(json.dumps(stub))
    environ = environment(tmp_path, SIGNOFF_CORNER="tt_50c_500mv", SIGNOFF_TEMP="50")
    assert_fails(run_bench("op", environ, codes=codes, sizing=sizing),
                 "device fits, which are made at 0, 27 and 80 C only, not at 50 C")


@pytest.mark.parametrize("kind", ["op", "ac"])
def test_a_sizing_without_the_corner_fails(tmp_path, kind):
    stub = json.loads(SIZING.read_text())
    stub["corners"] = {"ss_80c_475mv": stub["corners"]["tt_27c_500mv"]}
    sizing = tmp_path / "ota.json"
    sizing.write_text(json.dumps(stub))
    assert_fails(run_bench(kind, environment(tmp_path), sizing=sizing), "predicts no operating point at tt_27c_500mv")
    assert not (tmp_path / "run" / f"ota_{kind}.log").exists()


def test_a_corner_that_the_sizer_could_not_predict_fails_there_only(tmp_path):
    stub = json.loads(SIZING.read_text())
    known = stub["corners"]["tt_27c_500mv"]
    miss = ["range", None, "load_p at ss_0c: Vds -10.5 mV lies below the fitted range"]
    stub["corners"] = {"tt_27c_500mv": known, "ss_0c_475mv": {"code": 1, "misses": [miss]}}
    sizing = tmp_path / "ota.json"
    sizing.write_text(json.dumps(stub))
    assert run_bench("op", environment(tmp_path), sizing=sizing).returncode == 0
    stub["corners"] = {"tt_27c_500mv": {"code": 3, "misses": [miss]}}
    sizing.write_text(json.dumps(stub))
    (tmp_path / "again").mkdir()
    assert_fails(run_bench("op", environment(tmp_path / "again"), sizing=sizing),
                 "predicts no operating point at tt_27c_500mv, which the bench starts from (load_p at ss_0c")


def test_a_sizing_of_another_form_fails_before_ngspice(tmp_path):
    sizing = tmp_path / "ota.json"
    sizing.write_text(json.dumps(json.loads(SIZING.read_text()) | {"form": "same"}))
    assert_fails(run_bench("op", environment(tmp_path), sizing=sizing),
                 "is of booster form stub, and the sizing " + str(sizing) + " of form same")
    assert not (tmp_path / "run" / "ota_op.log").exists()


def test_a_netlist_without_its_comments_gives_the_same_figures(tmp_path, runs):
    # signoff writes the netlist again without its comments, the title line among them
    netlist = tmp_path / "ota.spice"
    netlist.write_text("".join(line for line in STUB.read_text().splitlines(True) if not line.startswith("*")))
    result = run_bench("op", environment(tmp_path, netlist=netlist))
    assert figures(result)["idd_na"] == pytest.approx(figures(runs["op"][0])["idd_na"], rel=1e-6)


def test_a_netlist_of_two_forms_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* ota, booster form same\n" + STUB.read_text())
    assert_fails(run_bench("op", environment(tmp_path, netlist=netlist)), "names the booster forms same and stub")


def test_ngspice_error_fails(tmp_path, fits):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(STUB.read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    for kind in ("op", "ac"):
        assert_fails(run_bench(kind, environment(tmp_path, netlist=netlist)), "ngspice")


@pytest.mark.parametrize("comments", [True, False])
def test_instance_not_in_the_netlist_fails_before_ngspice(tmp_path, comments):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("".join(line for line in STUB.read_text().splitlines(True) if comments or line[0] != "*"))
    sizing = tmp_path / "ota.json"
    sizing.write_text(SIZING.read_text().replace('"xmn4_1"', '"xmn9_1"'))
    assert_fails(run_bench("op", environment(tmp_path, netlist=netlist), sizing=sizing),
                 f"holds no instance xmn9_1 of the sizing {sizing}, which is of booster form stub")
    assert not (tmp_path / "run" / "ota_op.log").exists()


def test_missing_fits_fail(tmp_path):
    assert_fails(run_bench("op", environment(tmp_path), fits=tmp_path), "no fit")


def elements(folder, lines):
    """A netlist of ideal elements in place of the amplifier, and the stub's sizing with its stack on r1."""
    netlist = Path(folder) / "ota.spice"
    netlist.write_text("\n".join(["* ota, booster form stub", ".subckt ota inp inn out iref trim0 trim1 trim2 vdd vss",
                                   *lines, ".ends ota"]) + "\n")
    stack = [{"device": "R1", "type": "nmos", "instances": ["r1"], "drain": "out", "source": "vss"}]
    sizing = Path(folder) / "ota.json"
    sizing.write_text(json.dumps(json.loads(SIZING.read_text()) | {"stack": stack}))
    return netlist, sizing


def test_gain_below_0_db_fails(tmp_path):
    # a divider in place of the amplifier: -6 dB at every frequency, so there is no unity-gain point; inn
    # reaches out through 1 T only, so that its path gives a finite gain
    netlist, sizing = elements(tmp_path, ["r1 inp out 1g", "r2 out vss 1g", "r3 iref vdd 1g", "r4 inn out 1t"])
    assert_fails(run_bench("ac", environment(tmp_path, netlist=netlist), sizing=sizing), "never crosses 0 dB")


def test_inverting_amplifier_fails(tmp_path):
    # gain -10 with a pole at 159 Hz on the 1 pF load: out crosses 0 dB, but in antiphase to inp
    netlist, sizing = elements(tmp_path, ["e1 drive mid inp mid -10", "r1 drive out 1g", "r2 vdd mid 1g",
                                          "r3 mid vss 1g", "r4 iref vdd 1g", "r5 inn out 1t"])
    assert_fails(run_bench("ac", environment(tmp_path, netlist=netlist), sizing=sizing), "does not follow inp")


# the open-loop curve

def single_pole(gain=1000.0, pole=10.0, extra=None):
    frequency = np.logspace(-3, 9, bench.CURVE_POINTS)
    response = gain / (1 + 1j * frequency / pole)
    if extra is not None:
        response = response * extra(frequency)
    return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def test_open_loop_of_a_single_pole_hand_calculation():
    # 60 dB and a pole at 10 Hz: unity gain at 10 Hz * sqrt(1000^2 - 1) = 9.9999 kHz, with 90 deg of margin
    figures = bench.open_loop(*single_pole())
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["gbw_khz"] == pytest.approx(10.0, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.2)


def test_open_loop_with_a_second_pole_loses_margin():
    # a second pole at the unity-gain frequency takes 45 deg, and moves unity gain to 7.86 kHz
    figures = bench.open_loop(*single_pole(extra=lambda f: 1 / (1 + 1j * f / 10e3)))
    assert figures["gbw_khz"] == pytest.approx(7.86, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(0.786)), abs=0.3)


def test_a_phase_unwrapped_past_a_turn_is_taken_into_one_turn():
    frequency, magnitude, phase = single_pole()
    assert bench.open_loop(frequency, magnitude, phase + 360 * (frequency > 5e3))["pm_deg"] == pytest.approx(
        90.0, abs=0.2)


def test_a_gain_that_comes_back_above_0_db_fails():
    # a resonance at 30 kHz with a Q of 20 lifts the gain above 0 dB again after unity
    peak = lambda f: 1 / (1 - (f / 30e3) ** 2 + 1j * f / 30e3 / 20)
    with pytest.raises(bench.BenchError, match="comes back above"):
        bench.open_loop(*single_pole(extra=peak))


@pytest.mark.parametrize("change, message", [
    (lambda f, m, p: (f, m - 100, p), "never crosses"),
    (lambda f, m, p: (f, np.maximum(m, 1.0), p), "stays above"),
    (lambda f, m, p: (f, m, p - 180), "does not follow"),
])
def test_open_loop_without_a_margin_fails(change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.open_loop(*change(*single_pole()))


def test_the_outer_nets_start_at_the_common_mode():
    assert bench.outer_nodesets("op", 0.5) == [".nodeset v(out)=0.25"]
    assert bench.outer_nodesets("ac", 0.475) == [f".nodeset v({net})=0.2375" for net in ("out", "inn", "loop")]
