import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from .devices import Devices, SizeError
from .netlist import Size

CLOAD = 1e-12           # F, the specification's load
GBW_MARGIN = 2.0        # GBW at least twice the row at the worst corner
POLE_MARGIN = 4.0       # each cascode node's pole at least 4 times GBW
DAMPING = 0.5           # booster loop damping
LEAKAGE_SHARE = 0.05    # leakage into a node at most 5% of its bias current
STACK = (("mn1", "input_n", "xl", "vss"), ("mn3", "input_n", "x", "vss"),
         ("mp1", "leg", "vdd", "yl"), ("mp3", "leg", "vdd", "y"),
         ("mn2", "cascode_n", "a", "xl"), ("mn4", "cascode_n", "out", "x"),
         ("mp2", "cascode_p", "yl", "a"), ("mp4", "cascode_p", "y", "out"))


@dataclass
class Point:
    """The sizer's prediction at one corner and trim code."""
    corner: str
    code: int
    nodes: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def units(sizes, code):
    return sizes["reference_base"] + sizes["reference_step"] * code


def reference_gate(devices, sizes, code, iref):
    """Vsg of the diode of unit pmos that carries iref."""
    unit = sizes["input_p"]
    diode = Size(unit.type, unit.w, unit.l, unit.series, unit.parallel * units(sizes, code))
    vsg = 0.2
    for _ in range(4):
        vsg = devices.gate("reference", diode, iref, max(vsg, 0.01), 0.0)
    return vsg


def core(devices, sizes, corner, code, iref):
    """Branch current, node voltages and the stacked devices' operating points."""
    vdd = corner.vdd
    common = vdd / 2
    nodes = {"vdd": vdd, "vss": 0.0, "x": vdd / 4, "xl": vdd / 4, "y": 3 * vdd / 4, "yl": 3 * vdd / 4,
             "out": common, "xt": vdd / 4, "yt": 3 * vdd / 4}
    vsg = reference_gate(devices, sizes, code, iref)
    nodes["iref"] = vdd - vsg
    # the input pmos bodies sit at the common mode, a forward bias of vdd / 2
    branch = devices.current("mp3", sizes["leg"], vsg, vdd - nodes["y"], vdd - common)
    nodes["a"] = devices.gate("mn1", sizes["input_n"], branch, nodes["xl"], common)
    nodes["gn"] = nodes["x"] + devices.gate("mn4", sizes["cascode_n"], branch, nodes["out"] - nodes["x"], 0.0)
    nodes["gp"] = nodes["y"] - devices.gate("mp4", sizes["cascode_p"], branch, nodes["y"] - nodes["out"], 0.0)
    return branch, nodes


def stack_points(devices, sizes, nodes, branch):
    """Operating point and Vds margin of every stacked device; the diode side's cascodes take what is left."""
    points = {}
    common = nodes["out"]
    bodies = {"mn1": common, "mn3": common, "mp1": nodes["vdd"] - common, "mp3": nodes["vdd"] - common}
    for name, key, high, low in STACK:
        size = sizes[key]
        vds = nodes[high] - nodes[low]
        # a device squeezed below the fitted Vds is judged at the least fitted Vds, for its Vds,sat
        fitted = max(vds, devices.range["vds"][0])
        vgs = devices.gate(name, size, branch, fitted, bodies.get(name, 0.0))
        point = devices.point(name, size, vgs, fitted, bodies.get(name, 0.0))
        point.update(vgs=vgs, vds=vds, margin=vds - point["vdsat"])
        points[name] = point
    return points


def window(points, nodes):
    """The span of the mirror gate A over which mn2 and mp2 stay saturated, and A's place in it."""
    low = nodes["xl"] + points["mn2"]["vdsat"]
    high = nodes["yl"] - points["mp2"]["vdsat"]
    a = nodes["a"]
    return {"low": low, "high": high, "a": a, "inside": min(a - low, high - a)}


