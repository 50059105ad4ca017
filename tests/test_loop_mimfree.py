"""Tests of benches/loop_mimfree.py: the capacitors it removes from a hand-written extracted
netlist, inputs it must refuse, and the whole command on the ideal loop of test_loop_pm.py."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_loop_pm import analytic, ideal_values

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_mimfree.py"
CASES = ROOT / "tests" / "cases"
CASE = CASES / "mim_extracted.spice"
sys.path.insert(0, str(ROOT / "benches"))
import loop_mimfree  # noqa: E402

# removed by pair, in fF
EXPECTED = {
    ("bgr_core", "na", "ta"): {"Cw1": 170.91},
    ("bgr_core", "out", "xamp/xo"): {"Cw2": 309.98, "Cw3": 2.5},
    ("bgr_core", "xres/nb", "xres/tb"): {"Cw4": 173.05},
}
KEPT = {"Cw0", "Cw5", "Cw6", "Cw7", "Cw8", "C0"}


def cap_names(lines):
    return {line.split()[0] for line in lines if line[:1] in "Cc"}


def run(folder, netlist, header=None):
    """The command as signoff runs it, from the project's root."""
    folder.mkdir(exist_ok=True)
    if header is None:
        header = folder / "header.spice"
        header.write_text(".param vdd=1.8\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)


def printed(result):
    out = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not line.startswith("*"):
            out[name] = float(value)
    return out


# --- what is removed ---------------------------------------------------------------------

def test_removes_exactly_the_caps_across_each_mim():
    lines = CASE.read_text().splitlines(keepends=True)
    kept, pairs, removed = loop_mimfree.strip_mim_caps(lines, CASE)
    print(f"pairs {list(pairs)}")
    assert pairs == {("bgr_core", "na", "ta"): ["X1"], ("bgr_core", "out", "xamp/xo"): ["X2"],
                     ("bgr_core", "xres/nb", "xres/tb"): ["X3"]}
    got = {pair: {name: farads * 1e15 for name, farads in caps} for pair, caps in removed.items()}
    assert got.keys() == EXPECTED.keys()
    for pair, caps in EXPECTED.items():
        assert got[pair] == pytest.approx(caps, rel=1e-9), pair

    # both orders of Cc's nets go, a continued line goes whole, every other line stays
    assert cap_names(kept) == KEPT
    assert "+ 173.05f\n" not in kept
    assert len(lines) - len(kept) == 5
    assert [line for line in lines if line in kept] == kept


def test_report_prints_each_pair(capsys):
    _, pairs, removed = loop_mimfree.strip_mim_caps(CASE.read_text().splitlines(keepends=True), CASE)
    loop_mimfree.report(pairs, removed)
    out = capsys.readouterr().out
    print(out)
    got = {name: float(value) for name, _, value in
           (line.partition(" = ") for line in out.splitlines() if not line.startswith("*"))}
    assert got == pytest.approx({
        "removed_caps_na_ta": 1, "removed_ff_na_ta": 170.91,
        "removed_caps_out_xamp_xo": 2, "removed_ff_out_xamp_xo": 312.48,
        "removed_caps_xres_nb_xres_tb": 1, "removed_ff_xres_nb_xres_tb": 173.05,
        "mim_pairs": 3, "removed_caps": 4, "removed_ff": 656.44}, abs=1e-3)
    assert "* MIM X2 in bgr_core, out to xamp/xo: removed Cw2, Cw3, 312.480 fF" in out


@pytest.mark.parametrize("text, farads", [("1.7091e-13", 1.7091e-13), ("171f", 171e-15), ("0.3p", 0.3e-12),
                                          ("2.5fF", 2.5e-15), ("1meg", 1e6), ("1m", 1e-3), ("-2e-15", -2e-15)])
def test_spice_numbers(text, farads):
    assert loop_mimfree.spice_number(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["{lp_co}", "abc", "1.2.3", ""])
def test_spice_numbers_refused(text):
    assert loop_mimfree.spice_number(text) is None


# --- inputs that must fail -----------------------------------------------------------------

def fails(result, *words):
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr
    assert "pm_deg" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    fails(run(tmp_path / "run", tmp_path / "absent.spice"), "no such file")


def test_no_mim_fails(tmp_path):
    netlist = tmp_path / "no_mim.spice"
    netlist.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True)
                               if "cap_mim" not in line and not line.startswith("+ sky130")))
    fails(run(tmp_path / "run", netlist), "no sky130_fd_pr__cap_mim_m3_1")
    assert not (tmp_path / "run" / "cells_mimfree.spice").exists()


