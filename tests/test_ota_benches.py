import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

from joltune import bench, spice
from joltune.size.forms import CHOSEN

from conftest import FITS, ROOT, corner_header, figures, tolerance

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "cells" / "ota.spice"
SIZING = ROOT / "build" / "size" / CHOSEN / "ota.json"
CODES = ROOT / "trim" / "ota_codes.csv"
LOAD = 1e-12
VDD = 0.5


def environment(folder, netlist=NETLIST):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {"SIGNOFF_CORNER": "tt_27c_500mv", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "0.5",
              "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(corner_header(folder)),
              "SIGNOFF_NETLIST": str(netlist)}
    return {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"} | values


def run_bench(folder, kind, *arguments, netlist=NETLIST, sizing=SIZING):
    return subprocess.run([sys.executable, "-m", "joltune", "bench", kind, *arguments, "--codes", str(CODES),
                           "--sizing", str(sizing), "--fits", str(FITS)],
                          cwd=ROOT, env=environment(folder, netlist), capture_output=True, text=True)


def patched(folder, change):
    """A copy of the OTA netlist with its subcircuit's lines changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota.spice"
    path.write_text(change(NETLIST.read_text()))
    return path


def case_deck(name, run_folder):
    """A test deck of tests/cases around the netlist, code and starting points that an ac run wrote."""
    deck = (run_folder / "ota_ac.sp").read_text()
    trim = re.search(r"^xdut inp inn out iref (\S+ \S+ \S+) vdd vss ota$", deck, re.MULTILINE)[1]
    nodesets = "\n".join(line for line in deck.splitlines() if line.startswith(".nodeset"))
    iref = re.search(r"^iref iref vss (\S+)$", deck, re.MULTILINE)[1]
    return Template((CASES / name).read_text()).substitute(
        header=run_folder.parent / "corner.spice", netlist=run_folder / "ota_with_junctions.spice", iref=iref,
        trim=trim, nodesets=nodesets)


def simulate_case(name, run_folder, value):
    log = bench.simulate(case_deck(name, run_folder), run_folder, Path(name).stem)
    return bench.read_values(log, (value,))[value]


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return figures(run_bench(folder, "ac")), folder / "run"


# the step against the ac bench

def test_step_gbw_against_the_ac_bench(tmp_path, ac):
    # in the buffer out also drives the wells of inn, so the step's GBW is the ac bench's times
    # CL / (CL + Cin), with Cin measured on its own; a swapped edge or a factor of 2 misses by far more
    open_loop, run_folder = ac
    capacitance = 1e-15 * simulate_case("ota_cin.sp", run_folder, "cin_ff")
    assert capacitance == pytest.approx(0.26e-12, rel=0.1)
    step = figures(run_bench(tmp_path, "step"))
    expected = open_loop["gbw_khz"] * LOAD / (LOAD + capacitance)
    assert step["gbw_step_khz"] == pytest.approx(expected, rel=0.2)
    assert step["settle_us"] == pytest.approx(1e3 * math.log(100) / (2 * math.pi * step["gbw_step_khz"]), rel=0.3)


def test_step_prints_its_figures(tmp_path):
    assert list(figures(run_bench(tmp_path, "step"))) == ["gbw_step_khz", "settle_us", "overshoot_pct"]


# common-mode rejection at DC

def test_cmrr_against_two_operating_points(tmp_path, ac):
    # both inputs 5 mV below and then above VDD/2 in the cm bench's buffer; the ac bench's open loop cannot stand in, since
    # in the buffer the wells of inn draw their current from out
    _, run_folder = ac
    deck = case_deck("ota_cm_dc.sp", run_folder).replace("xdut inp inn out", "xdut inp_common inn out")
    log = bench.simulate(deck, run_folder, "ota_cm_dc")
    cm = figures(run_bench(tmp_path, "cm"))
    assert cm["cmrr_db"] == pytest.approx(bench.read_values(log, ("cmrr_db",))["cmrr_db"], abs=0.5)


# offset: an input offset planted in series with inp

def shifted(text, shift=5e-3):
    text = re.sub(r"^(xmn1_\d+ \S+ \S+ \S+) inp ", r"\1 inp_shifted ", text, flags=re.MULTILINE)
    text = re.sub(r"^(xmp1 \S+ \S+ \S+) inp ", r"\1 inp_shifted ", text, flags=re.MULTILINE)
    return text.replace(".ends ota", f"vplant inp_shifted inp dc {shift:g}\n.ends ota")


def test_offset_follows_a_planted_input_offset(tmp_path):
    # both input devices see inp + 5 mV, so the buffer's output, and vos, rise by 5 mV
    clean = figures(run_bench(tmp_path / "clean", "offset"))
    netlist = patched(tmp_path / "planted", shifted)
    assert netlist.read_text().count("inp_shifted") == 6
    planted = figures(run_bench(tmp_path / "planted", "offset", netlist=netlist))
    assert planted["vos_mv"] - clean["vos_mv"] == pytest.approx(5.0, abs=0.1)


# booster loops

# margin, unity-gain frequency and DC gain of cells/ota.spice at tt_27c_500mv, from joltune bench boost at commit
# 0a45b58 (signoff sim signoff/ota.toml boost_n boost_nl boost_p boost_pl --corner tt_27c_500mv)
LOOPS = {"n": (82.31, 15.57, 38.21), "nl": (87.34, 5.904, 30.88), "p": (91.52, 57.69, 22.78),
         "pl": (91.05, 57.90, 22.89)}


@pytest.mark.parametrize("loop", sorted(LOOPS))
def test_each_booster_loop_prints_its_figures(tmp_path, loop):
    found = figures(run_bench(tmp_path, "boost", "--loop", loop))
    names = [f"boost_{loop}_{key}" for key in ("pm_deg", "ugf_khz", "gain_db")]
    assert list(found) == names
    for name, value in zip(names, LOOPS[loop]):
        assert found[name] == pytest.approx(value, **tolerance(name)), name


def test_booster_loop_at_a_second_break(tmp_path):
    # loop n broken at the gates of Mn4 in place of the body of Mn5a: one loop, so the same margin
    sizing = json.loads(SIZING.read_text())
    mn4 = [line.split()[0] for line in NETLIST.read_text().splitlines() if line.startswith("xmn4_")]
    sizing["loops"].append({"name": "g", "device": "mn4", "net": "gn", "terminal": "gate", "instances": mn4})
    path = tmp_path / "ota.json"
    path.write_text(json.dumps(sizing))
    body = figures(run_bench(tmp_path / "body", "boost", "--loop", "n"))
    gate = figures(run_bench(tmp_path / "gate", "boost", "--loop", "g", sizing=path))
    assert gate["boost_g_pm_deg"] == pytest.approx(body["boost_n_pm_deg"], abs=3)
    assert gate["boost_g_ugf_khz"] == pytest.approx(body["boost_n_ugf_khz"], rel=0.1)
    assert gate["boost_g_gain_db"] == pytest.approx(body["boost_n_gain_db"], abs=1)


def test_booster_without_its_capacitor_loses_margin(tmp_path):
    # ccn sets the pole of gn; without it loop n crosses near the poles of x and of the pair's mirror
    netlist = patched(tmp_path, lambda text: re.sub(r"^xccn .*\n", "", text, flags=re.MULTILINE))
    found = figures(run_bench(tmp_path, "boost", "--loop", "n", netlist=netlist))
    assert found["boost_n_pm_deg"] < 45


def test_unknown_loop_fails(tmp_path):
    result = run_bench(tmp_path, "boost", "--loop", "q")
    assert result.returncode != 0 and result.stdout == ""
    assert "no booster loop q" in result.stderr


# start-up

def test_start_prints_its_figures(tmp_path):
    found = figures(run_bench(tmp_path, "start", "--ramp-us", "10"))
    assert list(found) == ["start_us", "start_settled"]
    assert found["start_settled"] == 1
    assert 10 < found["start_us"] < 1010


def test_slow_start_hand_calculation(tmp_path):
    # out follows VDD/2 up the 100 ms ramp, so it comes within 1 mV of VDD/2 once VDD is within 2 mV of 0.5 V
    found = figures(run_bench(tmp_path, "start", "--ramp-us", "100000"))
    assert found["start_us"] == pytest.approx(1e5 * (1 - 2e-3 / VDD), rel=2e-3)


def test_start_without_a_booster_load_never_settles(tmp_path):
    # without mp5b nothing pulls gn up, Mn4 stays off and out rises to vdd
    netlist = patched(tmp_path, lambda text: re.sub(r"^xmp5b_\d+ .*\n", "", text, flags=re.MULTILINE))
    result = run_bench(tmp_path, "start", "--ramp-us", "10", netlist=netlist)
    found = figures(result)
    assert found["start_settled"] == 0
    assert found["start_us"] > 1010
    assert "judged against inp" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    ((), "takes a ramp"),
    (("--ramp-us", "50"), "no start run with a ramp of 50 us; the ramps are 10 us and 100000 us"),
])
def test_start_without_a_known_ramp_fails(tmp_path, arguments, message):
    result = run_bench(tmp_path, "start", *arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


# a missing or garbled output

def fake_simulation(monkeypatch, files, log=""):
    def simulate(text, folder, name, tables=()):
        folder.mkdir(parents=True, exist_ok=True)
        for path, content in files.items():
            (folder / path).write_text(content)
        return log
    monkeypatch.setattr(bench, "simulate", simulate)


def bench_environ(tmp_path):
    return environment(tmp_path) | {"SIGNOFF_DIR": str(tmp_path / "run")}


@pytest.mark.parametrize("kind, files, log, message", [
    ("cm", {}, "", "printed no cmrr_db"),
    ("cm", {}, "cmrr_db = nan\n", "cmrr_db = nan"),
    ("offset", {}, "vout_mv = 250\nvos_mv = 0.1 mV\n", "printed no vos_mv"),
    ("step", {}, "", "ota_step_wave.txt is missing"),
    ("step", {"ota_step_wave.txt": " time vin vout\n 0 0.245 x\n 1e-3 0.255 0.255\n"}, "", "not numeric"),
    ("step", {"ota_step_wave.txt": " time vin\n 0 0.245\n 1e-3 0.255\n"}, "", "columns"),
    ("start", {"ota_start_wave.txt": ""}, "vout_mv = 250\nvos_mv = 0\n", "is empty"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, kind, files, log, message):
    fake_simulation(monkeypatch, files, log)
    ramp = 10e-6 if kind == "start" else None
    with pytest.raises((bench.BenchError, spice.SpiceError), match=message):
        bench.run(kind, codes=CODES, sizing=SIZING, fits=FITS, environ=bench_environ(tmp_path), ramp=ramp)


# the tables that each deck writes and the bench reads, and the op bench's report
WRITTEN = {"op": {"ota_op.sp": ["ota_op.json"]},
           "ac": {"ota_ac.sp": ["ota_ac_curve.txt", "ota_ac_inverting.txt"]},
           "step": {"ota_step.sp": ["ota_step_wave.txt"]},
           "boost": {"ota_boost_n.sp": ["ota_boost_n_voltage.txt", "ota_boost_n_current.txt", "ota_boost_n.json"]},
           "start": {"ota_start_target.sp": [], "ota_start.sp": ["ota_start_wave.txt"]}}


@pytest.mark.parametrize("kind", sorted(WRITTEN))
def test_a_run_that_writes_nothing_leaves_no_table_of_the_run_before(tmp_path, monkeypatch, kind):
    # ngspice stands in as a run that succeeds and writes nothing, over the tables of an earlier run
    folder = tmp_path / "run"
    folder.mkdir()
    for name in (name for names in WRITTEN[kind].values() for name in names):
        (folder / name).write_text("stale\n")
    started, real = {}, subprocess.run

    def ngspice(command, *arguments, **options):
        if command[:2] != ["ngspice", "-b"]:
            return real(command, *arguments, **options)
        started[command[2]] = [name for name in WRITTEN[kind][command[2]] if (folder / name).exists()]
        return subprocess.CompletedProcess(command, 0, "vout_mv = 250\nvos_mv = 0\n", "")

    monkeypatch.setattr(bench.subprocess, "run", ngspice)
    with pytest.raises(bench.BenchError, match="ngspice wrote no|ngspice printed no"):
        bench.run(kind, codes=CODES, sizing=SIZING, fits=FITS, environ=bench_environ(tmp_path),
                  ramp=10e-6 if kind == "start" else None, loop="n" if kind == "boost" else None)
    assert started == {deck: [] for deck in WRITTEN[kind]}
    assert not any((folder / name).exists() for names in WRITTEN[kind].values() for name in names)


@pytest.fixture(scope="module")
def rival(tmp_path_factory):
    """The netlist's form, and another form with its sizing as the sizer writes it."""
    form = re.search(r"^\* ota, booster form (\w+)", NETLIST.read_text())[1]
    other = "opposite" if form == "same" else "same"
    folder = tmp_path_factory.mktemp("rival")
    result = subprocess.run([sys.executable, "-m", "joltune", "size", "ota", "--form", other, "--fits", str(FITS),
                             "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return form, other, folder / other / "ota.json"


def test_a_sizing_of_another_form_fails_naming_both(tmp_path, rival):
    form, other, sizing = rival
    result = run_bench(tmp_path, "ac", sizing=sizing)
    assert result.returncode != 0 and result.stdout == ""
    assert f"is of booster form {form}, and the sizing {sizing} of form {other}" in result.stderr
    assert not (tmp_path / "run" / "ota_ac.log").exists()


def test_a_sizing_of_another_form_fails_on_the_netlist_that_signoff_writes(tmp_path, rival):
    # signoff writes the netlist again without its comments, the title line among them
    _, other, sizing = rival
    netlist = patched(tmp_path, lambda text: "".join(line for line in text.splitlines(True) if line[0] != "*"))
    result = run_bench(tmp_path, "ac", netlist=netlist, sizing=sizing)
    assert result.returncode != 0 and result.stdout == ""
    assert f"of the sizing {sizing}, which is of booster form {other}" in result.stderr
    assert not (tmp_path / "run" / "ota_ac.log").exists()


def test_missing_loop_table_fails(tmp_path, monkeypatch):
    fake_simulation(monkeypatch, {})
    with pytest.raises(spice.SpiceError, match="ota_boost_n_voltage.txt is missing"):
        bench.run("boost", codes=CODES, sizing=SIZING, fits=FITS, environ=bench_environ(tmp_path), loop="n")


# the ac bench's two input paths

def test_a_pole_on_the_inverting_path_fails_the_margin(tmp_path, ac):
    # 10 pF from y to vdd lies on the path from inn only, which a loop closed through inn sees
    netlist = patched(tmp_path, lambda text: text.replace(".ends ota", "cplant y vdd 10p\n.ends ota"))
    found = figures(run_bench(tmp_path, "ac", netlist=netlist))
    assert found["pm_inp_deg"] > 60
    assert found["pm_inn_deg"] < 45
    assert found["pm_deg"] == found["pm_inn_deg"]
    assert ac[0]["pm_inn_deg"] > 60
