#!/usr/bin/env python3
# datasheet plots
import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_pm  # noqa: E402
from drift_tc import SweepError, read_sweep  # noqa: E402
from trimmap import CODES as TRIM_CODES, TEMPS as TRIM_TEMPS, MapError, read_map  # noqa: E402
from settle import TraceError, read_trace  # noqa: E402
from wrdata import read_table, read_value  # noqa: E402

DEFAULT_RUN = os.path.join(ROOT, "build", "signoff", "visbgr", "spec")
SIZE = (6.4, 4.2)           # in, at DPI: 640 x 420 px
DPI = 100
MAX_BYTES = 100_000
WINDOW_5PCT = (0.57, 0.63)      # V
WINDOW_3PCT = (0.582, 0.618)    # V
BIN_WIDTH = 2e-3                # V
MODEL_TEMPS = (-40.0, 125.0)    # C, the columns of model_samples.dat
MODEL_VDD = 1.62                # V
PSRR_READ_AT = 10e3             # Hz

YIELD_RUN = re.compile(r"^(?P<corner>.+)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)"
                       r"_sample_(?P<sample>\d+)$")
STARTUP_RUN = re.compile(r"^(?P<corner>.+?)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?$")


class PlotError(Exception):
    """A run's data is missing or cannot be read."""


READ_ERRORS = (PlotError, loop_pm.LoopError, SweepError, TraceError, MapError, OSError)
TRIM_STEP = 1e-3               # the designed step, of mid-code VREF


# --- reading ----------------------------------------------------------------------------------

def run_folders(run, bench):
    """Sorted (name, path) of the run folders under run/bench; none is an error."""
    top = os.path.join(run, bench)
    if not os.path.isdir(top):
        raise PlotError(f"{top}: no such folder")
    names = sorted(n for n in os.listdir(top) if os.path.isdir(os.path.join(top, n)))
    if not names:
        raise PlotError(f"{top}: no run folders in it")
    return [(name, os.path.join(top, name)) for name in names]


def read_drift(run):
    return {name: read_sweep(os.path.join(path, "drift.dat")) for name, path in run_folders(run, "drift")}


def read_loop(folder):
    """Frequency, loop gain and figures of one loop run, through loop_pm's own checks."""
    vref_op = loop_pm.read_vref_op(os.path.join(folder, "vref_op.dat"))
    if abs(vref_op - loop_pm.VREF_TARGET) > loop_pm.VREF_GUARD:
        raise PlotError(f"{folder}: vref_op = {vref_op:.4f} V, not the bandgap's operating point")
    freq, tv, ti, _ = loop_pm.injection_ratios(folder)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_pm.loop_gain(tv, ti)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise PlotError(f"{folder}: the loop gain is zero or not finite at some frequency")
    try:
        figures, _ = loop_pm.margins(freq, gain)
    except loop_pm.LoopError as e:
        raise PlotError(f"{folder}: {e}") from None
    return freq, gain, figures


def worst_corner(margins):
    """The corner of the lowest phase margin; a tie goes to the first name in sort order."""
    if not margins:
        raise PlotError("no phase margins to compare")
    return min(sorted(margins), key=lambda corner: margins[corner])


def read_psrr(run):
    """Frequency and rejection (dB) per corner, for the 1 V AC supply signal of the bench."""
    curves = {}
    for name, path in run_folders(run, "psrr"):
        data = os.path.join(path, "psrr.dat")
        freq, (vref,) = loop_pm.read_ac(data, 1)
        if np.any(vref == 0):
            raise PlotError(f"{data}: VREF's response is zero at some frequency")
        curves[name] = (freq, -20 * np.log10(np.abs(vref)))
    return curves


def read_startup(run):
    return {name: read_trace(os.path.join(path, "vref.dat")) for name, path in run_folders(run, "startup")}


