import os
from pathlib import Path

import pytest

from joltune.model import fit, sweep

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "build" / "fit"


@pytest.fixture(scope="session")
def fits():
    """The fits of every corner as make fit leaves them, fitted again where they are missing or stale."""
    try:
        return fit.load(FITS)
    except fit.FitError:
        fit.run(sweep.corners(), FITS)
        return fit.load(FITS)


@pytest.fixture(scope="session")
def sweeps(fits):
    return {name: sweep.load(FITS / "runs" / name) for name in fits}


def signoff_header(folder, process="tt", temp=27, vdd=0.5):
    """The header that signoff writes for a corner without mismatch."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    dio = process if process in ("ss", "ff") else "tt"
    lines = [f"* {process}_{temp}c_{round(vdd * 1000)}mv"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in (
        ("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", "res_typ"), ("CAP", "cap_typ"),
        ("HBT", "hbt_typ"), ("DIO", f"dio_{dio}"))]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 ", f".temp {temp}", f".param vdd={vdd}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure: {line!r}"
        found[name] = float(value)
    return found
