from .netlist import FORMS, PORTS, TRIM_WEIGHTS, capacitor, instances

# the amplifier: (name, drain, gate, source, body, size key)
CORE = [
    ("mn1", "xl", "a", "vss", "inp", "input_n"),
    ("mn3", "x", "a", "vss", "inn", "input_n"),
    ("mp1", "yl", "iref", "vdd", "inp", "leg"),
    ("mp3", "y", "iref", "vdd", "inn", "leg"),
    ("mn2", "a", "gnl", "xl", "xl", "cascode_n"),
    ("mn4", "out", "gn", "x", "x", "cascode_n"),
    ("mp2", "a", "gpl", "yl", "yl", "cascode_p"),
    ("mp4", "out", "gp", "y", "y", "cascode_p"),
]

# the reference divider: four equal nmos diodes, each body on its own source, giving VDD/4 and 3 VDD/4
DIVIDER = [
    ("md1", "vdd", "vdd", "yt", "yt", "divider"),
    ("md2", "yt", "yt", "mid", "mid", "divider"),
    ("md3", "mid", "mid", "xt", "xt", "divider"),
    ("md4", "xt", "xt", "vss", "vss", "divider"),
]

# one booster per cascode, the diode side's (l) as the output side's; sense senses the node, load is biased
# from a replica of the sense device held at the node's target
BOOSTERS = {
    "same": [
        ("mn5", "gn", "x", "vss", "vss", "sense_n"), ("mp5", "gn", "bln", "vdd", "vdd", "load_n"),
        ("mn5l", "gnl", "xl", "vss", "vss", "sense_n"), ("mp5l", "gnl", "bln", "vdd", "vdd", "load_n"),
        ("mn5r", "bln", "xt", "vss", "vss", "sense_n"), ("mp5d", "bln", "bln", "vdd", "vdd", "load_n"),
        ("mp6", "gp", "y", "vdd", "vdd", "sense_p"), ("mn6", "gp", "blp", "vss", "vss", "load_p"),
        ("mp6l", "gpl", "yl", "vdd", "vdd", "sense_p"), ("mn6l", "gpl", "blp", "vss", "vss", "load_p"),
        ("mp6r", "blp", "yt", "vdd", "vdd", "sense_p"), ("mn6d", "blp", "blp", "vss", "vss", "load_p"),
        # the nmos loops ring at sf and ss, 0 C without this load; a pmos gate to vdd leaks least into gn at ss, 0 C
        ("mcn", "vdd", "gn", "vdd", "vdd", "booster_cap"), ("mcnl", "vdd", "gnl", "vdd", "vdd", "booster_cap"),
    ],
    "opposite": [
        ("mp5", "gn", "x", "vdd", "vdd", "sense_n"), ("mn5", "gn", "bln", "vss", "vss", "load_n"),
        ("mp5l", "gnl", "xl", "vdd", "vdd", "sense_n"), ("mn5l", "gnl", "bln", "vss", "vss", "load_n"),
        ("mp5r", "bln", "xt", "vdd", "vdd", "sense_n"), ("mn5d", "bln", "bln", "vss", "vss", "load_n"),
        ("mn6", "gp", "y", "vss", "vss", "sense_p"), ("mp6", "gp", "blp", "vdd", "vdd", "load_p"),
        ("mn6l", "gpl", "yl", "vss", "vss", "sense_p"), ("mp6l", "gpl", "blp", "vdd", "vdd", "load_p"),
        ("mn6r", "blp", "yt", "vss", "vss", "sense_p"), ("mp6d", "blp", "blp", "vdd", "vdd", "load_p"),
    ],
    # body-driven pairs; each tail shares the pair's gate, so the tail's drain settles a few UT above its
    # rail. A replica of pair and tail, diode-connected and fed from a unit of the reference mirror, sets that
    # gate, so the tail carries exactly the unit current when the sensed node sits on its target.
    "differential": [
        ("mn5a", "gn", "vgn", "sn", "x", "sense_n"), ("mn5b", "dn", "vgn", "sn", "xt", "sense_n"),
        ("mp5a", "dn", "dn", "vdd", "vdd", "load_n"), ("mp5b", "gn", "dn", "vdd", "vdd", "load_n"),
        ("mn5t", "sn", "vgn", "vss", "vss", "tail_n"),
        ("mn5la", "gnl", "vgn", "snl", "xl", "sense_n"), ("mn5lb", "dnl", "vgn", "snl", "xt", "sense_n"),
        ("mp5la", "dnl", "dnl", "vdd", "vdd", "load_n"), ("mp5lb", "gnl", "dnl", "vdd", "vdd", "load_n"),
        ("mn5lt", "snl", "vgn", "vss", "vss", "tail_n"),
        ("mp5g", "vgn", "iref", "vdd", "vdd", "bias_n"),
        ("mn5ga", "vgn", "vgn", "srn", "xt", "sense_n"), ("mn5gb", "vgn", "vgn", "srn", "xt", "sense_n"),
        ("mn5gt", "srn", "vgn", "vss", "vss", "tail_n"),
        ("mp6a", "gp", "vgp", "sp", "y", "sense_p"), ("mp6b", "dp", "vgp", "sp", "yt", "sense_p"),
        ("mn6a", "dp", "dp", "vss", "vss", "load_p"), ("mn6b", "gp", "dp", "vss", "vss", "load_p"),
        ("mp6t", "sp", "vgp", "vdd", "vdd", "tail_p"),
        ("mp6la", "gpl", "vgp", "spl", "yl", "sense_p"), ("mp6lb", "dpl", "vgp", "spl", "yt", "sense_p"),
        ("mn6la", "dpl", "dpl", "vss", "vss", "load_p"), ("mn6lb", "gpl", "dpl", "vss", "vss", "load_p"),
        ("mp6lt", "spl", "vgp", "vdd", "vdd", "tail_p"),
        ("mn6g", "vgp", "bt", "vss", "vss", "mirror_n"),
        ("mp6ga", "vgp", "vgp", "srp", "yt", "sense_p"), ("mp6gb", "vgp", "vgp", "srp", "yt", "sense_p"),
        ("mp6gt", "srp", "vgp", "vdd", "vdd", "tail_p"),
        ("mp5s", "bt", "iref", "vdd", "vdd", "bias_p"), ("mn5s", "bt", "bt", "vss", "vss", "mirror_n"),
    ],
}


