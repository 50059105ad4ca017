#!/usr/bin/env python3
# visbgr model bench
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import core
import fits as fitting
import trim
from fits import FitError

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"

TEMPS = "-40 125 5"                 # C, the transistors' sweep and every block's
YIELD_TEMPS = (-40.0, 125.0)        # C, the yield rows' two temperatures
YIELD_VDD = 1.62                    # V, the yield rows' supply
MISMATCH_TEMPS = (-40.0, 27.0, 125.0)   # C, the mismatch samples' temperatures
SUPPLIES = (1.62, 1.8, 1.98)        # V, the specification's supply range and its middle
TRIM_VDD = 1.8                      # V, the production trim's supply
TRIM_TEMP = 27.0                    # C
BOX_VDD = (1.62, 1.98)              # V, the trimmed box's supplies
PARALLEL_RUNS = 3                   # ngspice runs at once, one thread each
PNP_CURRENTS = [0.02e-6, 0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 4e-6]
PNP_SAMPLE_CURRENT = 1e-6           # A, about Q1's
MIRROR_CURRENT = 2.35e-6            # A, the branch current at tt
# M3's drain sweep (V): it stops short of 1 V, where M3 leaves saturation at 1.62 V and
# 125 C too sharply for the polynomial, which then misses the slope at VREF twofold
MIRROR_DRAINS = "0.3 0.9 0.05"
SEEDS = range(1, 31)                # mismatch samples of the blocks
ESTIMATE_SAMPLES = 5000
ESTIMATE_SEED = 20261225
TRIM_SEED = 20261226
NOISE_BAND = (0.1, 10e3)            # Hz
VREF_TARGET = 0.6                   # V
GRADIENT = 1e-3                     # relative, across the resistor array
NOISE_FILES = (".dat", "_noise.dat")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LENGTHS = [core.UNIT_LENGTH, core.R0_PIECE_LENGTH, core.R2_PIECE_LENGTH]
COARSE_LENGTHS = [trim.UNIT_LENGTH / 2, trim.UNIT_LENGTH, trim.UNIT_LENGTH * 2]
FINE_LENGTHS = [trim.FINE_LENGTHS[2], trim.FINE_LENGTHS[1], trim.FINE_LENGTHS[0], trim.FINE_LENGTHS[2] * 2]
PIECES = [(trim.UNIT_WIDTH, length) for length in COARSE_LENGTHS] + [(trim.FINE_WIDTH, length) for length in FINE_LENGTHS]
SHUNT_OFF_DRAIN = 0.04              # V, about bit 6's segment at the branch current


class SimulationError(Exception):
    """An ngspice run failed or wrote no output."""


def _replace_line(text, header, start, line):
    """Replace the one line that begins with `start` (a value may follow) by `line`."""
    text, count = re.subn(rf"^{re.escape(start)}\S*[ \t]*$", line, text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{header}: expected one '{start}' line, found {count}")
    return text


def header_text(header, vdd, seed=None):
    """The run's model header at another supply, with mismatch on for a seed."""
    text = _replace_line(Path(header).read_text(), header, ".param vdd=", f".param vdd={vdd}")
    if seed is not None:
        text = _replace_line(text, header, ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = _replace_line(text, header, ".option seed=", f".option seed={seed}")
    return text


class Runner:
    """Fills deck templates into the run folder and runs ngspice on one thread."""

    def __init__(self, header, netlist, folder):
        self.header_path = header
        self.netlist = netlist
        self.folder = Path(folder)
        (self.folder / "spice").mkdir(parents=True, exist_ok=True)
        (self.folder / "spice" / ".spiceinit").write_text(SPICEINIT)
        self.headers = set()

    def header(self, vdd, seed=None):
        """A header file's name; written once, before any run reads it."""
        name = f"header_{vdd:g}" + ("" if seed is None else f"_seed{seed}") + ".spice"
        path = self.folder / name
        if name not in self.headers:
            path.write_text(header_text(self.header_path, vdd, seed))
            self.headers.add(name)
        return name

    def run(self, deck, out, files=(".dat",), **fields):
        """Run one deck; returns the paths of the files it must write, named out + suffix."""
        outputs = [self.folder / f"{out}{suffix}" for suffix in files]
        for path in outputs:
            path.unlink(missing_ok=True)
        text = (DECKS / f"{deck}.sp").read_text().format(netlist=self.netlist, cells=ROOT / "cells",
                                                         out=out, **fields)
        (self.folder / f"{out}.sp").write_text(text)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder / "spice"), OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", f"{out}.sp"], cwd=self.folder, env=env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{out}.log").write_text(log)
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        if result.returncode or errors:
            raise SimulationError(f"{out}.sp: ngspice exit {result.returncode}, {errors[:2]}")
        for path in outputs:
            if not path.is_file():
                raise SimulationError(f"{out}.sp: wrote no {path.name}")
        print(f"model: ran {out}.sp", flush=True)
        return outputs

    def run_all(self, jobs):
        """Run (deck, out, fields) jobs, PARALLEL_RUNS at once; their outputs in order.
        Every header must exist before, so call header() while making the jobs."""
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            futures = [pool.submit(self.run, deck, out, **fields) for deck, out, fields in jobs]
            return [future.result() for future in futures]


