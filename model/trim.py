# visbgr output trim
"""The trim of the output level, its code map and its production procedure.

R2 = R2 fixed + R_trim(code). The core's current at one temperature does not depend
on R2, so VREF scales with R2:

    VREF(code) = VREF(64) * R2(code) / R2(64)

Seven binary segments hang below R2's fixed part, each shorted by a switch while its
bit is low; one step is about a thousandth of R2 at mid-code. A shorted segment is its
resistance in parallel with the switch's on-resistance, an open one in parallel with the
switch's leakage, so the code map comes from the pieces' and the switch's own fits.
"""
from dataclasses import dataclass

import numpy as np

CODES = 128
MID_CODE = 64
BITS = 7

# design: drawn sizes of cells/bgr_trim.spice, typed once
UNIT_WIDTH = 2.85           # um, res_high_po_2p85, bits 3 to 6
UNIT_LENGTH = 33.41         # um
SEGMENT_UNITS = {6: (4, 1), 5: (2, 1), 4: (1, 1), 3: (1, 2)}   # bit: (in series, in parallel)
FINE_WIDTH = 5.73           # um, res_high_po_5p73, bits 0 to 2
FINE_LENGTHS = {2: 16.30, 1: 7.58, 0: 3.22}                    # um
STEP = 1.0e-3               # relative to R2 at mid-code, the designed step
UNIT_COUNT = sum(series * parallel for series, parallel in SEGMENT_UNITS.values())

# the procedure's aim: VREF at 27 C and 1.8 V that centres the nominal tt drift curve's
# box (-40 to 125 C) on 0.6 V; from the drift bench's curve at tt, schematic
TARGET_27C = 0.60102        # V

# a map check: every code's step within half a step of the map's mean step
DNL_LIMIT = 0.5             # steps
MEAN_STEP_LIMIT = 0.2       # relative departure of the mean step from STEP


class TrimMapError(Exception):
    """A code map that is not a binary trim."""


@dataclass
class TrimFits:
    """The trim's devices at one supply, each fitted from a block simulation.

    pieces: per drawn width (um), the head (ohm) and the body (ohm per um of drawn
      length) as (value at 30 C, tc1, tc2), so that R = head + body * L.
    shunt_temps: temperature grid (C) of the switch's fits.
    on_resistance: the switch's channel resistance with its gate at the supply (ohm).
    off_resistance: the switch's drain-to-source resistance with its gate at vss (ohm).
    """
    pieces: dict
    shunt_temps: np.ndarray
    on_resistance: np.ndarray
    off_resistance: np.ndarray


def bits(code):
    """The code's bits, bit 0 first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [(code >> k) & 1 for k in range(BITS)]


def bit_array(code, bit):
    """One bit of a code or of an array of codes, as 0 or 1."""
    code = np.asarray(code)
    if np.any(code < 0) or np.any(code >= CODES):
        raise ValueError(f"trim codes must lie within 0 to {CODES - 1}")
    return (code >> bit) & 1


def _quadratic(fit, temp):
    value, tc1, tc2 = fit
    dt = np.asarray(temp, dtype=float) - 30.0
    return value * (1 + tc1 * dt + tc2 * dt * dt)


def piece(trim_fits, width, length, temp):
    """One piece's resistance (ohm) at a temperature: head plus body times length."""
    fit = trim_fits.pieces[width]
    return _quadratic(fit["head"], temp) + _quadratic(fit["body"], temp) * length


def segments(trim_fits, temp, unit_errors=0.0, fine_errors=0.0):
    """The seven segments' resistances (ohm), bit 0 first.

    unit_errors: relative errors of the nine 2p85 units along the last axis, bit 6's
    four first, then bit 5's two, bit 4's one and bit 3's two; fine_errors: those of
    the 5p73 pieces of bits 2, 1 and 0. A scalar is one error for all.
    """
    unit = piece(trim_fits, UNIT_WIDTH, UNIT_LENGTH, temp)
    unit_errors = np.asarray(unit_errors, dtype=float)
    fine_errors = np.asarray(fine_errors, dtype=float)
    if unit_errors.ndim:
        if unit_errors.shape[-1] != UNIT_COUNT:
            raise ValueError(f"{unit_errors.shape[-1]} errors for the trim's {UNIT_COUNT} units")
        units = [unit * (1 + unit_errors[..., k]) for k in range(UNIT_COUNT)]
    else:
        units = [unit * (1 + unit_errors)] * UNIT_COUNT
    if fine_errors.ndim:
        if fine_errors.shape[-1] != len(FINE_LENGTHS):
            raise ValueError(f"{fine_errors.shape[-1]} errors for the trim's {len(FINE_LENGTHS)} fine pieces")
        fine = [fine_errors[..., k] for k in range(len(FINE_LENGTHS))]
    else:
        fine = [fine_errors] * len(FINE_LENGTHS)

    result = {}
    first = 0
    for bit in sorted(SEGMENT_UNITS, reverse=True):
        series, parallel = SEGMENT_UNITS[bit]
        group = units[first:first + series * parallel]
        first += series * parallel
        strings = [sum(group[p * series:(p + 1) * series]) for p in range(parallel)]
        result[bit] = 1 / sum(1 / s for s in strings)
    for k, bit in enumerate(sorted(FINE_LENGTHS, reverse=True)):
        result[bit] = piece(trim_fits, FINE_WIDTH, FINE_LENGTHS[bit], temp) * (1 + fine[k])
    return [result[bit] for bit in range(BITS)]


