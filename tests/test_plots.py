"""Tests of doc/plots/plots.py on a small spec folder of known curves."""
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plots  # noqa: E402

TEMPS = np.arange(34) * 5.0 - 40             # C, the drift bench's sweep
FREQ = np.logspace(0, 9, 181)                # Hz, the loop bench's sweep
PSRR_FREQ = np.logspace(0, 6, 121)           # Hz, the psrr bench's sweep
SAMPLES = 20
PNGS = ["vref_temp.png", "loop.png", "psrr.png", "startup.png", "yield.png"]


def three_poles(a0, p=1e5):
    """T = a0 / (1 + jf/p)^3, and its phase margin 180 - 3 atan(x) deg, (x)^2 = a0^(2/3) - 1."""
    x = math.sqrt(a0 ** (2 / 3) - 1)
    return a0 / (1 + 1j * FREQ / p) ** 3, 180 - 3 * math.degrees(math.atan(x))


def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as f:
        for row in zip(*columns):
            f.write("".join(f" {x:.10e} " for x in row) + "\n")


def write_ac(path, freq, vectors):
    columns = []
    for v in vectors:
        columns += [freq, v.real, v.imag]
    write_columns(path, columns)


def write_loop(folder, t):
    """The loop bench's files for loop gain t, with a driver admittance yo and a load yl."""
    yo = 1 / 150e3 + 2j * math.pi * FREQ * 0.2e-12
    yl = 1 / 300e3 + 2j * math.pi * FREQ * 0.5e-12
    gmh = t * (yo + yl)
    pg_v = 1 / (1 + (gmh + yl) / yo)
    v_i = 1 / (yo + gmh + yl)
    core = pg_v / (1 + 1j * FREQ / 1e5)
    write_ac(folder / "loop_v.dat", FREQ, [pg_v - 1, pg_v, 0 * pg_v, core])
    write_ac(folder / "loop_i.dat", FREQ, [v_i, v_i, -yl * v_i])
    (folder / "vref_op.dat").write_text("v(vref) = 6.000000e-01\n")


def write_trim(folder, step):
    """The trim map bench's operating points: VREF = 0.6 V (1 + step (code - 64)) at each temperature."""
    codes = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
    vref = [0.6 * (1 + step * (code - 64)) for _ in range(3) for code in codes]
    write_columns(folder / "trimmap.dat", [vref, vref])


def make_run(root, margins=(2.0, 1.5), model=True):
    """A spec folder with corners aa and zz; margins are the two loops' DC gains."""
    rng = np.random.default_rng(7)
    for k, corner in enumerate(["aa", "zz"]):
        write_columns(root / "drift" / corner / "drift.dat", [TEMPS, 0.6 + (k + 1) * 10e-6 * (TEMPS - 27)])
        write_loop(root / "loop" / corner, three_poles(margins[k])[0])
        write_ac(root / "psrr" / corner / "psrr.dat", PSRR_FREQ, [1e-3 / (1 + 1j * PSRR_FREQ / 1e4)])
        time = np.linspace(0, 300e-6, 301)
        write_columns(root / "startup" / f"{corner}_vdd_1.62" / "vref.dat", [time, 0.6 * (1 - np.exp(-time / 10e-6))])
        for temp in (-40, 125):
            for n in range(1, SAMPLES + 1):
                folder = root / "yield" / f"{corner}_temp_{temp}_vdd_1.62_sample_{n}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(f"vref = {rng.normal(0.6, 0.008):.6f}\nin5pct = 1\n")
        if model:
            write_columns(root / "model" / corner / "model_samples.dat",
                          [rng.normal(0.6, 0.008, 5000), rng.normal(0.6, 0.008, 5000)])
            write_columns(root / "model" / corner / "model.dat",
                          [TEMPS, 0.6 + 0 * TEMPS, 0.6 + (k + 1) * 1e-4 + 0 * TEMPS])
            write_trim(root / "trimmap" / corner, 1e-3 * (1 + 0.1 * k))
    return root


def draw(run, out, capsys):
    code = plots.main(["--run", str(run), "--label", "test data", "--out", str(out)])
    return code, capsys.readouterr()


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# --- worst phase margin --------------------------------------------------------------------

@pytest.mark.parametrize("margins, worst", [({"aa": 60.0, "zz": 72.0}, "aa"), ({"zz": 60.0, "aa": 72.0}, "zz"),
                                            ({"zz": 72.0, "aa": 60.0}, "aa"), ({"aa": 72.0, "zz": 60.0}, "zz")])
def test_worst_corner_either_order(margins, worst):
    print(f"worst corner of {margins}")
    assert plots.worst_corner(margins) == worst