def gain(points, boost_n, boost_p, leak=0.0):
    """Eq. 25 and 26 for each half of the output branch, with eq. 16 for the transconductance; leak is a
    conductance on out beside them, the cascodes' gate overlap and drain junctions."""
    halves = []
    for bottom, cascode, boost in (("mn3", "mn4", boost_n), ("mp3", "mp4", boost_p)):
        gds3 = points[bottom]["gds"]
        av4 = points[cascode]["gm"] / points[cascode]["gds"]
        alpha = gds3 / points[cascode]["gds"]
        halves.append(boost * av4 / gds3 * (1 + (1 + alpha) / av4))
    resistance = 1 / ((halves[0] + halves[1]) / (halves[0] * halves[1]) + leak)
    transconductance = points["mn3"]["gmb"] + points["mp3"]["gmb"]
    return {"gm": transconductance, "rout": resistance, "rout_n": halves[0], "rout_p": halves[1], "leak_s": leak,
            "gain_db": 20 * math.log10(transconductance * resistance),
            "gbw_hz": transconductance / (2 * math.pi * CLOAD)}


# booster sides: the node it senses, the target, its output, and for each form the sense device's kind
SIDES = {"n": ("x", "xt", "gn", "cascode_n", "mn4"), "p": ("y", "yt", "gp", "cascode_p", "mp4")}
LOAD_GATES = {"n": "bln", "p": "blp"}
SENSE_TYPE = {"same": {"n": "nmos", "p": "pmos"}, "opposite": {"n": "pmos", "p": "nmos"}}


def bias(kind, gate, drain, vdd):
    """(Vgs, Vds) magnitudes of a device with its source on its own rail."""
    return (gate, drain) if kind == "nmos" else (vdd - gate, vdd - drain)


def booster(devices, sizes, form, side, nodes, branch, cox):
    """A replica-biased single-device booster: its current, gain, headroom, time constant and the poles."""
    node, target, output, cascode_key, cascode = SIDES[side]
    vdd = nodes["vdd"]
    sense, load = sizes[f"sense_{side}"], sizes[f"load_{side}"]
    kind = SENSE_TYPE[form][side]
    if sense.type != kind or load.type == kind:
        raise SizeError(f"the {form} form's {side} booster senses with a {kind} and loads with the other type")
    vgs, vds = bias(kind, nodes[target], nodes[output], vdd)
    current = devices.current(f"sense_{side}", sense, vgs, vds, 0.0)
    sensed = devices.point(f"sense_{side}", sense, bias(kind, nodes[node], nodes[output], vdd)[0], vds, 0.0)
    _, load_vds = bias(load.type, nodes[output], nodes[output], vdd)
    load_vgs = devices.gate(f"load_{side}", load, current, load_vds, 0.0)
    loaded = devices.point(f"load_{side}", load, load_vgs, load_vds, 0.0)
    conductance = sensed["gds"] + loaded["gds"]
    gate_load = devices.gate_capacitance(cascode, sizes[cascode_key], *cox)
    if side == "n" and "booster_cap" in sizes:
        gate_load += devices.gate_capacitance("booster_cap", sizes["booster_cap"], *cox)
    node_load = devices.gate_capacitance(f"sense_{side}", sense, *cox)
    cascode_gm = devices.point(cascode, sizes[cascode_key], *cascode_bias(devices, sizes, side, nodes, branch))["gm"]
    node_pole = cascode_gm / (2 * math.pi * node_load)
    unity = sensed["gm"] / (2 * math.pi * gate_load)
    gate = load_vgs if load.type == "nmos" else vdd - load_vgs
    outputs = {"n": ("gn", "gnl"), "p": ("gp", "gpl")}[side]
    nets = {LOAD_GATES[side]: (gate, current), **{net: (None, current) for net in outputs}}
    return {"current": current, "gain": sensed["gm"] / conductance, "tau": gate_load / conductance,
            "load_gate": gate, "nets": nets,
            "sense_margin": vds - sensed["vdsat"], "load_margin": load_vds - loaded["vdsat"],
            "node_pole_hz": node_pole, "unity_hz": unity, "damping": 0.5 * math.sqrt(node_pole / unity)}


WELL_CAPACITANCE = 967.2e-18   # F/um2, the bottom junction of an isolated p-well to nBuLay (the kit's dpwdnw)
TAIL_DROP = 0.01               # V across a tail that shares its pair's gate: the least Vds of the fit
MIM = (1.5e-15, 40e-18)        # F/um2 and F/um of the kit's cap_cmim, as devices.mim_capacitance reads them


