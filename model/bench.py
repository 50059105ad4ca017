#!/usr/bin/env python3
# visbgr model bench
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import core
import fits as fitting
from fits import FitError

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"

TEMPS = "-40 125 5"                 # C, the transistors' sweep and every block's
YIELD_TEMPS = "-40 125 165"         # C, the yield rows' two temperatures
YIELD_VDD = 1.62                    # V, the yield rows' supply
PNP_CURRENTS = [0.02e-6, 0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 4e-6]
PNP_SAMPLE_CURRENT = 1e-6           # A, about Q1's
MIRROR_CURRENT = 2.35e-6            # A, the branch current at tt
MIRROR_DRAINS = "0.3 1.0 0.05"      # V, M3's drain sweep
SEEDS = range(1, 31)                # mismatch samples of the blocks
ESTIMATE_SAMPLES = 5000
ESTIMATE_SEED = 20261225
NOISE_BAND = (0.1, 10e3)            # Hz
VREF_TARGET = 0.6                   # V
GRADIENT = 1e-3                     # relative, across the resistor array
NOISE_FILES = (".dat", "_noise.dat")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LENGTHS = [core.UNIT_LENGTH, core.R0_PIECE_LENGTH, core.R2_PIECE_LENGTH]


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

    def header(self, vdd, seed=None):
        name = f"header_{vdd:g}" + ("" if seed is None else f"_seed{seed}") + ".spice"
        (self.folder / name).write_text(header_text(self.header_path, vdd, seed))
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
        print(f"model: ran {out}.sp")
        return outputs


def noise_lines(probe, source, spectrum, out):
    """Control lines of a .noise run over the noise band, its spectrum written to out_noise.dat."""
    return (f"op\nnoise {probe} {source} dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
            f"setplot noise1\nwrdata {out}_noise.dat {spectrum}")


def against_temp(temps, values, name):
    """Deck fields name0, name1, name2: a quadratic in (T - 27 C) for a temperature source."""
    c2, c1, c0 = np.polyfit(np.asarray(temps) - 27.0, values, 2)
    return {f"{name}0": c0, f"{name}1": c1, f"{name}2": c2}


def fit_blocks(runner, corner_vdd, temps):
    """Nominal block runs; one set of fits for each supply (the corner's and the yield rows')."""
    header = runner.header(corner_vdd)
    pnp, = runner.run("pnp", "pnp", header=header, temps=TEMPS,
                      currents=" ".join(f"{c:g}" for c in PNP_CURRENTS))
    pnp_coeffs = fitting.fit_pnp(pnp, PNP_CURRENTS, temps)

    res, = runner.run("res", "res", header=header, temps=TEMPS, unit_length=LENGTHS[0],
                      r0_piece_length=LENGTHS[1], r2_piece_length=LENGTHS[2])
    resistors = fitting.fit_resistors(res, LENGTHS)

    # taps' common mode for the amplifier fixture
    tap = core.TAP_RATIO * np.polyval(pnp_coeffs.T, np.log(PNP_SAMPLE_CURRENT / 1e-6))
    common = against_temp(temps, tap, "cm")

    fits, noise, fixtures = {}, {}, {}
    for vdd in sorted({corner_vdd, YIELD_VDD}):
        at_corner = vdd == corner_vdd
        out = f"mirror_{vdd:g}"
        paths = runner.run("mirror", out, files=NOISE_FILES if at_corner else (".dat",),
                           header=runner.header(vdd), vdd=vdd, temps=TEMPS, current=f"{MIRROR_CURRENT:g}",
                           drain=0.6, drains=MIRROR_DRAINS,
                           noise=noise_lines("v(sense)", "iref", "onoise_spectrum", out) if at_corner else "")
        mirror_coeffs, pg = fitting.fit_mirror(paths[0], len(temps))
        if at_corner:
            noise["mirror"] = fitting.fit_noise(paths[1])
        fixture = {**common, **against_temp(temps, pg, "out")}

        out = f"amp_{vdd:g}"
        paths = runner.run("amp", out, files=NOISE_FILES if at_corner else (".dat",),
                           header=runner.header(vdd), vdd=vdd, temps=TEMPS,
                           noise=noise_lines("v(out)", "vsig", "inoise_spectrum", out) if at_corner else "",
                           **fixture)
        offset = fitting.fit_offset(paths[0], temps)
        if at_corner:
            noise["amp"] = fitting.fit_noise(paths[1])
        fits[vdd] = core.Fits(temps, pnp_coeffs, resistors, temps, mirror_coeffs, temps, offset)
        fixtures[vdd] = fixture
    return fits, noise, fixtures


