"""The psrr and noise benches, forced to the zero-current state, print no figure.

A failed operating point can sit at the zero-current state, where VREF rejects the supply
perfectly and has almost no noise. Both decks print vref_op and print their figures only when
it is within 5 % of 0.6 V. Here the state is forced on a copy of the cells whose start-up
cannot act: its pull-down's top switch xps drives a dangling node instead of pg. A .nodeset starts the
operating-point search with pg at VDD and na at 0; the copy then settles with the core at zero
current, which the printed vref_op shows (VREF = I R2, so VREF / 0.6 V is the share of the
bandgap's current). The unmodified cells, with and without that .nodeset, must print the
figures: there the start-up pulls pg down and no zero-current point exists.

The decks run at tt, 1.8 V, 27 C, with the model header built from the `.lib tt` section of
$PDK_ROOT's sky130.lib.spice, the way sign-off builds it. A missing ngspice or PDK_ROOT fails
these tests.
"""
import math
import re
import shutil

import pytest

from benchrun import ROOT, figures, run_bench
FIGURES = {"psrr": ["psrr_10k_db", "psrr_dc_db"], "noise": ["vn_1k_uv"]}
ZERO_STATE_NODESET = ".nodeset v(xdut.pg)={vdd} v(xdut.na)=0\n"
ZERO_CURRENT_VREF = 0.006     # V: 1 % of the bandgap's current through R2


def cells_without_startup_pulldown(folder):
    """A copy of cells/ in which xps's drain is a dangling node, not pg."""
    shutil.copytree(ROOT / "cells", folder)
    path = folder / "bgr_startup.spice"
    text, count = re.subn(r"^(xps\s+)pg(\s)", r"\1pd_open\2", path.read_text(), flags=re.M)
    assert count == 1, f"{path}: expected one line 'xps pg ...', found {count}"
    path.write_text(text)
    return folder


@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_zero_current_state_prints_no_figure(tmp_path, bench):
    cells = cells_without_startup_pulldown(tmp_path / "cells")
    output = run_bench(tmp_path / "run", bench, cells, ZERO_STATE_NODESET)
    got = figures(output)
    assert "vref_op" in got, output
    assert abs(float(got["vref_op"])) < ZERO_CURRENT_VREF, f"not the zero-current state: {output}"
    for name in FIGURES[bench]:
        assert name not in got, output


@pytest.mark.parametrize("bench", ["psrr", "noise"])
@pytest.mark.parametrize("nodeset", ["", ZERO_STATE_NODESET], ids=["plain", "zero_state_nodeset"])
def test_bandgap_point_prints_figures(tmp_path, bench, nodeset):
    output = run_bench(tmp_path / "run", bench, ROOT / "cells", nodeset)
    got = figures(output)
    assert float(got["vref_op"]) == pytest.approx(0.6, rel=0.05), output
    for name in FIGURES[bench]:
        assert name in got and math.isfinite(float(got[name])), output
