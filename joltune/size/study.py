import json
import math
import os
import statistics
from pathlib import Path

from .. import bench, spice
from ..rst import heading, paragraph, table
from ..kit import KIT, kit_root
from . import limits, ota
from .forms import CHOSEN
from .netlist import FORMS

BENCHES = ("op", "ac")
# the chosen form's further benches, each (name, kind, ramp)
FURTHER = (("cm", "cm", None), ("offset", "offset", None), ("step", "step", None), ("start_fast", "start", 10e-6),
           ("start_slow", "start", 100e-3))
SAMPLES = 40


def header(corner, folder, kit=KIT, sample=None):
    """The models, temperature and supply of one corner, as signoff's header gives them to a bench; with a
    sample, the kit's mismatch sections and that sample's seed."""
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    mismatch = "" if sample is None else "_mismatch"
    lines = [f"* {corner.name}" + ("" if sample is None else f" sample {sample}")]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in (
        ("MOSlv", f"mos_{corner.process}{mismatch}"), ("MOShv", f"mos_{corner.process}{mismatch}"),
        ("RES", f"res_typ{mismatch}"), ("CAP", f"cap_typ{mismatch}"), ("HBT", f"hbt_typ{mismatch}"),
        ("DIO", f"dio_{diode}"))]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={sample or 1}", f".temp {corner.temp}",
              f".param vdd={corner.vdd:g}"]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(job):
    """The op and ac benches and every booster loop of one form at one corner, and the further benches
    where asked; a bench that fails gives its reason instead of figures."""
    form_dir, corner, fits, further = job
    folder = Path(form_dir) / "runs" / corner.name
    environ = environment(form_dir, corner, folder)
    found = {"corner": corner.name}
    for kind in BENCHES:
        environ["SIGNOFF_DIR"] = str(folder / kind)
        try:
            found.update(bench.run(kind, Path(form_dir) / "ota_codes.csv", Path(form_dir) / "ota.json", fits,
                                   environ))
        except (bench.BenchError, spice.SpiceError) as error:
            found[f"{kind}_failed"] = str(error)
    # a loop or a further bench that fails is kept apart, so that the ranking counts the op and ac runs only
    loops = json.loads((Path(form_dir) / "ota.json").read_text())["loops"]
    found["loops"] = {loop["name"]: attempt("boost", form_dir, fits, environ, folder / f"boost_{loop['name']}",
                                            loop=loop["name"]) for loop in loops}
    if further:
        found["further"] = {name: attempt(kind, form_dir, fits, environ, folder / name, ramp=ramp)
                            for name, kind, ramp in FURTHER}
    return found


def environment(form_dir, corner, folder, sample=None):
    environ = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environ.update(SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process, SIGNOFF_TEMP=str(corner.temp),
                   SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_SEED="" if sample is None else str(sample),
                   SIGNOFF_HEADER=str(header(corner, folder, sample=sample)),
                   SIGNOFF_NETLIST=str(Path(form_dir) / "ota.spice"))
    return environ


def attempt(kind, form_dir, fits, environ, folder, **options):
    try:
        return bench.run(kind, Path(form_dir) / "ota_codes.csv", Path(form_dir) / "ota.json", fits,
                         dict(environ, SIGNOFF_DIR=str(folder)), **options)
    except (bench.BenchError, spice.SpiceError) as error:
        return {"failed": str(error).split("; see ")[0]}


def offset_sample(job):
    """The offset bench in one mismatch sample at the typical corner."""
    form_dir, corner, fits, sample = job
    folder = Path(form_dir) / "samples" / str(sample)
    return attempt("offset", form_dir, fits, environment(form_dir, corner, folder, sample), folder / "offset")


def run(fits, limits_path, out, workers=None):
    """Size every form, simulate each at every corner, and keep the sizer's and the benches' figures."""
    corners, _ = limits.read(limits_path)
    results = {}
    for form in FORMS:
        form_dir = Path(out) / form
        sizing, points = ota.run(form, fits, limits_path, form_dir)
        chosen = form == CHOSEN
        simulated = spice.pool(simulate, [(form_dir, corner, Path(fits), chosen) for corner in corners], workers)
        results[form] = {"sizing": sizing, "misses": {k: list(v) for k, v in ota.summary(points).items()},
                         "simulated": {entry.pop("corner"): entry for entry in simulated}}
        if chosen:
            # the sign-off's typical corner: the first of process tt in the limits
            typical = next(corner for corner in corners if corner.process == "tt")
            samples = spice.pool(offset_sample, [(form_dir, typical, Path(fits), sample)
                                                 for sample in range(1, SAMPLES + 1)], workers)
            results[form]["samples"] = {"corner": typical.name, "offset": samples}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "study.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


