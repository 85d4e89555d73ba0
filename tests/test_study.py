import hashlib
import json
import os
import stat

import pytest

from joltune.size import study

HEADER = "row,where,value,unit,netlist\n"


def values_text(rows):
    return HEADER + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows)


def write_run(root, form, rows, items=(), netlist="* ota\n", name=None, inputs=None):
    """A sign-off run of one form as the command leaves it: report.json and spec/values.csv."""
    sizing = root / "build" / "size" / form
    sizing.mkdir(parents=True, exist_ok=True)
    (sizing / "ota.spice").write_text(netlist)
    digest = hashlib.sha256(netlist.encode()).hexdigest()
    folder = root / "build" / "signoff" / f"ota-{form}"
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    report = {"name": name or f"ota-{form}", "verdict": "OPEN",
              "checks": {"spec": {"items": [{"name": n, "status": s, "text": t} for n, s, t in items],
                                  "notes": ["stretch row cmrr, missed on the schematic: 20 dB (at least 50)"]}},
              "inputs": inputs if inputs is not None else {f"build/size/{form}/ota.spice": digest}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(values_text(rows))
    return folder


GAINS = [("dc_gain", "tt_27c_500mv", 80.0, "dB"), ("dc_gain", "ff_80c_475mv", 71.0, "dB"),
         ("dc_gain", "tt_27c_500mv sample 1", 79.0, "dB")]


def test_a_run_reads_back(tmp_path):
    write_run(tmp_path, "same", GAINS, [("dc_gain/schematic", "pass", "71 dB (at least 70)")])
    run = study.read_run("same", tmp_path)
    assert study.corners(run, "dc_gain") == {"tt_27c_500mv": 80.0, "ff_80c_475mv": 71.0}
    assert study.samples(run, "dc_gain") == [79.0]
    assert run["units"]["dc_gain"] == "dB"
    assert run["items"]["dc_gain/schematic"]["status"] == "pass"


def test_missing_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="report.json is missing"):
        study.read_run("same", tmp_path)


def test_garbled_report_fails(tmp_path):
    folder = write_run(tmp_path, "same", GAINS)
    (folder / "report.json").write_text("{not json")
    with pytest.raises(study.StudyError, match="not JSON"):
        study.read_run("same", tmp_path)


def test_report_of_another_variant_fails(tmp_path):
    write_run(tmp_path, "same", GAINS, name="ota-differential")
    with pytest.raises(study.StudyError, match="not the report of ota-same"):
        study.read_run("same", tmp_path)


