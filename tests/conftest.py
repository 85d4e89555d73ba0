from pathlib import Path

import pytest

from joltune.model import fit, sweep

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "build" / "fit"


@pytest.fixture(scope="session")
def fits():
    """The fits of every corner, as make fit leaves them; fitted here where make has not run."""
    if not (FITS / ".fitted").is_file():
        fit.run(sweep.corners(), FITS)
        (FITS / ".fitted").touch()
    return fit.load(FITS)


@pytest.fixture(scope="session")
def sweeps(fits):
    return {name: sweep.load(FITS / "runs" / name) for name in fits}
