#!/usr/bin/env python3
# visbgr trim search
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import trim  # noqa: E402
from bench import SPICEINIT, header_text  # noqa: E402
from bench import SimulationError as HeaderError  # noqa: E402

SEEDS = range(1, 21)                # mismatch samples
READ_VDD = 1.8                      # V, the production read
READ_TEMP = 27.0                    # C
BOX_VDDS = (1.62, 1.98)             # V
BOX_TEMPS = (-40, -10, 10, 27, 40, 60, 90, 125)    # C, the ends and the curve's flat top
VREF_NOMINAL = 0.6                  # V
ZERO_CURRENT = 0.3                  # V, mid-code VREF under this is the zero-current state
FAILED_PCT = 100.0                  # %, a failed sample's error, as if VREF were 0
WINDOWS = (("trim_in1pct", 1.0), ("trim_in0p5pct", 0.5))   # figure, % of 0.6 V
WORKERS = 2                         # ngspice processes at once
DATA = "trim_search.dat"
STATES = ("ok", "zero", "error")
PINS = [f"trim{bit}" for bit in range(trim.BITS - 1, -1, -1)]
ERROR_LINE = re.compile(r"^\s*error|simulation\(s\) aborted", re.I)
VALUE_LINE = re.compile(r"^v\(vref\) = (\S+)$")

DECK = """visbgr trim search: one mismatch sample, driven through ngspice's pipe mode
.include {header}
.include {netlist}
.include {cells}/visbgr.spice
xdut vdd 0 vref en {pins} visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
vsup vdd 0 {vdd}
{sources}
cload vref 0 5p
.end
"""


class SimulationError(Exception):
    """An ngspice run failed, or printed no VREF where it had to."""


class ZeroCurrent(Exception):
    """The sample sits in the zero-current state."""


class DataError(Exception):
    """The data file is missing, or a line of it cannot be read."""


class Sample(NamedTuple):
    """One sample of the data file; worst is its largest error over the box (%) at box point at."""
    state: str
    mid: float
    code: int
    trimmed: float
    worst: float
    at: str


class Session:
    """One ngspice process in pipe mode, holding one mismatch sample across its alters."""

    def __init__(self, deck, folder, log):
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), OMP_NUM_THREADS="1")
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, env=env, text=True,
                                        bufsize=1, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.count = 0
        try:
            self.command("")
        except SimulationError:
            self.close()
            raise

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait()
        self.process.stdout.close()
        self.log.close()

    def command(self, text):
        """Send control lines and return what ngspice printed for them; raise on any error line."""
        self.count += 1
        mark = f"@@done{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"ngspice stopped before '{text.splitlines()[0]}': {error}")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped: {self.first_error(lines) or 'no error printed'}")
            self.log.write(line)
            line = re.sub(r"^ngspice \d+ -> ", "", line.rstrip("\n"))
            if line == mark:
                break
            lines.append(line)
        error = self.first_error(lines)
        if error:
            raise SimulationError(error)
        return lines

    @staticmethod
    def first_error(lines):
        return next((line for line in lines if ERROR_LINE.search(line)), None)

    def set_point(self, code, vdd):
        """Supply and trim pins: a high pin sits at the supply."""
        levels = [vdd * bit for bit in reversed(trim.bits(code))]
        self.command("\n".join([f"alter vsup dc={vdd:g}"]
                               + [f"alter v{pin} dc={level:g}" for pin, level in zip(PINS, levels)]))

    def vref(self, temp):
        """One operating point at a temperature; its VREF."""
        lines = self.command(f"destroy all\noption temp={temp:g}\nop\nprint v(vref)")
        values = [VALUE_LINE.match(line.strip()) for line in lines]
        values = [float(match[1]) for match in values if match]
        if len(values) != 1 or not math.isfinite(values[0]):
            raise SimulationError(f"op at {temp:g} C printed {len(values)} VREF values")
        return values[0]


def deck_text(header, netlist):
    sources = "\n".join(f"v{pin} {pin} 0 {READ_VDD * (pin == 'trim6'):g}" for pin in PINS)
    return DECK.format(header=header, netlist=netlist, cells=ROOT / "cells", pins=" ".join(PINS),
                       vdd=READ_VDD, sources=sources)


def run_sample(seed, header, netlist, folder):
    """Trim one sample by the production procedure, then read VREF over the box at its code.

    Returns a row of the data file: seed, state, mid-code VREF, code, VREF at 27 C, box values."""
    name = f"sample{seed}"
    (folder / f"header_seed{seed}.spice").write_text(header_text(header, READ_VDD, seed))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(folder / f"header_seed{seed}.spice", netlist))
    row = {"seed": seed, "state": "error", "mid": math.nan, "code": -1, "trimmed": math.nan,
           "box": [math.nan] * (len(BOX_VDDS) * len(BOX_TEMPS)), "note": ""}
    session = None
    try:
        session = Session(deck, folder, folder / f"{name}.log")

        # production reads
        def read(code):
            session.set_point(code, READ_VDD)
            value = session.vref(READ_TEMP)
            if code == trim.MID_CODE:
                row["mid"] = value
            if value < ZERO_CURRENT:
                raise ZeroCurrent(f"VREF {value:.4f} V at code {code}")
            return value

        code, trimmed, readings = trim.procedure(read, trim.TARGET_27C, trim.ideal_ratio)
        row.update(code=code, trimmed=trimmed)

        # box at the chosen code
        box = []
        for vdd in BOX_VDDS:
            session.set_point(code, vdd)
            box += [session.vref(temp) for temp in BOX_TEMPS]
        row.update(state="ok", box=box, note=f"{len(readings)} reads")
    except ZeroCurrent as error:
        row.update(state="zero", note=str(error))
    except (SimulationError, OSError) as error:
        row.update(state="error", note=f"ngspice: {error}")
    finally:
        if session is not None:
            session.close()
    return row