def noise_lines(probe, source, spectrum, out):
    """Control lines of a .noise run over the noise band, its spectrum written to out_noise.dat."""
    return (f"op\nnoise {probe} {source} dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
            f"setplot noise1\nwrdata {out}_noise.dat {spectrum}")


def against_temp(temps, values, name):
    """Deck fields name0, name1, name2: a quadratic in (T - 27 C) for a temperature source."""
    c2, c1, c0 = np.polyfit(np.asarray(temps) - 27.0, values, 2)
    return {f"{name}0": c0, f"{name}1": c1, f"{name}2": c2}


def fit_blocks(runner, corner_vdd, temps):
    """Nominal block runs; one set of fits for each supply (the corner's and SUPPLIES).

    The whole circuit's temperature sweep runs beside the first blocks; its VREF is returned."""
    supplies = sorted({corner_vdd, *SUPPLIES})
    header = runner.header(corner_vdd)
    for vdd in supplies:
        runner.header(vdd)
    shunt_supplies = dict(zip(("supply1", "supply2", "supply3"), SUPPLIES))
    first = [
        ("vref", "vref", dict(header=header, vdd=corner_vdd, temps=TEMPS)),
        ("pnp", "pnp", dict(header=header, temps=TEMPS, currents=" ".join(f"{c:g}" for c in PNP_CURRENTS))),
        ("res", "res", dict(header=header, temps=TEMPS, unit_length=LENGTHS[0], r0_piece_length=LENGTHS[1],
                            r2_piece_length=LENGTHS[2])),
        ("pieces", "pieces", dict(header=header, temps=TEMPS,
                                  **{f"coarse{k}": length for k, length in enumerate(COARSE_LENGTHS, 1)},
                                  **{f"fine{k}": length for k, length in enumerate(FINE_LENGTHS, 1)})),
        ("shunt", "shunt", dict(header=header, temps=TEMPS, current=f"{MIRROR_CURRENT:g}",
                                off_drain=SHUNT_OFF_DRAIN, **shunt_supplies)),
    ]
    for vdd in supplies:
        out = f"mirror_{vdd:g}"
        at_corner = vdd == corner_vdd
        first.append(("mirror", out, dict(
            files=NOISE_FILES if at_corner else (".dat",), header=runner.header(vdd), vdd=vdd, temps=TEMPS,
            current=f"{MIRROR_CURRENT:g}", drain=0.6, drains=MIRROR_DRAINS,
            noise=noise_lines("v(sense)", "iref", "onoise_spectrum", out) if at_corner else "")))
    (vref,), (pnp,), (res,), (pieces,), (shunt,), *mirrors = runner.run_all(first)
    transistors = fitting.read_vref(vref, temps)

    pnp_coeffs = fitting.fit_pnp(pnp, PNP_CURRENTS, temps)
    resistors = fitting.fit_resistors(res, LENGTHS)
    trim_pieces = fitting.fit_pieces(pieces, PIECES)
    on, off = fitting.fit_shunt(shunt, SUPPLIES, temps, MIRROR_CURRENT, SHUNT_OFF_DRAIN)
    if corner_vdd not in on:
        raise FitError(f"the switch was fitted at {list(SUPPLIES)} V, not at the corner's {corner_vdd:g} V")

    # taps' common mode for the amplifier fixture
    tap = core.TAP_RATIO * np.polyval(pnp_coeffs.T, np.log(PNP_SAMPLE_CURRENT / 1e-6))
    common = against_temp(temps, tap, "cm")

    noise, fixtures, mirror_fits, amps = {}, {}, {}, []
    for vdd, paths in zip(supplies, mirrors):
        mirror_fits[vdd] = fitting.fit_mirror(paths[0], len(temps))
        if vdd == corner_vdd:
            noise["mirror"] = fitting.fit_noise(paths[1])
        fixtures[vdd] = {**common, **against_temp(temps, mirror_fits[vdd][1], "out")}
        out = f"amp_{vdd:g}"
        amps.append(("amp", out, dict(
            files=NOISE_FILES if vdd == corner_vdd else (".dat",), header=runner.header(vdd), vdd=vdd, temps=TEMPS,
            noise=noise_lines("v(out)", "vsig", "inoise_spectrum", out) if vdd == corner_vdd else "",
            **fixtures[vdd])))

    fits = {}
    for vdd, paths in zip(supplies, runner.run_all(amps)):
        offset = fitting.fit_offset(paths[0], temps)
        if vdd == corner_vdd:
            noise["amp"] = fitting.fit_noise(paths[1])
        trim_fits = trim.TrimFits(trim_pieces, temps, on[vdd], off)
        fits[vdd] = core.Fits(temps, pnp_coeffs, resistors, temps, mirror_fits[vdd][0], temps, offset, trim_fits)
    return transistors, fits, noise, fixtures, {vdd: mirror_fits[vdd][1] for vdd in supplies}


