# visbgr core equations
"""VREF of the Banba core from its block fits.

To first order, with equal mirror currents and equal taps,

    VREF = (R2/R1) VEB1(T) + (R2/R0) VT ln 8

The solver below keeps what that line drops: the tap ratio k of each side, the
mirror's output conductance (M3 drains into VREF while M1 and M2 sit at VEB), the
amplifier's offset referred to its inputs, and each device's mismatch.
"""
from dataclasses import dataclass

import numpy as np

import trim

BOLTZMANN = 1.380649e-23    # J/K
CHARGE = 1.602176634e-19    # C
KELVIN = 273.15

# design: counts and drawn lengths, typed once
UNIT_LENGTH = 44.0          # um, the whole res_high_po_0p69 unit
R1_TOP_UNITS = 7            # na to the tap, each side
R1_BOTTOM_UNITS = 17        # tap to vss, each side
R0_UNITS = 2
R0_PIECE_LENGTH = 14.68     # um
R2_UNITS = 10               # vref to the piece; the trim hangs below it
R2_PIECE_LENGTH = 40.35     # um
PNP_RATIO = 8               # Q2 units to Q1
TAP_RATIO = R1_BOTTOM_UNITS / (R1_TOP_UNITS + R1_BOTTOM_UNITS)

# drawn centroids (x, y) from the resistor array's centre, um, as make layout prints them
ARRAY_SIZE = (139.94, 113.42)   # um
CENTROIDS = {"r1": (0.0, 0.0), "r0": (0.0, 5.99), "r2": (0.0, -2.44)}

IQ_LOW, IQ_HIGH = 1e-10, 1e-4   # A, bracket of Q1's current
BISECTIONS = 80
VREF_ITERATIONS = 6


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, dtype=float) + KELVIN) / CHARGE


@dataclass
class Fits:
    """Device behaviour, each fitted from a block simulation.

    pnp: temperature grid (C) and, per temperature, polynomial coefficients of
      VEB against ln(I / 1 uA), highest power first.
    resistors: per drawn length (um), R at 30 C (ohm), tc1 (1/K) and tc2 (1/K^2).
    mirror: temperature grid and, per temperature, coefficients of ln(I / I at
      0.6 V) against (drain - 0.6 V), highest power first.
    offset: temperature grid and the amplifier's systematic input offset (V),
      positive when out needs v(inp) above v(inn).
    trim: trim.TrimFits of the trim's pieces and switch.
    The supply enters through the mirror's, the amplifier's and the switch's fits, each
    made at one supply, so a set of fits describes VREF(T) at that supply.
    """
    pnp_temps: np.ndarray
    pnp_coeffs: np.ndarray
    resistors: dict
    mirror_temps: np.ndarray
    mirror_coeffs: np.ndarray
    offset_temps: np.ndarray
    offset_values: np.ndarray
    trim: object = None


def _coeffs_at(temps, coeffs, temp):
    """Coefficients linearly interpolated to one temperature."""
    return np.array([np.interp(temp, temps, coeffs[:, j]) for j in range(coeffs.shape[1])])


def veb(fits, temp, current):
    """VEB (V) of one W3p40 unit at an emitter current (A)."""
    return np.polyval(_coeffs_at(fits.pnp_temps, fits.pnp_coeffs, temp), np.log(current / 1e-6))


def mirror_gain(fits, temp, drain):
    """A mirror string's current at a drain voltage, relative to its current at 0.6 V."""
    return np.exp(np.polyval(_coeffs_at(fits.mirror_temps, fits.mirror_coeffs, temp), drain - 0.6))


def resistance(fits, length, temp):
    r30, tc1, tc2 = fits.resistors[length]
    dt = temp - 30.0
    return r30 * (1 + tc1 * dt + tc2 * dt * dt)


def systematic_offset(fits, temp):
    return np.interp(temp, fits.offset_temps, fits.offset_values)