# the page

WORST = 9
EXTREMES = ("ff_80c_475mv", "ss_0c_475mv")


def booster_speed(result):
    """The least ratio of a booster's unity-gain frequency to GBW over the corners, as the sizer predicts."""
    ratios = [boost["unity_hz"] / entry["figures"]["gbw_hz"] for entry in result["sizing"]["corners"].values()
              if "boosters" in entry for boost in entry["boosters"].values()]
    return min(ratios) if ratios else 0.0


def rank(results):
    """Forms ordered by corners at the gain row, then by failed runs, then by whether every booster is at
    least as fast as the amplifier, since a booster slower than GBW leaves a slow settling tail, then by
    least gain; a failed bench counts as a miss."""
    def key(form):
        figures = results[form]["simulated"].values()
        gains = [f.get("gain_db", -math.inf) for f in figures]
        failed = sum(any(k.endswith("_failed") for k in f) for f in figures)
        row = results[form]["sizing"]["rows"]["dc_gain"]
        return (-sum(g >= row for g in gains), failed, -min(1.0, booster_speed(results[form])), -min(gains))
    return sorted(results, key=key)


def number(value, digits=1):
    return "failed" if value is None else f"{value:.{digits}f}"


def figures_of(entry):
    if any(key.endswith("_failed") for key in entry):
        return None
    return entry


def comparison(results, made):
    rows = []
    for form in rank(results):
        simulated = results[form]["simulated"]
        good = {c: e for c, e in simulated.items() if figures_of(e)}
        failed = len(simulated) - len(good)
        row_gain = results[form]["sizing"]["rows"]["dc_gain"]
        if good:
            gain = min(good.items(), key=lambda item: item[1]["gain_db"])
            rows.append([form, f"{sum(e['gain_db'] >= row_gain for e in good.values())} of {len(simulated)}",
                         f"{gain[1]['gain_db']:.1f} ({gain[0]})", number(min(e['gbw_khz'] for e in good.values()), 2),
                         number(min(e['pm_deg'] for e in good.values())),
                         number(max(e['idd_na'] for e in good.values())),
                         number(min(e['vds_margin_mv'] for e in good.values()), 0), str(failed)])
        else:
            rows.append([form, f"0 of {len(simulated)}", "failed", "", "", "", "", str(failed)])
    return table(f"The three booster forms over the {len(next(iter(results.values()))['simulated'])} corners. "
                 f"{made}", ["form", "gain >= row", "least gain of a run (dB)", "least GBW (kHz)", "least PM (deg)",
                             "largest idd (nA)", "least Vds margin (mV)", "failed runs"], rows)


def worst_corners(form, result, made):
    simulated = result["simulated"]
    predicted = result["sizing"]["corners"]
    order = sorted(simulated, key=lambda c: simulated[c].get("gain_db", -math.inf))[:WORST]
    rows = []
    for name in order:
        entry = simulated[name]
        boosters = predicted[name].get("boosters", {})
        speed = "/".join(f"{b['unity_hz'] / 1e3:.3g}" for b in boosters.values()) or "-"
        damping = "/".join(f"{b['damping']:.2f}" for b in boosters.values()) or "-"
        current = "/".join(f"{1e9 * b['current']:.3g}" for b in boosters.values()) or "-"
        margins = loop_margins(entry)
        if figures_of(entry):
            rows.append([name, number(entry["gain_db"]), number(entry["gbw_khz"], 2), number(entry["pm_deg"]),
                         number(entry["idd_na"]), number(entry["vds_margin_mv"], 0), current, speed, damping,
                         margins])
        else:
            rows.append([name, "failed", "", "", "", "", current, speed, damping, margins])
    names = "/".join(entry_loops(simulated))
    lines = table(f"The {WORST} corners of least gain of the {form} form, simulated, with the sizer's booster "
                  f"current, unity-gain frequency and damping (n/p) and each booster loop's simulated phase "
                  f"margin ({names}, - where the loop gain stays below 0 dB). {made}",
                  ["corner", "gain (dB)", "GBW (kHz)", "PM (deg)", "idd (nA)", "Vds margin (mV)",
                   "booster (nA)", "booster UGF (kHz)", "damping", "loop PM (deg)"], rows)
    failures = [(name, next(v for k, v in entry.items() if k.endswith("_failed")))
                for name, entry in simulated.items() if not figures_of(entry)]
    if failures:
        lines += paragraph(f"The benches failed at {len(failures)} corners:")
        lines += [f"- {name}: {reason.split('; see ')[0]}" for name, reason in failures] + [""]
    return lines


