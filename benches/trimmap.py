#!/usr/bin/env python3
# trim map figures
import os
import sys

import numpy as np

from drift_tc import SweepError, box_tc_ppm, read_sweep
from wrdata import read_table

TEMPS = (-40, 27, 125)                                  # C, as the deck runs them
CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
MID_CODE = 64
BITS = 7
DRIFT_CODES = (0, 127)


class MapError(Exception):
    """The trim map's files cannot be read as the deck writes them."""


def read_map(path):
    """VREF (V) at each of CODES, one row for each of TEMPS."""
    rows = read_table(path, 2, "VREF, VREF", MapError)
    if len(rows) != len(TEMPS) * len(CODES):
        raise MapError(f"{path}: {len(rows)} operating points, expected {len(TEMPS) * len(CODES)}")
    vref = rows[:, 1].reshape(len(TEMPS), len(CODES))
    if np.any(vref <= 0.3):
        raise MapError(f"{path}: VREF under 0.3 V at some code: the core is not running")
    return vref


def figures(vref):
    """Range, largest and smallest step, each over the three temperatures, in % of mid-code."""
    at = {code: vref[:, i] for i, code in enumerate(CODES)}
    mid = at[MID_CODE]
    steps = np.array([(at[2 ** k] - at[2 ** k - 1]) / mid * 100 for k in range(BITS)])
    return {
        "range_low_pct": float(np.min((mid - at[0]) / mid * 100)),
        "range_high_pct": float(np.min((at[127] - mid) / mid * 100)),
        "step_max_pct": float(np.max(steps)),
        "step_min_pct": float(np.min(steps)),
        "steps": steps,
    }


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trimmap.py: no run folder: give its path or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vref = read_map(os.path.join(folder, "trimmap.dat"))
        drift = {}
        for code in DRIFT_CODES:
            _, curve = read_sweep(os.path.join(folder, f"trimdrift_{code}.dat"))
            drift[code] = box_tc_ppm(curve)
    except (MapError, SweepError, OSError) as e:
        print(f"trimmap.py: {e}", file=sys.stderr)
        return 1

    found = figures(vref)
    for t, temp in enumerate(TEMPS):
        print(f"trimmap: at {temp} C, code 0 {vref[t, 0]:.5f} V, 64 {vref[t, CODES.index(64)]:.5f} V, "
              f"127 {vref[t, -1]:.5f} V; steps by bit, %: "
              + " ".join(f"{s:.4f}" for s in found["steps"][:, t]))
    print(f"vref_code0 = {vref[1, 0]:.6f}")
    print(f"vref_code127 = {vref[1, -1]:.6f}")
    for name in ("range_low_pct", "range_high_pct", "step_max_pct", "step_min_pct"):
        print(f"{name} = {found[name]:.5f}")
    for code in DRIFT_CODES:
        print(f"tc_code{code} = {drift[code]:.4f}")
    print(f"tc_change = {abs(drift[127] - drift[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
