#!/usr/bin/env python3
# box-method drift of VREF
import sys

import numpy as np

from wrdata import data_path, read_table

T_FIRST = -40.0     # C, the sweep's first temperature
T_LAST = 125.0      # C, its last
MAX_STEP = 5.0      # C, the largest temperature step read
T_TOL = 1e-3        # C, rounding allowed on the temperatures wrdata writes


class SweepError(Exception):
    """The file cannot be read as a -40 to 125 C sweep of VREF."""


def read_sweep(path):
    """Temperature (C) and VREF (V) columns of a wrdata file, checked."""
    rows = read_table(path, 2, "temperature, VREF", SweepError)
    if len(rows) < 2:
        raise SweepError(f"{path}: {len(rows)} data rows, a sweep needs at least 2")
    temp, vref = rows.T
    if abs(temp[0] - T_FIRST) > T_TOL or abs(temp[-1] - T_LAST) > T_TOL:
        raise SweepError(f"{path}: the sweep runs from {temp[0]:g} to {temp[-1]:g} C, "
                         f"not from {T_FIRST:g} to {T_LAST:g} C")
    step = np.diff(temp)
    if np.any(step <= 0):
        raise SweepError(f"{path}: the temperature does not rise at data row {int(np.argmax(step <= 0)) + 2}")
    if np.max(step) > MAX_STEP + T_TOL:
        raise SweepError(f"{path}: a step of {np.max(step):g} C, more than {MAX_STEP:g} C")
    return temp, vref


def box_tc_ppm(vref):
    """(max - min) / (mean x 165 C) x 1e6 of the swept VREF values, ppm/C."""
    return (vref.max() - vref.min()) / (vref.mean() * (T_LAST - T_FIRST)) * 1e6


def main(argv):
    path = data_path(argv, "drift.dat", "drift_tc.py", "sweep")
    if path is None:
        return 2
    try:
        _, vref = read_sweep(path)
        if vref.mean() <= 0:
            raise SweepError(f"{path}: the mean VREF is {vref.mean():g} V, not positive: no coefficient")
    except (SweepError, OSError) as e:
        print(f"drift_tc.py: {e}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {box_tc_ppm(vref):.8g}")
    print(f"vmin = {vref.min():.8g}")
    print(f"vmax = {vref.max():.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
