# ==============================================================================
# lookup.py : gm/ID table lookups for the sizing scripts
# ==============================================================================
import csv
import pathlib

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent.parent / "build" / "tables"


def table(corner):
    path = TABLES / f"gmid_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run 'make tables' first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def at_gm_id(corner, device, length, gm_id, column):
    """Interpolate one column at a given gm/ID, on the strong-inversion side of the peak."""
    rows = [row for row in table(corner)
            if row["device"] == device and abs(float(row["l_um"]) - length) < 1e-9]
    if not rows:
        raise SystemExit(f"no table rows for {device} L={length} at {corner}")
    x = np.array([float(row["gm_id"]) for row in rows])
    y = np.array([float(row[column]) for row in rows])
    peak = int(np.argmax(x))
    x, y = x[peak:], y[peak:]
    order = np.argsort(x)
    if not x.min() <= gm_id <= x.max():
        raise SystemExit(f"gm/ID {gm_id} outside {x.min():.1f} to {x.max():.1f} for {device}")
    return float(np.interp(gm_id, x[order], y[order]))


def at_vgs(corner, device, length, vgs, column):
    rows = [row for row in table(corner)
            if row["device"] == device and abs(float(row["l_um"]) - length) < 1e-9]
    x = np.array([float(row["vgs"]) for row in rows])
    y = np.array([float(row[column]) for row in rows])
    return float(np.interp(vgs, x, y))