def pair_booster(devices, sizes, side, nodes, branch, cox):
    """A body-driven pair booster: tail from a unit of the reference mirror, copied by a replica of pair and
    tail, so each pair device carries half of it when the node sits on its target."""
    node, target, output, cascode_key, cascode = SIDES[side]
    vdd = nodes["vdd"]
    vsg = vdd - nodes["iref"]
    tail = devices.current(f"bias_{side}", sizes[f"bias_{side}"], vsg, vdd / 2, 0.0)
    half = tail / 2
    pair, load = sizes[f"sense_{side}"], sizes[f"load_{side}"]
    # pair magnitudes from its source, which sits one tail drop from the rail
    source = TAIL_DROP if side == "n" else vdd - TAIL_DROP
    if side == "n":
        vds, vbs, load_vds = nodes[output] - source, nodes[node] - source, vdd - nodes[output]
    else:
        vds, vbs, load_vds = source - nodes[output], source - nodes[node], nodes[output]
    vgs = devices.gate(f"sense_{side}", pair, half, vds, vbs)
    sensed = devices.point(f"sense_{side}", pair, vgs, vds, vbs)
    load_vgs = devices.gate(f"load_{side}", load, half, load_vds, 0.0)
    loaded = devices.point(f"load_{side}", load, load_vgs, load_vds, 0.0)
    conductance = sensed["gds"] + loaded["gds"]
    gate_load = devices.gate_capacitance(cascode, sizes[cascode_key], *cox)
    if f"comp_{side}" in sizes:
        plate = sizes[f"comp_{side}"]
        gate_load += MIM[0] * plate.area + MIM[1] * 2 * (plate.w + plate.l)
    well = (pair.w * pair.parallel + 2 * WELL_MARGIN) * (pair.length + 2 * WELL_MARGIN)
    node_load = WELL_CAPACITANCE * well
    cascode_gm = devices.point(cascode, sizes[cascode_key], *cascode_bias(devices, sizes, side, nodes, branch))["gm"]
    node_pole = cascode_gm / (2 * math.pi * node_load)
    unity = sensed["gmb"] / (2 * math.pi * gate_load)
    gate = vdd - load_vgs if load.type == "pmos" else load_vgs
    if side == "n":
        nets = {"vgn": (source + vgs, tail), "sn": (source, tail), "snl": (source, tail), "srn": (source, tail),
                "dn": (gate, half), "dnl": (gate, half), "gn": (None, half), "gnl": (None, half)}
    else:
        mirror = devices.gate("mirror_n", sizes["mirror_n"], tail, vdd / 2, 0.0)
        nets = {"vgp": (source - vgs, tail), "sp": (source, tail), "spl": (source, tail), "srp": (source, tail),
                "dp": (gate, half), "dpl": (gate, half), "gp": (None, half), "gpl": (None, half),
                "bt": (mirror, tail)}
    return {"current": tail, "gain": sensed["gmb"] / conductance, "tau": gate_load / conductance,
            "load_gate": gate, "nets": nets, "sense_margin": vds - sensed["vdsat"], "load_margin": load_vds - loaded["vdsat"],
            "node_pole_hz": node_pole, "unity_hz": unity, "damping": 0.5 * math.sqrt(node_pole / unity)}


def cascode_bias(devices, sizes, side, nodes, branch):
    if side == "n":
        vds = nodes["out"] - nodes["x"]
        return devices.gate("mn4", sizes["cascode_n"], branch, vds, 0.0), vds, 0.0
    vds = nodes["y"] - nodes["out"]
    return devices.gate("mp4", sizes["cascode_p"], branch, vds, 0.0), vds, 0.0


STEP = 0.005    # V, of the numeric slope of a leakage current


def output_leakage(sizes, nodes, data):
    """Conductance on out of the output cascodes' gate overlap (out to gn and gp) and drain junctions."""
    from ..model import leakage as tables
    total = 0.0
    for key, gate, body in (("cascode_n", "gn", "x"), ("cascode_p", "gp", "y")):
        size = sizes[key]
        overlap = abs(nodes["out"] - nodes[gate])
        reverse = abs(nodes["out"] - nodes[body])
        for function, voltage, arguments in (
                (tables.gate_off_current, overlap, (size.type, size.w, size.l)),
                (lambda v, *a: tables.junction_current(a[0], a[1] * DIFFUSION, v, data, 2 * (a[1] + DIFFUSION),
                                                       gate_edge_um=a[1]), reverse, (size.type, size.w))):
            low, high = max(voltage - STEP, 0.0), voltage + STEP
            if function is tables.gate_off_current:
                slope = (function(*arguments, high, data) - function(*arguments, low, data)) / (high - low)
            else:
                slope = (function(high, *arguments) - function(low, *arguments)) / (high - low)
            total += size.parallel * abs(slope)
    return total


