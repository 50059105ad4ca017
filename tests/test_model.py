"""Tests of the VREF model: its equations on an ideal core, its fits on known curves, and bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import core  # noqa: E402
import fits  # noqa: E402
import trim  # noqa: E402
from fits import FitError  # noqa: E402

TEMPS = np.arange(34) * 5.0 - 40
R_UNIT = 20e3                   # ohm, ideal unit with no temperature coefficient
VEB_27 = 0.68                   # V at 1 uA and 27 C
VEB_SLOPE = -1.9e-3             # V/K at 1 uA
TRIM_UNIT = 0.18 * R_UNIT       # ohm, one 2p85 unit: bit 6 is four of them, about 64 steps


TRIM_STEP = TRIM_UNIT / 16     # ohm


def ideal_trim():
    """Flat trim pieces and a switch of no on-resistance and no leakage. The 2p85 unit has
    no head; the 5p73 head and body make the drawn lengths exactly 4, 2 and 1 steps."""
    flat = (0.0, 0.0, 0.0)
    fine_body = 2 * TRIM_STEP / (trim.FINE_LENGTHS[2] - trim.FINE_LENGTHS[1])
    fine_head = 4 * TRIM_STEP - fine_body * trim.FINE_LENGTHS[2]
    pieces = {trim.UNIT_WIDTH: {"head": flat, "body": (TRIM_UNIT / trim.UNIT_LENGTH, 0.0, 0.0)},
              trim.FINE_WIDTH: {"head": (fine_head, 0.0, 0.0), "body": (fine_body, 0.0, 0.0)}}
    return trim.TrimFits(pieces, TEMPS, np.zeros(len(TEMPS)), np.full(len(TEMPS), 1e30))


def ideal_fits(offset=0.0):
    """An ideal exponential pnp with a straight VEB(T) at 1 uA, flat resistors, an ideal mirror."""
    vt = core.thermal_voltage(TEMPS)
    pnp = np.zeros((len(TEMPS), 4))
    pnp[:, 2] = vt
    pnp[:, 3] = VEB_27 + VEB_SLOPE * (TEMPS - 27)
    lengths = {core.UNIT_LENGTH: (R_UNIT, 0.0, 0.0),
               core.R0_PIECE_LENGTH: (R_UNIT * 0.3, 0.0, 0.0),
               core.R2_PIECE_LENGTH: (R_UNIT * 0.6, 0.0, 0.0)}
    return core.Fits(TEMPS, pnp, lengths, TEMPS, np.zeros((len(TEMPS), 3)),
                     TEMPS, np.full(len(TEMPS), offset), ideal_trim())


def ideal_values():
    r1 = R_UNIT * (core.R1_TOP_UNITS + core.R1_BOTTOM_UNITS)
    r0 = R_UNIT * (core.R0_UNITS + 0.3)
    r2 = R_UNIT * (core.R2_UNITS + 0.6) + 4 * TRIM_UNIT
    return r1, r0, r2


def write(path, rows):
    with open(path, "w") as f:
        for row in rows:
            f.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    return path


# equations
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_ptat_plus_ctat(temp):
    # equal currents and taps: IQ = VT ln 8 / R0, and VREF = (R2/R1) VEB1(IQ) + (R2/R0) VT ln 8
    print(f"ideal core at {temp:g} C")
    r1, r0, r2 = ideal_values()
    vt = core.thermal_voltage(temp)
    iq = vt * np.log(core.PNP_RATIO) / r0
    veb1 = VEB_27 + VEB_SLOPE * (temp - 27) + vt * np.log(iq / 1e-6)
    expected = r2 / r1 * veb1 + r2 / r0 * vt * np.log(core.PNP_RATIO)
    point = core.solve(ideal_fits(), temp)
    assert point["vref"] == pytest.approx(expected, abs=1e-6)
    assert point["iq1"] == pytest.approx(iq, rel=1e-5)
    assert abs(point["miss"]) < 1e-7


def test_offset_gain():
    # dVREF/dVos = R2 / (k (Zb - Za)), Za = re || R1 and Zb = (R0 + re) || R1, re = VT / IQ
    print("offset gain of the ideal core")
    r1, r0, r2 = ideal_values()
    point = core.solve(ideal_fits(), 27.0)
    re = core.thermal_voltage(27.0) / point["iq1"]
    za = re * r1 / (re + r1)
    zb = (r0 + re) * r1 / (r0 + re + r1)
    expected = r2 / (core.TAP_RATIO * (zb - za))
    gains = bench.sensitivities(ideal_fits(), 27.0, step=1e-6)
    assert gains["vos"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_sign(offset):
    # a positive offset holds tb above ta, so more current in the Q2 branch: VREF rises
    print(f"systematic offset {offset * 1e3:+g} mV")
    base = core.solve(ideal_fits(), 27.0)["vref"]
    moved = core.solve(ideal_fits(offset), 27.0)["vref"]
    assert np.sign(moved - base) == np.sign(offset)
    assert 3 < abs(moved - base) / abs(offset) < 30


def test_mirror_into_vref():
    # M3 a string 1 % strong: VREF 1 % up, through R2 alone
    print("mirror string error")
    base = core.solve(ideal_fits(), 27.0)["vref"]
    moved = core.solve(ideal_fits(), 27.0, core.Mismatch(m3=0.01))["vref"]
    assert moved / base == pytest.approx(1.01, rel=1e-6)


# worst-case pick
@pytest.mark.parametrize("model, transistors, worst, index", [
    ([0.600, 0.601, 0.605], [0.600, 0.600, 0.600], 0.005, 2),
    ([0.605, 0.601, 0.600], [0.600, 0.600, 0.600], 0.005, 0),
    ([0.600, 0.597, 0.601], [0.600, 0.600, 0.600], 0.003, 1),
    ([0.600, 0.600, 0.600], [0.603, 0.599, 0.600], 0.003, 0),
])
def test_worst_error(model, transistors, worst, index):
    print(f"worst of {model} against {transistors}")
    error, at = fits.worst_error(model, transistors)
    assert error == pytest.approx(worst, abs=1e-12)
    assert at == index


def test_worst_error_lengths():
    with pytest.raises(FitError, match="differ in length"):
        fits.worst_error([0.6, 0.6], [0.6])


# fits on known curves
def test_fit_pnp_known(tmp_path):
    print("pnp fit of an exponential junction")
    currents = [0.05e-6, 0.1e-6, 0.5e-6, 1e-6, 2e-6]
    vt = core.thermal_voltage(TEMPS)
    rows = [(t, 0.68 - 1.9e-3 * (t - 27) + v * np.log(i / 1e-6)) for i in currents for t, v in zip(TEMPS, vt)]
    coeffs = fits.fit_pnp(write(tmp_path / "pnp.dat", rows), currents, TEMPS)
    model = core.Fits(TEMPS, coeffs, {}, None, None, None, None)
    assert core.veb(model, 125.0, 0.3e-6) == pytest.approx(0.68 - 1.9e-3 * 98 + vt[-1] * np.log(0.3), abs=1e-9)


def test_fit_resistors_known(tmp_path):
    print("resistor fit of a quadratic")
    r = {44: (21e3, 1e-3, 2e-6), 13.5: (6.9e3, -2e-4, 1e-6)}
    rows = [(t, *(1e-6 * r0 * (1 + a * (t - 30) + b * (t - 30) ** 2) for r0, a, b in r.values())) for t in TEMPS]
    got = fits.fit_resistors(write(tmp_path / "res.dat", rows), list(r))
    for length, expected in r.items():
        assert got[length] == pytest.approx(expected, rel=1e-6)


def test_fit_mirror_known(tmp_path):
    print("mirror fit of an output conductance")
    drains = np.arange(0.3, 1.001, 0.05)
    slope = -0.05          # per volt: less current as the drain rises
    rows = [(d, 0.8, 2e-6 * np.exp(slope * (d - 0.6)), 2e-6) for t in TEMPS for d in drains]
    coeffs, pg = fits.fit_mirror(write(tmp_path / "mirror.dat", rows), len(TEMPS))
    model = core.Fits(None, None, {}, TEMPS, coeffs, None, None)
    assert core.mirror_gain(model, 27.0, 0.8) == pytest.approx(np.exp(slope * 0.2), rel=1e-9)
    assert np.allclose(pg, 0.8)


def test_fit_noise_known(tmp_path):
    print("noise fit of flicker plus white")
    freq = np.logspace(-1, 4, 51)
    density = np.sqrt(4e-14 / freq + 1e-14)
    flicker, alpha, white = fits.fit_noise(write(tmp_path / "noise.dat", zip(freq, density)))
    assert (flicker, alpha, white) == pytest.approx((4e-14, 1.0, 1e-14), rel=1e-3)


def test_fraction_within():
    print("share within a window")
    values = [0.60, 0.58, 0.62, 0.55, 0.65]
    assert fits.fraction_within(values, 0.6, 0.05) == pytest.approx(0.6)
    assert fits.fraction_within(values, 0.6, 0.03) == pytest.approx(0.2)


# bad inputs
def pnp_rows():
    vt = core.thermal_voltage(TEMPS)
    return [[t, 0.68 + v * np.log(i / 1e-6)] for i in (0.1e-6, 0.3e-6, 1e-6, 3e-6) for t, v in zip(TEMPS, vt)]


def test_pnp_missing(tmp_path):
    print("missing pnp file")
    with pytest.raises(FitError, match="no such file"):
        fits.fit_pnp(tmp_path / "pnp.dat", [0.1e-6, 0.3e-6, 1e-6, 3e-6], TEMPS)


def test_pnp_empty(tmp_path):
    print("empty pnp file")
    (tmp_path / "pnp.dat").write_text("")
    with pytest.raises(FitError, match="empty"):
        fits.fit_pnp(tmp_path / "pnp.dat", [0.1e-6, 0.3e-6, 1e-6, 3e-6], TEMPS)


def test_pnp_dropped_column(tmp_path):
    print("pnp file with a dropped column")
    rows = pnp_rows()
    path = write(tmp_path / "pnp.dat", rows)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match=r"pnp.dat:41: expected 2"):
        fits.fit_pnp(path, [0.1e-6, 0.3e-6, 1e-6, 3e-6], TEMPS)


def test_pnp_text_in_number(tmp_path):
    print("pnp file with text in a number")
    path = write(tmp_path / "pnp.dat", pnp_rows())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match=r"pnp.dat:6: not numbers"):
        fits.fit_pnp(path, [0.1e-6, 0.3e-6, 1e-6, 3e-6], TEMPS)


def test_pnp_out_of_order(tmp_path):
    print("pnp temperature sweep out of order")
    rows = pnp_rows()
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(FitError, match="out of order"):
        fits.fit_pnp(write(tmp_path / "pnp.dat", rows), [0.1e-6, 0.3e-6, 1e-6, 3e-6], TEMPS)


def test_vref_out_of_order(tmp_path):
    print("transistors' sweep out of order")
    rows = [[t, 0.6] for t in TEMPS]
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(FitError, match="out of order"):
        fits.read_vref(write(tmp_path / "vref.dat", rows), TEMPS)


def test_vref_short(tmp_path):
    print("transistors' sweep cut short")
    with pytest.raises(FitError, match="not the sweep's"):
        fits.read_vref(write(tmp_path / "vref.dat", [[t, 0.6] for t in TEMPS[:-3]]), TEMPS)


def test_offset_unbalanced(tmp_path):
    print("amplifier that did not balance")
    rows = [[t, 0.5, 0.2, 1.5, 1.2] for t in TEMPS]
    with pytest.raises(FitError, match="did not balance"):
        fits.fit_offset(write(tmp_path / "amp.dat", rows), TEMPS)


def test_resistors_dropped_column(tmp_path):
    print("resistor file with a dropped column")
    rows = [[t, 0.021, 0.007] for t in TEMPS]
    with pytest.raises(FitError, match="expected 4"):
        fits.fit_resistors(write(tmp_path / "res.dat", rows), [44, 13.5, 26.6])


# mismatch
def test_sigma_zero():
    print("sigma of zero: mismatch off")
    with pytest.raises(FitError, match="sigma of zero"):
        fits.fit_sigma(np.full(30, 1.2e-4), "amplifier offset")


def test_sigma_known():
    print("sigma of a known set")
    values = np.tile([-1e-3, 1e-3], 15)
    assert fits.fit_sigma(values, "offset") == pytest.approx(1e-3 * np.sqrt(30 / 29), rel=1e-9)


def test_sigma_too_few():
    with pytest.raises(FitError, match="at least"):
        fits.fit_sigma([1e-3, -1e-3], "offset")


def test_mismatch_all_equal():
    # thirty identical samples are what a run with mismatch off gives
    print("thirty identical block samples")
    sample = {"vos": np.array([-2e-4, -3e-4]), "m2": np.array([2.3e-6] * 2), "m3": np.array([2.3e-6] * 2),
              "units": np.full((2, 4), 0.021), "r0_piece": np.array([0.0069] * 2),
              "r2_piece": np.array([0.0125] * 2), "veb": np.full((2, 4), 0.7),
              "trim_units": np.full((2, 2), 0.0039), "trim_fine": np.full((2, 3), 0.001)}
    with pytest.raises(FitError, match="sigma of zero"):
        fits.fit_mismatch([sample] * 30, [-40.0, 125.0])


# headers
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n"


def test_header_seed(tmp_path):
    print("seeded header at 1.62 V")
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = bench.header_text(path, 1.62, seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and ".param vdd=1.62" in text
    assert "MC_MM_SWITCH=0" not in text


def test_header_without_switch(tmp_path):
    print("header with no mismatch switch")
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    assert "vdd=1.62" in bench.header_text(path, 1.62)
    with pytest.raises(bench.SimulationError, match="MC_MM_SWITCH"):
        bench.header_text(path, 1.62, seed=3)


# yield estimate
def test_random_dies_offset_only():
    # with the amplifier's offset the only error, VREF's sigma is the offset gain times its sigma
    print("5000 dies with offset alone")
    sigmas = {"vos": [1e-3, 1e-3], "unit": 0.0, "r0_piece": 0.0, "r2_piece": 0.0,
              "pnp": [0.0, 0.0], "mirror": [0.0, 0.0], "trim_unit": 0.0, "trim_fine": [0.0, 0.0, 0.0]}
    dies = bench.random_dies(sigmas, 0, 5000, np.random.default_rng(1))
    vref = core.solve(ideal_fits(), -40.0, dies)["vref"]
    gain = bench.sensitivities(ideal_fits(), -40.0)["vos"]
    assert np.std(vref) == pytest.approx(gain * 1e-3, rel=0.05)


def test_unit_errors_counted():
    # one unit of R2 10 % high: R2 and VREF up by 10 % of one unit's share
    print("one R2 unit off")
    r1, r0, r2 = ideal_values()
    errors = np.zeros(core.R2_UNITS)
    errors[3] = 0.1
    base = core.solve(ideal_fits(), 27.0)["vref"]
    moved = core.solve(ideal_fits(), 27.0, core.Mismatch(r2_units=errors))["vref"]
    assert moved / base == pytest.approx(1 + 0.1 * R_UNIT / r2, rel=1e-6)
    with pytest.raises(ValueError, match="unit errors"):
        core.solve(ideal_fits(), 27.0, core.Mismatch(r2_units=np.zeros(3)))


# resistor array gradient
def test_gradient_on_r2_alone_scales_vref():
    # R2 alone 10 um above the centre: VREF grows by the error of R2's part in the array;
    # the trim lies outside it
    print("gradient on R2 alone")
    centroids = {"r1": (0.0, 0.0), "r0": (0.0, 0.0), "r2": (0.0, 10.0)}
    across = 1e-2
    shift_x, shift_y = core.gradient_shift(ideal_fits(), 27.0, across, centroids)
    vref = core.solve(ideal_fits(), 27.0)["vref"]
    r1, r0, r2 = ideal_values()
    share = R_UNIT * (core.R2_UNITS + 0.6) / r2
    assert shift_x == pytest.approx(0.0, abs=1e-12)
    assert shift_y == pytest.approx(vref * across * 10.0 / core.ARRAY_SIZE[1] * share, rel=1e-6)


def test_gradient_on_r0_lowers_vref():
    # R0 up by e: the PTAT current and its share of VREF fall, (R2/R0) VT ln 8 times e to first order
    print("gradient on R0 alone")
    centroids = {"r1": (0.0, 0.0), "r0": (20.0, 0.0), "r2": (0.0, 0.0)}
    across = 1e-3
    shift_x, shift_y = core.gradient_shift(ideal_fits(), 27.0, across, centroids)
    r1, r0, r2 = ideal_values()
    error = across * 20.0 / core.ARRAY_SIZE[0]
    ptat = r2 / r0 * core.thermal_voltage(27.0) * np.log(core.PNP_RATIO)
    assert shift_y == pytest.approx(0.0, abs=1e-12)
    assert shift_x < 0
    assert shift_x == pytest.approx(-ptat * error, rel=0.2)


def test_gradient_signs_swap_with_side():
    print("gradient mirrored")
    up = {"r1": (0.0, 0.0), "r0": (0.0, 5.0), "r2": (0.0, -2.0)}
    down = {"r1": (0.0, 0.0), "r0": (0.0, -5.0), "r2": (0.0, 2.0)}
    _, shift_up = core.gradient_shift(ideal_fits(), 27.0, 1e-3, up)
    _, shift_down = core.gradient_shift(ideal_fits(), 27.0, 1e-3, down)
    assert shift_up < 0 < shift_down
    assert shift_up == pytest.approx(-shift_down, rel=0.01)


def test_drawn_centroids_leave_vref_within_a_tenth_of_a_millivolt():
    print("drawn centroids, 0.1 % gradient")
    shifts = [core.gradient_shift(ideal_fits(), t, 1e-3) for t in (-40.0, 27.0, 125.0)]
    assert max(abs(s) for pair in shifts for s in pair) < 0.1e-3
