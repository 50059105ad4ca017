"""Tests of benches/modes.py on mode-change traces with known end states, in wrdata's format."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "modes.py"
CASES = 6

ON = (0.6, 13e-6)       # VREF (V), supply current (A)
OFF = (1e-6, 0.5e-9)


def write(path, t, cases):
    """One row a time point: time, VREF, time, source current (negative) for each case."""
    with open(path, "w") as f:
        for k, time in enumerate(t):
            cols = []
            for vref, idd in cases:
                cols += [time, vref[k], time, -idd[k]]
            f.write(" " + "  ".join(f"{c:.8e}" for c in cols) + " \n")
    return path


def flat(t, state, peak=None):
    """A case that sits in one state, with an optional supply peak (A) at its start."""
    vref = np.full_like(t, state[0])
    idd = np.full_like(t, state[1])
    if peak is not None:
        idd[1] = peak
    return vref, idd


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def figures(result):
    """Every printed (name, value) in order."""
    assert result.returncode == 0, result.stderr
    out = []
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        out.append((name, float(value)))
    return out


def expected_states():
    return [ON, ON, ON, OFF, ON, OFF]


@pytest.fixture
def t():
    return np.linspace(0, 1.4e-3, 701)


def test_every_case_as_expected(tmp_path, t):
    cases = [flat(t, s) for s in expected_states()]
    got = figures(run(write(tmp_path / "modes.dat", t, cases)))
    assert [v for n, v in got if n.startswith("ends_")] == [1] * CASES
    assert [n for n, v in got if n.startswith("ends_")] == ["ends_on"] * 3 + ["ends_off", "ends_on", "ends_off"]


def test_peak_current_in_microamps(tmp_path, t):
    cases = [flat(t, s) for s in expected_states()]
    cases[2] = flat(t, ON, peak=42e-6)
    got = figures(run(write(tmp_path / "modes.dat", t, cases)))
    peaks = [v for n, v in got if n == "idd_peak_ua"]
    assert peaks[2] == pytest.approx(42.0, rel=1e-3)
    assert peaks[0] == pytest.approx(13.0, rel=1e-3)


def test_wrong_end_state_reads_zero(tmp_path, t):
    states = expected_states()
    states[0], states[3] = OFF, ON
    got = figures(run(write(tmp_path / "modes.dat", t, [flat(t, s) for s in states])))
    ends = [v for n, v in got if n.startswith("ends_")]
    assert ends == [0, 1, 1, 0, 1, 1]


def test_between_states_read_zero(tmp_path, t):
    states = expected_states()
    states[1] = (0.3, 6e-6)          # half on
    states[5] = (5e-3, 50e-9)        # VREF low but current over 10 nA
    got = figures(run(write(tmp_path / "modes.dat", t, [flat(t, s) for s in states])))
    ends = [v for n, v in got if n.startswith("ends_")]
    assert ends == [1, 0, 1, 1, 1, 0]


def test_on_band_edges(tmp_path, t):
    states = expected_states()
    states[0] = (0.6 * 1.009, 13e-6)
    states[1] = (0.6 * 0.989, 13e-6)
    got = figures(run(write(tmp_path / "modes.dat", t, [flat(t, s) for s in states])))
    ends = [v for n, v in got if n.startswith("ends_")]
    assert ends[:2] == [1, 0]


def test_only_the_end_window_counts(tmp_path, t):
    cases = [flat(t, s) for s in expected_states()]
    vref, idd = cases[4]
    vref[t < 1.3e-3] = 0.0           # off until late, then on
    got = figures(run(write(tmp_path / "modes.dat", t, cases)))
    assert [v for n, v in got if n.startswith("ends_")][4] == 1
    vref[-3:] = 0.2                  # drops out in the end window
    got = figures(run(write(tmp_path / "modes.dat", t, cases)))
    assert [v for n, v in got if n.startswith("ends_")][4] == 0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_too_few_columns_fails(tmp_path, t):
    cases = [flat(t, s) for s in expected_states()][:5]
    result = run(write(tmp_path / "modes.dat", t, cases))
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path, t):
    path = write(tmp_path / "modes.dat", t, [flat(t, s) for s in expected_states()])
    with open(path, "a") as f:
        f.write(" 1.5e-3 nan\n")
    assert run(path).returncode != 0


def test_short_run_fails(tmp_path):
    t = np.linspace(0, 10e-6, 11)
    result = run(write(tmp_path / "modes.dat", t, [flat(t, s) for s in expected_states()]))
    assert result.returncode != 0
    assert "shorter" in result.stderr


def test_no_path_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode != 0