def divider_current(devices, sizes, vdd):
    quarter = vdd / 4
    return devices.current("divider", sizes["divider"], quarter, quarter, 0.0)


def offset(devices, sizes, nodes, points, branch, transconductance, ceiling, floor):
    """Systematic offset in V, out less the input of the buffer, where a diode-side cascode runs out of
    headroom.

    The diode side's booster then rails (its output at ceiling or floor), the cascode acts as a closed
    switch a few mV wide, and mn1 or mp1 runs at another Vds than its twin on the output side."""
    vdd, common, least = nodes["vdd"], nodes["out"], devices.range["vds"][0]
    if nodes["a"] - nodes["xl"] < points["mn2"]["vdsat"]:
        # A follows mn1's Vds through its DIBL, so it is taken again at every xl
        def shortfall(xl):
            gate = devices.gate("mn1", sizes["input_n"], branch, xl, common)
            return switch(devices, "mn2", sizes["cascode_n"], ceiling - xl, gate - xl, least) - branch

        if shortfall(nodes["xl"]) >= 0:
            return 0.0
        # the bracket starts one least Vds below A, so mn1's gate is sought far from its fitted range only where
        # mn2 needs that much
        low = max(nodes["a"] - least, least)
        if low < nodes["xl"] and shortfall(low) < 0:
            low = least
        if low >= nodes["xl"] or shortfall(low) < 0:
            raise SizeError("mn2 carries less than the branch current at every Vds that A leaves it")
        xl = brentq(shortfall, low, nodes["xl"], xtol=1e-6)
        gate = devices.gate("mn1", sizes["input_n"], branch, xl, common)
        mirrored = devices.current("mn3", sizes["input_n"], gate, nodes["x"], common)
        # mn3 draws more than mp3 gives, so out falls below the input
        return (branch - mirrored) / transconductance
    if nodes["yl"] - nodes["a"] < points["mp2"]["vdsat"]:
        vsg = vdd - nodes["iref"]

        def left(yl):
            return devices.current("mp1", sizes["leg"], vsg, vdd - yl, vdd - common)

        def shortfall(yl):
            return switch(devices, "mp2", sizes["cascode_p"], yl - floor, yl - nodes["a"], least) - left(yl)

        if shortfall(nodes["yl"]) >= 0:
            return 0.0
        if shortfall(vdd - least) < 0:
            raise SizeError("mp2 carries less than mp1 at every Vsd that A leaves it")
        yl = brentq(shortfall, nodes["yl"], vdd - least, xtol=1e-6)
        return (branch - left(yl)) / transconductance
    return 0.0


def switch(devices, name, size, vgs, vds, least):
    """Current of a device with its gate railed; below the least fitted Vds it is taken in proportion to Vds,
    as in deep triode."""
    return devices.current(name, size, vgs, max(vds, least), 0.0) * min(vds / least, 1.0)


def predict(fits, sizes, form, corner, code, iref, cox):
    devices = Devices(fits[corner.fit], corner.fit)
    point = Point(corner.name, code)
    branch, nodes = core(devices, sizes, corner, code, iref)
    points = stack_points(devices, sizes, nodes, branch)
    if form == "differential":
        boosts = {side: pair_booster(devices, sizes, side, nodes, branch, cox) for side in SIDES}
    else:
        boosts = {side: booster(devices, sizes, form, side, nodes, branch, cox) for side in SIDES}
    figures = gain(points, boosts["n"]["gain"], boosts["p"]["gain"],
                   output_leakage(sizes, nodes, fits[corner.fit]["leakage"]))
    position = window(points, nodes)
    vdd = nodes["vdd"]
    ceiling = vdd - points["mp2"]["vdsat"]
    figures.update(
        branch_na=1e9 * branch,
        booster_na={side: 1e9 * boost["current"] for side, boost in boosts.items()},
        idd_na=1e9 * (iref + 2 * branch + 3 * sum(b["current"] for b in boosts.values())
                      + divider_current(devices, sizes, vdd)),
        a_window_mv={key: 1e3 * value for key, value in position.items()},
        offset_mv=1e3 * offset(devices, sizes, nodes, points, branch, figures["gm"], ceiling, 0.0),
        vds_margin_mv=1e3 * min(p["margin"] for name, p in points.items() if name not in ("mn2", "mp2")),
        boosters=boosts)
    divider = divider_current(devices, sizes, vdd)
    voltages = all_nodes(nodes, points, boosts)
    leaks, forward = leakage(form, sizes, voltages, fits[corner.fit]["leakage"])
    currents = biases(branch, boosts, divider, iref)
    figures.update(leakage_share={net: leaks[net] / currents[net] for net in currents if net in leaks},
                   leakage_over=budget(leaks, currents), forward_junctions=sorted(forward))
    point.nodes, point.devices, point.figures = voltages, points, figures
    return point


