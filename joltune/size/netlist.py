from dataclasses import dataclass

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PORTS = ("inp", "inn", "out", "iref", "trim0", "trim1", "trim2", "vdd", "vss")
FORMS = ("opposite", "same", "differential")
TRIM_WEIGHTS = (1, 2, 4)


@dataclass(frozen=True)
class Size:
    """One device: W and L of each instance, instances in series along the channel, copies in parallel."""
    type: str
    w: float
    l: float
    series: int = 1
    parallel: int = 1

    @property
    def length(self):
        return self.l * self.series

    @property
    def area(self):
        return self.w * self.length * self.parallel


@dataclass(frozen=True)
class Capacitor:
    """One MIM capacitor of the kit (cap_cmim), W and L of its plate in um."""
    w: float
    l: float
    type: str = "cmim"

    @property
    def area(self):
        return self.w * self.l


def capacitor(name, plus, minus, size):
    return f"x{name} {plus} {minus} cap_cmim w={size.w:g}u l={size.l:g}u"


def instances(name, drain, gate, source, body, size):
    """Instance lines of one device; a long channel is repeated instances in series."""
    lines = []
    for copy in range(size.parallel):
        tag = name if size.parallel == 1 else f"{name}_p{copy}"
        nodes = [drain] + [f"{tag}_n{k}" for k in range(1, size.series)] + [source]
        for k in range(size.series):
            label = tag if size.series == 1 else f"{tag}_{k}"
            lines.append(f"x{label} {nodes[k]} {gate} {nodes[k + 1]} {body} {MODELS[size.type]} "
                         f"w={size.w:g}u l={size.l:g}u")
    return lines


def names(name, size):
    """Instance names of a device from its drain end to its source end, per parallel copy."""
    copies = []
    for copy in range(size.parallel):
        tag = name if size.parallel == 1 else f"{name}_p{copy}"
        copies.append([f"x{tag}" if size.series == 1 else f"x{tag}_{k}" for k in range(size.series)])
    return copies
