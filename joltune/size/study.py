import csv
import hashlib
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from ..rst import heading, paragraph, table
from . import ota
from .forms import CHOSEN
from .netlist import FORMS

CONFIG = Path("signoff/ota.toml")
RUNS = Path("build/signoff")
SIZINGS = Path("build/size")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SOURCES = ("joltune", "benches", "signoff", "cells", "trim")
WORST = 9
EXTREMES = ("ff_80c_475mv", "ss_0c_475mv")
LOOPS = ("n", "nl", "p", "pl")
# the sign-off ends 0 when all that failed is listed and 1 when a row fails, which a rival form may; 2 is a
# configuration that it cannot read
VERDICTS = (0, 1)
NO_VALUE = re.compile(r"(\d+) of (\d+) runs gave no value")


class StudyError(Exception):
    pass


def run_folder(form):
    return RUNS / f"ota-{form}"


def size(form, fits, limits_path, root):
    """The form's sizing, written to build/size/FORM as the sign-off's variant reads it."""
    return ota.run(form, fits, limits_path, Path(root) / SIZINGS / form)


def sign_off(form, root, log=print):
    """The sign-off's spec check on one form, run in its own folder, which is emptied first so that a run
    that writes nothing is never read from the one before."""
    root = Path(root)
    folder = root / run_folder(form)
    shutil.rmtree(folder, ignore_errors=True)
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    command = ["signoff", "run", str(CONFIG), "--only", "spec", "-D", f"form={form}"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode not in VERDICTS:
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}: "
                         + (lines[-1] if lines else "it printed nothing"))
    log(f"joltune booster-study: {form}: {lines[-1] if lines else 'no verdict printed'}")
    return folder


def read_run(form, root):
    """The report and the values that the sign-off left for one form, refused where they are missing,
    garbled, of another variant or of another netlist than the form's sizing."""
    root = Path(root)
    folder = root / run_folder(form)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise StudyError(f"{path} is missing") from None
    except ValueError as error:
        raise StudyError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or report.get("name") != f"ota-{form}":
        raise StudyError(f"{path} is not the report of ota-{form}")
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        inputs = report["inputs"]
    except (KeyError, TypeError):
        raise StudyError(f"{path} holds no spec check") from None
    netlist = SIZINGS / form / "ota.spice"
    try:
        digest = hashlib.sha256((root / netlist).read_bytes()).hexdigest()
    except OSError:
        raise StudyError(f"{root / netlist} is missing") from None
    if inputs.get(str(netlist)) != digest:
        raise StudyError(f"{path} was not made from the present {netlist}")
    values, units = read_values(folder / "spec" / "values.csv")
    for name, item in items.items():
        row = name[:-len("/schematic")] if name.endswith("/schematic") else None
        if row and item.get("status") in ("pass", "fail") and row not in values:
            raise StudyError(f"{folder / 'spec' / 'values.csv'} holds no value of row {row}, which {path} judged "
                             f"{item['status']}")
    return {"verdict": report.get("verdict"), "items": items, "notes": notes, "values": values, "units": units}