def judge(point, rows):
    """The sizer's targets at one corner, as (kind, shortfall, text); a positive shortfall is a miss."""
    checks = []
    figures = point.figures
    for name, device in point.devices.items():
        if name not in ("mn2", "mp2"):
            checks.append((f"vds_{name}", -device["margin"],
                           f"{name} Vds {1e3 * device['vds']:.0f} mV, Vds,sat {1e3 * device['vdsat']:.0f} mV"))
    for side, boost in figures["boosters"].items():
        for key in ("sense", "load"):
            checks.append((f"booster_{side}_headroom", -boost[f"{key}_margin"],
                           f"booster {side} {key} device {1e3 * boost[f'{key}_margin']:+.0f} mV from Vds,sat"))
        checks.append((f"booster_{side}_node_pole", POLE_MARGIN * figures["gbw_hz"] - boost["node_pole_hz"],
                       f"cascode node pole {boost['node_pole_hz'] / 1e3:.2f} kHz against {POLE_MARGIN:g} times "
                       f"GBW"))
        checks.append((f"booster_{side}_damping", DAMPING - boost["damping"],
                       f"booster {side} damping {boost['damping']:.2f}"))
    position = figures["a_window_mv"]
    checks.append(("mirror_gate_window", -position["inside"] / 1e3,
                   f"A at {position['a']:.0f} mV against its window of {position['low']:.0f} to "
                   f"{position['high']:.0f} mV, offset {figures['offset_mv']:+.2f} mV"))
    for net, share in figures["leakage_over"]:
        checks.append((f"leakage_{net}", share - LEAKAGE_SHARE,
                       f"leakage into {net} {100 * share:.1f}% of its bias current"))
    checks.append(("gbw", GBW_MARGIN * 1e3 * rows["gbw"] - figures["gbw_hz"],
                   f"GBW {figures['gbw_hz'] / 1e3:.2f} kHz against twice the row"))
    checks.append(("gain", rows["dc_gain"] - figures["gain_db"], f"gain {figures['gain_db']:.1f} dB"))
    checks.append(("supply_current", figures["idd_na"] - rows["supply_current"],
                   f"supply current {figures['idd_na']:.1f} nA against the row's {rows['supply_current']:g} nA"))
    checks.append(("current", figures["idd_na"] - rows["current_aim"], f"current {figures['idd_na']:.1f} nA"))
    unjudged = [kind for kind, shortfall, _ in checks if math.isnan(shortfall)]
    if unjudged:
        raise SizeError(f"{point.corner}: {', '.join(unjudged)} cannot be judged, a figure is not a number")
    return [check for check in checks if check[1] > 0]


def summary(points):
    """{kind: (count, worst corner, text)} over the corners, the largest shortfall of each kind."""
    found = {}
    for point in points:
        for kind, shortfall, text in point.misses:
            if math.isnan(shortfall):
                raise SizeError(f"{point.corner}: the shortfall of {kind} is not a number")
            count, _, _, worst_shortfall = found.get(kind, (0, None, None, -math.inf))
            if shortfall > worst_shortfall:
                found[kind] = (count + 1, point.corner, text, shortfall)
            else:
                found[kind] = (count + 1, *found[kind][1:])
    return {kind: (count, corner, text) for kind, (count, corner, text, _) in found.items()}


DIFFUSION = 0.34       # um, the kit's default source and drain extent beside the gate


