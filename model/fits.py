# visbgr block fits
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wrdata import read_table  # noqa: E402

PNP_DEGREE = 3          # VEB against ln(I), per temperature
MIRROR_DEGREE = 4       # ln(I) against drain voltage, per temperature
RES_TNOM = 30.0         # C, the kit's tnom for res_high_po
MIN_SAMPLES = 10        # mismatch samples a sigma needs
OFFSET_LIMIT = 0.02     # V; beyond it the amplifier did not balance
VEB_RANGE = (0.1, 1.2)  # V, a conducting pnp


class FitError(Exception):
    """A block simulation's output cannot be read or fitted."""


def _table(path, columns, what):
    rows = read_table(str(path), columns, what, FitError)
    if len(rows) == 0:
        raise FitError(f"{path}: empty, no {what} rows")
    return rows


def _rising(path, values, what):
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise FitError(f"{path}: the {what} sweep is out of order (it must rise)")


def _sweep(path, rows, temps):
    """Check that the first column is the temperature sweep `temps`."""
    _rising(path, rows[:, 0], "temperature")
    if len(rows) != len(temps) or np.any(np.abs(rows[:, 0] - temps) > 1e-3):
        raise FitError(f"{path}: temperatures {rows[:, 0].tolist()} are not the sweep's {list(temps)}")


def _balanced(path, offset):
    if np.any(np.abs(offset) > OFFSET_LIMIT):
        raise FitError(f"{path}: an offset of {np.max(np.abs(offset)) * 1e3:.1f} mV: the amplifier did not balance")
    return offset


def _blocks(path, rows, count, what):
    """Split rows into `count` equal sweeps, each with the same rising first column."""
    if len(rows) % count:
        raise FitError(f"{path}: {len(rows)} rows do not split into {count} sweeps of {what}")
    blocks = rows.reshape(count, -1, rows.shape[1])
    for block in blocks:
        _rising(path, block[:, 0], what)
        if np.any(block[:, 0] != blocks[0][:, 0]):
            raise FitError(f"{path}: the sweeps of {what} differ")
    return blocks


# pnp
def fit_pnp(path, currents, temps):
    """Per-temperature coefficients of VEB against ln(I / 1 uA).

    The file holds one temperature sweep (temperature, VEB) per current, in the order given.
    """
    rows = _table(path, 2, "temperature, VEB")
    blocks = _blocks(path, rows, len(currents), "temperature")
    _sweep(path, blocks[0], temps)
    veb = blocks[:, :, 1]
    if np.any(veb < VEB_RANGE[0]) or np.any(veb > VEB_RANGE[1]):
        raise FitError(f"{path}: VEB outside {VEB_RANGE[0]} to {VEB_RANGE[1]} V: not a conducting pnp")
    log_current = np.log(np.asarray(currents, dtype=float) / 1e-6)
    if len(log_current) <= PNP_DEGREE or np.any(np.diff(log_current) <= 0):
        raise FitError(f"{path}: needs more than {PNP_DEGREE} rising currents, got {list(currents)}")
    return np.array([np.polyfit(log_current, veb[:, j], PNP_DEGREE) for j in range(len(temps))])


# resistors
def fit_resistors(path, lengths, current=1e-6):
    """R at 30 C, tc1 and tc2 for each drawn length, from lone resistors on a fixed current."""
    rows = _table(path, 1 + len(lengths), "temperature, then one voltage per length")
    _rising(path, rows[:, 0], "temperature")
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} temperatures, a quadratic needs 3")
    fits = {}
    for column, length in enumerate(lengths, 1):
        r = rows[:, column] / current
        if np.any(r <= 0):
            raise FitError(f"{path}: a resistance of length {length} is not positive")
        c2, c1, c0 = np.polyfit(rows[:, 0] - RES_TNOM, r, 2)
        fits[length] = (c0, c1 / c0, c2 / c0)
    return fits


PIECE_RESIDUAL = 1e-4   # relative; R against L is a straight line in the kit's model


def _quadratic_tc(temps, values):
    """(value at 30 C, tc1, tc2) of a quadratic in (T - 30 C)."""
    c2, c1, c0 = np.polyfit(np.asarray(temps) - RES_TNOM, values, 2)
    return c0, c1 / c0, c2 / c0


