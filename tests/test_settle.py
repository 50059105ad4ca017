"""Tests of benches/settle.py on traces with known answers, written in wrdata's format."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle.py"
TAU = 10e-6                    # s
T_1PCT = TAU * math.log(100)   # first-order settling into 1%: 46.05 us


def times(stop=300e-6, start=0.0):
    """Non-uniform time points like ngspice's: small steps after start, growing to 0.2 us."""
    t, dt = [start], 1e-9
    while t[-1] < stop:
        t.append(min(t[-1] + dt, stop))
        dt = min(dt * 1.5, 0.2e-6)
    return np.array(t)


def write(path, t, v):
    with open(path, "w") as f:
        for a, b in zip(t, v):
            f.write(f" {a:.8e}  {b:.8e} \n")
    return path


def first_order(level, t, t0=0.0):
    """level * (1 - exp(-(t - t0) / TAU)) from t0 on, zero before."""
    return np.where(t < t0, 0.0, level * (1 - np.exp(-np.clip(t - t0, 0, None) / TAU)))


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    out = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_first_order_settling(tmp_path):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(0.6, t))))
    assert got["settle_us"] == pytest.approx(T_1PCT * 1e6, rel=0.02)


def test_first_order_levels(tmp_path):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(0.6, t)), "--levels"))
    assert list(got) == ["vref", "in5pct", "in3pct", "settle_us", "peak_rel_pct"]
    assert got["vref"] == pytest.approx(0.6, abs=1e-6)
    assert (got["in5pct"], got["in3pct"]) == (1, 1)


@pytest.mark.parametrize("level, in5, in3, settles", [
    (0.62, 1, 0, True), (0.58, 1, 0, True),     # 3.3% off, above and below
    (0.64, 0, 0, True), (0.56, 0, 0, True),     # 6.7% off: outside the yield band, yet settled
    (0.61, 1, 1, True),
])
def test_levels_flags(tmp_path, level, in5, in3, settles):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(level, t)), "--levels"))
    assert got["vref"] == pytest.approx(level, abs=1e-6)
    assert (got["in5pct"], got["in3pct"]) == (in5, in3)
    assert got["settle_us"] == pytest.approx(T_1PCT * 1e6 if settles else 300, rel=0.02)


def test_flat_zero_reports_run_length(tmp_path):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, 0 * t), "--levels"))
    assert got["settle_us"] == pytest.approx(300)
    assert (got["in5pct"], got["in3pct"]) == (0, 0)


@pytest.mark.parametrize("level", [0.18, 0.26])
def test_parked_low_reports_run_length(tmp_path, level):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(level, t)), "--levels"))
    assert got["vref"] == pytest.approx(level, abs=1e-6)
    assert got["settle_us"] == pytest.approx(300)
    assert got["in5pct"] == 0
    assert "peak_rel_pct" not in got      # a parked trace has no value of its own to peak over


# The parked-state guard tells the dead zone from an untrimmed offset.
def test_settles_high_sample(tmp_path):
    # a healthy sample 5 % high settles like any other
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(0.63, t)), "--levels"))
    assert got["settle_us"] == pytest.approx(T_1PCT * 1e6, rel=0.02)
    assert got["in5pct"] == 0


def test_runaway_reports_run_length(tmp_path):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(1.2, t)), "--levels"))
    assert got["settle_us"] == pytest.approx(300)


@pytest.mark.parametrize("final, peak, expected_pct", [
    (0.6, 0.66, 10.0),      # 10 % over its own final value
    (0.63, 0.66, 4.762),    # a sample 5 % high: the same peak is under 5 % over its own value
    (0.6, 0.6, 0.0),
])
def test_peak_over_own_final(tmp_path, final, peak, expected_pct):
    knots = [(0, 0), (10e-6, peak), (20e-6, final), (300e-6, final)]
    t = np.union1d(times(), [k[0] for k in knots])
    v = np.interp(t, *zip(*knots))
    assert figures(run(write(tmp_path / "vref.dat", t, v)))["peak_rel_pct"] == pytest.approx(expected_pct, abs=1e-3)


def test_peak_from_origin(tmp_path):
    # an overshoot before --from is not counted
    knots = [(0, 0), (10e-6, 0.7), (20e-6, 0.6), (150e-6, 0.6), (160e-6, 0.612), (170e-6, 0.6), (300e-6, 0.6)]
    t = np.union1d(times(), [k[0] for k in knots])
    v = np.interp(t, *zip(*knots))
    got = figures(run(write(tmp_path / "vref.dat", t, v), "--from", "100e-6"))
    assert got["peak_rel_pct"] == pytest.approx(2.0, abs=1e-3)


def test_late_start(tmp_path):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(0.6, t, t0=150e-6))))
    assert got["settle_us"] == pytest.approx(150 + T_1PCT * 1e6, rel=0.02)


# Piecewise-linear traces: the answer is exact, as the script interpolates linearly.
# Band: 1% of 0.6 V = 6 mV. A sample at 61 us of 0.66 V returns to 0.6 V at 62 us, leaving the
# band at 61 + (0.66 - 0.606) / 0.06 = 61.9 us; one of 0.612 V leaves it at 61.5 us.
@pytest.mark.parametrize("first, last, expected_us", [
    (0.66, 0.612, 61.5),    # large overshoot first, small excursion last
    (0.612, 0.66, 61.9),    # small first, large last
    (0.66, 0.54, 61.9),     # the last excursion an undershoot
    (0.54, 0.588, 61.5),
])
def test_last_excursion_counts(tmp_path, first, last, expected_us):
    knots = [(0, 0), (10e-6, first), (20e-6, 0.6), (60e-6, 0.6), (61e-6, last), (62e-6, 0.6), (300e-6, 0.6)]
    t = times()
    t = np.union1d(t, [k[0] for k in knots])
    v = np.interp(t, *zip(*knots))
    got = figures(run(write(tmp_path / "vref.dat", t, v)))
    assert got["settle_us"] == pytest.approx(expected_us, abs=0.01)