def entry_loops(simulated):
    return list(next(iter(simulated.values())).get("loops", {}))


def loop_margins(entry):
    loops = entry.get("loops", {})
    return "/".join(number(figures.get(f"boost_{name}_pm_deg"), 0) if "failed" not in figures else "-"
                    for name, figures in loops.items()) or "-"


def least_loop_margin(result):
    """(least phase margin, loop, corner) over every loop that has one, and the runs in which a loop had none."""
    found, dead = [], []
    for corner, entry in result["simulated"].items():
        for name, figures in entry.get("loops", {}).items():
            if "failed" in figures:
                dead.append((name, corner, figures["failed"]))
            else:
                found.append((figures[f"boost_{name}_pm_deg"], name, corner))
    return (min(found) if found else None), dead


def least(value):
    return value


def largest(value):
    return -value


def largest_magnitude(value):
    return -abs(value)


def further_table(result, name, figure, worst, made, caption):
    """The WORST corners of one further bench, ordered by worst(value), least first."""
    rows, failed = [], []
    for corner, entry in result["simulated"].items():
        figures = entry["further"][name]
        if "failed" in figures:
            failed.append((corner, figures["failed"]))
        else:
            rows.append((figures[figure], corner, figures))
    rows.sort(key=lambda row: worst(row[0]))
    columns = list(rows[0][2]) if rows else [figure]
    body = [[corner, *(f"{figures[key]:.5g}" for key in columns)] for _, corner, figures in rows[:WORST]]
    lines = table(f"{caption} {made}", ["corner", *columns], body)
    if failed:
        lines += paragraph(f"The {name} bench failed at {len(failed)} corners:")
        lines += [f"- {corner}: {reason}" for corner, reason in failed] + [""]
    return lines


def benches(result, made):
    """The chosen form's further benches and booster loops at their worst corners."""
    lines = heading("Benches of the chosen form")
    lines += paragraph(
        "The study runs the sign-off's further benches on the chosen form at every corner, with the same "
        "header, codes and netlist: cm, offset, step, every booster loop, and the start bench with its 10 us and "
        "100 ms ramps. Each table lists the nine corners where the figure that its row judges is worst.")
    margin, dead = least_loop_margin(result)
    if margin:
        lines += paragraph(f"The least booster loop phase margin is {margin[0]:.1f} deg, loop {margin[1]} at "
                           f"{margin[2]}. A loop whose gain stays below 0 dB has no margin and fails its row.")
    loops = entry_loops(result["simulated"])
    rows = []
    for corner, entry in result["simulated"].items():
        margins = [entry["loops"][name].get(f"boost_{name}_pm_deg") for name in loops]
        known = [value for value in margins if value is not None]
        rows.append((min(known) if known else -math.inf, corner, margins))
    rows.sort()
    lines += table(f"Booster loop phase margins (deg) at the {WORST} corners of least margin, - where the "
                   f"loop gain stays below 0 dB. {made}", ["corner", *loops],
                   [[corner, *("-" if value is None else number(value) for value in margins)]
                    for _, corner, margins in rows[:WORST]])
    if dead:
        by_loop = {}
        for name, corner, _ in dead:
            by_loop.setdefault(name, []).append(corner)
        lines += paragraph("The loop gain stays below 0 dB " + "; ".join(
            f"for loop {name} at {len(corners)} corners ({', '.join(corners)})" for name, corners in by_loop.items())
            + ".")
    lines += further_table(result, "cm", "cmrr_db", least, made,
                           "Common-mode rejection at DC of the unity-gain buffer at the nine corners of least "
                           "rejection.")
    lines += further_table(result, "offset", "vos_mv", largest_magnitude, made,
                           "Systematic offset of the unity-gain buffer at the nine corners of largest offset.")
    samples = result.get("samples")
    if samples:
        values = [s["vos_mv"] for s in samples["offset"] if "failed" not in s]
        failed = len(samples["offset"]) - len(values)
        if len(values) > 1:
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            lines += paragraph(
                f"Over {len(values)} mismatch samples at {samples['corner']}, seeds 1 to {len(samples['offset'])} "
                f"as the sign-off numbers them, the offset has a mean of {mean:.2f} mV and a sigma of "
                f"{sigma:.2f} mV, so mean plus and minus three sigma spans {mean - 3 * sigma:.1f} to "
                f"{mean + 3 * sigma:.1f} mV" + (f"; {failed} samples failed" if failed else "") + ".")
    lines += further_table(result, "step", "gbw_step_khz", least, made,
                           "The 10 mV step of the unity-gain buffer at the nine corners of least GBW; its output "
                           "also drives the wells of inn, so its GBW lies below the ac bench's.")
    lines += further_table(result, "start_fast", "start_us", largest, made,
                           "Start-up with VDD ramped from 0 in 10 us at the nine corners of longest settling, "
                           "from the start of the ramp to out within 1 mV of its operating point.")
    lines += further_table(result, "start_slow", "start_us", largest, made,
                           "Start-up with VDD ramped from 0 in 100 ms at the nine corners of longest settling.")
    return lines