def read_values(path):
    """{row: {where: [value, ...]}} and {row: unit} from the sign-off's values table. A corner or a sample
    stands once in a row; a statistic over the samples (where "CORNER, 3sigma of 40 samples") stands with
    each of its bounds, the mean less and plus three sigma."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise StudyError(f"{path} is missing") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise StudyError(f"{path}: the header must be {','.join(COLUMNS)}")
    values, units = {}, {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise StudyError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise StudyError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise StudyError(f"{path} line {number}: {value!r} is not finite")
        found = values.setdefault(row, {}).setdefault(where, [])
        if found and not statistic(where):
            raise StudyError(f"{path} line {number} repeats {row} at {where}")
        found.append(number_value)
        units[row] = unit
    return values, units


def run(fits, limits_path, root=".", log=print):
    """Size every form, run the sign-off's spec check on each, and keep the sizer's and the sign-off's
    figures."""
    results = {}
    for number, form in enumerate(FORMS, 1):
        log(f"joltune booster-study: {form}, form {number} of {len(FORMS)}: sizing and sign-off")
        sizing, points = size(form, fits, limits_path, root)
        sign_off(form, root, log)
        results[form] = {"sizing": sizing, "misses": {k: list(v) for k, v in ota.summary(points).items()},
                         "run": read_run(form, root)}
    return results


def revision(root="."):
    """The commit, marked where the sources that the study reads differ from it."""
    def git(*arguments):
        found = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if found.returncode != 0:
            raise StudyError(f"git {' '.join(arguments)}: {found.stderr.strip()}")
        return found.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", *SOURCES):
        commit += " with uncommitted changes"
    return commit


# figures of one run

def said(run, row):
    """What the sign-off says of a row: its item on the schematic, or for a stretch row its note."""
    item = run["items"].get(f"{row}/schematic")
    if item:
        return brief(item["text"])
    for note in run["notes"]:
        if note.startswith(f"stretch row {row}, "):
            return brief(note[len(f"stretch row {row}, "):])
    return "the run holds no such row"


def statistic(where):
    return ", " in where


def corners(run, row):
    """{corner: value} of a row over the corners, without the mismatch samples and statistics."""
    return {where: found[0] for where, found in run["values"].get(row, {}).items()
            if " sample " not in where and not statistic(where)}


def samples(run, row):
    return [found[0] for where, found in run["values"].get(row, {}).items() if " sample " in where]


def bounds(run, row):
    """(where, [values]) of a statistic row, the mean less and plus three sigma for 3sigma; None without one."""
    found = [(where, values) for where, values in run["values"].get(row, {}).items() if statistic(where)]
    return found[0] if found else None


def missing(run, name):
    """Runs of a row's item that gave no value, as (count, of); an item in error must say how many."""
    item = run["items"].get(name)
    if not item or item.get("status") != "error":
        return (0, 0)
    match = NO_VALUE.search(item["text"])
    if not match:
        raise StudyError(f"the sign-off's item {name} is in error without saying how many runs gave no value: "
                         f"{brief(item['text'])}")
    return (int(match[1]), int(match[2]))


def least(values):
    """(corner, value) of the least value, the first of a tie; None for no values."""
    return min(values.items(), key=lambda item: item[1]) if values else None


def largest(values):
    return max(values.items(), key=lambda item: item[1]) if values else None


def failed_runs(run):
    """Runs of the ac and op benches at the corners that gave no value."""
    return max(missing(run, "dc_gain/schematic")[0], missing(run, "phase_margin/schematic")[0]) \
        + missing(run, "supply_current/schematic")[0]


def booster_speed(result):
    """The least ratio of a booster's unity-gain frequency to GBW over the corners, as the sizer predicts."""
    ratios = [boost["unity_hz"] / entry["figures"]["gbw_hz"] for entry in result["sizing"]["corners"].values()
              if "boosters" in entry for boost in entry["boosters"].values()]
    return min(ratios) if ratios else 0.0


def at_gain_row(result):
    row = result["sizing"]["rows"]["dc_gain"]
    return sum(value >= row for value in corners(result["run"], "dc_gain").values())


def rank(results):
    """Forms ordered by corners at the gain row, then by runs that gave no value, then by whether every
    booster is at least as fast as the amplifier, since a booster slower than GBW leaves a slow settling tail,
    then by least gain."""
    def key(form):
        result = results[form]
        gain = least(corners(result["run"], "dc_gain"))
        return (-at_gain_row(result), failed_runs(result["run"]), -min(1.0, booster_speed(result)),
                -(gain[1] if gain else -math.inf))
    return sorted(results, key=key)


# the page

def number(found, digits=1):
    return "no value" if found is None else f"{found[1]:.{digits}f}"


def made_by(form, commit):
    return f"From ``signoff run signoff/ota.toml --only spec -D form={form}`` at commit {commit}."


def sized_by(form, commit):
    return f"From ``joltune size ota --form {form}`` at commit {commit}."


def comparison(results, commit):
    rows = []
    for form in rank(results):
        run = results[form]["run"]
        count = len(results[form]["sizing"]["corners"])
        gain = least(corners(run, "dc_gain"))
        rows.append([form, "no value" if gain is None else f"{at_gain_row(results[form])} of {count}",
                     "no value" if gain is None else f"{gain[1]:.1f} ({gain[0]})",
                     number(least(corners(run, "gbw")), 2), number(least(corners(run, "phase_margin"))),
                     number(largest(corners(run, "supply_current"))), number(least(corners(run, "vds_margin")), 0),
                     str(failed_runs(run))])
    return table(f"The three booster forms over the {count} corners, each from ``signoff run signoff/ota.toml "
                 f"--only spec -D form=FORM`` at commit {commit}. A bench that fails at a corner leaves its "
                 f"row without values, shown as no value.",
                 ["form", "gain >= row", "least gain (dB)", "least GBW (kHz)", "least PM (deg)",
                  "largest idd (nA)", "least Vds margin (mV)", "failed ac and op runs"], rows)