def mismatch_jobs(runner, fixture):
    """Seeded runs of every block at the yield supply, one a seed."""
    return [("mismatch", f"mismatch_{seed}", dict(
        header=runner.header(YIELD_VDD, seed), vdd=YIELD_VDD, temps=" ".join(f"{t:g}" for t in MISMATCH_TEMPS),
        current=f"{MIRROR_CURRENT:g}", drain=0.6, unit_length=LENGTHS[0], r0_piece_length=LENGTHS[1],
        r2_piece_length=LENGTHS[2], trim_unit_length=trim.UNIT_LENGTH,
        fine1=FINE_LENGTHS[0], fine2=FINE_LENGTHS[1], fine3=FINE_LENGTHS[2],
        pnp_current=f"{PNP_SAMPLE_CURRENT:g}", **fixture)) for seed in SEEDS]


def mismatch_sigmas(paths):
    """Sigmas of every block's mismatch, from the seeded runs' files."""
    temps = np.array(MISMATCH_TEMPS)
    samples = [fitting.read_mismatch(path, temps) for path in paths]
    return temps, fitting.fit_mismatch(samples, temps)


def random_dies(sigmas, index, count, rng):
    """Every device's error drawn from its fitted sigma, `count` dies at temperature `index`."""
    def normal(sigma, *units):
        return sigma * rng.standard_normal((count, *units))

    unit, pnp, mirror = sigmas["unit"], sigmas["pnp"][index], sigmas["mirror"][index]
    return core.Mismatch(
        vos=normal(sigmas["vos"][index]),
        r1a_top=normal(unit, core.R1_TOP_UNITS), r1a_bottom=normal(unit, core.R1_BOTTOM_UNITS),
        r1b_top=normal(unit, core.R1_TOP_UNITS), r1b_bottom=normal(unit, core.R1_BOTTOM_UNITS),
        r0_units=normal(unit, core.R0_UNITS), r0_piece=normal(sigmas["r0_piece"], 1),
        r2_units=normal(unit, core.R2_UNITS), r2_piece=normal(sigmas["r2_piece"], 1),
        q1=normal(pnp), q2=normal(pnp) / np.sqrt(core.PNP_RATIO),
        m1=normal(mirror), m2=normal(mirror), m3=normal(mirror),
        trim_units=normal(sigmas["trim_unit"], trim.UNIT_COUNT),
        trim_fine=normal(1.0, len(trim.FINE_LENGTHS)) * np.asarray(sigmas["trim_fine"]))


