#!/usr/bin/env python3
# start-up settling of VREF
import sys

import numpy as np

from wrdata import data_path, read_table

VREF_TARGET = 0.6      # V, the reference's nominal value
WINDOW = 20e-6         # s, the final value is averaged over the run's last 20 us
BAND = 0.01            # settled when within 1% of the final value
REACHED = 0.03         # V, 5% of 0.6 V: the yield row's band
WITHIN_3PCT = 0.018    # V, 3% of 0.6 V
PARKED = 0.3           # V, under this the core runs at under half its current: the dead zone
RUNAWAY = 0.9          # V, over this VREF is not regulated at all


class TraceError(Exception):
    """The trace file cannot be read as a time/VREF transient."""


def read_trace(path):
    """Time (s) and VREF (V) columns of a wrdata file, checked."""
    rows = read_table(path, 2, "time, VREF", TraceError)
    if len(rows) < 2:
        raise TraceError(f"{path}: {len(rows)} data rows, a transient needs at least 2")
    t, v = rows.T
    if t[0] != 0.0:
        raise TraceError(f"{path}: the first time is {t[0]:g} s, not 0 (the supply ramp's start)")
    if np.any(np.diff(t) < 0):
        bad = int(np.argmax(np.diff(t) < 0)) + 2
        raise TraceError(f"{path}: time decreases at data row {bad}")
    if t[-1] - t[0] < WINDOW:
        raise TraceError(f"{path}: the trace lasts {t[-1] * 1e6:g} us, shorter than the 20 us final-value window")
    return t, v


def final_value(t, v):
    """Time-weighted mean of v over the last WINDOW of the run, trapezoid rule."""
    start = t[-1] - WINDOW
    keep = t > start
    tw = np.concatenate(([start], t[keep]))
    vw = np.concatenate(([np.interp(start, t, v)], v[keep]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / WINDOW)


def last_exit_from_band(t, v, final):
    """Last time (s) at which |v - final| exceeds BAND * final, interpolated; 0 if never."""
    half_width = BAND * final
    outside = np.abs(v - final) > half_width
    if not outside.any():
        return 0.0
    i = int(np.flatnonzero(outside)[-1])
    if i == len(t) - 1:
        return float(t[-1])
    edge = final + np.sign(v[i] - final) * half_width
    return float(t[i] + (edge - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def settle_time(t, v, final, origin=0.0):
    """Settling time (s) into the band about the trace's own final value, counted from origin
    (s); the run's length from origin where the final value is parked in the dead zone or
    runs away, since such a trace never settles. An untrimmed sample's offset is neither."""
    if not PARKED <= final <= RUNAWAY:
        return float(t[-1]) - origin
    after = t >= origin
    return max(0.0, last_exit_from_band(t[after], v[after], final) - origin)


def peak_over_final(t, v, final, origin=0.0):
    """Highest VREF from origin on, in % over the trace's own final value."""
    return float((np.max(v[t >= origin]) / final - 1) * 100)


def main(argv):
    args = [a for a in argv if a != "--levels"]
    levels = "--levels" in argv
    origin = 0.0
    if "--from" in args:
        i = args.index("--from")
        try:
            origin = float(args[i + 1])
        except (IndexError, ValueError):
            print("settle.py: --from needs a time in seconds", file=sys.stderr)
            return 2
        del args[i:i + 2]
    path = data_path(args, "vref.dat", "settle.py", "trace")
    if path is None:
        return 2
    try:
        t, v = read_trace(path)
    except (TraceError, OSError) as e:
        print(f"settle.py: {e}", file=sys.stderr)
        return 1
    if not 0.0 <= origin < t[-1] - WINDOW:
        print(f"settle.py: {path}: --from {origin:g} s leaves less than the 20 us final-value window", file=sys.stderr)
        return 1
    final = final_value(t, v)
    if levels:
        print(f"vref = {final:.6f}")
        print(f"in5pct = {int(abs(final - VREF_TARGET) <= REACHED)}")
        print(f"in3pct = {int(abs(final - VREF_TARGET) <= WITHIN_3PCT)}")
    print(f"settle_us = {settle_time(t, v, final, origin) * 1e6:.4g}")
    if PARKED <= final <= RUNAWAY:
        print(f"peak_rel_pct = {peak_over_final(t, v, final, origin):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