def test_nothing_to_remove_fails(tmp_path):
    netlist = tmp_path / "not_extracted.spice"
    netlist.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True)
                               if not line.startswith(("Cw1 ", "Cw2 ", "Cw3 ", "Cw4 ", "+ 173"))))
    fails(run(tmp_path / "run", netlist), "nothing to remove")


def test_unreadable_value_across_a_mim_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(CASE.read_text().replace("Cw1 na ta 1.7091e-13", "Cw1 na ta 1.7O91e-13"))
    fails(run(tmp_path / "run", netlist), "Cw1", "not a number")


def test_mim_with_three_terminals_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(CASE.read_text().replace("X1 ta na sky130", "X1 ta na vss sky130"))
    fails(run(tmp_path / "run", netlist), "X1 has 3 terminals")


def test_not_under_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    fails(result, "SIGNOFF_NETLIST")


# --- the whole command on the ideal loop ------------------------------------------------------

EXTRA = 2e-12   # F across the MIM, on top of the ideal loop's own output load


def ideal_case(tmp_path):
    """The ideal loop with a MIM from out to a grounded node and EXTRA across it, its header with
    a stand-in for the kit's MIM model, and the loop's values."""
    v = ideal_values(60)
    core = (CASES / "loop_ideal_core.spice").read_text()
    mim = "Xmim xo out sky130_fd_pr__cap_mim_m3_1 w=1 l=1\nrxo xo vss 1\nCw0 out xo 2p\nCw1 out vss 3f\n"
    assert core.count(".ends") == 1
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core.replace(".ends", mim + ".ends") + (CASES / "loop_ideal_startup.spice").read_text())
    params = " ".join(f"{k}={x!r}" for k, x in v.items())
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.8 {params}\n"
                      ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\ncmim c0 c1 {w*l*1e-18}\n.ends\n")
    return v, netlist, header


def test_ideal_loop_margin_without_the_mim_cap(tmp_path):
    v, netlist, header = ideal_case(tmp_path)
    pm, ugf = analytic(v)
    pm_loaded, _ = analytic(dict(v, lp_co=v["lp_co"] + EXTRA + 3e-15))
    print(f"analytic margins: {pm:.2f} deg without the cap across the MIM, {pm_loaded:.2f} deg with it")
    assert pm - pm_loaded > 10

    result = run(tmp_path / "run", netlist, header)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    got = printed(result)
    assert got["removed_caps_out_xo"] == 1
    assert got["removed_ff_out_xo"] == pytest.approx(EXTRA * 1e15, abs=1e-6)
    assert got["vref_op"] == pytest.approx(0.6, abs=1e-6)
    copy = (tmp_path / "run" / "cells_mimfree.spice").read_text()
    assert "Cw0" not in copy and "Cw1 out vss 3f" in copy
    # out to vss stays: 3 fF moves the margin by under 0.1 deg
    assert got["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert got["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert "redefinition of .subckt bgr_core" in (tmp_path / "run" / "loop_mimfree.log").read_text()


def test_ideal_loop_failed_simulation_fails(tmp_path):
    v, netlist, header = ideal_case(tmp_path)
    header.write_text(header.read_text().replace("lp_g1=", "lp_gx="))
    fails(run(tmp_path / "run", netlist, header), "ngspice")
