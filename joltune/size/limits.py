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


def read(path):
    """Corners and the binding rows at every corner of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path} is not TOML: {error}") from None
    try:
        corners = [Corner(c["name"], c["process"], int(c["temp"]), float(c["vdd"])) for c in data["corner"]]
        rows = {row["name"]: row for row in data["spec"]}
    except (KeyError, TypeError, ValueError) as error:
        raise LimitsError(f"{path}: a corner or row lacks {error}") from None
    if not corners:
        raise LimitsError(f"{path} names no corner")
    for name in ("dc_gain", "gbw", "phase_margin", "supply_current"):
        if name not in rows:
            raise LimitsError(f"{path} has no row {name}")
    return corners, rows


def bound(rows, name):
    row = rows[name]
    if "min" in row:
        return float(row["min"])
    if "max" in row:
        return float(row["max"])
    raise LimitsError(f"row {name} has neither min nor max")
