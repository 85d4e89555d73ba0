import math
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


def corner_header(folder, process="tt", temp=27, vdd=0.5):
    """Models of one corner from the kit's own corner libraries, with the temperature and the supply."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerDIO.lib dio_{diode}",
             f".lib {models}/cornerCAP.lib cap_typ", f".temp {temp}", f".param vdd={vdd}"]
    path = Path(folder) / "corner.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(result):
    """The figures that a bench printed, each a finite number printed once."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure: {line!r}"
        assert name not in found, f"{name} printed twice"
        try:
            found[name] = float(value)
        except ValueError:
            raise AssertionError(f"not a number: {line!r}") from None
        assert math.isfinite(found[name]), f"not a finite number: {line!r}"
    assert found, "no figure printed"
    return found


def tolerance(name):
    """Tight enough that a factor of 2 (6 dB, twice the frequency, half the margin) or a swapped sense falls outside."""
    if name.endswith("_db"):
        return {"abs": 2.0}
    if name.endswith("_khz"):
        return {"rel": 0.1}
    return {"abs": 3.0}


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Every cell that joltune draws, as GDS and schematic in one folder."""
    from joltune.layout import cells
    folder = tmp_path_factory.mktemp("cells")
    for name in cells.CELLS:
        cells.draw(name, folder, folder)
    return folder