def read_sample_vref(folder):
    """The one 'vref = X' line of a yield run, from its post script's log (run.log without one)."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise PlotError(f"{folder}: neither post.log nor run.log")
    return read_value(path, "vref", PlotError)


def read_yield(run):
    """VREF of every sample, grouped by (corner, temperature, supply)."""
    groups = {}
    for name, path in run_folders(run, "yield"):
        match = YIELD_RUN.match(name)
        if not match:
            raise PlotError(f"{path}: not a yield run's name (CORNER_temp_T_vdd_V_sample_N)")
        key = (match["corner"], float(match["temp"]), float(match["vdd"]))
        groups.setdefault(key, []).append(read_sample_vref(path))
    return {key: np.array(values) for key, values in sorted(groups.items())}


def read_model(run, corners):
    """The model's samples per yield corner, or {} when the run has no model folder."""
    top = os.path.join(run, "model")
    if not os.path.isdir(top):
        print(f"plots: model estimate not found ({top}: no such folder); yield histograms drawn alone")
        return {}
    samples = {}
    for corner in corners:
        path = os.path.join(top, corner, "model_samples.dat")
        rows = read_table(path, 2, "VREF at -40 C, VREF at 125 C", PlotError)
        if len(rows) == 0:
            raise PlotError(f"{path}: no samples")
        samples[corner] = rows
        print(f"plots: model estimate {corner}: {len(rows)} samples")
    return samples


def read_agreement(run):
    """Per model corner: temperature, the transistors' VREF and the model's, or {} with no model folder."""
    top = os.path.join(run, "model")
    if not os.path.isdir(top):
        return {}
    curves = {}
    for name, path in run_folders(run, "model"):
        rows = read_table(os.path.join(path, "model.dat"), 3, "temperature, transistors, model", PlotError)
        if len(rows) < 2:
            raise PlotError(f"{os.path.join(path, 'model.dat')}: {len(rows)} rows, a sweep needs at least 2")
        curves[name] = rows.T
    print(f"plots: model agreement: {', '.join(curves)}")
    return curves


def read_trim(run):
    """Per corner: VREF at the trim map's codes, one row per temperature, or {} with no trimmap folder."""
    if not os.path.isdir(os.path.join(run, "trimmap")):
        print("plots: no trimmap folder: trim_map.png not drawn")
        return {}
    maps = {name: read_map(os.path.join(path, "trimmap.dat")) for name, path in run_folders(run, "trimmap")}
    print(f"plots: trim map: {', '.join(maps)}")
    return maps


def read_run(run):
    """Every curve of the run, read and checked before anything is drawn."""
    if not os.path.isdir(run):
        raise PlotError(f"{run}: no such folder")
    data = {"drift": read_drift(run)}
    print(f"plots: drift: {', '.join(data['drift'])}")

    loops = {name: read_loop(path) for name, path in run_folders(run, "loop")}
    margins = {name: loop[2]["pm_deg"] for name, loop in loops.items()}
    data["loop"] = loops
    data["loop_worst"] = worst_corner(margins)
    listing = ", ".join(f"{name} {pm:.2f}" for name, pm in margins.items())
    print(f"plots: loop: phase margin (deg) {listing}; lowest at {data['loop_worst']}")

    data["psrr"] = read_psrr(run)
    print(f"plots: psrr: {', '.join(data['psrr'])}")
    data["startup"] = read_startup(run)
    print(f"plots: startup: {', '.join(data['startup'])}")

    data["yield"] = read_yield(run)
    for (corner, temp, vdd), values in data["yield"].items():
        print(f"plots: yield {corner} {temp:g} C {vdd:g} V: {len(values)} samples")
    data["model"] = read_model(run, sorted({key[0] for key in data["yield"]}))
    data["agreement"] = read_agreement(run)
    data["trim"] = read_trim(run)
    return data


# --- drawing ----------------------------------------------------------------------------------

def corner_styles(data):
    """A colour and dash pattern per corner, the same on every plot."""
    import matplotlib.pyplot as plt
    names = set(data["drift"]) | set(data["loop"]) | set(data["psrr"]) | {key[0] for key in data["yield"]}
    names |= {STARTUP_RUN.match(name)["corner"] for name in data["startup"]}
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    # dashes keep coincident curves apart: corners that differ only in temperature share one drift sweep
    dashes = ["-", "--", "-.", ":"]
    return {name: {"color": colours[i % len(colours)], "linestyle": dashes[i % len(dashes)]}
            for i, name in enumerate(sorted(names))}


