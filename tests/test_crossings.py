"""Tests of benches/crossings.py on sweep logs with known answers."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CORNERS = ["x_tt_low_cold", "x_fs_low_hot"]


def sweep(pm_a=70.0, pm_b=72.0, psrr_a=50.0, psrr_b=48.0):
    """A complete log: every bench at both corners and both supplies."""
    lines = []
    for corner, pm, psrr in (("x_tt_low_cold", pm_a, psrr_a), ("x_fs_low_hot", pm_b, psrr_b)):
        for vdd in ("1.62", "1.98"):
            lines += [f"dc {corner} vdd={vdd}: vref=0.6, idd_ua=14.0",
                      f"loop {corner} vdd={vdd}: vref_op=0.6, dc_gain_db=85, ugf_hz=1e5, pm_deg={pm}, gm_db=12",
                      f"psrr {corner} vdd={vdd}: vref_op=0.6, psrr_10k_db={psrr}, psrr_dc_db=70",
                      f"startup {corner} vdd={vdd}: settle_us=50"]
    lines.append("row phase_margin, met on the schematic: 70 deg (at least 55) at x_tt_low_cold vdd=1.62")
    return lines


def test_parse_case():
    print("parse one bench line")
    bench, corner, vdd, figures = crossings.parse_case("loop x_sf_low_cold vdd=1.98: pm_deg=72.5, ugf_hz=1.2e+05")
    assert (bench, corner, vdd) == ("loop", "x_sf_low_cold", 1.98)
    assert figures == {"pm_deg": 72.5, "ugf_hz": 1.2e5}


@pytest.mark.parametrize("order", ["low first", "low second"])
def test_worst_picks_in_both_orders(order):
    print(f"worst phase margin, {order}")
    pm_a, pm_b = (58.0, 71.0) if order == "low first" else (71.0, 58.0)
    cases, rows, missing = crossings.read_log(sweep(pm_a=pm_a, pm_b=pm_b), CORNERS)
    assert not missing
    value, corner, _ = crossings.worst(cases, "loop", "pm_deg", "min")
    assert value == 58.0
    assert corner == ("x_tt_low_cold" if order == "low first" else "x_fs_low_hot")
    assert crossings.worst(cases, "loop", "pm_deg", "max")[0] == 71.0


def test_margin_misses_name_the_case():
    print("phase margin under 60 and rejection under 46 are listed")
    cases, _, _ = crossings.read_log(sweep(pm_a=58.0, psrr_b=45.0), CORNERS)
    misses = crossings.margin_misses(cases)
    assert {(m[0], m[2]) for m in misses} == {("loop", "x_tt_low_cold"), ("psrr", "x_fs_low_hot")}
    assert len(misses) == 4          # each at both supplies


def test_report_lists_misses_and_rows():
    print("report with a missed target")
    cases, rows, missing = crossings.read_log(sweep(psrr_b=45.0), CORNERS)
    text = crossings.report(cases, rows, missing, "abc1234")
    assert "commit abc1234" in text
    assert "psrr.psrr_10k_db = 45 at x_fs_low_hot" in text
    assert "row phase_margin" in text


def test_missing_case_is_reported():
    print("a bench line that never came")
    lines = [line for line in sweep() if not line.startswith("psrr x_fs_low_hot vdd=1.98")]
    cases, rows, missing = crossings.read_log(lines, CORNERS)
    assert missing == ["psrr x_fs_low_hot vdd=1.98"]
    assert "No figure: psrr x_fs_low_hot vdd=1.98" in crossings.report(cases, rows, missing, "abc")


@pytest.mark.parametrize("line", ["loop x_tt_low_cold vdd=1.62: pm_deg=seventy",
                                  "loop x_tt_low_cold: pm_deg=70"])
def test_garbled_line_fails(line):
    print(f"garbled: {line}")
    with pytest.raises(ValueError):
        crossings.read_log([line], CORNERS)


def test_no_figure_at_all_fails():
    print("a figure no case reports")
    cases, _, _ = crossings.read_log(sweep(), CORNERS)
    with pytest.raises(ValueError):
        crossings.worst(cases, "noise", "vn_1k_uv", "max")