@pytest.mark.parametrize("gains, worst", [((2.0, 1.5), "aa"), ((1.5, 2.0), "zz")])
def test_worst_corner_from_loop_data(tmp_path, capsys, gains, worst):
    print(f"loop gains {gains}, lowest margin at {worst}")
    data = plots.read_run(str(make_run(tmp_path, gains, model=False)))
    assert data["loop_worst"] == worst
    for corner, gain in zip(["aa", "zz"], gains):
        assert data["loop"][corner][2]["pm_deg"] == pytest.approx(three_poles(gain)[1], abs=0.5)
    assert f"lowest at {worst}" in capsys.readouterr().out


# --- missing and garbled inputs --------------------------------------------------------------

@pytest.mark.parametrize("name", ["psrr/zz/psrr.dat", "drift/aa/drift.dat", "startup/aa_vdd_1.62/vref.dat",
                                  "loop/zz/loop_i.dat", "model/zz/model_samples.dat", "model/aa/model.dat"])
def test_missing_file_fails(tmp_path, capsys, name):
    print(f"missing {name}")
    run = make_run(tmp_path / "spec")
    (run / name).unlink()
    code, output = draw(run, tmp_path / "out", capsys)
    assert code != 0
    assert str(run / name) in output.err
    assert not (tmp_path / "out").exists()


def test_missing_bench_folder_fails(tmp_path, capsys):
    print("no psrr folder")
    run = make_run(tmp_path / "spec", model=False)
    for path in sorted((run / "psrr").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (run / "psrr").rmdir()
    code, output = draw(run, tmp_path / "out", capsys)
    assert code != 0 and str(run / "psrr") in output.err


@pytest.mark.parametrize("name, text", [
    ("drift/aa/drift.dat", " -4.0e+01  0.6x \n"),
    ("startup/zz_vdd_1.62/vref.dat", " 0.0e+00 \n 1.0e-06 \n"),
    ("psrr/aa/psrr.dat", " 1.0e+00  1.0e-03 \n"),
    ("yield/aa_temp_125_vdd_1.62_sample_3/post.log", "vref = O.6\n"),
    ("yield/zz_temp_-40_vdd_1.62_sample_1/post.log", "in5pct = 1\n"),
    ("model/aa/model_samples.dat", " 0.6 \n 0.6 \n"),
    ("model/zz/model.dat", " -4.0e+01  0.6 \n"),
])
def test_garbled_file_fails(tmp_path, capsys, name, text):
    print(f"garbled {name}: {text.strip()!r}")
    run = make_run(tmp_path / "spec")
    (run / name).write_text(text)
    code, output = draw(run, tmp_path / "out", capsys)
    assert code != 0
    assert str(run / name) in output.err


def test_empty_label_fails(tmp_path, capsys):
    print("empty label")
    run = make_run(tmp_path / "spec", model=False)
    assert plots.main(["--run", str(run), "--label", " ", "--out", str(tmp_path / "out")]) != 0
    assert "--label" in capsys.readouterr().err


# --- a complete run ------------------------------------------------------------------------

@pytest.mark.parametrize("model", [True, False])
def test_complete_run_writes_every_png(tmp_path, capsys, model):
    print(f"complete run, model samples {'present' if model else 'absent'}")
    out = tmp_path / "out"
    code, output = draw(make_run(tmp_path / "spec", model=model), out, capsys)
    assert code == 0, output.err
    for name in PNGS:
        path = out / name
        assert f"wrote {path}" in output.out
        assert path.stat().st_size < 100_000
        assert png_size(path) == (640, 420)
    assert ("model estimate not found" in output.out) == (not model)
    assert (out / "model_agreement.png").exists() == model
    assert (out / "trim_map.png").exists() == model


def test_trim_error_from_ideal():
    # a map 10 % steep reads 6.4 steps of error at code 0 and -6.3 at code 127
    codes = np.array(plots.TRIM_CODES)
    vref = 0.6 * (1 + 1.1e-3 * (codes - 64))
    error = (vref / vref[plots.TRIM_CODES.index(64)] - 1) / plots.TRIM_STEP - (codes - 64)
    assert error[0] == pytest.approx(-6.4) and error[-1] == pytest.approx(6.3)


def test_garbled_trim_map_fails(tmp_path, capsys):
    run = make_run(tmp_path / "spec")
    (run / "trimmap" / "aa" / "trimmap.dat").write_text("0.6 0.6\n")
    code, output = draw(run, tmp_path / "out", capsys)
    assert code == 1 and "operating points" in output.err