def new_figure(rows=1, cols=1, **kw):
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, cols, figsize=SIZE, dpi=DPI, **kw)
    return fig, axes


def save(fig, out, name, label):
    import matplotlib.pyplot as plt
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    fig.text(0.5, 0.012, label, ha="center", va="bottom", fontsize=7, color="0.35")
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)")


def draw_drift(data, styles):
    fig, ax = new_figure()
    for name, (temp, vref) in data["drift"].items():
        ax.plot(temp, vref * 1e3, **styles[name], label=name)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title("VREF over temperature, each corner's supply")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return fig


def draw_agreement(data, styles):
    fig, ax = new_figure()
    for name, (temp, transistors, model) in data["agreement"].items():
        ax.plot(temp, (model - transistors) * 1e3, **styles.get(name, {}), label=name)
    for limit in (-2, 2):
        ax.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("model - transistors (mV)")
    ax.set_title("Model against the transistors' VREF, each corner's supply")
    ax.set_ylim(-2.5, 2.5)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return fig


def draw_trim(data, styles):
    fig, (left, right) = new_figure(1, 2)
    codes = np.array(TRIM_CODES)
    room = TRIM_TEMPS.index(27)
    mid = TRIM_CODES.index(64)
    for name, vref in data["trim"].items():
        left.plot(codes, vref[room] * 1e3, marker=".", **styles.get(name, {}), label=name)
        for t, temp in enumerate(TRIM_TEMPS):
            error = (vref[t] / vref[t, mid] - 1) / TRIM_STEP - (codes - 64)
            right.plot(codes, error, marker=".", **styles.get(name, {}), label=name if t == room else None)
    left.set_xlabel("code")
    left.set_ylabel("VREF at 27 C (mV)")
    left.set_title("Trim map", fontsize=10)
    right.set_xlabel("code")
    right.set_ylabel("error from 0.1 % a code (steps)")
    right.set_title("Map less the ideal, -40, 27, 125 C", fontsize=10)
    for ax in (left, right):
        ax.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    return fig


def draw_loop(data, styles):
    name = data["loop_worst"]
    freq, gain, figures = data["loop"][name]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    fig, (ax_mag, ax_phase) = new_figure(2, 1, sharex=True)
    ax_mag.semilogx(freq, 20 * np.log10(np.abs(gain)), **styles[name])
    ax_mag.axhline(0, color="0.5", lw=0.8)
    ax_mag.axvline(figures["ugf_hz"], color="0.5", lw=0.8, ls=":")
    ax_mag.set_ylabel("loop gain (dB)")
    ax_mag.set_title(f"Loop gain at {name}, the lowest phase margin of {len(data['loop'])} corners: "
                     f"{figures['pm_deg']:.1f} deg at {figures['ugf_hz'] / 1e3:.3g} kHz", fontsize=9)
    ax_phase.semilogx(freq, phase, **styles[name])
    ax_phase.axhline(-180, color="0.5", lw=0.8)
    ax_phase.axvline(figures["ugf_hz"], color="0.5", lw=0.8, ls=":")
    ax_phase.set_ylabel("phase (deg)")
    ax_phase.set_xlabel("frequency (Hz)")
    for ax in (ax_mag, ax_phase):
        ax.grid(True, which="both", alpha=0.3)
    return fig