def all_nodes(nodes, points, boosts):
    """Every net of the amplifier with its predicted voltage."""
    found = dict(nodes)
    found.update(gnl=nodes["xl"] + points["mn2"]["vgs"], gpl=nodes["yl"] - points["mp2"]["vgs"],
                 mid=nodes["vdd"] / 2, inp=nodes["out"], inn=nodes["out"])
    for boost in boosts.values():
        found.update({net: voltage for net, (voltage, _) in boost["nets"].items() if voltage is not None})
    # a net predicted past a rail cannot go there; the headroom checks report it
    return {net: min(max(value, 0.0), nodes["vdd"]) for net, value in found.items()}


def biases(branch, boosts, divider, iref):
    """The bias current that flows through each net, against which its leakage is judged."""
    found = {node: branch for node in ("x", "xl", "y", "yl", "out", "a")}
    for boost in boosts.values():
        found.update({net: current for net, (_, current) in boost["nets"].items()})
    found.update(xt=divider, yt=divider, mid=divider, iref=iref)
    return found


def leakage(form, sizes, voltages, data):
    """Leakage into each net in A: the gate tunnelling of every gate on it, at its gate-to-source voltage
    and its gate-to-drain overlap, and the reverse current of every drain on it."""
    from .circuit import devices as listed, reference_devices
    return leakage_of(listed(form) + reference_devices(sizes), sizes, voltages, data)


def leakage_of(entries, sizes, voltages, data):
    from ..model import leakage as tables
    found, forward = {}, set()
    for name, drain, gate, source, body, key in entries:
        size = sizes[key]
        sign = 1 if size.type == "nmos" else -1
        copies = size.series * size.parallel
        vgs = max(sign * (voltages[gate] - voltages[source]), 0.0)
        vdg = max(sign * (voltages[drain] - voltages[gate]), 0.0)
        try:
            on = copies * tables.gate_current(size.type, size.w, size.l, vgs, data)
            off = size.parallel * tables.gate_off_current(size.type, size.w, size.l, vdg, data)
        except tables.LeakageError as error:
            raise SizeError(f"{name}: {error}") from None
        found[gate] = found.get(gate, 0.0) + on + off
        reverse = sign * (voltages[drain] - voltages[body])
        if reverse < 0:
            forward.add(name)
            continue
        try:
            junction = size.parallel * tables.junction_current(size.type, size.w * DIFFUSION, reverse, data,
                                                              2 * (size.w + DIFFUSION), gate_edge_um=size.w)
        except tables.LeakageError as error:
            raise SizeError(f"{name}: {error}") from None
        found[drain] = found.get(drain, 0.0) + junction
    return found, forward


RAILS = ("vdd", "vss")


def budget(leakages, currents):
    """(net, share) of every net whose leakage passes its share of the bias current, in net order; a
    leaking net other than a rail with no bias current to judge it against is refused."""
    unjudged = sorted(set(leakages) - set(currents) - set(RAILS))
    if unjudged:
        raise SizeError(f"no bias current is known for the leaking nets {', '.join(unjudged)}")
    over = []
    for net in sorted(currents):
        if net not in leakages:
            continue
        if currents[net] <= 0:
            raise SizeError(f"net {net} carries no bias current to judge its leakage against")
        share = leakages[net] / currents[net]
        if share > LEAKAGE_SHARE:
            over.append((net, share))
    return over


def pending(misses, corners):
    """{pending key: figure text} of each kind of miss, as joltune size prints it."""
    return {f"joltune:size:ota_{kind}": f"{count} of {corners} corners, worst at {corner}: {text}"
            for kind, (count, corner, text) in misses.items()}


CODES = range(8)


def sweep(fits, sizes, form, corners, codes, iref, cox, rows):
    """Predictions and misses at every corner, each with its process's code."""
    points = []
    for corner in corners:
        try:
            point = predict(fits, sizes, form, corner, codes[corner.process], iref, cox)
            point.misses = judge(point, rows)
        except SizeError as error:
            point = Point(corner.name, codes[corner.process], nodes=known_nodes(fits, sizes, corner,
                                                                                 codes[corner.process], iref),
                          misses=[("range", math.inf, str(error))])
        points.append(point)
    return points