def mismatch_sigmas(runner, fixture):
    """Sigmas of every block's mismatch at the yield supply, from seeded runs."""
    yield_temps = fitting.read_temperatures(YIELD_TEMPS)
    samples = []
    for seed in SEEDS:
        path, = runner.run("mismatch", f"mismatch_{seed}", header=runner.header(YIELD_VDD, seed),
                           vdd=YIELD_VDD, temps=YIELD_TEMPS, current=f"{MIRROR_CURRENT:g}", drain=0.6,
                           unit_length=LENGTHS[0], r0_piece_length=LENGTHS[1], r2_piece_length=LENGTHS[2],
                           pnp_current=f"{PNP_SAMPLE_CURRENT:g}", **fixture)
        samples.append(fitting.read_mismatch(path, yield_temps))
    return yield_temps, fitting.fit_mismatch(samples, yield_temps)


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
        m1=normal(mirror), m2=normal(mirror), m3=normal(mirror))


def sensitivities(fits, temp, step=1e-5):
    """dVREF per volt of input offset and of VEB shift in each branch, and per unit error of each mirror string."""
    base = core.solve(fits, temp)["vref"]
    return {name: (core.solve(fits, temp, core.Mismatch(**{name: step}))["vref"] - base) / step
            for name in ("vos", "q1", "q2", "m1", "m2", "m3")}


def fit_pnp_noise(runner, fits, vdd, temp, noise):
    """VEB noise of a Q1 unit and of a Q2 unit, each at its current in the model's working point."""
    point = core.solve(fits, temp)
    for name, current in (("q1", point["iq1"]), ("q2", point["iq2"] / core.PNP_RATIO)):
        path, = runner.run("pnp_noise", f"pnp_{name}", files=("_noise.dat",), header=runner.header(vdd),
                           current=f"{current:.6g}", f_low=f"{NOISE_BAND[0]:g}", f_high=f"{NOISE_BAND[1]:g}")
        noise[name] = fitting.fit_noise(path)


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
        # transistors
        path, = runner.run("vref", "vref", header=runner.header(corner_vdd), vdd=corner_vdd, temps=TEMPS)
        transistors = fitting.read_vref(path, temps)

        # blocks
        fits, noise, fixtures = fit_blocks(runner, corner_vdd, temps)
        yield_temps, sigmas = mismatch_sigmas(runner, fixtures[YIELD_VDD])
        fit_pnp_noise(runner, fits[corner_vdd], corner_vdd, corner_temp, noise)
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

    # resistor array: a 0.1 % sheet gradient across it, at the drawn centroids
    shifts = np.array([core.gradient_shift(fits[corner_vdd], t, GRADIENT) for t in temps])
    worst = np.unravel_index(np.argmax(np.abs(shifts)), shifts.shape)
    print(f"model: a {GRADIENT * 100:g} % gradient across the array in {'xy'[worst[1]]} moves VREF by "
          f"{shifts[worst] * 1e3:+.4f} mV at {temps[worst[0]]:g} C")
    print(f"gradient_shift_mv = {np.max(np.abs(shifts)) * 1e3:.4f}")

    # estimates: yield at the yield rows' supply and temperatures
    rng = np.random.default_rng(ESTIMATE_SEED)
    columns = []
    for index, temp in enumerate(yield_temps):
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
