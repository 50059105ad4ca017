#!/usr/bin/env python3
# loop gain by double injection
import os
import sys

import numpy as np

from wrdata import read_table, read_value

VREF_TARGET = 0.6   # V
VREF_GUARD = 0.03   # V; beyond it the operating point is not the bandgap's (e.g. zero current)
MIN_POINTS = 10     # frequencies a sweep needs to be read


class LoopError(Exception):
    """The loop data cannot be read or does not describe a stable-sign loop."""


def read_vref_op(path):
    """VREF of the operating point from the line 'v(vref) = X'."""
    return read_value(path, "v(vref)", LoopError)


def read_ac(path, nvectors):
    """Frequency (Hz) and nvectors complex vectors from an AC wrdata file."""
    rows = read_table(path, 3 * nvectors, "frequency, then real and imaginary parts", LoopError)
    if len(rows) < MIN_POINTS:
        raise LoopError(f"{path}: {len(rows)} frequencies, at least {MIN_POINTS} needed")
    data = rows
    freq = data[:, 0]
    if np.any(data[:, 0::3] != freq[:, None]):
        raise LoopError(f"{path}: the vectors' frequency columns differ")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequencies are not positive and increasing")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(nvectors)]
    return freq, vectors


def injection_ratios(folder):
    """Frequency, Tv, Ti and the core transfer (v(tb) - v(ta)) / v(pg), checked."""
    vpath = os.path.join(folder, "loop_v.dat")
    ipath = os.path.join(folder, "loop_i.dat")
    freq, (out_v, pg_v, ta, tb) = read_ac(vpath, 4)
    freq_i, (out_i, pg_i, i_vinj) = read_ac(ipath, 3)
    if freq.shape != freq_i.shape or np.any(np.abs(freq / freq_i - 1) > 1e-6):
        raise LoopError(f"{vpath}, {ipath}: the two runs' frequencies differ")
    scale = np.abs(out_v) + np.abs(pg_v)
    if np.any(np.abs(pg_v - out_v - 1) > 1e-4 + 1e-6 * scale):
        raise LoopError(f"{vpath}: v(pg) - v(out) is not the 1 V injection: not the voltage-injection run")
    if np.any(np.abs(pg_i - out_i) > 1e-6 * (np.abs(pg_i) + np.abs(out_i)) + 1e-15):
        raise LoopError(f"{ipath}: v(pg) differs from v(out): not the current-injection run")
    if np.any(pg_v == 0) or np.any(i_vinj == 0):
        raise LoopError(f"{vpath}, {ipath}: a zero response at the break, the loop is not closed there")
    tv = -out_v / pg_v
    iy = -i_vinj
    ti = (1 - iy) / iy
    core = (tb - ta) / pg_v
    return freq, tv, ti, core


def loop_gain(tv, ti):
    """Tian's double-injection loop gain."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(x, y, level):
    """Interpolated x where y crosses level, with the index of the segment's first point."""
    d = y - level
    found = []
    for i in range(len(x) - 1):
        if d[i] == 0 or d[i] * d[i + 1] < 0:
            found.append((i, x[i] + d[i] / (d[i] - d[i + 1]) * (x[i + 1] - x[i])))
    if d[-1] == 0:
        found.append((len(x) - 1, x[-1]))
    return found


def at(x, xs, ys):
    """ys linearly interpolated at x (xs increasing)."""
    return float(np.interp(x, xs, ys))