def known_nodes(fits, sizes, corner, code, iref):
    """The stack's nodes of a corner whose devices cannot all be predicted, as starting points of the benches;
    none where the stack itself cannot be solved."""
    try:
        _, nodes = core(Devices(fits[corner.fit], corner.fit), sizes, corner, code, iref)
    except SizeError:
        return {}
    return {net: min(max(value, 0.0), corner.vdd) for net, value in nodes.items()}


def choose_codes(fits, sizes, form, corners, iref, cox, rows):
    """One static code per process: first those that hold every node window and binding row at all its
    points, then the fewest other misses, then the least current where nothing misses; where no code
    holds, the code with the fewest misses and, among those, A deepest in its window."""
    chosen = {}
    for process in dict.fromkeys(c.process for c in corners):
        mine = [c for c in corners if c.process == process]
        ranked = []
        for code in CODES:
            points = sweep(fits, sizes, form, mine, {process: code}, iref, cox, rows)
            binding = sum(binds(kind) for p in points for kind, _, _ in p.misses)
            misses = sum(len(p.misses) for p in points)
            held = [p for p in points if p.figures]
            if len(held) < len(points):
                ranked.append((math.inf, misses, math.inf, -math.inf, code))
                continue
            current = max(p.figures["idd_na"] for p in held)
            inside = min(p.figures["a_window_mv"]["inside"] for p in held)
            ranked.append((binding, misses, current if misses == 0 else -inside, -inside, code))
        chosen[process] = min(ranked)[-1]
    return chosen


def binds(kind):
    """A node window or a binding row, which a code must hold first."""
    return kind.startswith("vds_") or kind.endswith("_headroom") or kind in (
        "gain", "gbw", "supply_current", "current", "range")


def worst(points, figure, least=True):
    """(corner, value) of the least or largest figure over the points; the first of a tie."""
    values = [(p.corner, figure(p)) for p in points if p.figures]
    if not values:
        raise SizeError("no corner was predicted")
    for corner, value in values:
        if math.isnan(value):
            raise SizeError(f"{corner}: a figure is not a number")
    pick = min if least else max
    return pick(values, key=lambda item: item[1])


WELL_MARGIN = 1.0       # um from a device to its well's edge, an estimate until the layout is drawn


def wells(form, sizes):
    """Every isolated p-well (nmos body off vss) and n-well (pmos body off vdd), one per device."""
    from .circuit import devices as listed
    found = []
    for name, _, _, source, body, key in listed(form):
        size = sizes[key]
        rail = "vss" if size.type == "nmos" else "vdd"
        if body == rail:
            continue
        found.append({"name": f"w_{name}", "kind": "isolated_pwell" if size.type == "nmos" else "nwell",
                      "net": body, "width_um": round(size.w * size.parallel + 2 * WELL_MARGIN, 3),
                      "length_um": round(size.length + 2 * WELL_MARGIN, 3)})
    return found


def stack(sizes):
    from .netlist import names
    found = []
    for name, key, high, low in STACK:
        size = sizes[key]
        drain, source = (high, low) if size.type == "nmos" else (low, high)
        found.append({"device": name.capitalize(), "type": size.type, "instances": names(name, size)[0],
                      "drain": drain, "source": source})
    return found


def size_dict(sizes):
    return {key: (vars(value) if hasattr(value, "type") else value) for key, value in sizes.items()}


def report(form, sizes, codes, iref, points, rows, kit, fingerprint):
    from .circuit import loops
    pwell = [w for w in wells(form, sizes) if w["kind"] == "isolated_pwell"]
    area = sum(w["width_um"] * w["length_um"] for w in pwell)
    corners = {}
    for p in points:
        entry = {"code": p.code, "misses": p.misses}
        if p.nodes:
            entry["nodes_mv"] = {k: round(1e3 * v, 2) for k, v in p.nodes.items()}
        if p.figures:
            figures = dict(p.figures)
            boosters = figures.pop("boosters")
            entry.update(figures=figures, boosters=boosters,
                         devices={n: {k: v for k, v in d.items()} for n, d in p.devices.items()})
        corners[p.corner] = entry
    return {"form": form, "kit": kit, "fits": fingerprint, "iref_na": 1e9 * iref, "codes": codes,
            "sizes": size_dict(sizes), "stack": stack(sizes), "wells": wells(form, sizes), "loops": loops(form, sizes),
            "nbulay": {"width_um": round(math.sqrt(area), 3), "length_um": round(math.sqrt(area), 3),
                       "net": "vdd"} if pwell else None,
            "rows": rows, "corners": corners}


