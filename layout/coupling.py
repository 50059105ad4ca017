# Coupling between nets of an extracted netlist
import argparse
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "q": 3, "m": 4}


def value(text):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 3meg), in base units."""
    text = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    return float(text)


def read(path):
    """Every capacitor as (node, node, farads), and the set of every net named in the file."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise SystemExit(f"coupling: cannot read {path}: {error.strerror}")

    # join continuation lines
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)

    caps, nets = [], set()
    for number, card in enumerate(cards, 1):
        words = card.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            nets.update(w.lower() for w in words[2:] if "=" not in w)
        elif kind == "x":
            ports = [w for w in words[1:] if "=" not in w]
            nets.update(w.lower() for w in ports[:-1])
        elif kind in NODES:
            nodes = [w.lower() for w in words[1:1 + NODES[kind]]]
            nets.update(nodes)
            if kind == "c":
                try:
                    caps.append((nodes[0], nodes[1], value(words[3])))
                except (IndexError, ValueError):
                    raise SystemExit(f"coupling: {path}: cannot read capacitor {words[0]}: {card}")
    return caps, nets


def coupling(caps, a, b):
    """Sum of the capacitors between nets a and b, in either node order, in farads."""
    return sum(c for x, y, c in caps if {x, y} == {a, b} and a != b)


def main():
    parser = argparse.ArgumentParser(description="capacitance between nets of a netlist")
    parser.add_argument("netlist")
    parser.add_argument("net")
    parser.add_argument("others", nargs="+")
    args = parser.parse_args()

    print(f"coupling: reading {args.netlist}")
    caps, nets = read(args.netlist)
    net = args.net.lower()
    missing = [n for n in [net] + [o.lower() for o in args.others] if n not in nets]
    if missing:
        sys.exit(f"coupling: no net {', '.join(missing)} in {args.netlist}")
    for other in (o.lower() for o in args.others):
        print(f"coupling: {net} to {other} {coupling(caps, net, other) * 1e15:.3f} fF")


if __name__ == "__main__":
    main()
