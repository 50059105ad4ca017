#!/usr/bin/env python3
# end states of the mode-change cases
import sys

import numpy as np

from wrdata import data_path, read_table

# deck order of modes.sp, with the state each case must end in
CASES = [("en_pulse_1us", "on"), ("en_pulse_10us", "on"), ("en_in_supply_ramp", "on"),
         ("en_low_through_dip", "off"), ("en_slow_rise", "on"), ("en_slow_fall", "off")]
VREF_TARGET = 0.6       # V
ON_BAND = 0.01          # on: VREF within 1 % of 0.6 V over the last 20 us
OFF_VREF = 0.010        # V, off: VREF under 10 mV
OFF_IDD = 10e-9         # A, and supply current under 10 nA
WINDOW = 20e-6          # s, the end window


class ModesError(Exception):
    """The trace file cannot be read as the mode cases' transients."""


def read_cases(path, count=len(CASES)):
    """Time and, for each case, VREF (V) and supply current (A, drawn positive)."""
    rows = read_table(path, 4 * count, "time, VREF, time, source current for each case", ModesError)
    if len(rows) < 2:
        raise ModesError(f"{path}: {len(rows)} data rows, a transient needs at least 2")
    t = rows[:, 0]
    for k in range(1, 2 * count):
        if not np.array_equal(rows[:, 2 * k], t):
            raise ModesError(f"{path}: column {2 * k + 1} is not the same time axis")
    if np.any(np.diff(t) <= 0):
        raise ModesError(f"{path}: time does not increase")
    if t[-1] - t[0] < WINDOW:
        raise ModesError(f"{path}: the run lasts {t[-1] * 1e6:g} us, shorter than the 20 us end window")
    vref = rows[:, 1::4].T
    idd = -rows[:, 3::4].T
    return t, vref, idd


def end_state(t, vref, idd):
    """'on', 'off' or 'between', from the last WINDOW of one case."""
    end = t >= t[-1] - WINDOW
    v, i = vref[end], idd[end]
    if np.all(np.abs(v - VREF_TARGET) <= ON_BAND * VREF_TARGET):
        return "on"
    if np.max(np.abs(v)) < OFF_VREF and np.mean(i) < OFF_IDD:
        return "off"
    return "between"


def main(argv):
    path = data_path(argv, "modes.dat", "modes.py", "trace")
    if path is None:
        return 2
    try:
        t, vref, idd = read_cases(path)
    except (ModesError, OSError) as e:
        print(f"modes.py: {e}", file=sys.stderr)
        return 1
    for (name, expected), v, i in zip(CASES, vref, idd):
        state = end_state(t, v, i)
        end = t >= t[-1] - WINDOW
        print(f"modes.py: {name}: ends {state} (expected {expected}), VREF {np.mean(v[end]):.4f} V, "
              f"supply {np.mean(i[end]) * 1e9:.3g} nA, peak {np.max(i) * 1e6:.3g} uA", file=sys.stderr)
        print(f"ends_{expected} = {int(state == expected)}")
        print(f"idd_peak_ua = {np.max(i) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
