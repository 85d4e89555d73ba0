import subprocess
import textwrap
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from ..rst import WIDTH, heading, paragraph, table
from . import check, fit, summary, sweep
from .device import LEAKAGE_VDG, crossover, intrinsic_gain, saturation_voltage, thermal_voltage, vdd_min

REPOSITORY = Path(__file__).resolve().parents[2]
COMMAND = "joltune study"
REFERENCE = {kind: f"{kind}_w{max(sweep.WIDTHS):g}_l{max(sweep.LENGTHS):g}" for kind in sweep.TYPES}
NARROW = {kind: f"{kind}_w{min(sweep.WIDTHS):g}_l{max(sweep.LENGTHS):g}" for kind in sweep.TYPES}
COLOURS = {"nmos": "tab:blue", "pmos": "tab:red"}
STYLES = {0: ":", 27: "-", 80: "--"}
MARKERS = {0: "v", 27: "o", 80: "^"}
FIGURE_SIZE = (6, 3.5)
DPI = 100
GAIN_VDS = 0.1          # bias of the A0 column, V
TYPICAL = "tt_27c"
LEAKAGE_VDS = 0.2       # Vsd of the leakage conductance comparison, V
LEAKAGE_VGS = 0.2       # top of its Vsg range, V
LEAKAGE_GATE_VDG = 0.2  # Vdg of the leakage column of the parameter tables, V
LOW_VSG = 0.10          # Vsg at which the pmos gain is compared without and with the drain leakage, V
PER_TYPE = len(sweep.WIDTHS) * len(sweep.LENGTHS)