@dataclass
class Mismatch:
    """One draw (or arrays of draws) of every device error; zero is the nominal die.

    Resistor errors are relative, one per unit (arrays along the last axis), the trim's
    nine 2p85 units and three 5p73 pieces as trim.segments orders them; pnp errors are
    VEB shifts (V); mirror errors are relative string currents.
    """
    vos: object = 0.0
    r1a_top: object = 0.0
    r1a_bottom: object = 0.0
    r1b_top: object = 0.0
    r1b_bottom: object = 0.0
    r0_units: object = 0.0
    r0_piece: object = 0.0
    r2_units: object = 0.0
    r2_piece: object = 0.0
    trim_units: object = 0.0
    trim_fine: object = 0.0
    q1: object = 0.0
    q2: object = 0.0
    m1: object = 0.0
    m2: object = 0.0
    m3: object = 0.0


def _string(unit, count, error):
    """Sum of `count` units: one relative error for all, or one per unit along the last axis."""
    error = np.asarray(error, dtype=float)
    if error.ndim == 0:
        return unit * count * (1 + error)
    if error.shape[-1] != count:
        raise ValueError(f"{error.shape[-1]} unit errors for a string of {count} units")
    return unit * np.sum(1 + error, axis=-1)


def r2_fixed(fits, temp, draw):
    """R2 above the trim (ohm): its units and its piece."""
    unit = resistance(fits, UNIT_LENGTH, temp)
    return _string(unit, R2_UNITS, draw.r2_units) + _string(resistance(fits, R2_PIECE_LENGTH, temp), 1, draw.r2_piece)


def trim_resistance(fits, temp, draw, code=trim.MID_CODE):
    if fits.trim is None:
        raise ValueError("these fits carry no trim fits, so R2 is unknown")
    return trim.resistance(fits.trim, temp, code, draw.trim_units, draw.trim_fine)


def resistors(fits, temp, draw, code=trim.MID_CODE):
    """R1 top and bottom of each side, R0 and R2 (ohm) at one temperature and trim code."""
    unit = resistance(fits, UNIT_LENGTH, temp)
    r1a_top = _string(unit, R1_TOP_UNITS, draw.r1a_top)
    r1a_bottom = _string(unit, R1_BOTTOM_UNITS, draw.r1a_bottom)
    r1b_top = _string(unit, R1_TOP_UNITS, draw.r1b_top)
    r1b_bottom = _string(unit, R1_BOTTOM_UNITS, draw.r1b_bottom)
    r0 = _string(unit, R0_UNITS, draw.r0_units) + _string(resistance(fits, R0_PIECE_LENGTH, temp), 1, draw.r0_piece)
    r2 = r2_fixed(fits, temp, draw) + trim_resistance(fits, temp, draw, code)
    return r1a_top, r1a_bottom, r1b_top, r1b_bottom, r0, r2