def headroom(form, result, made):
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
                 f"in mV of each stacked device and of each booster's sense and load device. {made}",
                 ["corner", "mn3", "mn4", "mp4", "mp3", "mn2", "mp2", "booster n", "booster p"], rows)


def spread(form, result):
    currents = {"n": [], "p": []}
    for entry in result["sizing"]["corners"].values():
        for side, booster in entry.get("boosters", {}).items():
            currents[side].append(booster["current"])
    parts = []
    for side, values in currents.items():
        if values:
            parts.append(f"the {side} booster carries {1e9 * min(values):.3g} to {1e9 * max(values):.3g} nA, "
                         f"{max(values) / min(values):.0f} times")
    return f"Over the corners, as the sizer predicts, " + " and ".join(parts) + "."


def sizes_table(form, result, made):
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
    return table(f"Sizes of the {form} form. W and L are those of each instance. {made}",
                 ["device", "type", "W (um)", "L (um)", "series", "parallel", "gate (um2)"], rows)


FORM_TEXT = {
    "same": "An nmos senses X from vss and a pmos senses Y from vdd, each load mirrored from a replica of its "
            "sense device held at the target, with a pmos gate from gn to vdd against a ringing nmos loop.",
    "opposite": "A pmos senses X from vdd and an nmos senses Y from vss, each load mirrored from a replica of "
                "its sense device held at the target.",
    "differential": "Each booster is a body-driven pair, one body on the node and one on its target, with a "
                    "mirror load and a tail that shares the pair's gate; a replica of pair and tail, fed from a "
                    "unit of the reference mirror, sets that gate, so the booster current follows the trim code "
                    "and hardly the temperature or VDD. A MIM capacitor of the kit on each cascode gate keeps the booster loops "
                    "below the poles of the sensed node and of the pair's mirror.",
}