def loop_margin(run, loop, corner):
    value = corners(run, f"boost_{loop}_pm").get(corner)
    return "-" if value is None else f"{value:.0f}"


def worst_corners(form, result, commit):
    run = result["run"]
    predicted = result["sizing"]["corners"]
    gains = corners(run, "dc_gain")
    if not gains:
        return paragraph(f"The {form} form's gain row has no values: {said(run, 'dc_gain')}.")
    rows = []
    for name in sorted(gains, key=gains.get)[:WORST]:
        boosters = predicted[name].get("boosters", {})
        rows.append([name, f"{gains[name]:.1f}", *(figure(run, row, name, digits) for row, digits in (
            ("gbw", 2), ("phase_margin", 1), ("supply_current", 1), ("vds_margin", 0))),
            "/".join(f"{1e9 * b['current']:.3g}" for b in boosters.values()) or "-",
            "/".join(f"{b['unity_hz'] / 1e3:.3g}" for b in boosters.values()) or "-",
            "/".join(f"{b['damping']:.2f}" for b in boosters.values()) or "-",
            "/".join(loop_margin(run, loop, name) for loop in LOOPS)])
    return table(f"The {WORST} corners of least gain of the {form} form, with the sizer's booster current, "
                 f"unity-gain frequency and damping (n/p) and each booster loop's phase margin "
                 f"({'/'.join(LOOPS)}; - where the row has no value). {made_by(form, commit)}",
                 ["corner", "gain (dB)", "GBW (kHz)", "PM (deg)", "idd (nA)", "Vds margin (mV)", "booster (nA)",
                  "booster UGF (kHz)", "damping", "loop PM (deg)"], rows)


def figure(run, row, corner, digits):
    value = corners(run, row).get(corner)
    return "-" if value is None else f"{value:.{digits}f}"


def rows_list(form, run, commit):
    """Every row of the form's run with what the sign-off says of it."""
    lines = paragraph(f"Every row of the {form} form as the sign-off judged it on the schematic. "
                      f"{made_by(form, commit)}")
    for name, item in run["items"].items():
        if name.endswith("/schematic"):
            lines.append(f"- ``{name[:-len('/schematic')]}`` ({item['status']}): {brief(item['text'])}")
    for note in run["notes"]:
        if note.startswith("stretch row "):
            name, _, text = note[len("stretch row "):].partition(", ")
            lines.append(f"- ``{name}`` (stretch): {brief(text)}")
    return lines + [""]


def brief(text):
    """A sign-off text without the paths of its logs."""
    return text.split("; see ")[0]


def worst_table(run, row, pick, caption, digits=2):
    values = corners(run, row)
    if not values:
        return paragraph(f"{caption} The row has no values: {said(run, row)}.")
    order = sorted(values, key=values.get, reverse=pick is largest)[:WORST]
    unit = run["units"][row]
    return table(caption, ["corner", f"{row} ({unit})"], [[name, f"{values[name]:.{digits}f}"] for name in order])


def least_loop(run):
    """(margin, loop, corner) of the least booster loop phase margin over the rows that have values."""
    found = [(value, loop, corner) for loop in LOOPS for corner, value in corners(run, f"boost_{loop}_pm").items()]
    return min(found) if found else None


