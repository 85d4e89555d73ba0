import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    vdd: float

    @property
    def fit(self):
        """The device fit that serves this corner: VDD does not enter it."""
        return f"{self.process}_{self.temp}c"


BOUNDS = ("min", "max")


def number(value, where):
    """A finite number from the file; TOML's nan, inf, text and true are refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LimitsError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise LimitsError(f"{where} is {value}, not a finite number")
    return float(value)


def read(path):
    """Corners of a limits file, and {row: {bound: value}} of its [[spec]] rows, each with a finite min, max or
    both."""
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path} is not TOML: {error}") from None
    if not isinstance(data.get("corner"), list) or not data["corner"]:
        raise LimitsError(f"{path} names no corner")
    if not isinstance(data.get("spec"), list):
        raise LimitsError(f"{path} has no [[spec]] row")

    corners = []
    for index, entry in enumerate(data["corner"], 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise LimitsError(f"{path}, [[corner]] number {index}, has no name")
        where = f"{path}, corner {entry['name']}"
        try:
            process, temp, vdd = entry["process"], number(entry["temp"], f"{where}: temp"), entry["vdd"]
        except KeyError as error:
            raise LimitsError(f"{where} lacks {error}") from None
        vdd = number(vdd, f"{where}: vdd")
        if not isinstance(process, str):
            raise LimitsError(f"{where}: process is {process!r}, not a name")
        if temp != int(temp) or vdd <= 0:
            raise LimitsError(f"{where}: temp {temp:g} is not whole or vdd {vdd:g} not above zero")
        corners.append(Corner(entry["name"], process, int(temp), vdd))

    rows = {}
    for index, entry in enumerate(data["spec"], 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise LimitsError(f"{path}, [[spec]] number {index}, has no name")
        name = entry["name"]
        where = f"{path}, row {name}"
        if name in rows:
            raise LimitsError(f"{where} appears twice")
        bounds = {bound: number(entry[bound], f"{where}: {bound}") for bound in BOUNDS if bound in entry}
        if not bounds:
            raise LimitsError(f"{where} has neither min nor max")
        rows[name] = bounds
    return corners, rows


def judged(path, rows, senses):
    """{row: limit} of the rows that a check judges, each by the one bound it predicts against; a row that is
    missing, lacks that bound or adds the other is refused, since that bound would go unjudged."""
    found = {}
    for name, sense in senses.items():
        where = f"{path}, row {name}"
        if name not in rows:
            raise LimitsError(f"{path} has no row {name}")
        if sense not in rows[name]:
            raise LimitsError(f"{where} has no {sense}, the only bound that the sizer judges on it")
        unjudged = set(rows[name]) - {sense}
        if unjudged:
            raise LimitsError(f"{where} has a {', '.join(sorted(unjudged))}, which the sizer does not judge")
        found[name] = rows[name][sense]
    return found
