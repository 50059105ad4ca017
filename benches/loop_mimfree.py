#!/usr/bin/env python3
# loop gain without the MIM overlap
import os
import re
import subprocess
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop.sp"
POST = ROOT / "benches" / "loop_pm.py"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
COPY = "cells_mimfree.spice"
RUN = "loop_mimfree.sp"
OUTPUTS = ("vref_op.dat", "loop_v.dat", "loop_i.dat")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class MimError(Exception):
    """The netlist cannot be read, or holds nothing this check can remove."""


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.7e-13, 171f, 0.3p), or None."""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1.0)


def statements(lines):
    """Each statement as (first line, last line, tokens); '+' lines continue the one above."""
    found = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            first, _, tokens = found[-1]
            found[-1] = (first, index, tokens + text[1:].split())
        else:
            found.append((index, index, text.split()))
    return found


def scoped(lines):
    """Statements with the subcircuit they sit in ('' at the top level)."""
    scope = ""
    for first, last, tokens in statements(lines):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            scope = tokens[1].lower() if len(tokens) > 1 else ""
        elif keyword == ".ends":
            scope = ""
        yield scope, first, last, tokens


def mim_pairs(lines, path):
    """The MIMs by pair of terminal nets: {(scope, net, net): [instance, ...]}, netlist order."""
    pairs = OrderedDict()
    for scope, first, _, tokens in scoped(lines):
        if not tokens[0].lower().startswith("x"):
            continue
        words = [t for t in tokens if "=" not in t]
        if words[-1].lower() != MIM_MODEL:
            continue
        nets = [n.lower() for n in words[1:-1]]
        if len(nets) != 2:
            raise MimError(f"{path}:{first + 1}: {tokens[0]} has {len(nets)} terminals, a MIM has 2")
        if nets[0] == nets[1]:
            print(f"loop_mimfree: {tokens[0]} has both plates on {nets[0]}; nothing lies across it")
            continue
        pairs.setdefault((scope, *sorted(nets)), []).append(tokens[0])
    return pairs


def strip_mim_caps(lines, path):
    """The lines without every capacitor across a MIM's own terminals, the MIM pairs, and what
    was removed from each pair: {pair: [(name, farads), ...]}."""
    pairs = mim_pairs(lines, path)
    if not pairs:
        raise MimError(f"{path}: no {MIM_MODEL} instance: nothing for this check to correct")
    removed = OrderedDict((pair, []) for pair in pairs)
    dropped = set()
    for scope, first, last, tokens in scoped(lines):
        if not tokens[0].lower().startswith("c") or len(tokens) < 4:
            continue
        pair = (scope, *sorted(n.lower() for n in tokens[1:3]))
        if pair not in removed:
            continue
        farads = spice_number(tokens[3])
        if farads is None:
            raise MimError(f"{path}:{first + 1}: {tokens[0]} lies across a MIM but its value "
                           f"{tokens[3]!r} is not a number")
        removed[pair].append((tokens[0], farads))
        dropped.update(range(first, last + 1))
    if not any(removed.values()):
        raise MimError(f"{path}: no capacitor lies across any of the {len(pairs)} MIM pairs: "
                       "nothing to remove, so the check would be the plain loop bench")
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    return kept, pairs, removed


def figure_name(text):
    return re.sub(r"\W+", "_", text).strip("_")


def report(pairs, removed):
    """Print what was removed, a pair at a time, then the totals."""
    used = set()
    for pair, caps in removed.items():
        scope, net_a, net_b = pair
        where = f" in {scope}" if scope else ""
        farads = sum(f for _, f in caps)
        if caps:
            print(f"* MIM {', '.join(pairs[pair])}{where}, {net_a} to {net_b}: removed "
                  f"{', '.join(name for name, _ in caps)}, {farads * 1e15:.3f} fF")
        else:
            print(f"* MIM {', '.join(pairs[pair])}{where}, {net_a} to {net_b}: no capacitor across it")
        name = figure_name(f"{net_a}_{net_b}")
        while name in used:
            name += "_x"
        used.add(name)
        print(f"removed_caps_{name} = {len(caps)}")
        print(f"removed_ff_{name} = {farads * 1e15:.3f}")
    print(f"mim_pairs = {len(pairs)}")
    print(f"removed_caps = {sum(len(c) for c in removed.values())}")
    print(f"removed_ff = {sum(f for c in removed.values() for _, f in c) * 1e15:.3f}")


def deck_text(header, netlist):
    """The loop deck under the run's header and the stripped copy, its cell files made absolute.

    The copy comes first, so ngspice ignores the deck's own definitions of the same cells."""
    title, rest = DECK.read_text().split("\n", 1)
    rest = re.sub(r"^(\.include\s+)\.\./cells/", rf"\g<1>{ROOT / 'cells'}/", rest, flags=re.M | re.I)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def simulate(folder, header):
    """Run ngspice on one thread in the folder; raise on an error or a missing output."""
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    (folder / RUN).write_text(deck_text(header, folder / COPY))
    init = folder / "spice_mimfree"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", RUN], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop_mimfree.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        raise MimError(f"{folder / RUN}: ngspice exit {result.returncode}, {errors[:2]}")
    missing = [name for name in OUTPUTS if not (folder / name).is_file()]
    if missing:
        raise MimError(f"{folder / RUN}: wrote no {', '.join(missing)}")
    print(f"loop_mimfree: ran {RUN}")


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"loop_mimfree: not run by signoff: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        # strip the copy
        if not netlist.is_file():
            raise MimError(f"{netlist}: no such file")
        lines = netlist.read_text().splitlines(keepends=True)
        kept, pairs, removed = strip_mim_caps(lines, netlist)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / COPY).write_text("".join(kept))
        print(f"loop_mimfree: wrote {folder / COPY}, {len(lines) - len(kept)} of the {len(lines)} lines of "
              f"{netlist} left out")
        report(pairs, removed)

        # simulate the copy
        simulate(folder, os.environ["SIGNOFF_HEADER"])
    except (MimError, OSError, UnicodeDecodeError) as error:
        print(f"loop_mimfree: {error}", file=sys.stderr)
        return 1

    # read the loop
    sys.stdout.flush()
    return subprocess.run([sys.executable, str(POST), str(folder)]).returncode


if __name__ == "__main__":
    sys.exit(main())
