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
