# -----------------------------------------------------------------------------
# sweep.py    reader for ngspice wrdata sweeps
# -----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np


class SweepError(ValueError):
    pass


def read_sweep(path, names, min_points=50):
    """Return the named columns of a wrdata file written with wr_vecnames and wr_singlescale.

    The first column is the sweep variable; it is returned rising.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: sweep file empty")

    header = lines[0].split()
    if any(_is_number(field) for field in header):
        raise SweepError(f"{path}: expected a header of vector names, got {lines[0]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)} in {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header) or not all(_is_number(f) for f in fields):
            raise SweepError(f"{path}:{number}: unparsed line {line!r}")
        rows.append([float(f) for f in fields])
    if len(rows) < min_points:
        raise SweepError(f"{path}: {len(rows)} points, at least {min_points} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite values")

    step = np.diff(data[:, 0])
    if not (np.all(step > 0) or np.all(step < 0)):
        raise SweepError(f"{path}: sweep variable is not monotonic")
    if step[0] < 0:
        data = data[::-1]
    return {name: data[:, header.index(name)] for name in names}


def require_span(x, low, high, name, tolerance=1e-3):
    """Fail unless the sweep covers low..high."""
    if x[0] > low + tolerance or x[-1] < high - tolerance:
        raise SweepError(
            f"{name}: sweep covers {x[0]:.4f} to {x[-1]:.4f} V, "
            f"{low:.4f} to {high:.4f} V needed (truncated sweep)")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SweepError("SIGNOFF_DIR is not set")
    return Path(folder)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
