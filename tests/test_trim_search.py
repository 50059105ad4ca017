"""Tests of benches/trim_search.py: its data file's figures on hand-written samples, files it
must refuse, the trim pins it drives, and the whole command without signoff or without a netlist."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_search.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim_search  # noqa: E402


def rewritten(tmp_path, case, change):
    """A copy of a case with each sample line passed through change(words), the lines reversed."""
    lines = (CASES / case).read_text().splitlines()
    head = [line for line in lines if line.startswith("#")]
    rows = [" ".join(change(line.split())) for line in lines if not line.startswith("#")]
    path = tmp_path / case
    path.write_text("\n".join(head + rows[::-1]) + "\n")
    return path


def mirrored(words):
    """Every VREF reflected about 0.6 V: a sample high by x % becomes low by x %."""
    return words[:4] + [f"{1.2 - float(word):.4f}" for word in words[4:]]


def test_known_samples():
    print("trim_search: known samples")
    samples = trim_search.read_data(CASES / "trim_search_known.txt")
    assert list(samples) == [1, 2, 3, 4, 5, 6]
    assert samples[1].worst == pytest.approx(0.25, abs=1e-6)
    assert samples[2].worst == pytest.approx(1.2, abs=1e-6)
    assert samples[3].worst == pytest.approx(0.8, abs=1e-6)
    assert samples[2].code == 77 and samples[2].mid == pytest.approx(0.593)

    # 1.2 % off is out of 1 % and in 2 %; 0.8 % low is in 1 % and out of 0.5 %
    assert trim_search.within(samples, 0.5) == 1
    assert trim_search.within(samples, 1.0) == 2
    assert trim_search.within(samples, 2.0) == 3


def test_zero_current_and_stopped_runs_fail():
    print("trim_search: failed samples")
    samples = trim_search.read_data(CASES / "trim_search_known.txt")

    # seed 5 is marked ok, but its mid-code VREF is under 0.3 V
    assert [samples[seed].state for seed in (4, 5, 6)] == ["zero", "zero", "error"]
    assert all(samples[seed].worst == trim_search.FAILED_PCT for seed in (4, 5, 6))
    assert trim_search.within(samples, 50.0) == 3
    assert trim_search.worst_pct(samples) == trim_search.FAILED_PCT


@pytest.mark.parametrize("change", [lambda words: words, mirrored], ids=["as_written", "mirrored"])
def test_worst_either_side(tmp_path, change):
    print("trim_search: worst on either side, in both orders")
    for path in (CASES / "trim_search_sides.txt", rewritten(tmp_path, "trim_search_sides.txt", change)):
        samples = trim_search.read_data(path)
        assert samples[1].worst == pytest.approx(0.9, abs=1e-6)
        assert samples[2].worst == pytest.approx(1.1, abs=1e-6)
        assert (samples[1].at, samples[2].at) == ("1.62@-40", "1.62@125")
        assert trim_search.worst_pct(samples) == pytest.approx(1.1, abs=1e-6)
        assert trim_search.within(samples, 1.0) == 1


def test_report_figures(capsys):
    trim_search.report(trim_search.read_data(CASES / "trim_search_known.txt"))
    out = capsys.readouterr().out
    assert "trim_in1pct = 2\n" in out
    assert "trim_in0p5pct = 1\n" in out
    assert "trim_worst_pct = 100.0000\n" in out
    assert "samples = 6\n" in out
    assert out.count("FAILED") == 3


@pytest.mark.parametrize("case", ["trim_search_garbled.txt", "trim_search_short.txt", "none.txt"])
def test_bad_file_fails(case):
    print(f"trim_search: {case} refused")
    with pytest.raises(trim_search.DataError):
        trim_search.read_data(CASES / case)


def test_ok_sample_without_values_fails(tmp_path):
    path = rewritten(tmp_path, "trim_search_sides.txt", lambda words: words[:6] + ["nan"] + words[7:])
    with pytest.raises(trim_search.DataError):
        trim_search.read_data(path)


def test_round_trip(tmp_path):
    count = len(trim_search.box_labels())
    rows = [{"seed": 1, "state": "ok", "mid": 0.6081, "code": 52, "trimmed": 0.6007,
             "box": [0.6] * (count - 1) + [0.6036]},
            {"seed": 2, "state": "error", "mid": float("nan"), "code": -1, "trimmed": float("nan"),
             "box": [float("nan")] * count}]
    trim_search.write_data(tmp_path / "round.dat", rows)
    samples = trim_search.read_data(tmp_path / "round.dat")
    assert samples[1] == ("ok", 0.6081, 52, 0.6007, pytest.approx(0.6, abs=1e-6), "1.98@125")
    assert samples[2].state == "error" and samples[2].worst == trim_search.FAILED_PCT


class Recorder(trim_search.Session):
    """A session that keeps its commands instead of sending them."""

    def __init__(self):
        self.sent = []

    def command(self, text):
        self.sent += text.splitlines()
        return []


def test_pin_levels():
    print("trim_search: pin levels")
    session = Recorder()
    session.set_point(0b1000001, 1.62)
    assert session.sent == ["alter vsup dc=1.62", "alter vtrim6 dc=1.62", "alter vtrim5 dc=0",
                            "alter vtrim4 dc=0", "alter vtrim3 dc=0", "alter vtrim2 dc=0",
                            "alter vtrim1 dc=0", "alter vtrim0 dc=1.62"]
    deck = trim_search.deck_text("header.spice", "cells.spice")
    assert "xdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 visbgr" in deck
    assert "vtrim6 trim6 0 1.8\n" in deck and "vtrim5 trim5 0 0\n" in deck


def test_error_lines():
    assert trim_search.Session.first_error(["Note: Starting true gmin stepping",
                                            "Warning: Dynamic gmin stepping failed"]) is None
    assert trim_search.Session.first_error(["op simulation(s) aborted"])
    assert trim_search.Session.first_error(["Error: no such device or model name vtrim7"])


def run(folder, **names):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update({f"SIGNOFF_{k.upper()}": str(v) for k, v in names.items()})
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)


def test_not_run_by_signoff(tmp_path):
    result = run(tmp_path, dir=tmp_path)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_header_without_seed_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    result = run(tmp_path, header=header, netlist=netlist, dir=tmp_path / "run")
    assert result.returncode == 2
    assert ".option seed=" in result.stderr


def test_broken_netlist_fails(tmp_path):
    print("trim_search: every run stops on a netlist that ngspice cannot read")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".include /no/such/models.spice\n")
    result = run(tmp_path, header=header, netlist=netlist, dir=tmp_path / "run")
    assert result.returncode == 1
    assert result.stdout.count("FAILED, the run stopped") == len(trim_search.SEEDS)
    assert f"samples = {len(trim_search.SEEDS)}\n" in result.stdout
    assert "trim_in1pct = 0\n" in result.stdout
    assert "trim_worst_pct = 100.0000\n" in result.stdout