def fit_pieces(path, pieces, current=1e-6):
    """Head (ohm) and body (ohm per um) of each width, each as (value at 30 C, tc1, tc2).

    pieces lists (width, length) in the file's column order, at least three lengths of
    each width; R = head + body * L is fitted at each temperature.
    """
    rows = _table(path, 1 + len(pieces), "temperature, then one voltage per piece")
    _rising(path, rows[:, 0], "temperature")
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} temperatures, a quadratic needs 3")
    temps = rows[:, 0]
    resistance = rows[:, 1:] / current
    if np.any(resistance <= 0):
        raise FitError(f"{path}: a trim piece's resistance is not positive")
    fits = {}
    for width in sorted({w for w, _ in pieces}):
        columns = [k for k, (w, _) in enumerate(pieces) if w == width]
        lengths = np.array([pieces[k][1] for k in columns])
        if len(set(lengths)) < 3:
            raise FitError(f"{path}: width {width} needs three lengths to separate head and body")
        heads, bodies = [], []
        for row in resistance[:, columns]:
            body, head = np.polyfit(lengths, row, 1)
            worst = np.max(np.abs(head + body * lengths - row) / row)
            if worst > PIECE_RESIDUAL:
                raise FitError(f"{path}: width {width} departs {worst:.2e} from a straight line in length: "
                               f"a column out of order")
            heads.append(head)
            bodies.append(body)
        if np.min(heads) <= 0 or np.min(bodies) <= 0:
            raise FitError(f"{path}: width {width} has a head or body that is not positive")
        fits[width] = {"head": _quadratic_tc(temps, heads), "body": _quadratic_tc(temps, bodies)}
    return fits


ON_LIMIT = 1e3          # ohm; above it the switch did not turn on
OFF_RATIO = 1e3         # the off state at least this many times the on state


def fit_shunt(path, supplies, temps, current, off_drain):
    """The switch's on-resistance per supply and its off-resistance, per temperature (ohm).

    The file holds temperature, the drain voltage with the gate at each supply (a fixed
    current in), then the current of the off switch's drain source.
    """
    rows = _table(path, 2 + len(supplies), "temperature, one drain voltage per supply, off current")
    _sweep(path, rows, temps)
    on = {vdd: rows[:, 1 + k] / current for k, vdd in enumerate(supplies)}
    for vdd, values in on.items():
        if np.any(values <= 0) or np.any(values > ON_LIMIT):
            raise FitError(f"{path}: an on-resistance of {np.max(values):.3g} ohm at {vdd:g} V: the switch is not on")
    leak = np.abs(rows[:, -1])
    if np.any(leak <= 0):
        raise FitError(f"{path}: the off switch carries no current at all")
    off = off_drain / leak
    if np.any(off < OFF_RATIO * max(np.max(v) for v in on.values())):
        raise FitError(f"{path}: an off-resistance of {np.min(off):.3g} ohm: the switch is not off")
    return on, off


# mirror
def fit_mirror(path, temp_count, drain=0.6):
    """Temperatures' pg and per-temperature coefficients of ln(I3 / I3 at `drain`).

    The file holds, per temperature, one sweep of M3's drain: drain, pg, I(M3), I(M2).
    Returns the coefficients (highest power first, constant term zero) and pg per temperature.
    """
    rows = _table(path, 4, "drain, pg, I(M3), I(M2)")
    blocks = _blocks(path, rows, temp_count, "drain voltage")
    coeffs, pg = [], []
    for block in blocks:
        drains, gate, current = block[:, 0], block[:, 1], block[:, 2]
        if np.any(current <= 0):
            raise FitError(f"{path}: M3 carries no current at some drain voltage")
        c = np.polyfit(drains - drain, np.log(current), MIRROR_DEGREE)
        c[-1] = 0.0
        coeffs.append(c)
        pg.append(gate.mean())
    return np.array(coeffs), np.array(pg)


def read_temperatures(spec):
    """The temperatures of a 'start stop step' sweep."""
    start, stop, step = (float(x) for x in spec.split())
    return np.arange(start, stop + step / 2, step)


# amplifier
def fit_offset(path, temps):
    """The input offset v(inp) - v(inn) at which out meets its level, per temperature."""
    rows = _table(path, 5, "temperature, inp, inn, out, level")
    _sweep(path, rows, temps)
    return _balanced(path, rows[:, 1] - rows[:, 2])


def fit_sigma(values, what):
    """Standard deviation of mismatch samples; zero means mismatch was off."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) < MIN_SAMPLES or not np.all(np.isfinite(values)):
        raise FitError(f"{what}: {len(values)} finite samples needed at least {MIN_SAMPLES}")
    sigma = np.std(values, ddof=1)
    if not sigma > 1e-9 * max(np.max(np.abs(values)), 1e-30):
        raise FitError(f"{what}: a sigma of zero over {len(values)} samples: mismatch was off in these runs")
    return sigma


# noise
def _flicker_white(freq, log_flicker, alpha, log_white):
    return np.log(np.exp(log_flicker) / freq ** alpha + np.exp(log_white))


def fit_noise(path):
    """Flicker density at 1 Hz (V^2/Hz), its slope alpha, and the white density (V^2/Hz)."""
    rows = _table(path, 2, "frequency, density")
    freq, density = rows.T
    _rising(path, freq, "frequency")
    if freq[0] <= 0 or np.any(density <= 0):
        raise FitError(f"{path}: frequencies and densities must be positive")
    power = density ** 2
    guess = (np.log(power[0] * freq[0]), 1.0, np.log(power[-1]))
    (log_flicker, alpha, log_white), _ = curve_fit(_flicker_white, freq, np.log(power), p0=guess)
    return np.exp(log_flicker), alpha, np.exp(log_white)


# whole circuit
def read_vref(path, temps):
    """VREF (V) of the transistors' temperature sweep."""
    rows = _table(path, 2, "temperature, VREF")
    _sweep(path, rows, temps)
    return rows[:, 1]


