"""Tests of the output trim's model: its code map, the map check, the agreement figure, the procedure and bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import bench  # noqa: E402
import core  # noqa: E402
import fits  # noqa: E402
import trim  # noqa: E402
from fits import FitError  # noqa: E402
from test_model import TEMPS, TRIM_STEP, TRIM_UNIT, ideal_fits, write  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP_OHM = 250.0                # ohm, one step of an ideal trim
BINARY = [STEP_OHM * 2 ** bit for bit in range(trim.BITS)]
NO_LEAK = 1e30                  # ohm


def ratios_of(segments, on=0.0):
    """R(code) / R(64) of a trim below a fixed part of 1000 steps."""
    fixed = 1000 * STEP_OHM - trim.resistance_of(segments, on, NO_LEAK, trim.MID_CODE)
    values = fixed + trim.resistance_of(segments, on, NO_LEAK, np.arange(trim.CODES))
    return values / values[trim.MID_CODE]


# code map
def test_ideal_segments_give_binary_steps():
    print("ideal binary segments, no switch resistance")
    codes = np.arange(trim.CODES)
    resistance = trim.resistance_of(BINARY, 0.0, NO_LEAK, codes)
    assert np.allclose(resistance, codes * STEP_OHM, rtol=1e-12, atol=1e-9)
    assert np.allclose(trim.map_steps(ratios_of(BINARY)), 1.0, rtol=1e-9)
    worst, _ = trim.check_map(ratios_of(BINARY))
    assert abs(worst) < 1e-9


def test_switch_takes_its_on_resistance_from_a_low_bit():
    # a low bit leaves its segment in parallel with the channel: segment * on / (segment + on)
    print("shorted segment")
    on = 10.0
    low = trim.resistance_of(BINARY, on, NO_LEAK, 0)
    assert low == pytest.approx(sum(s * on / (s + on) for s in BINARY), rel=1e-12)
    high = trim.resistance_of(BINARY, on, NO_LEAK, 1 << 5)
    assert high - low == pytest.approx(BINARY[5] - BINARY[5] * on / (BINARY[5] + on), rel=1e-12)


def test_leak_of_an_open_switch():
    print("open switch leakage")
    off = 100 * BINARY[6]
    high = trim.resistance_of(BINARY, 0.0, off, 64)
    assert high == pytest.approx(BINARY[6] * off / (BINARY[6] + off), rel=1e-12)


def test_drawn_units_in_binary_order():
    # flat pieces with no head: bit 6 is four units, 5 two, 4 one and 3 two side by side
    print("drawn 2p85 units, bits 3 to 6")
    fits_ = ideal_fits().trim
    for bit, units in ((6, 4), (5, 2), (4, 1), (3, 0.5)):
        assert trim.resistance(fits_, 27.0, 1 << bit) == pytest.approx(units * TRIM_UNIT, rel=1e-12)
    assert trim.resistance(fits_, 27.0, 0) == pytest.approx(0.0, abs=1e-9)


def test_drawn_fine_pieces_in_order():
    print("drawn 5p73 pieces, bits 0 to 2")
    fits_ = ideal_fits().trim
    head = fits_.pieces[trim.FINE_WIDTH]["head"][0]
    body = fits_.pieces[trim.FINE_WIDTH]["body"][0]
    for bit in (2, 1, 0):
        expected = head + body * trim.FINE_LENGTHS[bit]
        assert trim.resistance(fits_, 27.0, 1 << bit) == pytest.approx(expected, rel=1e-12)
        assert expected == pytest.approx(TRIM_STEP * 2 ** bit, rel=1e-12)


def test_ideal_pieces_give_binary_steps():
    print("ideal drawn pieces, every code")
    codes = np.arange(trim.CODES)
    resistance = trim.resistance(ideal_fits().trim, 27.0, codes)
    assert np.allclose(resistance, codes * TRIM_STEP, rtol=1e-12, atol=1e-9)


def test_unit_errors_reach_their_own_bit():
    print("one unit of bit 5 off by 1 %")
    fits_ = ideal_fits().trim
    errors = np.zeros(trim.UNIT_COUNT)
    errors[4] = 0.01            # bit 6's four units come first
    assert trim.resistance(fits_, 27.0, 1 << 5, errors) == pytest.approx(2.01 * TRIM_UNIT, rel=1e-12)
    assert trim.resistance(fits_, 27.0, 1 << 6, errors) == pytest.approx(4 * TRIM_UNIT, rel=1e-12)
    with pytest.raises(ValueError, match="units"):
        trim.resistance(fits_, 27.0, 64, np.zeros(3))


@pytest.mark.parametrize("first, second", [(5, 6), (0, 6), (2, 3), (0, 1)])
def test_swapped_bits_are_caught(first, second):
    print(f"bits {first} and {second} swapped")
    segments = list(BINARY)
    segments[first], segments[second] = segments[second], segments[first]
    with pytest.raises(trim.TrimMapError, match="not a binary trim|mean step"):
        trim.check_map(ratios_of(segments))
    assert trim.map_error(ratios_of(segments), ratios_of(BINARY))[0] > 0.9


@pytest.mark.parametrize("bit, factor", [(0, 2.0), (2, 2.0), (6, 2.0), (3, 0.5), (6, 0.5)])
def test_step_off_by_two_is_caught(bit, factor):
    print(f"bit {bit} times {factor:g}")
    segments = list(BINARY)
    segments[bit] *= factor
    with pytest.raises(trim.TrimMapError, match="not a binary trim|mean step"):
        trim.check_map(ratios_of(segments))


def test_every_step_scaled_by_two_is_caught():
    print("all steps doubled")
    with pytest.raises(trim.TrimMapError, match="mean step"):
        trim.check_map(ratios_of([2 * s for s in BINARY]))


def test_check_map_passes_small_switch_resistance():
    # each bit loses about the switch's 0.05 steps, so 63 to 64 gains 6 x 0.05 - 0.05
    print("binary segments with a twentieth-of-a-step switch")
    worst, code = trim.check_map(ratios_of(BINARY, on=STEP_OHM / 20))
    assert code == 64
    assert worst == pytest.approx(0.25, abs=0.02)


# model and trim together
def test_vref_codes_match_solve():
    print("VREF at every code against solve")
    model = ideal_fits()
    table = core.vref_codes(model, 27.0)
    for code in (0, 1, 37, 64, 127):
        assert table[code] == pytest.approx(core.solve(model, 27.0, code=code)["vref"], rel=1e-12)


def test_ideal_mirror_vref_scales_with_r2():
    print("VREF(code) / VREF(64) = R2(code) / R2(64)")
    model = ideal_fits()
    table = core.vref_codes(model, -40.0)
    assert np.allclose(table / table[trim.MID_CODE], core.trim_map(model, -40.0), rtol=1e-12)


def test_vref_codes_per_die():
    print("per-die trim errors through vref_codes")
    model = ideal_fits()
    rng = np.random.default_rng(3)
    draw = core.Mismatch(trim_units=0.01 * rng.standard_normal((4, trim.UNIT_COUNT)),
                         trim_fine=0.01 * rng.standard_normal((4, 3)))
    table = core.vref_codes(model, 27.0, draw)
    assert table.shape == (4, trim.CODES)
    die = core.Mismatch(trim_units=draw.trim_units[2], trim_fine=draw.trim_fine[2])
    assert table[2, 99] == pytest.approx(core.solve(model, 27.0, die, code=99)["vref"], rel=1e-12)


# agreement figure
@pytest.mark.parametrize("errors, worst, code", [
    ({10: 0.3, 100: -0.5}, 0.5, 100),
    ({10: -0.5, 100: 0.3}, 0.5, 10),
    ({0: 0.2, 127: -0.1}, 0.2, 0),
    ({0: -0.1, 127: 0.2}, 0.2, 127),
])
def test_map_error_picks_worst_code(errors, worst, code):
    print(f"map error with {errors}")
    ideal = np.array([trim.ideal_ratio(c) for c in range(trim.CODES)]) * 0.6
    moved = ideal.copy()
    for c, steps in errors.items():
        moved[c] += steps * trim.STEP * 0.6
    for model, transistors in ((moved, ideal), (ideal, moved)):
        error, at = trim.map_error(model, transistors)
        assert error == pytest.approx(worst, rel=1e-6)
        assert at == code


def test_map_error_lengths():
    with pytest.raises(trim.TrimMapError, match="128 codes"):
        trim.map_error(np.ones(128), np.ones(127))


# the procedure
def linear_die(v_mid, step=trim.STEP):
    return lambda code: v_mid * (1 + step * (code - trim.MID_CODE))


@pytest.mark.parametrize("v_mid", [0.588, 0.5952, 0.6071, 0.6139])
def test_procedure_on_linear_map(v_mid):
    print(f"procedure from {v_mid:g} V at mid-code")
    read = linear_die(v_mid)
    code, vref, readings = trim.procedure(read)
    best = int(np.argmin([abs(read(c) - trim.TARGET_27C) for c in range(trim.CODES)]))
    assert code == best
    assert vref == read(code)
    assert len(readings) == 2
    assert (code > trim.MID_CODE) == (v_mid < trim.TARGET_27C)


@pytest.mark.parametrize("v_mid, step, first, final", [
    (0.60102 / 1.02, 1.1e-3, 84, 83),      # die's steps long: the first code overshoots, step down
    (0.60102 / 0.98, 1.1e-3, 44, 45),      # the same from above, step up
    (0.60102 / 1.02, 0.9e-3, 84, 85),      # steps short: undershoots, step up
])
def test_procedure_steps_by_one_after_a_miss(v_mid, step, first, final):
    print(f"procedure on a die with steps of {step * 100:g} %")
    read = linear_die(v_mid, step)
    code, vref, readings = trim.procedure(read)
    assert [c for c, _ in readings] == [trim.MID_CODE, first, final]
    assert code == final
    assert abs(vref - trim.TARGET_27C) < abs(read(first) - trim.TARGET_27C)


def test_procedure_with_model_map():
    print("procedure with a table map")
    ratios = np.array([trim.ideal_ratio(c) for c in range(trim.CODES)])
    read = linear_die(0.59)
    assert trim.procedure(read, ratio=trim.table_ratio(ratios))[0] == trim.procedure(read)[0]
    with pytest.raises(trim.TrimMapError):
        trim.table_ratio(ratios[:-1])


# trimmed dies
def test_dies_keep_their_deviates():
    print("one die at two temperatures")
    sigmas = {"vos": [1e-3, 2e-3, 3e-3], "mirror": [1e-3] * 3, "pnp": [1e-4] * 3, "unit": 1e-3,
              "r0_piece": 2e-3, "r2_piece": 2e-3, "trim_unit": 2e-3, "trim_fine": [3e-3, 4e-3, 5e-3]}
    temps = np.array([-40.0, 27.0, 125.0])
    deviates = bench.die_deviates(5, np.random.default_rng(1))
    cold = bench.dies_at(deviates, sigmas, temps, -40.0)
    hot = bench.dies_at(deviates, sigmas, temps, 125.0)
    assert np.allclose(hot.vos, 3 * cold.vos)
    assert np.allclose(hot.r1a_top, cold.r1a_top)
    assert np.allclose(cold.trim_fine, deviates["trim_fine"] * [3e-3, 4e-3, 5e-3])
    middle = bench.dies_at(deviates, sigmas, temps, 76.0)
    assert np.allclose(middle.vos, deviates["vos"] * 2.5e-3)


def test_trim_and_r0_trim_reach_target():
    print("ideal dies trimmed both ways")
    model = {vdd: ideal_fits() for vdd in (1.62, 1.8, 1.98)}
    sigmas = {"vos": [1e-3] * 3, "mirror": [1e-3] * 3, "pnp": [1e-4] * 3, "unit": 1e-3,
              "r0_piece": 2e-3, "r2_piece": 2e-3, "trim_unit": 2e-3, "trim_fine": [3e-3, 4e-3, 5e-3]}
    temps = np.array([-40.0, 27.0, 125.0])
    deviates = bench.die_deviates(40, np.random.default_rng(2))
    target = core.solve(model[1.8], 27.0)["vref"] * 1.01
    ratio = trim.table_ratio(core.trim_map(model[1.8], 27.0))
    codes, trimmed, reads = bench.trim_dies(model, deviates, sigmas, temps, target, ratio)
    assert np.all(np.abs(trimmed / target - 1) < 0.6 * trim.STEP)
    assert 1.5 < reads <= 3
    scales = bench.r0_trim(model, deviates, sigmas, temps, target)
    vref = core.solve(model[1.8], 27.0, bench.dies_at(deviates, sigmas, temps, 27.0, scales))["vref"]
    assert np.allclose(vref, target, rtol=1e-9)


# data files
def test_codes_case_reads():
    print("the transistors' code map at tt")
    vref = fits.read_codes(CASES / "trim_codes_tt.dat", 27.0, trim.CODES)
    worst, _ = trim.check_map(vref)
    assert abs(worst) < 0.2
    assert np.all(np.diff(vref) > 0)


def test_codes_missing(tmp_path):
    print("missing code map")
    with pytest.raises(FitError, match="no such file"):
        fits.read_codes(tmp_path / "codes.dat", 27.0, trim.CODES)


def codes_lines():
    return (CASES / "trim_codes_tt.dat").read_text().splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "127 codes"),
    (lambda lines: lines[:40] + [lines[40].replace("e-01", "e-O1", 1)] + lines[41:], "not numbers"),
    (lambda lines: lines[:40] + [" ".join(lines[40].split()[:2])] + lines[41:], "expected 3"),
    (lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:], "not 0 to 127"),
    (lambda lines: [line.replace("2.7000000000e+01", "2.5000000000e+01") for line in lines], "27 C"),
    (lambda lines: lines[:5] + [lines[5].replace("5.6", "0.0", 1)] + lines[6:], "did not run"),
    (lambda lines: [], "empty"),
])
def test_codes_garbled(tmp_path, change, message):
    print(f"garbled code map: {message}")
    path = tmp_path / "codes.dat"
    path.write_text("\n".join(change(codes_lines())) + "\n")
    with pytest.raises(FitError, match=message):
        fits.read_codes(path, 27.0, trim.CODES)


def piece_rows(head=120.0, body=110.0, swap=False):
    rows = []
    for t in TEMPS:
        scale = 1 + 1e-4 * (t - 30)
        values = [1e-6 * (head + body * length) * scale for _, length in bench.PIECES]
        if swap:
            values[0], values[1] = values[1], values[0]
        rows.append([t, *values])
    return rows


def test_fit_pieces_known(tmp_path):
    print("head and body of known pieces")
    got = fits.fit_pieces(write(tmp_path / "pieces.dat", piece_rows()), bench.PIECES)
    for width in (trim.UNIT_WIDTH, trim.FINE_WIDTH):
        assert got[width]["head"] == pytest.approx((120.0 * (1 + 0), 1e-4, 0.0), abs=1e-9, rel=1e-7)
        assert got[width]["body"] == pytest.approx((110.0, 1e-4, 0.0), abs=1e-9, rel=1e-7)


def test_fit_pieces_swapped_column(tmp_path):
    print("trim pieces with two columns swapped")
    with pytest.raises(FitError, match="straight line"):
        fits.fit_pieces(write(tmp_path / "pieces.dat", piece_rows(swap=True)), bench.PIECES)


def test_fit_pieces_missing(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        fits.fit_pieces(tmp_path / "pieces.dat", bench.PIECES)


def shunt_rows(on=8.0, leak=1e-9):
    return [[t, on * 2.35e-6, on * 0.9 * 2.35e-6, on * 0.8 * 2.35e-6, -leak] for t in TEMPS]


def test_fit_shunt_known(tmp_path):
    print("switch of known on and off resistance")
    on, off = fits.fit_shunt(write(tmp_path / "shunt.dat", shunt_rows()), bench.SUPPLIES, TEMPS, 2.35e-6, 0.04)
    assert on[1.62] == pytest.approx(np.full(len(TEMPS), 8.0))
    assert on[1.98] == pytest.approx(np.full(len(TEMPS), 6.4))
    assert off == pytest.approx(np.full(len(TEMPS), 4e7))


def test_fit_shunt_not_on(tmp_path):
    print("switch that did not turn on")
    with pytest.raises(FitError, match="not on"):
        fits.fit_shunt(write(tmp_path / "shunt.dat", shunt_rows(on=5e4)), bench.SUPPLIES, TEMPS, 2.35e-6, 0.04)


def test_fit_shunt_not_off(tmp_path):
    print("switch that did not turn off")
    with pytest.raises(FitError, match="not off"):
        fits.fit_shunt(write(tmp_path / "shunt.dat", shunt_rows(leak=1e-3)), bench.SUPPLIES, TEMPS, 2.35e-6, 0.04)