def draw_psrr(data, styles):
    fig, ax = new_figure()
    for name, (freq, rejection) in data["psrr"].items():
        ax.semilogx(freq, rejection, **styles[name], label=name)
    ax.axvline(PSRR_READ_AT, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_title("Supply rejection, 5 pF on VREF")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return fig


def draw_startup(data, styles):
    fig, ax = new_figure()
    for name, (time, vref) in data["startup"].items():
        match = STARTUP_RUN.match(name)
        label = match["corner"] + (f", {match['vdd']} V" if match["vdd"] else "")
        ax.plot(time * 1e6, vref, **styles[match["corner"]], label=label)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("VREF (V)")
    ax.set_title("Start-up, 10 us supply ramp, 5 pF on VREF")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    return fig


def yield_bins(data):
    """Common bin edges on a BIN_WIDTH grid that hold every sample and the 5 % window."""
    values = [v for v in data["yield"].values()] + [rows.ravel() for rows in data["model"].values()]
    low = min(WINDOW_5PCT[0] - BIN_WIDTH, *(v.min() for v in values))
    high = max(WINDOW_5PCT[1] + BIN_WIDTH, *(v.max() for v in values))
    return np.arange(np.floor(low / BIN_WIDTH), np.ceil(high / BIN_WIDTH) + 1) * BIN_WIDTH


def draw_yield(data):
    corners = sorted({key[0] for key in data["yield"]})
    temps = sorted({key[1] for key in data["yield"]})
    cols = 2 if len(corners) > 1 else 1
    rows = -(-len(corners) // cols)
    fig, axes = new_figure(rows, cols, sharex=True, squeeze=False)
    bins = yield_bins(data)
    cycle = ["tab:blue", "tab:red", "tab:green", "tab:purple"]
    colour = {temp: cycle[i % len(cycle)] for i, temp in enumerate(temps)}

    for ax, corner in zip(axes.flat, corners):
        for (group_corner, temp, vdd), values in data["yield"].items():
            if group_corner != corner:
                continue
            ax.hist(values * 1e3, bins=bins * 1e3, color=colour[temp], alpha=0.45,
                    label=f"{temp:g} C, {vdd:g} V ({len(values)} samples)")
            model = data["model"].get(corner)
            if model is None:
                continue
            if temp not in MODEL_TEMPS or vdd != MODEL_VDD:
                print(f"plots: yield {corner} {temp:g} C {vdd:g} V: the model has no such column, histogram alone")
                continue
            column = model[:, MODEL_TEMPS.index(temp)]
            weights = np.full(len(column), len(values) / len(column))
            ax.hist(column * 1e3, bins=bins * 1e3, weights=weights, histtype="step", color=colour[temp], lw=1.2,
                    label=f"{temp:g} C, model estimate ({len(column)} samples)")
        for edge in WINDOW_5PCT:
            ax.axvline(edge * 1e3, color="k", lw=0.9, ls="--")
        for edge in WINDOW_3PCT:
            ax.axvline(edge * 1e3, color="0.45", lw=0.9, ls=":")
        ax.set_title(corner, fontsize=9)
        ax.tick_params(labelsize=7)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, loc="upper left")

    for ax in axes.flat[len(corners):]:
        ax.set_visible(False)
    for ax in axes[-1]:
        ax.set_xlabel("VREF (mV)", fontsize=8)
    for ax in axes[:, 0]:
        ax.set_ylabel("samples per bin", fontsize=8)
    fig.suptitle("VREF of the mismatch samples, 5 % window dashed and 3 % dotted", fontsize=9)
    return fig


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run's spec folder.")
    parser.add_argument("--run", default=DEFAULT_RUN, help="the run's spec folder")
    parser.add_argument("--label", required=True, help="the source and run, printed on every plot")
    parser.add_argument("--out", default=HERE, help="folder for the PNG files")
    args = parser.parse_args(argv)
    if not args.label.strip():
        print("plots.py: --label is empty: give the source and run the plots come from", file=sys.stderr)
        return 2

    # read everything first
    print(f"plots: reading {args.run}")
    try:
        data = read_run(args.run)
    except READ_ERRORS as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1

    # draw on the file backend
    import matplotlib
    matplotlib.use("Agg")
    styles = corner_styles(data)
    os.makedirs(args.out, exist_ok=True)
    try:
        save(draw_drift(data, styles), args.out, "vref_temp.png", args.label)
        save(draw_loop(data, styles), args.out, "loop.png", args.label)
        save(draw_psrr(data, styles), args.out, "psrr.png", args.label)
        save(draw_startup(data, styles), args.out, "startup.png", args.label)
        save(draw_yield(data), args.out, "yield.png", args.label)
        if data["agreement"]:
            save(draw_agreement(data, styles), args.out, "model_agreement.png", args.label)
        else:
            print("plots: no model folder: model_agreement.png not drawn")
        if data["trim"]:
            save(draw_trim(data, styles), args.out, "trim_map.png", args.label)
    except PlotError as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
