"""Tests of layout/coupling.py on a hand-written netlist with known sums."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "coupling.py"
CASE = ROOT / "tests" / "cases" / "coupling.spice"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, cwd=ROOT)


def figures(result):
    """{other net: fF} from lines like 'coupling: out to ta 3.750 fF'."""
    assert result.returncode == 0, result.stderr
    got = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[2] == "to" and words[5] == "fF":
            got[words[3]] = float(words[4])
    return got


def test_known_sums():
    got = figures(run(CASE, "out", "ta", "tb", "vss"))
    assert got["ta"] == pytest.approx(3.75, abs=1e-3)
    assert got["tb"] == pytest.approx(0.5, abs=1e-3)
    assert got["vss"] == pytest.approx(7.0, abs=1e-3)    # value on a continuation line


def test_both_node_orders():
    # ta's capacitors name out first and second; tb's only second
    forward = figures(run(CASE, "out", "ta", "tb"))
    assert figures(run(CASE, "ta", "out"))["out"] == pytest.approx(forward["ta"], abs=1e-6)
    assert figures(run(CASE, "tb", "out"))["out"] == pytest.approx(forward["tb"], abs=1e-6)


def test_net_without_capacitor_reads_zero():
    assert figures(run(CASE, "out", "nb"))["nb"] == 0.0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice", "out", "ta")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_absent_net_fails():
    result = run(CASE, "out", "ta", "tx")
    assert result.returncode != 0
    assert "no net tx" in result.stderr


def test_garbled_value_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* garbled\nCw0 out ta 1.5q\n")
    result = run(netlist, "out", "ta")
    assert result.returncode != 0
    assert "cannot read capacitor Cw0" in result.stderr