def benches(result, commit):
    """The chosen form's further rows at their worst corners, and its offset over the mismatch samples."""
    run = result["run"]
    made = made_by(CHOSEN, commit)
    lines = heading("Benches of the chosen form")
    lines += paragraph(
        "The sign-off's further benches on the chosen form: the booster loops, cm, offset, step and the start "
        "bench with its 10 us and 100 ms ramps. Each table lists the nine corners where the row's figure is "
        "worst.")
    margin = least_loop(run)
    if margin:
        lines += paragraph(f"The least booster loop phase margin among the rows with values is {margin[0]:.1f} deg, "
                           f"loop {margin[1]} at {margin[2]}.")
    for loop in LOOPS:
        lines += worst_table(run, f"boost_{loop}_pm", least,
                             f"Phase margin of booster loop {loop} at the nine corners of least margin. {made}", 1)
    lines += worst_table(run, "cmrr", least,
                         f"Common-mode rejection at DC of the unity-gain buffer at the nine corners of least "
                         f"rejection. {made}", 1)
    offsets = corners(run, "offset_systematic")
    if offsets:
        order = sorted(offsets, key=lambda name: -abs(offsets[name]))[:WORST]
        lines += table(f"Systematic offset of the unity-gain buffer at the nine corners of largest offset. {made}",
                       ["corner", "offset (mV)"], [[name, f"{offsets[name]:+.2f}"] for name in order])
    spread = bounds(run, "offset_3sigma")
    if spread:
        where, values = spread
        lines += paragraph(f"The offset's mean less and plus three sigma at {where} spans "
                           f"{min(values):+.1f} to {max(values):+.1f} mV. {made}")
    else:
        lines += paragraph(f"The offset over the mismatch samples has no value: {said(run, 'offset_3sigma')}. "
                           f"{made}")
    lines += worst_table(run, "step_gbw", least,
                         f"GBW from the 10 mV step of the unity-gain buffer at the nine corners of least GBW; its "
                         f"output also drives the wells of inn, so it lies below the ac bench's. {made}")
    lines += worst_table(run, "start_fast", largest,
                         f"Start-up with VDD ramped from 0 in 10 us at the nine corners of longest settling, from "
                         f"the start of the ramp to out within 1 mV of its operating point. {made}", 0)
    lines += worst_table(run, "start_slow", largest,
                         f"Start-up with VDD ramped from 0 in 100 ms at the nine corners of longest settling. {made}",
                         0)
    return lines


def headroom(form, result, commit):
    predicted = result["sizing"]["corners"]
    rows = []
    for name in EXTREMES:
        entry = predicted.get(name, {})
        devices = entry.get("devices", {})
        boosters = entry.get("boosters", {})
        cells = [f"{1e3 * devices[d]['margin']:+.0f}" if d in devices else "-"
                 for d in ("mn3", "mn4", "mp4", "mp3", "mn2", "mp2")]
        for side in ("n", "p"):
            booster = boosters.get(side)
            cells.append(f"{1e3 * booster['sense_margin']:+.0f}/{1e3 * booster['load_margin']:+.0f}" if booster
                         else "-")
        rows.append([name, *cells])
    return table(f"Headroom of the {form} form at the extreme corners, as the sizer predicts it: Vds - Vds,sat "
                 f"in mV of each stacked device and of each booster's sense and load device. "
                 f"{sized_by(form, commit)}",
                 ["corner", "mn3", "mn4", "mp4", "mp3", "mn2", "mp2", "booster n", "booster p"], rows)


def spread(result):
    currents = {"n": [], "p": []}
    for entry in result["sizing"]["corners"].values():
        for side, booster in entry.get("boosters", {}).items():
            currents[side].append(booster["current"])
    parts = [f"the {side} booster carries {1e9 * min(values):.3g} to {1e9 * max(values):.3g} nA, "
             f"{max(values) / min(values):.0f} times" for side, values in currents.items() if values]
    return "Over the corners, as the sizer predicts, " + " and ".join(parts) + "."


def sizes_table(form, result, commit):
    rows = []
    for key, size in result["sizing"]["sizes"].items():
        if isinstance(size, dict) and "series" in size:
            rows.append([key, size["type"], f"{size['w']:g}", f"{size['l']:g}", size["series"], size["parallel"],
                         f"{size['w'] * size['l'] * size['series'] * size['parallel']:.2f}"])
        elif isinstance(size, dict):
            rows.append([key, f"MIM ({size['type']})", f"{size['w']:g}", f"{size['l']:g}", "", "",
                         f"{size['w'] * size['l']:.2f}"])
        else:
            rows.append([key, "", "", "", size, "", ""])
    return table(f"Sizes of the {form} form. W and L are those of each instance. {sized_by(form, commit)}",
                 ["device", "type", "W (um)", "L (um)", "series", "parallel", "gate (um2)"], rows)