def git(*args):
    result = subprocess.run(["git", *args], cwd=REPOSITORY, capture_output=True, text=True)
    if result.returncode != 0:
        raise OSError(f"git {' '.join(args)} failed in {REPOSITORY}: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "joltune"):
        commit += " with uncommitted changes"
    return commit


def made_by(commit):
    return f"Written by ``{COMMAND}`` at commit {commit}."


def label(result):
    return f"{result['process']}, {result['temperature']} C"


def short(name):
    return name.split("_", 1)[1]


def db(value):
    return 20 * np.log10(value)


# rst pieces

def figure(name, caption):
    text = textwrap.fill(caption, WIDTH, initial_indent="   ", subsequent_indent="   ", break_on_hyphens=False,
                         break_long_words=False)
    return [f".. figure:: device_model/{name}", "", text, ""]


# model

def model_text(results):
    vgs, vds, vbs = sweep.VGS, sweep.VDS, sweep.VBS
    widths = ", ".join(f"{w:g}" for w in sweep.WIDTHS[:-1]) + f" and {sweep.WIDTHS[-1]:g}"
    lengths = ", ".join(f"{l:g}" for l in sweep.LENGTHS[:-1]) + f" and {sweep.LENGTHS[-1]:g}"
    temperatures = ", ".join(f"{t}" for t in sweep.TEMPERATURES[:-1]) + f" and {sweep.TEMPERATURES[-1]}"
    processes = ", ".join(sweep.PROCESSES[:-1]) + f" and {sweep.PROCESSES[-1]}"
    ut = thermal_voltage(27)
    title = "Device model"
    lines = ["=" * len(title), title, "=" * len(title), ""]
    lines += paragraph(
        "Two models of the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are fitted to ngspice by "
        "``joltune fit``. The subthreshold model is eq. 2 of \"On the Feasibility of Cascode and Regulated "
        "Cascode Amplifier Stages in ULV Circuits Exploiting MOS Transistors in Deep Subthreshold "
        "Operation\" (section II.A, the regulated-cascode paper below, whose equation numbers this page "
        "follows), for the device study. The all-region model is the charge-based EKV form, for the sizer.")
    lines += paragraph(
        f"The fits cover {len(results)} corners, the {len(sweep.PROCESSES)} "
        f"process corners of the kit's cornerMOSlv library ({processes}) at {temperatures} C. One ngspice "
        f"run per corner loads the models once and sweeps {len(sweep.geometries())} devices, both types at "
        f"W of {widths} um and L of {lengths} um. Vgs runs from {vgs[0]:g} to {vgs[1]:g} V in "
        f"{1e3 * vgs[2]:g} mV steps against Vds from {vds[0]:g} to {vds[1]:g} V in {1e3 * vds[2]:g} mV "
        f"steps at Vbs = 0, and against Vbs from {vbs[0]:g} to {vbs[1]:g} V in {1e3 * vbs[2]:g} mV steps "
        f"at Vds = {sweep.VDS_BODY:g} V. The pmos sees the same magnitudes, so for the pmos Vgs, Vds and "
        f"Vbs on this page stand for Vsg, Vsd and Vsb.")
    lines += paragraph(
        "The same run measures leakage for the OTA sizer: the gate current of a W = 10 um gate at L = 10 and "
        "1 um against the gate-to-channel voltage, and with the channel off against the drain-to-gate "
        "voltage, each split into a part per gate area and a part per gate width, and the reverse current of "
        "the drain and source diffusion per area, per perimeter and per edge along the gate, from 0 to "
        "0.55 V. The split holds for L of 1 to 10 um. Forward-biased junctions and the wells are not measured.")
    lines += heading("Subthreshold model", "-")
    lines += paragraph("Eq. 2 gives the weak-inversion current")
    lines += [".. math::", "",
              r"   I_D = I_0 \frac{W}{L} \exp\frac{V_{GS} - V_{TH} + \Delta V_B + \lambda_D V_{DS}}{n U_T}"
              r" \left(1 - e^{-V_{DS}/U_T}\right)", ""]
    lines += paragraph(
        f"It is fitted by linear least squares of log(ID) on the points with {check.WEAK[0]:g} <= IC < "
        f"{check.WEAK[1]:g} and Vds >= {check.SATURATED} UT, which gives I0, n, lambda_D and the body term. VTH is taken from the "
        "all-region fit, so I0 is the eq. 2 current per square at Vgs = VTH. A negative lambda_D is set "
        "to zero and the fit repeated, because eq. 9 would otherwise grow without bound. The threshold "
        "shift from the body is")
    lines += [".. math::", "",
              r"   \Delta V_B = V_{BS} \left(\eta_0 + \eta_1 \left(\frac{V_{BS}}{2} - V_G'\right)\right)", ""]
    lines += paragraph(
        "where Vg' follows Vgs in weak inversion and stops at a knee at VTH "
        "in strong inversion, softened over 2 n UT. In weak inversion gmb/ID is then "
        "(eta0 + eta1 (Vbs - Vg'))/(n UT), which falls with the gate-to-body voltage as ngspice's does.")
    lines += heading("All-region model", "-")
    lines += paragraph(
        "The charge-based EKV model holds from weak to strong inversion:")
    lines += [".. math::", "",
              r"   I_D = I_S \left[(q_f^2 + q_f) - (q_r^2 + q_r)\right], \qquad"
              r" \frac{V_{GS} - V_{TH} + \Delta V_B + \lambda_D V_{DS}}{n U_T} = 2 q_f + \ln q_f", ""]
    lines += paragraph(
        "The reverse charge qr solves the same relation at that value less Vds/UT, and IC = qf^2 + qf. "
        "lambda_D and the body term are those of the eq. 2 fit. IS, VTH and n are fitted by least squares "
        f"on log(ID) over the points with IC <= {check.STRONG:g} and Vds >= {1e3 * check.LEAST_VDS:g} mV. The "
        "two fits alternate, because each sets the other's points and the body knee, until no parameter "
        f"moves by more than {fit.SETTLED:g}. In saturation the model gives")
    lines += [".. math::", "",
              r"   \frac{g_m}{I_D} = \frac{2}{n U_T \left(1 + \sqrt{1 + 4\,IC}\right)}", ""]
    step = 1e3 * (LEAKAGE_VDG[1] - LEAKAGE_VDG[0])
    lines += paragraph(
        "ngspice's gds carries a part that the channel current does not. It depends on Vdg = Vds - Vgs "
        "alone and scales with W, and below a few pA it outweighs the channel's gds, so a model without it "
        "overstates gm/gds by tens of dB there. The model therefore carries a drain leakage conductance, "
        f"a table over Vdg of {LEAKAGE_VDG[0]:g} to {LEAKAGE_VDG[-1]:g} V in {step:g} mV steps, "
        "interpolated in log and held past its ends, which is added to the channel's gds. Each entry is "
        "ngspice's gds less the slope of ngspice's own current (the central difference over the "
        f"{1e3 * sweep.VDS[2]:g} mV Vds grid), the median over the points within {step / 2:g} mV of its "
        f"Vdg where that difference is at least {100 * fit.LEAKAGE_SHARE:.0f}% of gds, or where none is, at "
        "the point where it is largest. The sizer scales it with the number of devices in parallel.")
    lines += paragraph(
        f"The fitted range runs from IC {check.LEAST_IC:g} to {check.STRONG:g}, and the sizer refuses a device "
        "biased outside it and names it. The floor lies where the model's gm/gds, with the leakage table, "
        "still holds (see All-region gain under Misses).")
    lines += paragraph(
        "Vds,sat is the Vds at which the current reaches 95% of the current at the same Vgs and Vds = 0 "
        "taken without the triode factor, that is of its saturated value (eq. 3 and 4, extended to all "
        "regions). Without DIBL it is")
    lines += [".. math::", "",
              r"   V_{DS,sat} = 2 U_T (q_f - q_r) + U_T \ln\frac{q_f}{q_r}, \qquad q_r^2 + q_r = 0.05\,IC",
              ""]
    lines += paragraph(
        f"In weak inversion this tends to UT ln 20, which is {1e3 * ut * np.log(20):.1f} mV at 27 C. With "
        "DIBL the current rises with Vds as exp(lambda_D Vds / (n UT)), so it reaches 95% sooner; "
        "``saturation_voltage`` then solves eq. 4 with lambda_D by root search.")
    return lines


# fitted parameters

def parameters(results, commit):
    lines = heading("Fitted parameters", "=")
    lines += paragraph(
        "The reference devices are W = 1 um, L = 10 um. I0 is per square and IS is for the whole "
        "device. The second n is that of the all-region fit, and the last column is its drain leakage "
        f"conductance at Vdg = {LEAKAGE_GATE_VDG:g} V.")
    full = {"I0 (nA)": lambda sub, region: f"{1e9 * sub.i0:#.4g}",
            "n": lambda sub, region: f"{sub.n:.3f}",
            "lambda_D": lambda sub, region: f"{sub.dibl:#.3g}",
            "VTH (mV)": lambda sub, region: f"{1e3 * sub.vth:.1f}",
            "eta0": lambda sub, region: f"{sub.body.coefficient:.3f}",
            "eta1 (1/V)": lambda sub, region: f"{sub.body.slope:.3f}",
            "IS (nA)": lambda sub, region: f"{1e9 * region.specific_current:#.4g}",
            "n (EKV)": lambda sub, region: f"{region.n:.3f}",
            f"leak {LEAKAGE_GATE_VDG:g} V (pS)": lambda sub, region: f"{1e12 * region.drain_leakage(0.0, LEAKAGE_GATE_VDG):.3f}"}
    brief = {key: full[key] for key in ("I0 (nA)", "n", "VTH (mV)", "IS (nA)")}
    for names, columns in ((REFERENCE, full), (NARROW, brief)):
        for kind in sweep.TYPES:
            rows = [[result["process"], result["temperature"],
                     *(cell(*fit.models(result, names[kind])) for cell in columns.values())]
                    for result in results.values()]
            lines += table(f"Fitted parameters of ``{names[kind]}``. {made_by(commit)}",
                           ["process", "T (C)", *columns], rows)
    lines += paragraph(
        "The fit of every geometry, with its checks, is in build/fit/CORNER.json as written by "
        "``joltune fit``.")
    return lines


# derived figures

def gain_errors(results, kind):
    """Eq. 9 less ngspice's gm/gds in dB at every point of the gain check, over every corner and geometry."""
    return [point[3] for result in results.values() for entry in result["devices"].values()
            if entry["type"] == kind for point in entry["checks"]["gain"]["points"]]


def derived_row(result, name):
    ut = result["thermal_voltage"]
    sub, region = fit.models(result, name)
    gate = region.gate_voltage(check.GAIN_IC, sweep.VDS_BODY, 0.0, ut)
    underdrive = region.vth - gate
    weak = float(saturation_voltage(check.GAIN_IC, ut))
    dibl = float(saturation_voltage(check.GAIN_IC, ut, sub.n, sub.dibl))
    moderate = float(saturation_voltage(1.0, ut))
    crossing = crossover(sub.n, sub.dibl, ut)
    limit = f"{-db(sub.dibl):.1f}" if sub.dibl > 0 else "none"
    return [result["process"], result["temperature"],
            f"{db(intrinsic_gain(GAIN_VDS, sub.n, sub.dibl, ut)):.1f}", limit,
            f"{1e3 * weak:.1f}", f"{1e3 * dibl:.1f}", f"{1e3 * moderate:.1f}",
            f"{1e3 * crossing:.1f}" if crossing is not None else "none",
            f"{1e3 * underdrive:.1f}", f"{1e3 * vdd_min(region.vth, underdrive, weak):.1f}"]


def derived(results, commit):
    lines = heading("Derived figures", "=")
    lines += paragraph(
        f"A0 is eq. 9 at Vds = {GAIN_VDS:g} V and 1/lambda_D is its limit at high Vds. Vds,sat is given at "
        f"IC = {check.GAIN_IC:g} without DIBL (eq. 3) and with it (eq. 4), and at IC = 1 without DIBL. The "
        "crossover is the least Vds at which a cascode of two devices, each at Vds, has more gain than one "
        "device at 2 Vds (eq. 12). Vud = VTH - Vgs is the underdrive "
        f"at IC = {check.GAIN_IC:g}, with Vgs from the all-region model at Vds = {sweep.VDS_BODY:g} V and "
        f"Vbs = 0. VDD,min is eq. 14 with that Vud and the larger Vds,sat at IC = {check.GAIN_IC:g}, the one "
        "without DIBL.")
    errors = gain_errors(results, "pmos")
    if max(errors) < 0:
        lines += paragraph(
            "The pmos figures that come from eq. 9 (A0, 1/lambda_D and the crossover) understate the pmos: "
            f"eq. 9 lies {spread([-e for e in errors])} dB below ngspice's pmos gm/gds at every point of "
            "the gain check, at every corner and geometry (see Misses), so the pmos A0 is a floor and its "
            "crossover lies higher than ngspice's devices would give.")
    else:
        lines += paragraph(
            f"Eq. 9 lies {min(errors):+.1f} to {max(errors):+.1f} dB from ngspice's pmos gm/gds over the "
            "points of the gain check (see Misses), so the pmos figures that come from eq. 9 are not bounds.")
    header = ["process", "T (C)", "A0 (dB)", "1/lambda_D (dB)", f"Vds,sat IC {check.GAIN_IC:g} (mV)",
              f"with DIBL (mV)", "Vds,sat IC 1 (mV)", "crossover (mV)", "Vud (mV)", "VDD,min (mV)"]
    for kind in sweep.TYPES:
        name = REFERENCE[kind]
        rows = [derived_row(result, name) for result in results.values()]
        lines += table(f"Derived figures of ``{name}``. {made_by(commit)}", header, rows)
    return lines


# checks

def checks(results, commit):
    gain_vds = check.GAIN_VDS
    lines = heading("Checks against ngspice", "=")
    lines += paragraph(
        "Each fit is checked against ngspice's own operating-point values at its corner. Eq. 9 must lie "
        f"within {check.GAIN_DB:g} dB of gm/gds at the grid Vgs nearest IC = {check.GAIN_IC:g} and at "
        f"Vds = {gain_vds[0]:g} to {gain_vds[-1]:g} V in {1e3 * (gain_vds[1] - gain_vds[0]):.0f} mV steps. "
        f"The all-region gm/ID and gmb/ID must lie within {100 * check.REGION:.0f}% of ngspice's near "
        f"IC = {', '.join(f'{ic:g}' for ic in check.REGION_IC[:-1])} and {check.REGION_IC[-1]:g}, at "
        f"Vbs = {check.REGION_VBS[0]:g} and {check.REGION_VBS[1]:g} V and Vds = {sweep.VDS_BODY:g} V. The "
        f"all-region gate voltage of the W = {summary.NARROW:g} um devices must lie within "
        f"{check.GATE_MV:g} mV of ngspice's at equal current, over IC = {check.GATE_IC[0]:g} to "
        f"{check.GATE_IC[1]:g} on both sweeps at Vds of at least {check.GATE_VDS:g} V and Vds,sat. The eq. 2 "
        f"current must lie within {100 * check.SUBTHRESHOLD:.0f}% of ngspice's over the points it was "
        "fitted on.")
    lines += paragraph(
        "The all-region gm/gds, with its drain leakage, must not lie more than "
        f"{check.GAIN_DB:g} dB above ngspice's at any grid Vgs of the Vgs by Vds sweep whose IC lies in the "
        f"fitted range, {check.LEAST_IC:g} to {check.STRONG:g}, at the Vds of the eq. 9 check where the "
        "device is saturated. Only the greatest error is judged, since a sizer that trusts a gain above "
        "ngspice's builds an amplifier short of its gain, while one below it leaves margin. Where the model "
        "lies below ngspice's gain, near the triode edge and past Vds = 0.25 V in weak inversion, it does so "
        "for the reasons given for eq. 9 under Misses.")
    lines += paragraph(
        f"Each table gives the worst figure of its type with its sign, over the {PER_TYPE} geometries for "
        f"the gain and region checks and over the {len(sweep.LENGTHS)} of W = {summary.NARROW:g} um for the "
        "gate checks, except the all-region gain, which gives the greatest error over the fitted range and "
        f"below IC {check.GAIN_IC:g}. A negative "
        "gain error means that eq. 9 understates the gain, and a positive gate error means that the model "
        "carries more current than ngspice at the same gate voltage. The last column is the gate error "
        f"that the W = {max(sweep.WIDTHS):g} um fit of the same L, scaled by width, would make on the "
        f"W = {summary.NARROW:g} um devices. It is the reason why every width has a fit of its own.")
    header = ["process", "T (C)", "eq. 2 ID (%)", "gain (dB)", "set by", f"past {check.GAIN_DB:g} dB",
              "gm/ID (%)", "gmb/ID (%)", "EKV gain (dB)", f"below IC {check.GAIN_IC:g} (dB)",
              f"W {summary.NARROW:g} (mV)", f"W {max(sweep.WIDTHS):g} scaled (mV)"]
    for kind in sweep.TYPES:
        rows = []
        for result in results.values():
            row = summary.corner(result)[kind]
            entries = [(name, e) for name, e in result["devices"].items() if e["type"] == kind]
            narrow = [(name, e) for name, e in entries if e["width"] == summary.NARROW]
            gm = summary.worst_device(entries, lambda e: e["checks"]["region"]["worst_gm"])[1]
            gmb = summary.worst_device(entries, lambda e: e["checks"]["region"]["worst_gmb"])[1]
            scaled = summary.worst_device(narrow, lambda e: e["checks"]["gate_mv_from_wide"])[1]
            device, gain = row["gain_db"]
            rows.append([result["process"], result["temperature"], f"{100 * row['subthreshold'][1]:+.1f}",
                         f"{gain:+.1f}", short(device),
                         f"{row['gain_misses']} of {row['devices']}", f"{100 * gm:+.1f}", f"{100 * gmb:+.1f}",
                         f"{row['region_gain'][1]:+.1f}", f"{row['region_gain_weak']:+.1f}",
                         f"{row['narrow_mv'][1]:+.1f}", f"{scaled:+.1f}"])
        lines += table(f"Checks of every {kind} geometry against ngspice. {made_by(commit)}", header, rows)
    return lines


# figures

def save(fig, path, commit):
    fig.savefig(path, dpi=DPI, metadata={
        "Software": COMMAND,
        "Description": f"generated by {COMMAND} at commit {commit}; edit joltune/model/study.py instead"})
    plt.close(fig)


def gain_plot(results, path, commit):
    fig, axes = plt.subplots(figsize=FIGURE_SIZE)
    grid = np.linspace(0.002, sweep.VDD, 250)
    for kind in sweep.TYPES:
        for temperature in sweep.TEMPERATURES:
            result = results[sweep.Corner("tt", temperature).name]
            ut = result["thermal_voltage"]
            sub, _ = fit.models(result, REFERENCE[kind])
            axes.plot(grid, db(sub.gain(grid, ut)), color=COLOURS[kind], linestyle=STYLES[temperature],
                      linewidth=1.2)
            points = np.array(result["devices"][REFERENCE[kind]]["checks"]["gain"]["points"])
            axes.plot(points[:, 0], points[:, 2], MARKERS[temperature], color=COLOURS[kind], markersize=4,
                      markerfacecolor="none", clip_on=False)
    legend = [Line2D([], [], color=COLOURS[kind], label=REFERENCE[kind]) for kind in sweep.TYPES]
    legend += [Line2D([], [], color="grey", linestyle=STYLES[t], marker=MARKERS[t], markersize=4,
                      markerfacecolor="none", label=f"tt, {t} C") for t in sweep.TEMPERATURES]
    axes.legend(handles=legend, fontsize=7, loc="lower right", ncol=2)
    axes.set_xlim(0, sweep.VDD)
    axes.set_ylim(0, None)
    axes.set_xlabel("Vds (V)")
    axes.set_ylabel("A0 (dB)")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, path, commit)