# --- data file ---------------------------------------------------------------------------

def box_labels():
    return [f"{vdd:g}@{temp:g}" for vdd in BOX_VDDS for temp in BOX_TEMPS]


def write_data(path, rows):
    with open(path, "w") as f:
        f.write("# trim_search: seed state vref_mid code vref_27 then VREF (V) at each vdd@temp\n")
        f.write("# box " + " ".join(box_labels()) + "\n")
        for row in rows:
            numbers = [row["mid"], row["code"], row["trimmed"], *row["box"]]
            f.write(f"{row['seed']} {row['state']} " + " ".join(f"{x:.9g}" for x in numbers) + "\n")


def read_data(path):
    """Samples of a data file: {seed: Sample}, in file order.

    A zero-current sample (state 'zero', or mid-code VREF under 0.3 V) and a failed run count
    as FAILED_PCT off."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    labels = None
    samples = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("# box "):
            labels = line.split()[2:]
            continue
        if not line.strip() or line.startswith("#"):
            continue
        if not labels:
            raise DataError(f"{where}: a sample before the '# box' line")
        words = line.split()
        if len(words) != 5 + len(labels):
            raise DataError(f"{where}: {len(words)} fields, expected {5 + len(labels)}")
        try:
            seed, code = int(words[0]), int(words[3])
            mid, trimmed, *box = (float(word) for word in [words[2], *words[4:]])
        except ValueError:
            raise DataError(f"{where}: not a number in '{line}'")
        state = words[1]
        if state not in STATES:
            raise DataError(f"{where}: state '{state}' is not one of {', '.join(STATES)}")
        if seed in samples:
            raise DataError(f"{where}: seed {seed} twice")
        if state == "ok" and (not all(math.isfinite(x) for x in [mid, trimmed, *box])
                              or not 0 <= code < trim.CODES):
            raise DataError(f"{where}: a sample marked ok holds '{line}'")
        if state == "ok" and mid < ZERO_CURRENT:
            state = "zero"
        if state == "ok":
            worst, at = max((abs(v / VREF_NOMINAL - 1) * 100, label) for v, label in zip(box, labels))
        else:
            worst, at = FAILED_PCT, ""
        samples[seed] = Sample(state, mid, code, trimmed, worst, at)
    if not samples:
        raise DataError(f"{path}: no samples")
    return samples


def within(samples, pct):
    """How many samples stay within pct % of 0.6 V over the whole box."""
    return sum(1 for sample in samples.values() if sample.state == "ok" and sample.worst <= pct)


def worst_pct(samples):
    return max(sample.worst for sample in samples.values())


def report(samples):
    """Print a line a sample, then the figures."""
    for seed, sample in samples.items():
        if sample.state == "ok":
            vdd, temp = sample.at.split("@")
            print(f"trim_search: seed {seed}: mid-code {sample.mid:.5f} V, code {sample.code}, "
                  f"at 27 C {sample.trimmed:.5f} V, worst {sample.worst:.3f} % at {vdd} V, {temp} C")
        elif sample.state == "zero":
            print(f"trim_search: seed {seed}: FAILED, zero-current state (mid-code {sample.mid:.4f} V)")
        else:
            print(f"trim_search: seed {seed}: FAILED, the run stopped")
    for name, pct in WINDOWS:
        print(f"{name} = {within(samples, pct)}")
    print(f"trim_worst_pct = {worst_pct(samples):.4f}")
    print(f"samples = {len(samples)}")


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"trim_search: not run by signoff: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            print(f"trim_search: {path}: no such file", file=sys.stderr)
            return 2
    try:
        header_text(header, READ_VDD, SEEDS[0])
    except HeaderError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 2
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "spice" / ".spiceinit").write_text(SPICEINIT)

    # samples, two ngspice processes at once
    start = time.monotonic()
    print(f"trim_search: {len(SEEDS)} samples at {os.environ.get('SIGNOFF_CORNER', 'the run')}'s process, "
          f"code map {trim.ideal_ratio.__name__}, target {trim.TARGET_27C} V")
    rows = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for row in pool.map(lambda seed: run_sample(seed, header, netlist, folder), SEEDS):
            print(f"trim_search: seed {row['seed']}: {row['state']}, {row['note']}", flush=True)
            rows.append(row)
    print(f"trim_search: {len(rows)} samples in {time.monotonic() - start:.0f} s")

    # figures from the data file
    write_data(folder / DATA, rows)
    try:
        samples = read_data(folder / DATA)
    except DataError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    report(samples)
    failed_runs = [row["seed"] for row in rows if row["state"] == "error"]
    if failed_runs:
        print(f"trim_search: ngspice failed on seeds {', '.join(map(str, failed_runs))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