def margins(freq, t):
    """Figures of the loop gain t over freq; a list of '*' comment lines."""
    notes = []
    lf = np.log10(freq)
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if t[0].real <= 0:
        raise LoopError(f"T at {freq[0]:g} Hz has phase {phase[0]:.1f} deg: positive feedback, no margin to read")
    if mag_db[0] <= 0:
        raise LoopError(f"|T| at {freq[0]:g} Hz is {mag_db[0]:.2f} dB: loop gain below 1 at DC")
    if mag_db[-1] >= 0:
        raise LoopError(f"|T| is {mag_db[-1]:.2f} dB at {freq[-1]:g} Hz: no crossover in the sweep")
    unity = crossings(lf, mag_db, 0.0)
    pms = [180 + at(x, lf, phase) for _, x in unity]
    i_c, x_c = unity[-1]
    if pms[-1] > 180:
        raise LoopError(f"the phase of T is {pms[-1] - 180:+.1f} deg at the crossover {10 ** x_c:.4g} Hz, a lead: "
                        "the probe's sign is swapped or the loop is not what the bench assumes")
    if len(unity) > 1:
        listing = ", ".join(f"{10 ** x:.4g} Hz: {pm:.2f} deg" for (_, x), pm in zip(unity, pms))
        notes.append(f"* |T| crosses 1 at {len(unity)} frequencies ({listing}); pm_deg is the smallest")
    figures = {"dc_gain_db": mag_db[0], "ugf_hz": 10 ** x_c, "pm_deg": min(pms)}

    ph_c = at(x_c, lf, phase)
    # the phase from the crossover up, the crossover point first
    tail_x = np.concatenate(([x_c], lf[i_c + 1:]))
    tail_ph = np.concatenate(([ph_c], phase[i_c + 1:]))
    tail_db = np.concatenate(([0.0], mag_db[i_c + 1:]))
    if ph_c <= -180:
        # the phase from DC up to the crossover point; it starts within 90 deg of 0
        head_x = np.concatenate((lf[:i_c + 1], [x_c]))
        head_ph = np.concatenate((phase[:i_c + 1], [ph_c]))
        x_g = crossings(head_x, head_ph, -180.0)[-1][1]
        figures["gm_db"] = -at(x_g, lf, mag_db)
        notes.append(f"* gm_db: the phase is past -180 deg at the crossover; read at {10 ** x_g:.4g} Hz below it")
    else:
        above = [x for _, x in crossings(tail_x, tail_ph, -180.0)]
        if above:
            figures["gm_db"] = -at(above[0], tail_x, tail_db)
        else:
            figures["gm_db"] = -float(np.max(mag_db[i_c + 1:]))
            notes.append(f"* gm_db: the phase stays above -180 deg up to {freq[-1]:.4g} Hz; "
                         "gm_db is the smallest -20log10|T| above the crossover")
    return figures, notes


def core_pole(freq, core):
    """Frequency where |core| first falls 3 dB under its lowest-frequency value, or None."""
    if not np.all(np.isfinite(core)) or abs(core[0]) == 0:
        raise LoopError("the core transfer (v(tb) - v(ta)) / v(pg) is zero or not finite at the lowest frequency")
    rel_db = 20 * np.log10(np.abs(core) / abs(core[0]))
    below = np.flatnonzero(rel_db < -3.0103)
    if below.size == 0:
        return None
    k = int(below[0])
    lf = np.log10(freq)
    return 10 ** (lf[k - 1] + (rel_db[k - 1] + 3.0103) / (rel_db[k - 1] - rel_db[k]) * (lf[k] - lf[k - 1]))


def main(argv):
    if argv:
        folder = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("loop_pm.py: no data folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vref_op = read_vref_op(os.path.join(folder, "vref_op.dat"))
        print(f"vref_op = {vref_op:.6f}")
        if abs(vref_op - VREF_TARGET) > VREF_GUARD:
            raise LoopError(f"vref_op = {vref_op:.4f} V is more than 30 mV from 0.6 V: the operating point "
                            "is not the bandgap's (zero-current state?); no loop figures")
        freq, tv, ti, core = injection_ratios(folder)
        with np.errstate(divide="ignore", invalid="ignore"):
            t = loop_gain(tv, ti)
        if not np.all(np.isfinite(t)) or np.any(t == 0):
            raise LoopError(f"{folder}: the loop gain is zero or not finite at some frequency")
        figures, notes = margins(freq, t)
        pole = core_pole(freq, core)
    except (LoopError, OSError) as e:
        print(f"loop_pm.py: {e}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    print(f"dc_gain_db = {figures['dc_gain_db']:.2f}")
    print(f"ugf_hz = {figures['ugf_hz']:.5g}")
    print(f"pm_deg = {figures['pm_deg']:.2f}")
    print(f"gm_db = {figures['gm_db']:.2f}")
    if pole is None:
        print(f"* core_pole_hz: |v(tb) - v(ta)| / |v(pg)| stays within 3 dB up to {freq[-1]:.4g} Hz; not printed")
    else:
        print(f"core_pole_hz = {pole:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
