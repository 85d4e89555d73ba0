import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
KEY = re.compile(r"^(ota|timer|joltune):[a-z0-9_*/]+(:[a-z0-9_*/]+)?$")

# rows of parts not built yet, with the file whose absence keeps each row true
NOT_BUILT = {
    "joltune:model:fit": "joltune/model/fit.py",
    "joltune:bench:ota_op": "benches/ota_op.sp",
    "joltune:bench:ota_ac": "benches/ota_ac.sp",
    "joltune:bench:ota_cm": "benches/ota_cm.sp",
    "joltune:bench:ota_offset": "benches/ota_offset.sp",
    "joltune:bench:ota_step": "benches/ota_step.sp",
    "joltune:bench:ota_boost": "benches/ota_boost.sp",
    "joltune:bench:ota_start": "benches/ota_start.sp",
    "joltune:rules:latchup_tie_distance": "joltune/rules/latchup.py",
    "joltune:rules:wide_metal_spacing": "joltune/rules/wide_metal.py",
    "joltune:view:ota_lef": "views/ota.lef",
    "joltune:view:ota_symbol": "views/ota.sym",
    "joltune:view:ota_verilog_a": "views/ota.va",
    "joltune:view:ota_datasheet": "doc/ota_datasheet.rst",
    "joltune:fault:short_output_cascode": "tests/faults/short_output_cascode.patch",
    "joltune:fault:cascode_l_past_tolerance": "tests/faults/cascode_l_past_tolerance.patch",
    "joltune:study:crossings": "doc/crossings.rst",
    "joltune:sim:pool": "joltune/spice.py",
}


def rows(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise ValueError(f"pending line {number} is not 'KEY reason': {line!r}")
        if parts[0] in found:
            raise ValueError(f"pending line {number} repeats {parts[0]}")
        found[parts[0]] = parts[1].strip()
    return found


def test_pending_parses():
    assert rows(PENDING.read_text())


@pytest.mark.parametrize("text", ["joltune:model:fit\n", "Joltune model fit is missing\n",
                                  "joltune:a:b one\njoltune:a:b two\n"])
def test_garbled_pending_fails(text):
    with pytest.raises(ValueError):
        rows(text)


def test_tool_rows_say_so():
    for key, reason in rows(PENDING.read_text()).items():
        if key.startswith("joltune:tool:"):
            assert reason.startswith("tool:"), key


@pytest.mark.parametrize("key", sorted(NOT_BUILT))
def test_row_of_a_missing_part_still_holds(key):
    listed = rows(PENDING.read_text())
    path = ROOT / NOT_BUILT[key]
    if path.exists():
        assert key not in listed, f"{NOT_BUILT[key]} exists: drop or narrow {key}"
    else:
        assert key in listed, f"{NOT_BUILT[key]} is missing and {key} is not listed"