def read_codes(path, temp, codes):
    """VREF (V) of the transistors at each trim code, from rows of temperature, code and VREF."""
    rows = _table(path, 3, "temperature, code, VREF")
    if len(rows) != codes:
        raise FitError(f"{path}: {len(rows)} codes, expected {codes}")
    if np.any(np.abs(rows[:, 0] - temp) > 1e-3):
        raise FitError(f"{path}: a row is not at the run's {temp:g} C")
    if np.any(rows[:, 1] != np.arange(codes)):
        raise FitError(f"{path}: the codes are not 0 to {codes - 1} in order")
    if np.any(rows[:, 2] <= 0.1) or np.any(rows[:, 2] >= 1.0):
        raise FitError(f"{path}: a VREF outside 0.1 to 1 V: the core did not run")
    return rows[:, 2]


def worst_error(model, transistors):
    """Largest |model - transistors| and the index where it falls."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise FitError(f"model and transistors differ in length ({model.size} and {transistors.size})")
    error = np.abs(model - transistors)
    index = int(np.argmax(error))
    return error[index], index


# mismatch samples
MISMATCH_COLUMNS = ("temperature, inp, inn, out, level, I(M3), I(M2), four units, "
                    "R0 piece, R2 piece, four pnp, two trim units, three fine trim pieces")


def read_mismatch(path, temps):
    """One seeded sample of every block, per temperature."""
    rows = _table(path, 22, MISMATCH_COLUMNS)
    _sweep(path, rows, temps)
    return {"vos": _balanced(path, rows[:, 1] - rows[:, 2]), "m3": rows[:, 5], "m2": rows[:, 6], "units": rows[:, 7:11],
            "r0_piece": rows[:, 11], "r2_piece": rows[:, 12], "veb": rows[:, 13:17],
            "trim_units": rows[:, 17:19], "trim_fine": rows[:, 19:22]}


def fit_mismatch(samples, temps):
    """Sigma of each device error, per temperature where it depends on it.

    Mirror strings: the samples give M2 and M3 against the diode M1, each ratio
    carrying two strings' errors, so one string's sigma is theirs over sqrt(2).
    """
    if len(samples) < MIN_SAMPLES:
        raise FitError(f"{len(samples)} mismatch samples, at least {MIN_SAMPLES} needed")

    def stack(key):
        return np.array([s[key] for s in samples])

    def relative(values):
        return values / values.mean(axis=0) - 1

    vos, m2, m3, veb = stack("vos"), stack("m2"), stack("m3"), stack("veb")
    sigmas = {"vos": [], "mirror": [], "pnp": []}
    for index, temp in enumerate(temps):
        sigmas["vos"].append(fit_sigma(vos[:, index], f"amplifier offset at {temp:g} C"))
        ratios = np.concatenate([relative(m2[:, index]), relative(m3[:, index])])
        sigmas["mirror"].append(fit_sigma(ratios, f"mirror ratio at {temp:g} C") / np.sqrt(2))
        sigmas["pnp"].append(fit_sigma(veb[:, index] - veb[:, index].mean(), f"pnp VEB at {temp:g} C"))
    sigmas["unit"] = fit_sigma(relative(stack("units")[:, 0].ravel()), "whole resistor unit")
    sigmas["r0_piece"] = fit_sigma(relative(stack("r0_piece")[:, 0]), "R0 piece")
    sigmas["r2_piece"] = fit_sigma(relative(stack("r2_piece")[:, 0]), "R2 piece")
    sigmas["trim_unit"] = fit_sigma(relative(stack("trim_units")[:, 0]).ravel(), "trim unit")
    fine = relative(stack("trim_fine")[:, 0])
    sigmas["trim_fine"] = [fit_sigma(fine[:, k], f"fine trim piece {k}") for k in range(fine.shape[1])]
    return sigmas


def noise_density(fit, freq):
    flicker, alpha, white = fit
    return flicker / np.asarray(freq, dtype=float) ** alpha + white


def fraction_within(values, target, tolerance):
    """Share of values within target x (1 +- tolerance)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no finite samples to count")
    return np.mean(np.abs(values - target) <= tolerance * target)