def code_table(codes, corners):
    lines = ["# generated by joltune size ota: for each process the code that the sizer predicts to hold the "
             "nodes in their windows at all nine points of the process, the same on each of its lines",
             "corner,process,temp,vdd,code"]
    lines += [f"{c.name},{c.process},{c.temp},{c.vdd:g},{codes[c.process]}" for c in corners]
    return "\n".join(lines) + "\n"


MIRROR_LEGS = ("leg", "bias_n", "bias_p")


def mirror_units(sizes):
    """Every output leg of the reference mirror is a whole number of its unit, so that its ratio does not
    rest on fits of two widths."""
    unit = sizes["input_p"]
    for key in MIRROR_LEGS:
        if key not in sizes:
            continue
        leg = sizes[key]
        if (leg.type, leg.w, leg.l, leg.series) != (unit.type, unit.w, unit.l, unit.series):
            raise SizeError(f"the mirror leg {key} ({leg.type} {leg.w:g}/{leg.l:g} x{leg.series}) is not "
                            f"copies of the unit ({unit.type} {unit.w:g}/{unit.l:g} x{unit.series})")


def run(form, fits_dir, limits_path, out, cells_dir=None, trim_dir=None, kit=None, codes_path=None):
    """Size one form: codes per process, predictions at every corner, build/size JSON, netlist, codes.
    With codes_path the codes are read from that table instead of chosen, and the table is written as read."""
    import json
    from pathlib import Path

    from ..kit import KIT, kit_root
    from ..model import fit
    from . import forms
    from .circuit import netlist
    from .devices import oxide_capacitance, overlap_length

    kit = kit or KIT
    kit_root(kit)
    corners, rows = targets(limits_path)
    fits = fit.load(fits_dir, sorted({sweep_corner(c) for c in corners}, key=lambda c: c.name))
    cox = oxide_capacitance(kit), overlap_length(kit)
    sizes, iref = forms.start(form)
    mirror_units(sizes)
    if codes_path:
        codes, table = given_codes(codes_path, corners)
    else:
        codes = choose_codes(fits, sizes, form, corners, iref, cox, rows)
        table = code_table(codes, corners)
    points = sweep(fits, sizes, form, corners, codes, iref, cox, rows)
    result = report(form, sizes, codes, iref, points, rows, kit, fit.fingerprint())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "ota.json").write_text(json.dumps(result, indent=1) + "\n")
    header = (f"* ota, booster form {form}: generated by joltune size ota (joltune/size/circuit.py, "
              f"joltune/size/forms.py); edit those instead")
    text = netlist(form, sizes, header)
    (out / "ota.spice").write_text(text)
    (out / "ota_codes.csv").write_text(table)
    for folder, name, body in ((cells_dir, "ota.spice", text), (trim_dir, "ota_codes.csv", table)):
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / name).write_text(body)
    return result, points


def given_codes(path, corners):
    """{process: code} from a code table, which must give every corner of the limits and one code per process,
    and the table's text."""
    from pathlib import Path

    from .. import trim
    try:
        table = trim.read_codes(path)
        found = {c.name: trim.code_for(table, None, c.process, c.temp, c.vdd) for c in corners}
    except trim.TrimError as error:
        raise SizeError(str(error)) from None
    codes = {}
    for corner in corners:
        code = codes.setdefault(corner.process, found[corner.name])
        if code != found[corner.name]:
            raise SizeError(f"{path} gives process {corner.process} code {code} and code {found[corner.name]} "
                            f"at {corner.name}, where one static code per process is asked")
    return codes, Path(path).read_text()


# the rows of the limits that the sizer predicts and judges at every corner, each with its bound; it predicts no
# phase margin, so the phase_margin row is left to the ac bench
JUDGED = {"dc_gain": "min", "gbw": "min", "supply_current": "max"}


def targets(limits_path):
    """The corners of a limits file and {row: limit} of the rows that the sizer judges, with its own current
    aim."""
    from . import forms, limits
    corners, specification = limits.read(limits_path)
    rows = limits.judged(limits_path, specification, JUDGED)
    rows["current_aim"] = forms.CURRENT_AIM
    return corners, rows


def sweep_corner(corner):
    from ..model.sweep import Corner
    return Corner(corner.process, corner.temp)