# dies that keep their mismatch
DEVIATE_SHAPES = {"vos": (), "r1a_top": (core.R1_TOP_UNITS,), "r1a_bottom": (core.R1_BOTTOM_UNITS,),
                  "r1b_top": (core.R1_TOP_UNITS,), "r1b_bottom": (core.R1_BOTTOM_UNITS,),
                  "r0_units": (core.R0_UNITS,), "r0_piece": (1,), "r2_units": (core.R2_UNITS,), "r2_piece": (1,),
                  "q1": (), "q2": (), "m1": (), "m2": (), "m3": (),
                  "trim_units": (trim.UNIT_COUNT,), "trim_fine": (len(trim.FINE_LENGTHS),)}


def die_deviates(count, rng):
    """Each device's standard normal deviate, drawn once per die."""
    return {name: rng.standard_normal((count, *shape)) for name, shape in DEVIATE_SHAPES.items()}


def die_sigmas(sigmas, temps, temp):
    """Each device's sigma at one temperature, interpolated between the sampled ones."""
    def at(values):
        return float(np.interp(temp, temps, values))

    unit, mirror, pnp = sigmas["unit"], at(sigmas["mirror"]), at(sigmas["pnp"])
    return {"vos": at(sigmas["vos"]), "r1a_top": unit, "r1a_bottom": unit, "r1b_top": unit, "r1b_bottom": unit,
            "r0_units": unit, "r0_piece": sigmas["r0_piece"], "r2_units": unit, "r2_piece": sigmas["r2_piece"],
            "q1": pnp, "q2": pnp / np.sqrt(core.PNP_RATIO), "m1": mirror, "m2": mirror, "m3": mirror,
            "trim_units": sigmas["trim_unit"], "trim_fine": np.asarray(sigmas["trim_fine"], dtype=float)}


def dies_at(deviates, sigmas, temps, temp, r0_scale=1.0):
    """The same dies at another temperature: each deviate times its sigma there. R0 may be
    scaled, one factor per die, as an R0 trim would."""
    scale = die_sigmas(sigmas, temps, temp)
    errors = {name: deviates[name] * scale[name] for name in DEVIATE_SHAPES}
    r0_scale = np.asarray(r0_scale, dtype=float)
    if r0_scale.ndim:
        r0_scale = r0_scale[:, None]
    errors["r0_units"] = (1 + errors["r0_units"]) * r0_scale - 1
    errors["r0_piece"] = (1 + errors["r0_piece"]) * r0_scale - 1
    return core.Mismatch(**errors)


def trim_dies(fits, deviates, sigmas, temps, target, ratio):
    """Each die's code from trim.procedure at TRIM_TEMP and TRIM_VDD, reading its own VREF."""
    table = core.vref_codes(fits[TRIM_VDD], TRIM_TEMP, dies_at(deviates, sigmas, temps, TRIM_TEMP))
    codes = np.empty(len(table), dtype=int)
    reads = 0
    for die, row in enumerate(table):
        codes[die], _, readings = trim.procedure(lambda code: row[code], target, ratio)
        reads += len(readings)
    return codes, table[np.arange(len(table)), codes], reads / len(table)


R0_SCALE_RANGE = (0.7, 1.4)
R0_BISECTIONS = 40