def test_report_without_a_spec_check_fails(tmp_path):
    folder = write_run(tmp_path, "same", GAINS)
    report = json.loads((folder / "report.json").read_text())
    del report["checks"]["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(study.StudyError, match="no spec check"):
        study.read_run("same", tmp_path)


def test_report_of_another_netlist_fails(tmp_path):
    write_run(tmp_path, "same", GAINS, inputs={"build/size/same/ota.spice": "0" * 64})
    with pytest.raises(study.StudyError, match="not made from the present build/size/same/ota.spice"):
        study.read_run("same", tmp_path)


def test_missing_values_fail(tmp_path):
    folder = write_run(tmp_path, "same", GAINS)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(study.StudyError, match="values.csv is missing"):
        study.read_run("same", tmp_path)


def test_a_statistic_stands_with_both_its_bounds(tmp_path):
    where = "tt_0c_475mv, 3sigma of 40 samples"
    write_run(tmp_path, "same", GAINS + [("offset_3sigma", f'"{where}"', -13.5, "mV"),
                                         ("offset_3sigma", f'"{where}"', 14.3, "mV")])
    run = study.read_run("same", tmp_path)
    assert study.bounds(run, "offset_3sigma") == (where, [-13.5, 14.3])
    assert study.corners(run, "offset_3sigma") == {}
    lines = " ".join(study.benches({"run": run}, "abc1234"))
    assert "spans -13.5 to +14.3 mV" in lines


def test_a_stretch_row_without_values_gives_its_note():
    run = run_of({})
    run["notes"] = ["stretch row step_gbw, not measured: 2 of 45 runs gave no value: at ss_0c_475mv; see x"]
    assert study.said(run, "step_gbw") == "not measured: 2 of 45 runs gave no value: at ss_0c_475mv"
    assert study.said(run, "cmrr") == "the run holds no such row"


@pytest.mark.parametrize("text, message", [
    ("", "the header must be"),
    ("row,where,value\n", "the header must be"),
    (HEADER + "dc_gain,tt_27c_500mv,80\n", "line 2: 3 fields"),
    (HEADER + "dc_gain,tt_27c_500mv,eighty,dB,schematic\n", "line 2: 'eighty' is not a number"),
    (HEADER + "dc_gain,tt_27c_500mv,nan,dB,schematic\n", "line 2: 'nan' is not finite"),
    (HEADER + "dc_gain,tt_27c_500mv,80,dB,schematic\ndc_gain,tt_27c_500mv,81,dB,schematic\n",
     "line 3 repeats dc_gain at tt_27c_500mv"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_values(path)


def fake_signoff(folder, body):
    """A signoff command on PATH that runs body, a shell script."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder) + os.pathsep + os.environ["PATH"]


def test_a_run_that_writes_nothing_is_not_read_from_the_one_before(tmp_path, monkeypatch):
    write_run(tmp_path, "same", GAINS)
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", "echo 'SIGNOFF OPEN ota-same'; exit 0"))
    study.sign_off("same", tmp_path, log=lambda text: None)
    with pytest.raises(study.StudyError, match="report.json is missing"):
        study.read_run("same", tmp_path)


def test_a_configuration_that_cannot_be_read_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", "echo 'SIGNOFF ERROR: unknown key'; exit 2"))
    with pytest.raises(study.StudyError, match="exited with 2: SIGNOFF ERROR: unknown key"):
        study.sign_off("same", tmp_path, log=lambda text: None)


def test_a_failed_row_of_a_rival_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", "echo 'SIGNOFF FAIL ota-same'; exit 1"))
    said = []
    study.sign_off("same", tmp_path, log=said.append)
    assert said == ["joltune booster-study: same: SIGNOFF FAIL ota-same"]


def test_the_variant_reaches_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", 'echo "$@" > called; exit 0'))
    study.sign_off("opposite", tmp_path, log=lambda text: None)
    assert (tmp_path / "called").read_text().split() == ["run", "signoff/ota.toml", "--only", "spec", "-D",
                                                        "form=opposite"]


def run_of(rows, items=()):
    return {"values": {row: {where: [value] for where, value in values.items()} for row, values in rows.items()},
            "units": {row: "dB" for row in rows},
            "items": {name: {"status": status, "text": text} for name, status, text in items}, "notes": []}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_tables_take_the_worst_corner_first_in_both_orders(order):
    pairs = [("a", 60.0), ("b", 20.0)]
    values = dict(pairs[index] for index in order)
    run = run_of({"cmrr": values, "start_fast": values})
    rows = lambda lines: [line.split()[0] for line in lines if line.startswith("   ") and line.split()[0] in "ab"]
    assert rows(study.worst_table(run, "cmrr", study.least, "c"))[0] == "b"
    assert rows(study.worst_table(run, "start_fast", study.largest, "c"))[0] == "a"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_loop_margin_in_both_orders(order):
    margins = [{"a": 80.0, "b": 70.0}, {"a": 50.0}]
    rows = {f"boost_{loop}_pm": margins[index] for loop, index in zip(("n", "nl"), order)}
    assert study.least_loop(run_of(rows)) == (50.0, ("n", "nl")[order.index(1)], "a")


def test_a_judged_row_without_values_fails(tmp_path):
    write_run(tmp_path, "same", GAINS, [("gbw/schematic", "pass", "6.3 kHz (at least 3)")])
    with pytest.raises(study.StudyError, match="holds no value of row gbw, which .* judged pass"):
        study.read_run("same", tmp_path)


def test_an_error_that_does_not_say_how_many_runs_failed_fails():
    run = run_of({}, [("dc_gain/schematic", "error", "the command of bench ac timed out")])
    with pytest.raises(study.StudyError, match="dc_gain/schematic is in error without saying how many"):
        study.failed_runs(run)


def test_a_row_without_values_says_why():
    run = run_of({}, [("start_fast/schematic", "error", "11 of 45 runs gave no value: at tt_80c_475mv; see x")])
    text = " ".join(study.worst_table(run, "start_fast", study.largest, "Start."))
    assert "11 of 45 runs gave no value: at tt_80c_475mv." in text and "see x" not in text
    assert study.missing(run, "start_fast/schematic") == (11, 45)


def result_of(gains, failed=0, speed=1.0):
    items = [("dc_gain/schematic", "error", f"{failed} of 45 runs gave no value")] if failed else []
    boosters = {"n": {"unity_hz": speed, "current": 1e-9, "damping": 1.0, "sense_margin": 0.1, "load_margin": 0.1}}
    corners = {name: {"figures": {"gbw_hz": 1.0}, "boosters": boosters} for name in gains}
    return {"run": run_of({"dc_gain": gains}, items), "sizing": {"rows": {"dc_gain": 70.0}, "corners": corners}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rank_takes_more_corners_at_the_gain_row_first_in_both_orders(order):
    forms = [("same", result_of({"a": 71.0, "b": 75.0})), ("opposite", result_of({"a": 69.0, "b": 90.0}))]
    assert study.rank(dict(forms[index] for index in order)) == ["same", "opposite"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rank_takes_fewer_failed_runs_next_in_both_orders(order):
    forms = [("same", result_of({"a": 71.0}, failed=2)), ("opposite", result_of({"a": 71.0}))]
    assert study.rank(dict(forms[index] for index in order)) == ["opposite", "same"]


def test_the_page_says_it_is_generated():
    results = {form: result_of({"tt_27c_500mv": 80.0}) for form in ("opposite", "same", "differential")}
    for result in results.values():
        result.update(misses={}, sizing=dict(result["sizing"], iref_na=3.8, sizes={}))
        result["sizing"]["corners"]["tt_27c_500mv"].update(devices={})
    lines = study.page(results, "abc1234")
    assert lines[0].startswith(".. generated by joltune booster-study")
    assert any("at commit abc1234" in line for line in lines)
