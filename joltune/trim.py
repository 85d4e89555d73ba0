from dataclasses import dataclass
from pathlib import Path

from .model.sweep import PROCESSES

COLUMNS = ("corner", "process", "temp", "vdd", "code")
CODES = range(8)
TOLERANCE = 1e-6    # V and C


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    process: str
    temp: float
    vdd: float
    code: int


def corner_name(process, temp, vdd):
    return f"{process}_{temp:g}c_{round(vdd * 1000)}mv"


def read_codes(path):
    """Read a code table into {corner: Row}, refusing a garbled one."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read the code table {path}: {error.strerror}") from None
    lines = [(number, line.strip()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise TrimError(f"{path} is empty")

    # the generator's comment, then the column names
    if not lines[0][1].startswith("#") or not lines[0][1].lstrip("#").strip():
        raise TrimError(f"{path}: the first line must be a comment naming the generator")
    if len(lines) < 2 or tuple(field.strip() for field in lines[1][1].split(",")) != COLUMNS:
        raise TrimError(f"{path}: the header must be {','.join(COLUMNS)}")

    table = {}
    for number, line in lines[2:]:
        row = parse_row(line, f"{path} line {number}")
        if row.corner in table:
            raise TrimError(f"{path} line {number} repeats corner {row.corner}")
        table[row.corner] = row
    return table


def parse_row(line, where):
    fields = [field.strip() for field in line.split(",")]
    if len(fields) != len(COLUMNS):
        raise TrimError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
    corner, process, temp, vdd, code = fields
    if process not in PROCESSES:
        raise TrimError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    try:
        temp, vdd, code = float(temp), float(vdd), int(code)
    except ValueError:
        raise TrimError(f"{where} is not numeric: {line!r}") from None
    if code not in CODES:
        raise TrimError(f"{where}: code {code} is outside 0..7")
    if corner != corner_name(process, temp, vdd):
        raise TrimError(f"{where}: corner {corner} disagrees with {process}, {temp:g} C, {vdd:g} V")
    return Row(corner, process, temp, vdd, code)


def code_for(table, corner=None, process=None, temp=None, vdd=None):
    """The code of a corner given by name, by process, temperature and VDD, or by both."""
    by_point = (process, temp, vdd)
    if corner is None and None in by_point:
        raise TrimError("a corner needs its name or all of its process, temperature and VDD")
    if corner is not None and any(value is not None for value in by_point) and None in by_point:
        raise TrimError(f"corner {corner}: give all of process, temperature and VDD, or none")

    if process is not None:
        try:
            temp, vdd = float(temp), float(vdd)
        except ValueError:
            raise TrimError(f"temperature {temp!r} or VDD {vdd!r} is not a number") from None

    # a corner written with at keeps one name over all of its points, so a name that the table does not
    # hold is looked up by its point alone
    found = None
    if corner is not None:
        found = table.get(corner)
        if found is None and process is None:
            raise TrimError(f"the code table has no corner {corner}")
    if process is not None:
        matches = [row for row in table.values() if row.process == process
                   and abs(row.temp - temp) <= TOLERANCE and abs(row.vdd - vdd) <= TOLERANCE]
        point = f"{process}, {temp:g} C, {vdd:g} V"
        if not matches:
            named = f"no corner {corner} and " if corner is not None and found is None else ""
            raise TrimError(f"the code table has {named}no corner at {point}")
        if found is not None and matches[0] is not found:
            raise TrimError(f"corner {corner} is {found.process}, {found.temp:g} C, {found.vdd:g} V in the code table, "
                            f"not {point}")
        found = matches[0]
    return found.code


def pins(code):
    """Rail of trim0, trim1 and trim2 for a code."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0..7")
    return ["vdd" if code >> bit & 1 else "vss" for bit in range(3)]