def solve(fits, temp, draw=None, code=trim.MID_CODE):
    """Operating point of the core: a dict of VREF, na, nb, the mirror current and Q1's.

    The amplifier holds its taps apart by the offset, k_b nb = k_a na + Vos. With Q1's
    current as the unknown, na, the mirror current, nb and Q2's current follow, and
    the Q2 branch (nb = IQ2 R0 + VEB(IQ2 / 8)) is met by bisection. `code` is the trim
    code, one for all dies or one per die.
    """
    draw = draw or Mismatch()
    r1a_top, r1a_bottom, r1b_top, r1b_bottom, r0, r2 = resistors(fits, temp, draw, code)
    r1a = r1a_top + r1a_bottom
    r1b = r1b_top + r1b_bottom
    k_a = r1a_bottom / r1a
    k_b = r1b_bottom / r1b
    vos = systematic_offset(fits, temp) + np.asarray(draw.vos, dtype=float)
    q2_shift = np.asarray(draw.q2, dtype=float)
    m21 = (1 + np.asarray(draw.m2)) / (1 + np.asarray(draw.m1))

    def branch(iq1):
        na = veb(fits, temp, iq1) + draw.q1
        current = iq1 + na / r1a
        nb = (k_a * na + vos) / k_b
        i2 = current * m21 * mirror_gain(fits, temp, nb) / mirror_gain(fits, temp, na)
        iq2 = np.maximum(i2 - nb / r1b, IQ_LOW)
        miss = nb - iq2 * r0 - veb(fits, temp, iq2 / PNP_RATIO) - q2_shift
        return miss, na, nb, current, iq2

    # bisect on ln(IQ1): the miss falls through zero once, at the working point
    shape = np.broadcast(vos, q2_shift, m21, r0, k_a, k_b, np.asarray(draw.q1)).shape
    low = np.full(shape, np.log(IQ_LOW))
    high = np.full(shape, np.log(IQ_HIGH))
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        positive = branch(np.exp(middle))[0] > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    iq1 = np.exp(0.5 * (low + high))
    miss, na, nb, current, iq2 = branch(iq1)
    m31 = (1 + np.asarray(draw.m3)) / (1 + np.asarray(draw.m1))
    vref = output(fits, temp, current * m31, na, r2)
    return {"vref": vref, "na": na, "nb": nb, "current": current, "iq1": iq1, "iq2": iq2,
            "miss": miss, "r0": r0, "r1": r1a, "r2": r2, "m31": m31}


def output(fits, temp, current, na, r2):
    """VREF (V) of M3's current, `current` at M1's drain voltage, into R2.

    M3's drain is VREF itself, so iterate on the mirror's output conductance.
    """
    vref = current * r2
    for _ in range(VREF_ITERATIONS):
        vref = current * r2 * mirror_gain(fits, temp, vref) / mirror_gain(fits, temp, na)
    return vref


def vref_codes(fits, temp, draw=None, codes=range(trim.CODES)):
    """VREF (V) at each trim code, along the last axis: the core is solved once, since its
    current does not depend on R2."""
    draw = draw or Mismatch()
    point = solve(fits, temp, draw)
    codes = np.asarray(codes)
    current = np.asarray(point["current"] * point["m31"])[..., None]
    na = np.asarray(point["na"])[..., None]
    units = np.asarray(draw.trim_units, dtype=float)
    fine = np.asarray(draw.trim_fine, dtype=float)
    r2 = (np.asarray(r2_fixed(fits, temp, draw))[..., None]
          + trim.resistance(fits.trim, temp, codes, units[..., None, :] if units.ndim else units,
                            fine[..., None, :] if fine.ndim else fine))
    return output(fits, temp, current, na, r2)


def trim_map(fits, temp):
    """The nominal die's code map at one temperature, R2(code) / R2(64)."""
    draw = Mismatch()
    return (r2_fixed(fits, temp, draw) + trim.resistance(fits.trim, temp, np.arange(trim.CODES))) / \
        resistors(fits, temp, draw)[5]


def vref_curve(fits, temps):
    """Nominal VREF (V) at each temperature."""
    return np.array([solve(fits, t)["vref"] for t in temps], dtype=float)


def gradient_draw(across, axis, centroids=None):
    """The relative resistor errors of a linear sheet gradient: `across` (relative) over
    the array's width (axis 0) or height (axis 1). For a linear gradient a string's error
    is the gradient at its centroid."""
    centroids = centroids or CENTROIDS
    slope = across / ARRAY_SIZE[axis]
    r1, r0, r2 = (slope * centroids[name][axis] for name in ("r1", "r0", "r2"))
    return Mismatch(r1a_top=r1, r1a_bottom=r1, r1b_top=r1, r1b_bottom=r1,
                    r0_units=r0, r0_piece=r0, r2_units=r2, r2_piece=r2)


def gradient_shift(fits, temp, across, centroids=None):
    """VREF's shift (V) under the gradient along each axis, as (x, y)."""
    nominal = solve(fits, temp)["vref"]
    return tuple(float(solve(fits, temp, gradient_draw(across, axis, centroids))["vref"] - nominal)
                 for axis in (0, 1))
