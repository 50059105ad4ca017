"""Tests of benches/trimmap.py on trim maps with known answers, written in wrdata's format."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trimmap.py"
CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
TEMPS = np.arange(34) * 5.0 - 40


def write_map(folder, vref_of_code, temps=3):
    with open(folder / "trimmap.dat", "w") as f:
        for t in range(temps):
            for code in CODES:
                v = vref_of_code(code, t)
                f.write(f" {v:.10e}  {v:.10e} \n")


def write_drift(folder, code, slope):
    with open(folder / f"trimdrift_{code}.dat", "w") as f:
        for temp in TEMPS:
            f.write(f" {temp:.10e}  {0.6 + slope * (temp - 27):.10e} \n")


def linear(step):
    return lambda code, t: 0.6 * (1 + step * (code - 64))


def folder_with(tmp_path, vref_of_code, slopes=(12e-6, 12e-6)):
    for code, slope in zip((0, 127), slopes):
        write_drift(tmp_path, code, slope)
    write_map(tmp_path, vref_of_code)
    return tmp_path


def run(folder):
    print(f"running trimmap.py on {folder}")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_ideal_map(tmp_path):
    # 0.1 % steps: code 0 is 6.4 % low, code 127 6.3 % high, every step 0.1 %
    got = figures(run(folder_with(tmp_path, linear(1e-3))))
    assert got["range_low_pct"] == pytest.approx(6.4, abs=1e-6)
    assert got["range_high_pct"] == pytest.approx(6.3, abs=1e-6)
    assert got["step_max_pct"] == pytest.approx(0.1, abs=1e-6)
    assert got["step_min_pct"] == pytest.approx(0.1, abs=1e-6)
    assert got["vref_code0"] == pytest.approx(0.6 * 0.936, abs=1e-6)


def test_double_step(tmp_path):
    got = figures(run(folder_with(tmp_path, linear(2e-3))))
    assert got["step_max_pct"] == pytest.approx(0.2, abs=1e-6)
    assert got["range_low_pct"] == pytest.approx(12.8, abs=1e-6)


def test_falling_map(tmp_path):
    # a map with its sign swapped reads negative steps and a negative range
    got = figures(run(folder_with(tmp_path, linear(-1e-3))))
    assert got["step_min_pct"] == pytest.approx(-0.1, abs=1e-6)
    assert got["range_high_pct"] < 0


@pytest.mark.parametrize("bit", [0, 6])
def test_one_long_bit_either_end(tmp_path, bit):
    # bit `bit` weighs half a step more than binary: its own carry steps 1.5 steps, the next
    # bit's carry half a step
    def vref(code, t):
        extra = 0.5 * ((code >> bit) & 1) - 0.5 * ((64 >> bit) & 1)
        return 0.6 * (1 + 1e-3 * (code - 64 + extra))
    got = figures(run(folder_with(tmp_path, vref)))
    assert got["step_max_pct"] == pytest.approx(0.15, abs=1e-6)
    if bit < 6:
        assert got["step_min_pct"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("temp_index", [0, 2])
def test_worst_temperature_either_end(tmp_path, temp_index):
    def vref(code, t):
        step = 1.2e-3 if t == temp_index else 1e-3
        return 0.6 * (1 + step * (code - 64))
    got = figures(run(folder_with(tmp_path, vref)))
    assert got["step_max_pct"] == pytest.approx(0.12, abs=1e-6)
    assert got["step_min_pct"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("slopes", [(12e-6, 10e-6), (10e-6, 12e-6)])
def test_drift_change_either_order(tmp_path, slopes):
    got = figures(run(folder_with(tmp_path, linear(1e-3), slopes)))
    tc = {code: s * 165 / (0.6 + s * 15.5) / 165 * 1e6 for code, s in zip((0, 127), slopes)}
    assert got["tc_change"] == pytest.approx(abs(tc[127] - tc[0]), abs=1e-3)
    assert got["tc_change"] > 3


def test_missing_drift_file(tmp_path):
    folder = folder_with(tmp_path, linear(1e-3))
    (folder / "trimdrift_127.dat").unlink()
    result = run(folder)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_garbled_map(tmp_path):
    folder = folder_with(tmp_path, linear(1e-3))
    with open(folder / "trimmap.dat", "a") as f:
        f.write("nan nan\n")
    assert run(folder).returncode == 1


def test_short_map(tmp_path):
    folder = folder_with(tmp_path, linear(1e-3))
    write_map(folder, linear(1e-3), temps=2)
    result = run(folder)
    assert result.returncode == 1 and "expected 42" in result.stderr


def test_dead_core(tmp_path):
    result = run(folder_with(tmp_path, lambda code, t: 0.0 if code == 64 else 0.6))
    assert result.returncode == 1 and "not running" in result.stderr


def test_no_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