def write(results, doc, commit, attempts=()):
    """doc/ota_sizing.rst from the study's results."""
    from .forms import CHOSEN
    made = f"Written by ``joltune booster-study`` at commit {commit}."
    ranked = rank(results)
    chosen = results[CHOSEN]
    lines = ["=" * 10, "OTA sizing", "=" * 10, ""]
    lines += paragraph(
        f"The OTA is the complementary body-driven amplifier with a gain-boosted cascode output of Fig. 4c of "
        f"\"On the Feasibility of Cascode and Regulated Cascode Amplifier Stages in ULV Circuits Exploiting MOS "
        f"Transistors in Deep Subthreshold Operation\" (section IV.C), here with the {CHOSEN} booster form. "
        f"Each cascode's body is tied to its source. {FORM_TEXT[CHOSEN]} The targets VDD/4 and 3 VDD/4 come "
        f"from a divider of four equal nmos diodes, each with its body on its own source. The diode side has "
        f"boosters of its own, so that its cascode gates do not carry the output side's error into the "
        f"mirror. The bias pmos carry iref = {chosen['sizing']['iref_na']:g} nA through a diode of trimmed "
        f"width.")
    lines += sizes_table(CHOSEN, chosen, made)
    lines += heading("Booster study")
    lines += paragraph(
        "``joltune booster-study`` sizes each form with ``joltune size ota --form FORM``, which picks one trim "
        "code per process, and runs the op and ac benches of the sign-off at every corner of the limits, with "
        "the header that the sign-off gives a bench, and the boost bench on every booster loop.")
    lines += comparison(results, made)
    best = ranked[0]
    speeds = ", ".join(f"{form} {booster_speed(results[form]):.2f}" for form in ranked)
    lines += paragraph(
        f"The least ratio of a booster's unity-gain frequency to GBW over the corners, as the sizer predicts "
        f"it, is {speeds}. A booster slower than the amplifier leaves a slow tail in the settling, so the "
        f"ranking takes it after the gain row and the failed runs, before the least gain.")
    parts = []
    for form in ranked:
        margin, dead = least_loop_margin(results[form])
        if margin:
            parts.append(f"{form} {margin[0]:.0f} deg (loop {margin[1]} at {margin[2]}"
                         + (f", and {len(dead)} runs where a loop gain stays below 0 dB" if dead else "") + ")")
    if parts:
        lines += paragraph(
            "The least booster loop phase margin that the boost bench gives over the corners is "
            + ", ".join(parts) + ". A margin below 0 deg marks an unstable loop, around which the op and ac "
            "figures of that corner do not hold. The ranking does not weigh loop margins.")
    verdict = (f"The {best} form ranks first by corners at the gain row, failed runs, booster speed and "
               f"least gain"
               + (f", and it is the form chosen." if best == CHOSEN else
                  f", while the form chosen is {CHOSEN}; the choice is to be revisited."))
    lines += paragraph(verdict)
    for form in ranked:
        if form == CHOSEN:
            continue
        simulated = results[form]["simulated"]
        failed = sum(not figures_of(e) for e in simulated.values())
        good = [e["gain_db"] for e in simulated.values() if figures_of(e)]
        lines += paragraph(
            f"The {form} form reaches the gain row at {sum(g >= chosen['sizing']['rows']['dc_gain'] for g in good)} "
            f"of {len(simulated)} corners, with {min(good):.1f} dB at least where a bench gave a figure"
            + (f", and its ac bench fails at {failed} corners, where the gain comes back above 0 dB after unity "
               f"because a booster loop rings" if failed else "") + ".")
    misses = {}
    for name, entry in chosen["simulated"].items():
        if figures_of(entry) and entry["gain_db"] < chosen["sizing"]["rows"]["dc_gain"]:
            misses[name] = entry["gain_db"]
    if misses:
        codes = chosen["sizing"]["codes"]
        lines += paragraph(
            f"With the codes that the sizer predicts, the {CHOSEN} form misses the gain row at "
            + ", ".join(f"{name} ({value:.1f} dB, code {codes[name.split('_')[0]]})" for name, value in misses.items())
            + ". The attempts below were simulated with codes chosen by simulation; choosing the codes so is "
            "the work of joltune trim, which is not built.")
    for form in ranked:
        result = results[form]
        lines += heading(f"The {form} form", "-")
        lines += paragraph(spread(form, result))
        lines += worst_corners(form, result, made)
        lines += headroom(form, result, made)
        misses = result["misses"]
        if misses:
            lines += table(f"The sizer's misses of the {form} form, each with the corner of its largest "
                           f"shortfall. {made}", ["target", "corners", "worst at", "figure"],
                           [[kind, count, corner, text] for kind, (count, corner, text) in misses.items()])
    if "samples" in chosen:
        lines += benches(chosen, made)
    if attempts:
        lines += heading("Attempts")
        lines += paragraph(
            "Each attempt was a scratch simulation made during the study with the op and ac decks, at the "
            "corners it names and with codes chosen by simulation. The differential form's from d4 on held the "
            "well junctions that the benches add; the others did not. They were not kept; the one marked in use "
            "is the sizing of joltune/size/forms.py.")
        for form, rows in attempts:
            lines += table(f"Attempts at the {form} form", ["attempt", "change", "figure reached"], rows)
    while lines[-1] == "":
        lines.pop()
    Path(doc).mkdir(parents=True, exist_ok=True)
    (Path(doc) / "ota_sizing.rst").write_text("\n".join(lines) + "\n")