def r0_trim(fits, deviates, sigmas, temps, target):
    """Each die's R0 factor that puts VREF at the target at TRIM_TEMP and TRIM_VDD, trim at
    mid-code. VREF falls as R0 grows (its PTAT share is R2/R0 VT ln 8)."""
    count = len(deviates["vos"])
    low = np.full(count, R0_SCALE_RANGE[0])
    high = np.full(count, R0_SCALE_RANGE[1])

    def vref(scale):
        return core.solve(fits[TRIM_VDD], TRIM_TEMP, dies_at(deviates, sigmas, temps, TRIM_TEMP, scale))["vref"]

    if np.any(vref(low) < target) or np.any(vref(high) > target):
        raise FitError(f"an R0 factor within {R0_SCALE_RANGE} cannot reach {target:g} V on some die")
    for _ in range(R0_BISECTIONS):
        middle = 0.5 * (low + high)
        above = vref(middle) > target
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def box_error(fits, deviates, sigmas, temps, box_temps, code=trim.MID_CODE, r0_scale=1.0):
    """Each die's largest |VREF / 0.6 V - 1| over the temperatures and BOX_VDD."""
    worst = 0.0
    for vdd in BOX_VDD:
        for temp in box_temps:
            draw = dies_at(deviates, sigmas, temps, temp, r0_scale)
            vref = core.solve(fits[vdd], temp, draw, code)["vref"]
            worst = np.maximum(worst, np.abs(vref / VREF_TARGET - 1))
    return worst


def centring_vref(fits, temps):
    """VREF at TRIM_TEMP that centres the nominal curve's box (at TRIM_VDD) on 0.6 V."""
    curve = core.vref_curve(fits[TRIM_VDD], temps)
    centre = 0.5 * (curve.max() + curve.min())
    return core.solve(fits[TRIM_VDD], TRIM_TEMP)["vref"] * VREF_TARGET / centre


def sensitivities(fits, temp, step=1e-5):
    """dVREF per volt of input offset and of VEB shift in each branch, and per unit error of each mirror string."""
    base = core.solve(fits, temp)["vref"]
    return {name: (core.solve(fits, temp, core.Mismatch(**{name: step}))["vref"] - base) / step
            for name in ("vos", "q1", "q2", "m1", "m2", "m3")}


PNP_NOISE_UNITS = ("q1", "q2")


def pnp_noise_jobs(runner, fits, vdd, temp):
    """VEB noise runs of a Q1 unit and of a Q2 unit, each at its current in the model's working point."""
    point = core.solve(fits, temp)
    currents = {"q1": point["iq1"], "q2": point["iq2"] / core.PNP_RATIO}
    return [("pnp_noise", f"pnp_{name}", dict(
        files=("_noise.dat",), header=runner.header(vdd), current=f"{currents[name]:.6g}",
        f_low=f"{NOISE_BAND[0]:g}", f_high=f"{NOISE_BAND[1]:g}")) for name in PNP_NOISE_UNITS]


def noise_estimate(fits, temp, noise):
    """Output noise densities (V^2/Hz) against frequency, one per source group, from the
    fitted densities of the amplifier, the mirror strings and the pnp units, and the
    resistors' thermal noise."""
    point = core.solve(fits, temp)
    gains = sensitivities(fits, temp)
    kt4 = 4 * core.BOLTZMANN * (temp + core.KELVIN)
    r1_top = core.R1_TOP_UNITS * core.resistance(fits, core.UNIT_LENGTH, temp)
    tap_resistance = r1_top * (point["r1"] - r1_top) / point["r1"]
    string_power = 1 / (2 * point["current"] ** 2)

    def densities(freq):
        mirror = fitting.noise_density(noise["mirror"], freq) * string_power
        return {
            "amplifier": gains["vos"] ** 2 * fitting.noise_density(noise["amp"], freq),
            "pnp": (gains["q1"] ** 2 * fitting.noise_density(noise["q1"], freq)
                    + gains["q2"] ** 2 * fitting.noise_density(noise["q2"], freq) / core.PNP_RATIO),
            "mirror": (gains["m1"] ** 2 + gains["m2"] ** 2 + gains["m3"] ** 2) * mirror,
            "resistors": (gains["vos"] ** 2 * 2 * kt4 * tap_resistance + gains["q2"] ** 2 * kt4 * point["r0"]
                          + kt4 * point["r2"]) * np.ones_like(freq, dtype=float),
        }
    return densities, gains