def test_never_leaves_band(tmp_path):
    t = times()
    got = figures(run(write(tmp_path / "vref.dat", t, 0.6 + 0.001 * np.sin(t * 1e5))))
    assert got["settle_us"] == 0


def test_outside_band_at_the_end(tmp_path):
    # flat at 0.6 V, then a rise to 0.62 V over the last 2 us: the last sample is outside
    knots = [(0, 0.6), (298e-6, 0.6), (300e-6, 0.62)]
    t = times()
    v = np.interp(t, *zip(*knots))
    assert figures(run(write(tmp_path / "vref.dat", t, v)))["settle_us"] == pytest.approx(300)


def test_final_value_is_time_weighted(tmp_path):
    # VREF = 0.59 V + 1 mV/us * (t - 280 us) from 270 us on: its mean over 280..300 us is 0.6 V.
    # Samples crowd 280.5..285 us and none falls on 280 us: a plain sample mean reads 0.5931 V,
    # a window begun at its first sample 0.60025 V, a trapezoid sum from there over 20 us 0.5852 V.
    t = np.concatenate(([0, 100e-6, 270e-6, 275e-6], np.linspace(280.5e-6, 285e-6, 46), [300e-6]))
    v = np.where(t < 270e-6, 0.58, 0.59 + 0.02 * (t - 280e-6) / 20e-6)
    got = figures(run(write(tmp_path / "vref.dat", t, v), "--levels"))
    assert got["vref"] == pytest.approx(0.6, abs=2e-5)


def test_reads_signoff_dir(tmp_path):
    t = times()
    write(tmp_path / "vref.dat", t, first_order(0.6, t))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(env=env))["settle_us"] == pytest.approx(T_1PCT * 1e6, rel=0.02)


def fails_naming(result, name):
    assert result.returncode != 0
    assert name in result.stderr
    assert "settle_us" not in result.stdout and "in5pct" not in result.stdout


def test_missing_file(tmp_path):
    fails_naming(run(tmp_path / "vref.dat", "--levels"), "vref.dat")


def test_missing_signoff_dir_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    fails_naming(run("--levels", env=env), "vref.dat")


def test_no_input_named():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    fails_naming(run(env=env), "SIGNOFF_DIR")


def test_empty_file(tmp_path):
    (tmp_path / "vref.dat").write_text("")
    fails_naming(run(tmp_path / "vref.dat"), "vref.dat")


@pytest.mark.parametrize("bad_line", [
    " 1.5e-04  abc \n",                 # not a number
    " 1.5e-04  6.0e-01  6.0e-01 \n",    # three columns
    " 1.5e-04 \n",                      # one column
    " 1.5e-04  nan \n",                 # not finite
])
def test_garbled_line(tmp_path, bad_line):
    t = times()
    path = write(tmp_path / "vref.dat", t, first_order(0.6, t))
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(len(lines) // 2, bad_line)
    path.write_text("".join(lines))
    fails_naming(run(path, "--levels"), "vref.dat")


def test_too_short(tmp_path):
    t = times(stop=15e-6)
    fails_naming(run(write(tmp_path / "vref.dat", t, first_order(0.6, t))), "vref.dat")


def test_time_goes_back(tmp_path):
    t = times()
    t[len(t) // 2] = t[len(t) // 2 - 2]
    fails_naming(run(write(tmp_path / "vref.dat", t, first_order(0.6, t))), "vref.dat")


def test_time_not_from_zero(tmp_path):
    t = times(start=50e-6)
    fails_naming(run(write(tmp_path / "vref.dat", t, first_order(0.6, t, t0=50e-6))), "vref.dat")


# --from: the clock starts at a later time (the end of a supply dip)

def test_from_measures_after_origin(tmp_path):
    # settled at 0.6 V, then a dip that ends at 200 us and a first-order recovery
    t = times(stop=500e-6)
    v = np.where(t < 180e-6, first_order(0.6, t),
                 np.where(t < 200e-6, 0.2, first_order(0.6, t, t0=200e-6)))
    got = figures(run(write(tmp_path / "vref.dat", t, v), "--from", "200e-6"))
    expected_us = T_1PCT * 1e6
    assert got["settle_us"] == pytest.approx(expected_us, rel=0.02)
    # without --from the same trace counts from 0: 200 us more
    assert figures(run(tmp_path / "vref.dat"))["settle_us"] == pytest.approx(200 + expected_us, rel=0.02)


def test_from_run_length_when_never_reached(tmp_path):
    t = times(stop=500e-6)
    got = figures(run(write(tmp_path / "vref.dat", t, first_order(0.18, t)), "--from", "200e-6"))
    assert got["settle_us"] == pytest.approx(300)


@pytest.mark.parametrize("origin", ["x", "490e-6", "-1e-6"])
def test_from_bad_origin_fails(tmp_path, origin):
    t = times(stop=500e-6)
    result = run(write(tmp_path / "vref.dat", t, first_order(0.6, t)), "--from", origin)
    assert result.returncode != 0


def test_binary_file_fails(tmp_path):
    path = tmp_path / "vref.dat"
    path.write_bytes(b"\x00\xff\xfe binary \x81\x82\n")
    fails_naming(run(path), "vref.dat")
