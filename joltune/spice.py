import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .kit import KIT, kit_root

# ngspice goes on with exit status 0 after most of these, so the log is read as well
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*singular matrix|.*timestep too small"
                     r"|.*no such vector|.*could not find|.*unknown (model|subckt|parameter))",
                     re.IGNORECASE)


class SpiceError(Exception):
    pass


def models(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    if not (path / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"kit {kit} has no ngspice cornerMOSlv.lib")
    return path


def spiceinit(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"kit {kit} has no ngspice .spiceinit")
    return path.read_text() + "set num_threads=1\n"


def run(deck, folder, outputs, kit=KIT):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    models(kit)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    failures = [line.strip() for line in log.splitlines() if FAILURE.match(line)]
    if failures:
        raise SpiceError(f"ngspice in {folder}: {failures[0]}")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
    return log


def version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise SpiceError("ngspice -v names no version")


def read_table(path, columns, rows, scale=False):
    """Read a wrdata table written with wr_singlescale and wr_vecnames; with scale, the first column too,
    under its own name. rows None takes any number from 2, as a transient run writes."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(columns):
        raise SpiceError(f"{path}: columns {header[1:]} where {list(columns)} were expected")

    values = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in fields[0 if scale else 1:]])
        except ValueError:
            raise SpiceError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
    names = [header[0], *columns] if scale else list(columns)
    table = np.array(values).reshape(-1, len(names))
    if rows is None and len(table) < 2:
        raise SpiceError(f"{path}: {len(table)} rows, expected at least 2")
    if rows is not None and len(table) != rows:
        raise SpiceError(f"{path}: {len(table)} rows, expected {rows}")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def width():
    return len(os.sched_getaffinity(0))


def pool(function, jobs, workers=None):
    """Map function over jobs in a process pool as wide as the machine, in order."""
    jobs = list(jobs)
    workers = min(workers or width(), len(jobs)) or 1
    if workers == 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as executor:
        return list(executor.map(function, jobs))