FORM_TEXT = {
    "same": "An nmos senses X from vss and a pmos senses Y from vdd, each load mirrored from a replica of its "
            "sense device held at the target, with a pmos gate from gn to vdd against a ringing nmos loop.",
    "opposite": "A pmos senses X from vdd and an nmos senses Y from vss, each load mirrored from a replica of "
                "its sense device held at the target.",
    "differential": "Each booster is a body-driven pair, one body on the node and one on its target, with a "
                    "mirror load and a tail that shares the pair's gate. A replica of pair and tail, fed from a "
                    "unit of the reference mirror, sets that gate, so the booster current follows the trim code "
                    "and hardly the temperature or VDD. A MIM capacitor of the kit on each cascode gate keeps "
                    "the booster loops below the poles of the sensed node and of the pair's mirror.",
}


def page(results, commit):
    """The lines of doc/ota_sizing.rst."""
    ranked = rank(results)
    chosen = results[CHOSEN]
    lines = [".. generated by joltune booster-study (joltune/size/study.py) from the sign-off's spec runs of each",
             "   booster form; edit the generator, not this page", "",
             "=" * 10, "OTA sizing", "=" * 10, ""]
    lines += paragraph(
        f"The OTA is the complementary body-driven amplifier with a gain-boosted cascode output of Fig. 4c of "
        f"\"On the Feasibility of Cascode and Regulated Cascode Amplifier Stages in ULV Circuits Exploiting MOS "
        f"Transistors in Deep Subthreshold Operation\" (section IV.C), here with the {CHOSEN} booster form. "
        f"Each cascode's body is tied to its source. {FORM_TEXT[CHOSEN]} The targets VDD/4 and 3 VDD/4 come "
        f"from a divider of four equal nmos diodes, each with its body on its own source. The diode side has "
        f"boosters of its own, so that its cascode gates do not carry the output side's error into the "
        f"mirror. The bias pmos carry iref = {chosen['sizing']['iref_na']:g} nA through a diode of trimmed "
        f"width.")
    lines += sizes_table(CHOSEN, chosen, commit)
    lines += heading("Booster study")
    lines += paragraph(
        "``make booster-study`` sizes each form with ``joltune size ota --form FORM``, which picks one trim code "
        "per process, and runs it as a variant of the sign-off, ``signoff run signoff/ota.toml --only spec -D "
        "form=FORM``, whose run folder build/signoff/ota-FORM is its own. Every form runs every bench of the "
        "sign-off at every corner of the limits and in the mismatch samples, with its own netlist, sizing and "
        "codes. The figures below are read from the report and the values table that each run leaves.")
    lines += comparison(results, commit)
    speeds = ", ".join(f"{form} {booster_speed(results[form]):.2f}" for form in ranked)
    lines += paragraph(
        f"The least ratio of a booster's unity-gain frequency to GBW over the corners, as the sizer predicts "
        f"it, is {speeds}. A booster slower than the amplifier leaves a slow tail in the settling, so the "
        f"ranking takes it after the gain row and the failed runs, before the least gain.")
    parts = []
    for form in ranked:
        margin = least_loop(results[form]["run"])
        if margin:
            parts.append(f"{form} {margin[0]:.0f} deg (loop {margin[1]} at {margin[2]})")
    if parts:
        lines += paragraph(
            "The least booster loop phase margin over the loop rows that have values is " + ", ".join(parts)
            + ". A loop row without values holds a corner where the loop gain stays below 0 dB, listed with "
            "each form's rows below. The ranking does not weigh loop margins.")
    best = ranked[0]
    lines += paragraph(f"The {best} form ranks first by corners at the gain row, failed runs, booster speed and "
                       f"least gain" + (", and it is the form chosen." if best == CHOSEN else
                                        f", while the form chosen is {CHOSEN}, so the choice is to be revisited."))
    for form in ranked:
        result = results[form]
        lines += heading(f"The {form} form", "-")
        lines += paragraph(spread(result))
        lines += worst_corners(form, result, commit)
        lines += headroom(form, result, commit)
        misses = result["misses"]
        if misses:
            lines += table(f"The sizer's misses of the {form} form, each with the corner of its largest "
                           f"shortfall. {sized_by(form, commit)}", ["target", "corners", "worst at", "figure"],
                           [[kind, count, corner, text] for kind, (count, corner, text) in misses.items()])
        lines += rows_list(form, result["run"], commit)
    lines += benches(chosen, commit)
    while lines[-1] == "":
        lines.pop()
    return lines


def write(results, doc, commit):
    path = Path(doc) / "ota_sizing.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(page(results, commit)) + "\n")
    return path