def cascode_plot(result, path, commit):
    ut = result["thermal_voltage"]
    crossings = {}
    for kind in sweep.TYPES:
        sub, _ = fit.models(result, REFERENCE[kind])
        crossings[kind] = crossover(sub.n, sub.dibl, ut)
    known = [v for v in crossings.values() if v is not None]
    high = max([sweep.VDD / 2] + [1.2 * v for v in known])
    grid = np.linspace(0.002, high, 250)

    fig, axes = plt.subplots(figsize=FIGURE_SIZE)
    for kind in sweep.TYPES:
        sub, _ = fit.models(result, REFERENCE[kind])
        colour = COLOURS[kind]
        axes.plot(grid, 2 * db(sub.gain(grid, ut)), color=colour, label=f"{REFERENCE[kind]}, A0(Vds)^2")
        axes.plot(grid, db(sub.gain(2 * grid, ut)), color=colour, linestyle="--",
                  label=f"{REFERENCE[kind]}, A0(2 Vds)")
        if crossings[kind] is not None:
            crossing = crossings[kind]
            axes.axvline(crossing, color=colour, linewidth=0.8, alpha=0.6)
            axes.annotate(f"{1e3 * crossing:.1f} mV", (crossing, 2 * db(sub.gain(crossing, ut))),
                          xytext=(5, -12), textcoords="offset points", fontsize=7, color=colour)
    axes.set_xlim(0, high)
    axes.set_ylim(0, None)
    axes.set_xlabel("Vds of each cascode device (V)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, path, commit)


def figures(results, folder, commit, report):
    gain_plot(results, folder / "a0_vds.png", commit)
    report(folder / "a0_vds.png")
    cascode_plot(results[TYPICAL], folder / "cascode.png", commit)
    report(folder / "cascode.png")
    cascode = results[TYPICAL]
    lines = heading("Figures", "=")
    lines += figure("a0_vds.png",
                    f"Eq. 9 gain of {' and '.join(f'``{n}``' for n in REFERENCE.values())} at tt, 0, 27 and "
                    f"80 C (lines), with ngspice's gm/gds at the check bias near IC = {check.GAIN_IC:g} "
                    f"(markers, one shape per temperature). {made_by(commit)}")
    lines += figure("cascode.png",
                    f"A0(Vds)^2 of a cascode with each device at Vds (solid) against A0(2 Vds) of one device "
                    f"at the same headroom (dashed), from eq. 9 at {label(cascode)}. The vertical lines mark "
                    f"the crossover of eq. 12. {made_by(commit)}")
    return lines


# misses

def listed(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def spread(values, digits=1):
    low, high = min(values), max(values)
    return f"{low:.{digits}f} to {high:.{digits}f}"


def misses(results, commit, fits):
    found = summary.misses(results)
    families = {}
    for key in found:
        corner = next(name for name in results if key.endswith(f"_{name}"))
        families.setdefault(key[:-len(corner) - 1], []).append(corner)

    lines = heading("Misses", "=")
    if not found:
        lines += paragraph("Every check passes at every corner.")
        return lines
    rows = listed(f"``{family}_CORNER`` ({len(corners)} of {len(results)} corners)"
                  for family, corners in families.items())
    lines += paragraph(
        f"Every miss of a check keeps a row of ``signoff/pending`` per corner. The rows {rows} stand for "
        "the misses below.")

    # pmos gain
    plain = results[TYPICAL]
    name = REFERENCE["pmos"]
    sub, _ = fit.models(plain, name)
    points = {round(p[0], 2): p for p in plain["devices"][name]["checks"]["gain"]["points"]}
    knee = points[0.15]
    middle = points[0.25]
    top = points[max(points)]
    pmos_points = [p for result in results.values() for e in result["devices"].values() if e["type"] == "pmos"
                   for p in e["checks"]["gain"]["points"]]
    pmos_gain = [summary.corner(r)["pmos"]["gain_db"][1] for r in results.values()]
    pmos_missing = min(summary.corner(r)["pmos"]["gain_misses"] for r in results.values())
    lines += heading("pmos gain", "-")
    lines += paragraph(
        f"With lambda_D from the eq. 2 fit, eq. 9 lies {spread([-v for v in pmos_gain])} dB below ngspice's "
        "pmos gain at its worst point, depending on the corner, and "
        f"{'every pmos geometry' if pmos_missing == PER_TYPE else f'at least {pmos_missing} of the pmos geometries'} "
        f"is past {check.GAIN_DB:g} dB at every corner. ngspice's "
        "pmos leaves the triode region more sharply than the factor 1 - exp(-Vds/UT) of eq. 2, so that eq. 9 "
        f"for ``{name}`` at {label(plain)} lies {-knee[3]:.1f} dB low at Vds = {knee[0]:g} V. Past "
        f"Vds = {middle[0]:g} V ngspice's gds/ID keeps falling, where eq. 2 holds it constant, so eq. 9 "
        f"levels off at 1/lambda_D = {-db(sub.dibl):.1f} dB while ngspice rises from {middle[2]:.1f} dB to "
        f"{top[2]:.1f} dB at {top[0]:g} V. At the bias of this check eq. 9 lies at most "
        f"{max(p[3] for p in pmos_points):.1f} dB above ngspice's pmos gain at any point. Eq. 9 serves "
        "the device study only. The sizer takes gm/gds from the all-region model, which is judged apart "
        "(see All-region gain).")
    lines += leakage_text(fits, plain)

    nmos = [(r, summary.corner(r)["nmos"]) for r in results.values()]
    nmos_missing = [(r, row) for r, row in nmos if row["gain_misses"]]
    if nmos_missing:
        temperatures = sorted({r["temperature"] for r, _ in nmos_missing})
        failing = {n for r, _ in nmos_missing for n, e in r["devices"].items()
                   if e["type"] == "nmos" and abs(e["checks"]["gain"]["worst_db"]) > check.GAIN_DB}
        geometries = [f"``{g.name}``" for g in sweep.geometries() if g.name in failing]
        points = [p for r, _ in nmos_missing for n in failing for p in r["devices"][n]["checks"]["gain"]["points"]
                  if abs(p[3]) > check.GAIN_DB]
        worst = max(abs(row["gain_db"][1]) for _, row in nmos_missing)
        lines += paragraph(
            f"The nmos misses {check.GAIN_DB:g} dB at {listed(temperatures)} C, at "
            f"{len(nmos_missing)} of the {len(results)} corners, on {listed(geometries)} and by up to "
            f"{worst:.1f} dB, at Vds = {spread([p[0] for p in points], 2)} V, where the narrow nmos, like "
            "the pmos, leaves the triode region more sharply than eq. 2.")
    lines += attempts_text(results, commit)
    lines += region_gain_text(results, commit, fits)
    lines += narrow_text(results, commit)
    return lines


def attempt_figures(result, kind, name, select=lambda vds: True, lengths=None):
    """Errors in dB of one attempt at lambda_D over the gain check's points of one type at one corner."""
    return [error for entry in result["devices"].values()
            if entry["type"] == kind and (lengths is None or entry["length"] >= lengths)
            for (vds, *_), error in zip(entry["checks"]["gain"]["points"],
                                        entry["checks"]["gain"]["attempts"][name]["errors"]) if select(vds)]


def attempts_text(results, commit):
    low, high = check.GAIN_FIT_VDS
    knee = (0.1, 0.2)
    long = 2.0
    on_knee = lambda vds: knee[0] - 1e-9 <= vds <= knee[1] + 1e-9
    on_span = lambda vds: low - 1e-9 <= vds <= high + 1e-9
    zero_knee = [min(attempt_figures(r, "pmos", "zero", on_knee, long)) for r in results.values()]
    gain_span = [max(abs(e) for e in attempt_figures(r, "pmos", "gain", on_span)) for r in results.values()]
    zero_span = [max(attempt_figures(r, "pmos", "zero", on_span)) for r in results.values()]
    gain_high = max(max(attempt_figures(r, "pmos", "gain")) for r in results.values())
    dibl = [e["checks"]["gain"]["attempts"]["gain"]["dibl"] for r in results.values()
            for e in r["devices"].values() if e["type"] == "pmos"]

    lines = paragraph(
        f"Three choices of lambda_D are tried at every corner, each against the same ngspice points: "
        f"lambda_D from log(ID) as the eq. 2 fit gives it (in use), lambda_D fitted by least squares to the "
        f"gain in dB over Vds = {low:g} to {high:g} V, and lambda_D = 0, which gives the most gain that "
        f"eq. 9 allows at every Vds and so bounds what any lambda_D can reach. For the pmos with L of "
        f"{long:g} um or more, lambda_D = 0 still lies {spread([-v for v in zero_knee])} dB below ngspice at "
        f"Vds = {knee[0]:g} to {knee[1]:g} V, so no lambda_D brings eq. 9 within {check.GAIN_DB:g} dB there. "
        f"The lambda_D fitted for the gain ({min(dibl):.2g} to {max(dibl):.2g}) holds "
        f"{spread(gain_span)} dB over {low:g} to {high:g} V, depending on the corner, and lies at most "
        f"{gain_high:+.1f} dB above ngspice at any Vds, while lambda_D = 0 lies {spread(zero_span)} dB above "
        f"it at the top of that span. The row of each corner gives the best of the three attempts.")
    for kind in sweep.TYPES:
        rows = []
        for result in results.values():
            entries = [(n, e) for n, e in result["devices"].items() if e["type"] == kind]
            figures = [summary.worst_device(entries, summary.attempt(name)) for name in check.ATTEMPTS]
            best, _ = summary.best_attempt(entries)
            rows.append([result["process"], result["temperature"],
                         *(f"{value:+.1f} ({short(device)})" for device, value in figures),
                         str(check.ATTEMPTS.index(best) + 1)])
        lines += table(
            f"Worst error of eq. 9 against ngspice's {kind} gain with each lambda_D, in dB, with the geometry "
            f"that sets it. {made_by(commit)}",
            ["process", "T (C)", "1: log(ID)", f"2: gain over {low:g} to {high:g} V", "3: lambda_D = 0", "best"],
            rows)
    return lines


def region_gain_text(results, commit, fits):
    """The all-region gm/gds against ngspice's, where the drain leakage sets it and above."""
    lines = heading("All-region gain", "-")
    rows, without, within = [], [], []
    for result in results.values():
        table_of = sweep.load(Path(fits) / "runs" / result["corner"])["vgs_vds"]
        bare, leaky, levels = [], [], []
        for name, entry in result["devices"].items():
            if entry["type"] != "pmos":
                continue
            _, model = fit.models(result, name)
            for plain, found in ((replace(model, leakage=()), bare), (model, leaky)):
                at, errors = low_bias_errors(plain, table_of[name], result["thermal_voltage"])
                found.extend(errors)
            levels.extend(at)
        row = summary.corner(result)
        worst = max((row[kind]["region_gain"] + (kind,) for kind in sweep.TYPES), key=lambda item: item[1])
        where = result["devices"][worst[0]]["checks"]["region_gain"]
        without.append(max(bare))
        within.append(max(leaky))
        rows.append([result["process"], result["temperature"], f"{min(levels):.1g} to {max(levels):.1g}",
                     f"{max(bare):+.1f}", f"{max(leaky):+.1f}",
                     f"{max(row[kind]['region_gain_weak'] for kind in sweep.TYPES):+.1f}",
                     f"{worst[1]:+.1f}", worst[0], f"{where['ic']:.2g}",
                     f"{where['vds']:g}"])
    floor = [floor_error(result, fits) for result in results.values()]
    low = max(floor, key=lambda item: item[0])
    overlap = overlap_ratios(results)
    lines += paragraph(
        f"The drain leakage of ``{REFERENCE['pmos']}`` at tt and Vdg = {LEAKAGE_GATE_VDG:g} V is "
        f"{listed(f'{ratio:.1f}' for ratio in overlap)} times the slope of the gate current with the channel "
        f"off (the leakage tables' gate overlap part) at {listed(sweep.TEMPERATURES)} C, so near room "
        "temperature it is the drain's tunnelling through the gate overlap, and at 80 C a larger part joins "
        "it that those tables do not hold.")
    lines += paragraph(
        f"At Vsg = {LOW_VSG:g} V the all-region model without its drain leakage puts the pmos gm/gds "
        f"{spread(without)} dB above ngspice's at its worst Vds, depending on the corner, because ngspice's "
        "gds there is mostly the leakage conductance. With the leakage table it lies within "
        f"{max(abs(v) for v in within):.1f} dB of it at the same points. Over the whole fitted range and both "
        "types, below "
        f"IC {check.GAIN_IC:g} the model lies at most {max(float(r[5]) for r in rows):+.1f} dB above "
        f"ngspice's gm/gds. In the decade below the floor, from IC {check.LEAST_IC / 10:g} to "
        f"{check.LEAST_IC:g}, it lies up to {low[0]:+.1f} dB above ({low[1]}, ``{low[2]}``), so the sizer "
        f"refuses a device biased there. Above IC {check.GAIN_IC:g} the model overstates the gain by far more, at every corner, because it "
        "has no channel-length modulation: its gds past Vds,sat comes from lambda_D alone, fitted in weak "
        "inversion, while ngspice's grows with the current. The sizer takes gm/gds from this model for "
        "every device, so a device in moderate inversion at a Vds well past its Vds,sat (a booster's sense "
        "or load device, for example) has its gain overstated by up to the figure of its corner below, and "
        "each corner keeps a ``region_gain_fit`` row.")
    lines += table(
        f"All-region gm/gds against ngspice's, in dB above it: the pmos at Vsg = {LOW_VSG:g} V over the "
        f"saturated Vds of the eq. 9 check without and with the drain leakage, and the all-region gain check "
        f"below IC {check.GAIN_IC:g} and over the fitted range, with the device and bias of its worst point. "
        f"{made_by(commit)}",
        ["process", "T (C)", f"IC at {LOW_VSG:g} V", "without", "with", f"below IC {check.GAIN_IC:g}",
         "fitted range", "device", "IC", "Vds (V)"], rows)
    return lines


def floor_error(result, fits):
    """(greatest error in dB, corner label, device) of the all-region gm/gds in the decade below the floor."""
    data = sweep.load(Path(fits) / "runs" / result["corner"])
    found = []
    for name in result["devices"]:
        _, model = fit.models(result, name)
        points = check.region_gain_points(model, {key: data[key][name] for key in data}, result["thermal_voltage"],
                                          check.LEAST_IC / 10, check.LEAST_IC * (1 - 1e-9))
        if points["error"]:
            found.append((max(points["error"]), label(result), name))
    if not found:
        raise check.CheckError(f"{result['corner']}: no point lies in the decade below IC {check.LEAST_IC:g}")
    return max(found, key=lambda item: item[0])


def overlap_ratios(results):
    """The reference pmos's drain leakage at LEAKAGE_GATE_VDG over the slope of the gate-off current of the
    leakage tables, at tt and each temperature."""
    from . import leakage
    ratios = []
    name = REFERENCE["pmos"]
    for temperature in sweep.TEMPERATURES:
        result = results[sweep.Corner("tt", temperature).name]
        _, model = fit.models(result, name)
        entry = result["devices"][name]
        step = 0.005
        slope = (leakage.gate_off_current("pmos", entry["width"], entry["length"], LEAKAGE_GATE_VDG + step,
                                          result["leakage"])
                 - leakage.gate_off_current("pmos", entry["width"], entry["length"], LEAKAGE_GATE_VDG - step,
                                            result["leakage"])) / (2 * step)
        ratios.append(float(model.drain_leakage(0.0, LEAKAGE_GATE_VDG) / slope))
    return ratios


def low_bias_errors(model, table, ut):
    """(IC, error in dB) of the model's gm/gds against ngspice's at Vsg = LOW_VSG over the check's Vds."""
    levels, errors = [], []
    for vds in check.GAIN_VDS:
        at = np.nonzero(np.isclose(table["vgs"], LOW_VSG) & np.isclose(table["vds"], vds))[0]
        if len(at) != 1:
            raise check.CheckError(f"no sweep point at Vgs {LOW_VSG:g} V, Vds {vds:g} V")
        level = float(model.inversion(LOW_VSG, vds, 0.0, ut))
        if vds < saturation_voltage(level, ut):
            continue
        gm_id, _, gds_id = model.small_signal(LOW_VSG, vds, 0.0, ut)
        levels.append(level)
        errors.append(float(db(gm_id / gds_id) - db(table["gm"][at[0]] / table["gds"][at[0]])))
    return levels, errors


def leakage_text(fits, result):
    """ngspice's gds against the slope of its own current, for the reference pmos at the typical corner."""
    name = REFERENCE["pmos"]
    table = sweep.load(Path(fits) / "runs" / result["corner"])["vgs_vds"][name]
    _, model = fit.models(result, name)

    def at(vgs, vds):
        return np.nonzero(np.isclose(table["vgs"], vgs) & np.isclose(table["vds"], vds))[0][0]

    def excess(vgs, vds, step=sweep.VDS[2]):
        slope = (table["ids"][at(vgs, vds + step)] - table["ids"][at(vgs, vds - step)]) / (2 * step)
        return table["gds"][at(vgs, vds)] - slope

    low = sweep.grid(0.0, LEAKAGE_VGS, sweep.VGS[2])
    found = [excess(vgs, LEAKAGE_VDS) for vgs in low]
    modelled = [model.drain_leakage(vgs, LEAKAGE_VDS) for vgs in low]
    rise = table["ids"][at(low[-1], LEAKAGE_VDS)] / table["ids"][at(low[0], LEAKAGE_VDS)]
    bias = result["devices"][name]["checks"]["gain"]["vgs"]
    share = excess(bias, sweep.VDS_BODY) / table["gds"][at(bias, sweep.VDS_BODY)]
    return paragraph(
        "ngspice's gds also carries the drain leakage conductance, for which eq. 2 has no term. For ``{0}`` "
        "at {1} and Vsd = {2:g} V, ngspice's gds exceeds the slope of its own current by {3} pS over Vsg = 0 "
        "to {4:g} V, while the current grows {5:.0f} times, and the all-region model's leakage table gives "
        "{6} pS at the same points. At the bias of the gain check (Vsg = {7:g} V, Vsd = {8:g} V) the excess "
        "is {9:.0f}% of gds, {10:.1f} dB of gain.".format(
            name, label(result), LEAKAGE_VDS, spread([1e12 * v for v in found], 2), LEAKAGE_VGS, rise,
            spread([1e12 * v for v in modelled], 2), bias, sweep.VDS_BODY, 100 * share, -db(1 - share)))


def narrow_text(results, commit):
    rows, figures, limits = [], [], []
    for result in results.values():
        entries = [(n, e) for n, e in result["devices"].items()
                   if e["type"] == "pmos" and e["width"] == summary.NARROW]
        device, value = summary.worst_device(entries, summary.gate)
        where = result["devices"][device]["checks"]["gate_worst"]
        limit = min(e["checks"]["gate_ic_limit"] for _, e in entries)
        figures.append(value)
        limits.append(limit)
        rows.append([result["process"], result["temperature"], f"{value:+.1f}", short(device),
                     f"{where['ic']:.2f}", f"{where['vds']:.2f}", f"{where['vbs']:+.3f}", f"{limit:.2f}"])
    lines = heading(f"W = {summary.NARROW:g} um pmos gate voltage", "-")
    lines += paragraph(
        f"The all-region fit of the W = {summary.NARROW:g} um pmos sets the gate voltage "
        f"{spread(figures)} mV off at equal current, against the {check.GATE_MV:g} mV limit; a positive "
        "error means that the model carries too much current. The table gives the worst point of each "
        "corner and the least IC at which any W = {0:g} um pmos passes {1:g} mV; below it every point "
        "holds. Vbs is Vsb for the pmos, negative under reverse body bias.".format(summary.NARROW, check.GATE_MV))
    lines += table(
        f"Worst gate error of the W = {summary.NARROW:g} um pmos. {made_by(commit)}",
        ["process", "T (C)", "error (mV)", "device", "IC", "Vsd (V)", "Vsb (V)", "holds below IC"], rows)
    lines += paragraph(
        f"A W = {summary.NARROW:g} um pmos biased above IC {min(limits):.2f} lies outside the range where "
        "this fit holds at every corner.")
    lines += paragraph(
        "Three body terms were tried, each with the eq. 2 points taken from IC "
        f"{check.WEAK[0]:g} up. Attempts 1 and 3 are scratch fits of the same sweeps, made during "
        "the work on this page and not kept. Attempt 2 is the fit in use, and its "
        "figure comes from the present fits.")
    lines += table(
        f"Attempts at the W = {summary.NARROW:g} um pmos. {made_by(commit)}",
        ["attempt", "body term", "result"],
        [["1", "linear in Vbs and Vgs, no knee", "gmb/ID off by up to 14% at IC 3; gate error not taken"],
         ["2 (in use)", "knee at VTH", f"gate error {spread(figures)} mV"],
         ["3", "knee, and mobility 1/(1 + theta (qf + qr))", "gate error 8.5 to 19.0 mV, dropped"]])
    return lines


def provenance(results, commit):
    prints = sorted({result["fingerprint"] for result in results.values()})
    versions = sorted({result["ngspice"] for result in results.values()})
    return paragraph(
        f"The fits on this page were made by ``joltune fit --kit {next(iter(results.values()))['kit']}`` "
        f"with {' and '.join(versions)}, from the fit sources of commit {commit} (source fingerprint "
        f"{', '.join(prints)}); ``{COMMAND}`` refuses fits made from other sources.")


def write(fits, doc, report=lambda path: None):
    """Write the manual and its figures from the fits, calling report with each file written."""
    results = fit.load(fits)
    commit = revision()
    doc = Path(doc)
    folder = doc / "device_model"
    folder.mkdir(parents=True, exist_ok=True)

    lines = [".. generated by joltune study from the fits of joltune fit; edit joltune/model/study.py instead",
             ""]
    lines += model_text(results)
    lines += provenance(results, commit)
    lines += parameters(results, commit)
    lines += derived(results, commit)
    lines += checks(results, commit)
    lines += figures(results, folder, commit, report)
    lines += misses(results, commit, fits)
    while lines[-1] == "":
        lines.pop()
    (doc / "device_model.rst").write_text("\n".join(lines) + "\n")
    report(doc / "device_model.rst")