def code_map_job(runner, fits, corner_vdd, corner_temp, pg):
    """The whole circuit at every code, at the corner's supply and temperature."""
    point = core.solve(fits, corner_temp)
    return ("codes", "codes", dict(header=runner.header(corner_vdd), vdd=corner_vdd, temp=f"{corner_temp:g}",
                                   vref=f"{float(point['vref']):.4f}", na=f"{float(point['na']):.4f}",
                                   nb=f"{float(point['nb']):.4f}", pg=f"{pg:.4f}"))


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"model: not run by signoff: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    runner = Runner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    temps = fitting.read_temperatures(TEMPS)

    try:
        # transistors and blocks
        transistors, fits, noise, fixtures, pg = fit_blocks(runner, corner_vdd, temps)

        # transistors over the codes, beside the mismatch and noise runs
        corner_pg = float(np.interp(corner_temp, temps, pg[corner_vdd]))
        jobs = [code_map_job(runner, fits[corner_vdd], corner_vdd, corner_temp, corner_pg),
                *pnp_noise_jobs(runner, fits[corner_vdd], corner_vdd, corner_temp),
                *mismatch_jobs(runner, fixtures[YIELD_VDD])]
        (codes,), *outputs = runner.run_all(jobs)
        code_vref = fitting.read_codes(codes, corner_temp, trim.CODES)
        for name, (path,) in zip(PNP_NOISE_UNITS, outputs):
            noise[name] = fitting.fit_noise(path)
        mismatch_temps, sigmas = mismatch_sigmas(path for path, in outputs[len(PNP_NOISE_UNITS):])
    except (SimulationError, FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # agreement
    model = core.vref_curve(fits[corner_vdd], temps)
    error, index = fitting.worst_error(model, transistors)
    with open(runner.folder / "model.dat", "w") as f:
        for row in zip(temps, transistors, model):
            f.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    print(f"model: largest |model - transistors| at {temps[index]:g} C: "
          f"model {model[index]:.5f} V, transistors {transistors[index]:.5f} V")
    print(f"err_mv = {error * 1e3:.4f}")

    # code map: the model's against the transistors', at the corner
    try:
        model_codes = core.vref_codes(fits[corner_vdd], corner_temp)
        map_error, worst_code = trim.map_error(model_codes, code_vref)
        dnl, dnl_code = trim.check_map(core.trim_map(fits[corner_vdd], corner_temp))
    except trim.TrimMapError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(runner.folder / "trim_map.dat", "w") as f:
        for code, row in enumerate(zip(code_vref, model_codes)):
            f.write(f"{code} " + " ".join(f"{x:.10e}" for x in row) + "\n")
    ranges = {name: (values[0] / values[trim.MID_CODE] - 1, values[-1] / values[trim.MID_CODE] - 1)
              for name, values in (("transistors", code_vref), ("model", model_codes))}
    print(f"model: code map at {corner_temp:g} C, {corner_vdd:g} V: worst at code {worst_code}, "
          f"model {model_codes[worst_code] / model_codes[trim.MID_CODE]:.6f}, "
          f"transistors {code_vref[worst_code] / code_vref[trim.MID_CODE]:.6f} of mid-code; "
          f"model's largest step error {dnl:+.3f} steps into code {dnl_code}")
    print(f"trim_map_err_steps = {map_error:.4f}")
    print(f"trim_range_low_pct = {ranges['transistors'][0] * 100:.4f}")
    print(f"trim_range_high_pct = {ranges['transistors'][1] * 100:.4f}")
    print(f"trim_range_low_pct_model = {ranges['model'][0] * 100:.4f}")
    print(f"trim_range_high_pct_model = {ranges['model'][1] * 100:.4f}")

    # resistor array: a 0.1 % sheet gradient across it, at the drawn centroids
    shifts = np.array([core.gradient_shift(fits[corner_vdd], t, GRADIENT) for t in temps])
    worst = np.unravel_index(np.argmax(np.abs(shifts)), shifts.shape)
    print(f"model: a {GRADIENT * 100:g} % gradient across the array in {'xy'[worst[1]]} moves VREF by "
          f"{shifts[worst] * 1e3:+.4f} mV at {temps[worst[0]]:g} C")
    print(f"gradient_shift_mv = {np.max(np.abs(shifts)) * 1e3:.4f}")

    # estimates: yield at the yield rows' supply and temperatures
    rng = np.random.default_rng(ESTIMATE_SEED)
    columns = []
    for temp in YIELD_TEMPS:
        index = int(np.flatnonzero(mismatch_temps == temp)[0])
        dies = random_dies(sigmas, index, ESTIMATE_SAMPLES, rng)
        vref = core.solve(fits[YIELD_VDD], temp, dies)["vref"]
        columns.append(vref)
        name = "cold" if temp < 27 else "hot"
        print(f"model: at {temp:g} C, {YIELD_VDD:g} V: amplifier offset sigma {sigmas['vos'][index] * 1e3:.3f} mV, "
              f"mirror string sigma {sigmas['mirror'][index] * 100:.3f} %, pnp VEB sigma {sigmas['pnp'][index] * 1e3:.3f} mV")
        print(f"vref_mean_est_{name} = {np.mean(vref):.6f}")
        print(f"vref_sigma_mv_est_{name} = {np.std(vref, ddof=1) * 1e3:.4f}")
        print(f"yield_5pct_est_{name} = {fitting.fraction_within(vref, VREF_TARGET, 0.05):.4f}")
        print(f"yield_3pct_est_{name} = {fitting.fraction_within(vref, VREF_TARGET, 0.03):.4f}")
    np.savetxt(runner.folder / "model_samples.dat", np.column_stack(columns), fmt="%.8e")

    # estimates: trimmed dies over the temperature and supply box
    print(f"model: trimming {ESTIMATE_SAMPLES} model dies at {TRIM_TEMP:g} C, {TRIM_VDD:g} V, "
          f"trim unit sigma {sigmas['trim_unit'] * 100:.3f} %")
    target = trim.TARGET_27C
    ratio = trim.table_ratio(core.trim_map(fits[TRIM_VDD], TRIM_TEMP))
    deviates = die_deviates(ESTIMATE_SAMPLES, np.random.default_rng(TRIM_SEED))
    try:
        codes, trimmed, reads = trim_dies(fits, deviates, sigmas, mismatch_temps, target, ratio)
        scales = r0_trim(fits, deviates, sigmas, mismatch_temps, target)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    r2_trim = box_error(fits, deviates, sigmas, mismatch_temps, temps, code=codes)
    r0_only = box_error(fits, deviates, sigmas, mismatch_temps, temps, r0_scale=scales)
    np.savetxt(runner.folder / "trim_samples.dat", np.column_stack([codes, trimmed, r2_trim, scales, r0_only]),
               fmt="%.8e")
    print(f"model: codes {codes.min()} to {codes.max()}, {np.mean((codes == 0) | (codes == trim.CODES - 1)) * 100:.2f} % "
          f"at an end, {reads:.2f} reads a die; at 27 C the trimmed dies lie within "
          f"{np.max(np.abs(trimmed / target - 1)) * 100:.3f} % of the target; R0 factors "
          f"{scales.min():.4f} to {scales.max():.4f}")
    print(f"trim_target_v = {target:.5f}")
    print(f"trim_centre_27c_v_est = {centring_vref(fits, temps):.5f}")
    print(f"trim_in1pct_est = {np.mean(r2_trim <= 0.01):.4f}")
    print(f"trim_in0p5pct_est = {np.mean(r2_trim <= 0.005):.4f}")
    print(f"trim_worst_pct_est = {np.max(r2_trim) * 100:.4f}")
    print(f"r0trim_in1pct_est = {np.mean(r0_only <= 0.01):.4f}")
    print(f"r0trim_in0p5pct_est = {np.mean(r0_only <= 0.005):.4f}")

    # estimates: noise at the corner
    densities, gains = noise_estimate(fits[corner_vdd], corner_temp, noise)
    at_1k = densities(np.array(1e3))
    freq = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 2000)
    band = sum(densities(freq).values())
    print("model: noise at 1 kHz by source, uV/rtHz: "
          + ", ".join(f"{name} {np.sqrt(value) * 1e6:.3f}" for name, value in at_1k.items()))
    print(f"offset_gain_est = {gains['vos']:.4f}")
    print(f"vn_1k_uv_est = {np.sqrt(sum(at_1k.values())) * 1e6:.4f}")
    print(f"noise_uv_est = {np.sqrt(np.trapezoid(band, freq)) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