# the booster loops of each form: (loop, sense device, sensed node); each loop is broken where the sensed
# node enters its sense device
LOOPS = {
    "differential": [("n", "mn5a", "x"), ("nl", "mn5la", "xl"), ("p", "mp6a", "y"), ("pl", "mp6la", "yl")],
    "same": [("n", "mn5", "x"), ("nl", "mn5l", "xl"), ("p", "mp6", "y"), ("pl", "mp6l", "yl")],
    "opposite": [("n", "mp5", "x"), ("nl", "mp5l", "xl"), ("p", "mn6", "y"), ("pl", "mn6l", "yl")],
}
TERMINALS = ("drain", "gate", "source", "body")


# MIM capacitors of each form: (name, top plate, bottom plate, size key)
CAPACITORS = {
    # without these the booster loops cross above the poles of the sensed node and of the pair's mirror and
    # ring at sf and ss, 0 C; a MOS gate in their place leaks enough into gn and gp to cost 1.6 dB of gain
    # at ff, 80 C, 0.475 V
    "differential": [("ccn", "gn", "vss", "comp_n"), ("ccnl", "gnl", "vss", "comp_n"),
                     ("ccp", "gp", "vss", "comp_p"), ("ccpl", "gpl", "vss", "comp_p")],
}


def reference_devices(sizes):
    """The reference diode and its trim groups as device entries, with every switch on."""
    found = [(f"mpr{copy}", "iref", "iref", "vdd", "vdd", "input_p") for copy in range(sizes["reference_base"])]
    for bit, weight in enumerate(TRIM_WEIGHTS):
        for copy in range(weight * sizes["reference_step"]):
            found.append((f"mpt{bit}_{copy}", "iref", "iref", "vdd", "vdd", "input_p"))
            found.append((f"mst{bit}_{copy}", "iref", "vdd", "iref", "vss", "switch"))
    return found


def reference(sizes):
    """iref into a diode of unit pmos, base units always on and trim groups switched in by nmos switches."""
    lines = []
    for copy in range(sizes["reference_base"]):
        lines += instances(f"mpr{copy}", "iref", "iref", "vdd", "vdd", sizes["input_p"])
    for bit, weight in enumerate(TRIM_WEIGHTS):
        for copy in range(weight * sizes["reference_step"]):
            drain = f"tr{bit}_{copy}"
            lines += instances(f"mpt{bit}_{copy}", drain, "iref", "vdd", "vdd", sizes["input_p"])
            lines += instances(f"mst{bit}_{copy}", drain, f"trim{bit}", "iref", "vss", sizes["switch"])
    return lines


def devices(form):
    if form not in FORMS:
        raise ValueError(f"booster form {form!r} is not one of {', '.join(FORMS)}")
    return CORE + BOOSTERS[form] + DIVIDER


def loops(form, sizes):
    """Each booster loop with the instances and the terminal of its sense device that the sensed node enters."""
    from .netlist import names
    table = {name: (nets, key) for name, *nets, key in devices(form)}
    found = []
    for loop, device, net in LOOPS[form]:
        nets, key = table[device]
        entered = [terminal for terminal, node in zip(TERMINALS, nets) if node == net]
        if len(entered) != 1:
            raise ValueError(f"{net} enters the sense device {device} at {len(entered)} terminals")
        found.append({"name": loop, "device": device, "net": net, "terminal": entered[0],
                      "instances": [name for copy in names(device, sizes[key]) for name in copy]})
    return found


def netlist(form, sizes, header=""):
    lines = [header] if header else []
    lines.append(f".subckt ota {' '.join(PORTS)}")
    for name, drain, gate, source, body, key in devices(form):
        lines += instances(name, drain, gate, source, body, sizes[key])
    for name, plus, minus, key in CAPACITORS.get(form, []):
        lines.append(capacitor(name, plus, minus, sizes[key]))
    lines += reference(sizes)
    lines.append(".ends ota")
    return "\n".join(lines) + "\n"