def parallel(a, b):
    return a * b / (a + b)


def resistance_of(segment_values, on, off, code):
    """R_trim (ohm) of a code from its segments (bit 0 first) and the switch's on and off
    resistances: a low bit's segment is shunted by the switch's channel, a high bit's by
    its leakage."""
    total = 0.0
    for bit, segment in enumerate(segment_values):
        total = total + np.where(bit_array(code, bit) == 1, parallel(segment, off), parallel(segment, on))
    return total


def switch(trim_fits, temp):
    """The switch's on and off resistances (ohm) at a temperature."""
    on = np.interp(temp, trim_fits.shunt_temps, trim_fits.on_resistance)
    off = np.exp(np.interp(temp, trim_fits.shunt_temps, np.log(trim_fits.off_resistance)))
    return on, off


def resistance(trim_fits, temp, code=MID_CODE, unit_errors=0.0, fine_errors=0.0):
    """R_trim (ohm) at a code (or an array of codes) and a temperature."""
    on, off = switch(trim_fits, temp)
    return resistance_of(segments(trim_fits, temp, unit_errors, fine_errors), on, off, code)


def ideal_ratio(code):
    """R2(code) / R2(64) with every step exactly STEP."""
    return 1.0 + STEP * (code - MID_CODE)


def table_ratio(ratios):
    """A code map given as one ratio per code, as the callable that procedure takes."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (CODES,) or not np.all(np.isfinite(ratios)):
        raise TrimMapError(f"a code map needs {CODES} finite ratios, got shape {ratios.shape}")
    return lambda code: float(ratios[code])


def map_steps(ratios):
    """Each code's step from the one below, in designed steps."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (CODES,) or not np.all(np.isfinite(ratios)):
        raise TrimMapError(f"a code map needs {CODES} finite ratios, got shape {ratios.shape}")
    return np.diff(ratios / ratios[MID_CODE]) / STEP


def check_map(ratios):
    """The map's worst step error (steps) and its code; raises TrimMapError for a map that
    is not a binary trim (a bit out of order or of the wrong weight)."""
    steps = map_steps(ratios)
    mean = np.mean(steps)
    if abs(mean - 1) > MEAN_STEP_LIMIT:
        raise TrimMapError(f"mean step {mean:.3f} designed steps, not within {MEAN_STEP_LIMIT:g} of one")
    dnl = steps / mean - 1
    worst = int(np.argmax(np.abs(dnl)))
    if abs(dnl[worst]) > DNL_LIMIT:
        raise TrimMapError(f"code {worst} to {worst + 1} steps {steps[worst]:+.3f} designed steps: "
                           f"not a binary trim")
    return float(dnl[worst]), worst + 1


def map_error(model, transistors):
    """Largest |model - transistors| of VREF(code) / VREF(64) - 1, in designed steps, and its code."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != (CODES,) or transistors.shape != (CODES,):
        raise TrimMapError(f"both maps need {CODES} codes, got {model.size} and {transistors.size}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise TrimMapError("a map holds a value that is not finite")
    error = np.abs(model / model[MID_CODE] - transistors / transistors[MID_CODE]) / STEP
    code = int(np.argmax(error))
    return float(error[code]), code


def first_guess(v_mid, target=TARGET_27C, ratio=ideal_ratio):
    """The code whose mapped VREF, from the mid-code reading, lies nearest the target."""
    mapped = [v_mid * ratio(code) / ratio(MID_CODE) for code in range(CODES)]
    return int(np.argmin(np.abs(np.array(mapped) - target)))


def procedure(read, target=TARGET_27C, ratio=ideal_ratio):
    """Production trim at 27 C and 1.8 V.

    read(code) returns VREF at that code; ratio(code) is the code map, R2(code) relative to
    any fixed R2. Read at mid-code, set the code that the map asks for, re-read; if that is
    more than half a step from the target, step one code towards it, re-read, and keep the
    nearer of the two. Returns (code, VREF at the code, list of (code, VREF) read).
    """
    readings = [(MID_CODE, read(MID_CODE))]
    code = first_guess(readings[0][1], target, ratio)
    if code != MID_CODE:
        readings.append((code, read(code)))
    vref = readings[-1][1]
    if abs(vref - target) > 0.5 * STEP * target:
        other = code + (1 if vref < target else -1)
        if 0 <= other < CODES:
            readings.append((other, read(other)))
            if abs(readings[-1][1] - target) < abs(vref - target):
                code, vref = readings[-1]
    return code, vref, readings
