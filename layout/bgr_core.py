# bgr_core layout
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DEV = os.path.join(ROOT, "build", "layout", "dev")
GDS = os.path.join(ROOT, "build", "gds")

ly = db.Layout()
ly.dbu = 0.001

# layers (GDS layer, datatype)
LI = ly.layer(67, 20)
MCON = ly.layer(67, 44)
M1 = ly.layer(68, 20)
VIA1 = ly.layer(68, 44)
M2 = ly.layer(69, 20)
VIA2 = ly.layer(69, 44)
M3 = ly.layer(70, 20)
VIA3 = ly.layer(70, 44)
M4 = ly.layer(71, 20)
PIN = {M1: (ly.layer(68, 16), ly.layer(68, 5)),
       M2: (ly.layer(69, 16), ly.layer(69, 5)),
       M3: (ly.layer(70, 16), ly.layer(70, 5)),
       M4: (ly.layer(71, 16), ly.layer(71, 5))}


# geometry helpers, all in um
def snap(v):
    # x.1b 5 nm grid
    return round(v / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, lower, cut, upper, cut_size, pad):
    square(cell, lower, x, y, pad)
    square(cell, cut, x, y, cut_size)
    square(cell, upper, x, y, pad)


def via12(cell, x, y):
    # via1 0.15 (via.1a), met1 0.32 pad (m1 enclosure), met2 0.32 pad (m2.4_a)
    stack(cell, x, y, M1, VIA1, M2, 0.15, 0.32)


def via23(cell, x, y):
    # via2 0.2 (via2.1a), met2 0.4 and met3 0.4 pads (enclosures 0.085 / 0.065 incl. ends)
    stack(cell, x, y, M2, VIA2, M3, 0.2, 0.4)


def via34(cell, x, y):
    # via3 0.2 (via3.1), met3 0.4 and met4 0.4 pads
    stack(cell, x, y, M3, VIA3, M4, 0.2, 0.4)


def ring_strap(cell, x, y1, y2, spans):
    """Met1 strap 0.29 wide at x from y1 to y2, with mcon up the ring's li side over each
    (bottom, top) of spans, about every 4 um (ct.2 spacing 0.19, m1.5 0.06 beside)."""
    box(cell, M1, x - 0.145, y1, x + 0.145, y2)
    for bottom, top in spans:
        n = max(1, round((top - bottom) / 4.0))
        for i in range(n + 1):
            square(cell, MCON, x, snap(bottom + i * (top - bottom) / n), 0.17)


def label(cell, layer, net, x1, y1, x2, y2):
    """Pin box and text on a metal, for a port of the top cell."""
    pin, text = PIN[layer]
    box(cell, layer, x1, y1, x2, y2)
    box(cell, pin, x1, y1, x2, y2)
    cell.shapes(text).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# device cells
# device cells
_devices = {}


def device(name):
    """The generated device cell build/layout/dev/NAME.gds, read once."""
    if name not in _devices:
        path = os.path.join(DEV, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"bgr_core layout: missing device cell {path} (run make layout)")
        ly.read(path)
        _devices[name] = ly.cell(name)
    return _devices[name]


def place(cell, name, x, y, rot=0, mirror=False):
    """Place device NAME with its bounding box's lower left at (x, y); return the
    transformation (device coordinates to cell coordinates) and the placed box."""
    dev = device(name)
    t = db.DCplxTrans(1, rot, mirror, 0, 0)
    bb = dev.dbbox().transformed(t)
    t = db.DCplxTrans(1, rot, mirror, x - bb.left, y - bb.bottom)
    cell.insert(db.DCellInstArray(dev.cell_index(), t))
    return t, dev.dbbox().transformed(t)


def mos_pins(name, t):
    """Met1 of generated MOS device NAME placed by t, in cell coordinates: "sd" the source
    and drain strips in order along the row, "gate" the poly contact strips, "ring" the guard
    ring's met1."""
    dev = device(name)

    # sort met1 by what lies under it: tap, diffusion, poly
    metal = db.Region(dev.begin_shapes_rec(M1)).merged()
    tap = db.Region(dev.begin_shapes_rec(ly.layer(65, 44)))
    diff = db.Region(dev.begin_shapes_rec(ly.layer(65, 20)))
    poly = db.Region(dev.begin_shapes_rec(ly.layer(66, 20)))
    pins = {"sd": [], "gate": [], "ring": []}
    for polygon in metal.each():
        piece = db.Region(polygon)
        if not piece.interacting(tap).is_empty():
            kind = "ring"
        elif not piece.interacting(diff).is_empty():
            kind = "sd"
        elif not piece.interacting(poly).is_empty():
            kind = "gate"
        else:
            continue
        pins[kind].append(polygon.bbox().to_dtype(ly.dbu).transformed(t))
    for kind in pins:
        pins[kind].sort(key=lambda b: (round(b.center().x, 3), round(b.center().y, 3)))
    return pins


# structures
# Each draws one block of bgr_core into a cell named as its subcircuit and returns
# (cell, pins): pins maps each port net to [(metal layer, DBox), ...], the places where the
# top cell may wire to it. Drawn alone, the first place of each port is labelled.
def draw_pnp():
    cell = ly.create_cell("bgr_pnp")
    n = 5
    size = 6.7          # dev_pnp outline
    pitch = size + 0.4  # psd.2 spacing 0.38 and difftap.3 0.27 between the units' p+ rings
    edge = 1.0          # vss rail beyond the outer units
    span = edge + (n - 1) * pitch + size + edge
    origin = [edge + k * pitch for k in range(n)]
    centre = [x + size / 2 for x in origin]
    wire2 = 0.5  # m2.1 width 0.14
    wire3 = 0.5  # m3.1 width 0.3

    # place units, Q1 in the middle, Q2 around it, dummies outside
    for i in range(n):
        for j in range(n):
            place(cell, "dev_pnp", origin[i], origin[j])
            x0, y0 = origin[i], origin[j]

            # contact base and collector rings (ct.2 spacing 0.19)
            for t in (1.85, 2.6, 3.35, 4.1, 4.85):
                for d in (0.38, 1.125, size - 1.125, size - 0.38):
                    square(cell, MCON, x0 + t, y0 + d, 0.17)
                    square(cell, MCON, x0 + d, y0 + t, 0.17)

            # tie dummy emitter to the rings
            if not (1 <= i <= 3 and 1 <= j <= 3):
                box(cell, M1, x0 + 1.0, y0 + 1.0, x0 + size - 1.0, y0 + size - 1.0)
            else:
                via12(cell, centre[i], centre[j])

    # draw vss met1 streets over base and collector rings
    # Each street stops 1.30 into a unit, 0.525 from its emitter (m1.2 spacing 0.14).
    cuts = [0.0] + [x + size - 1.30 for x in origin]
    ends = [x + 1.30 for x in origin] + [span]
    for a, b in zip(cuts, ends):
        box(cell, M1, 0, a, span, b)
        box(cell, M1, a, 0, b, span)

    # draw vss met2 rails at the block edge (via.2 spacing 0.17)
    rail = 1.0
    for a, b in ((0, rail), (span - rail, span)):
        box(cell, M2, a, 0, b, span)
        box(cell, M2, 0, a, span, b)
        stops = [rail / 2 + k for k in range(int(span - 2 * rail) + 1)] + [span - rail / 2]
        for s in stops:
            via12(cell, (a + b) / 2, s)
            via12(cell, s, (a + b) / 2)

    # join Q2 emitters in a met2 ring
    lo, hi = centre[1] - wire2 / 2, centre[3] + wire2 / 2
    box(cell, M2, lo, lo, hi, lo + wire2)
    box(cell, M2, lo, hi - wire2, hi, hi)
    box(cell, M2, lo, lo, lo + wire2, hi)
    box(cell, M2, hi - wire2, lo, hi, hi)

    # run ne (columns 1, 3) and na (column 2) on met3 across the block
    for i in (1, 2, 3):
        x = centre[i]
        box(cell, M3, x - wire3 / 2, 0, x + wire3 / 2, span)
        rows = (2,) if i == 2 else (1, 2, 3)
        for j in rows:
            via23(cell, x, centre[j])

    def end(x, top):
        y = span - 0.5 if top else 0.0
        return (M3, db.DBox(x - wire3 / 2, y, x + wire3 / 2, y + 0.5))

    pins = {
        "vss": [(M2, db.DBox(0, 0, rail, span)), (M2, db.DBox(span - rail, 0, span, span)),
                (M2, db.DBox(0, 0, span, rail)), (M2, db.DBox(0, span - rail, span, span))],
        "na": [end(centre[2], True), end(centre[2], False)],
        "ne": [end(centre[1], True), end(centre[3], True),
               end(centre[1], False), end(centre[3], False)],
    }
    return cell, pins


# resistor array
R1_UNITS = 24
R1_TOP_UNITS = 7
R0_UNITS = 2
R0_PARTIAL_LENGTH = 14.68
R2_UNITS = 10
R2_PARTIAL_LENGTH = 40.35
UNIT_LENGTH = 44.0

# R0 and R2 units in two side groups mirrored about the centre column, in chain order:
# (columns in from the array's end, row), the left group first. Both partial pieces are
# stacked in the centre column, R2's in row 0.
R2_SLOTS = [(1, 1), (2, 1), (3, 1), (3, 0), (2, 0), (1, 0), (2, 0), (2, 1), (3, 1), (3, 0)]
R0_SLOTS = [(1, 0), (1, 1)]
RING_SIDE = -0.91     # left side of a res_high_po ring from the unit's centre, 0.17 of li


def draw_res():
    cell = ly.create_cell("bgr_res")
    height = device("dev_res44").dbbox().height()

    # partial pieces, named by length as devices.tcl names them
    r0_partial = f"dev_res{R0_PARTIAL_LENGTH:g}".replace(".", "p")
    r2_partial = f"dev_res{R2_PARTIAL_LENGTH:g}".replace(".", "p")

    # set out the grid
    pitch = 2.62                 # psd.2 psdm spacing 0.38 between units
    gap = 4.8                    # five tracks between the rows
    row_bottom = [7.5, 7.5 + height + gap]     # bars and two tracks below row 0
    top0 = row_bottom[0] + height
    leg_half = 0.13              # met1 legs 0.26 wide, m1.1 0.14
    half = 0.2                   # met2 tracks 0.4 wide, m2.2 0.14
    line_half = 0.2              # met3 drops 0.4 wide, m3.2 0.3
    bus = {"vss": 4.9, "nb": 3.9, "tb": 2.9, "ta": 1.9, "na": 0.9}   # met2 bars, m2.2 0.14
    side = (R0_UNITS + R2_UNITS) // 4          # columns in each side group
    centre = 1 + side + R1_UNITS // 2
    last = 2 * centre                          # the right dummies' column
    assert len(R2_SLOTS) == R2_UNITS and len(R0_SLOTS) == R0_UNITS == 2

    def col_x(col):
        return col * pitch + 1.12

    # Each row has an inner and an outer track on either side, and the gap holds a middle
    # one. A link between two pads in one row's end strip runs in met2 over the pads.
    tracks = {"b0i": row_bottom[0] - 0.7, "b0o": row_bottom[0] - 1.5,
              "t0i": top0 + 0.7, "t0o": top0 + 1.5, "mid": top0 + 2.4,
              "b1o": row_bottom[1] - 1.5, "b1i": row_bottom[1] - 0.7,
              "t1i": row_bottom[1] + height + 0.7, "t1o": row_bottom[1] + height + 1.5}
    ends = {0: ("b0i", "b0o", "t0i", "t0o"), 1: ("b1i", "b1o", "t1i", "t1o")}
    used = {}

    def run(name, x1, x2, what):
        # met2 along a track, refused where another link already runs
        lo, hi = min(x1, x2) - half, max(x1, x2) + half
        for a, b, other in used.setdefault(name, []):
            if lo < b + 0.14 and a < hi + 0.14:
                sys.exit(f"bgr_res layout: {what} runs into {other} on track {name}")
        used[name].append((lo, hi, what))
        y = tracks[name]
        box(cell, M2, lo, y - half, hi, y + half)

    # place every piece
    pieces = {}
    resistors = {"R1A": [], "R1B": [], "R0": [], "R2": []}

    def put(name, dev, col, y, length, resistor=None):
        t, bb = place(cell, dev, col * pitch, y)
        pads = sorted((s.dbbox().transformed(t) for s in device(dev).shapes(M1).each()),
                      key=lambda b: b.bottom)
        row = 0 if bb.center().y < top0 + gap / 2 else 1
        pieces[name] = {"x": col_x(col), "col": col, "row": row, "box": bb,
                        "bottom": pads[0], "top": pads[1], "length": length}
        if resistor:
            resistors[resistor].append(name)

    # interleave R1A and R1B, row 1 the mirror of row 0
    r1_cols = [c for c in range(1 + side, last - side) if c != centre]
    per_row = R1_UNITS // 2
    for k in range(per_row):
        put(f"a{k + 1}", "dev_res44", r1_cols[2 * k], row_bottom[0], UNIT_LENGTH, "R1A")
        put(f"b{k + 1}", "dev_res44", r1_cols[2 * k + 1], row_bottom[0], UNIT_LENGTH, "R1B")
    for k in range(per_row):
        n = per_row + k + 1
        put(f"a{n}", "dev_res44", r1_cols[-1 - 2 * k], row_bottom[1], UNIT_LENGTH, "R1A")
        put(f"b{n}", "dev_res44", r1_cols[-2 - 2 * k], row_bottom[1], UNIT_LENGTH, "R1B")

    # place the side groups
    def slot(k, slots):
        offset, row = slots[k]
        return (offset if k < len(slots) // 2 else last - offset), row_bottom[row]

    for k in range(R2_UNITS):
        put(f"r2_{k + 1}", "dev_res44", *slot(k, R2_SLOTS), UNIT_LENGTH, "R2")
    for k in range(R0_UNITS):
        put(f"r0_{k + 1}", "dev_res44", *slot(k, R0_SLOTS), UNIT_LENGTH, "R0")

    # stack R2's piece and R0's piece in the centre column
    put("r2_p", r2_partial, centre, row_bottom[0], R2_PARTIAL_LENGTH, "R2")
    r0_height = device(r0_partial).dbbox().height()
    put("r0_p", r0_partial, centre, row_bottom[1] + height - r0_height, R0_PARTIAL_LENGTH, "R0")
    assert pieces["r2_p"]["box"].top + 0.38 <= pieces["r0_p"]["box"].bottom

    # end dummies
    for n, (col, row) in enumerate([(0, 0), (0, 1), (last, 0), (last, 1)]):
        put(f"d{n}", "dev_res44", col, row_bottom[row], UNIT_LENGTH)

    # wiring helpers
    pins = {net: [] for net in ("vss", "na", "ta", "nb", "tb", "ne", "vref", "r2b")}
    bar_x = {net: [] for net in bus}

    def leg(piece, end, y, dx=0.0):
        # met1 from the pad's middle to y, via1 there
        x, y0 = piece["x"] + dx, piece[end].center().y
        if abs(y - y0) > 0.01:
            box(cell, M1, x - leg_half, y0, x + leg_half, y)
        via12(cell, x, y)

    def drop(net, x, y):
        # via2 up from met2 at (x, y), met3 down to the block's bottom edge
        via23(cell, x, y)
        box(cell, M3, x - line_half, 0, x + line_half, y)
        if net in bus:
            via23(cell, x, bus[net])
            bar_x[net].append(x)
        pins[net].append((M3, db.DBox(x - line_half, 0, x + line_half, 0.6)))

    def enter(net, piece, end, name, x=None):
        # take a chain's end to a track and drop it there
        y = tracks[name]
        leg(piece, end, y)
        x = piece["x"] if x is None else x
        run(name, piece["x"], x, net)
        drop(net, x, y)

    def tie(piece, end):
        # join a pad to its own ring's strap
        pad = piece[end]
        box(cell, M1, piece["x"] + RING_SIDE - 0.145, pad.bottom, pad.right, pad.top)

    def chain(names, first_in, route):
        """Wire NAMES in series. A piece is left at the end opposite the one it was entered
        at; route(k, p, q, end) names link k's track, or "direct" for a met1 run between
        the facing pads of one column. Return both ends of every piece and each link's point."""
        other = {"top": "bottom", "bottom": "top"}
        sides, points = [], []
        end_in = first_in
        for n, name in enumerate(names):
            end_out = other[end_in]
            sides.append((end_in, end_out))
            if n + 1 == len(names):
                break
            p, q = pieces[name], pieces[names[n + 1]]
            end_in = end_out if p["row"] == q["row"] else other[end_out]
            how = route(n + 1, p, q, end_out)
            if how == "direct":
                assert p["col"] == q["col"] and end_in != end_out, (name, names[n + 1])
                y1, y2 = p[end_out].center().y, q[end_in].center().y
                box(cell, M1, p["x"] - leg_half, y1, p["x"] + leg_half, y2)
                points.append((p["x"], (y1 + y2) / 2))
                continue
            track, dx = how if isinstance(how, tuple) else (how, 0.0)
            leg(p, end_out, tracks[track], dx)
            leg(q, end_in, tracks[track], dx)
            run(track, p["x"] + dx, q["x"] + dx, f"{name}-{names[n + 1]}")
            points.append((p["x"] + dx, tracks[track]))
        return sides, points

    # end strips' middles, for links that run over the pads
    for row in (0, 1):
        unit = pieces["a1" if row == 0 else f"a{per_row + 1}"]
        tracks[f"pads{row}b"] = snap(unit["bottom"].center().y)
        tracks[f"pads{row}t"] = snap(unit["top"].center().y)

    # wire R1A and R1B alike, taps after R1_TOP_UNITS
    # Links k and k + 2 share a side, so the branches swap inner and outer tracks every
    # second link. Where the rows meet, the legs stand 0.25 off the pads' middles, so the
    # two crossing links pass.
    def r1_route(branch):
        def route(k, p, q, end):
            if p["row"] != q["row"]:
                return ("t0o", -0.25) if branch == "a" else ("b1o", 0.25)
            inner = ((k - 1) // 2) % 2 == (0 if branch == "a" else 1)
            return ends[p["row"]][(0 if inner else 1) + (2 if end == "top" else 0)]
        return route

    r1_ends = {}
    for branch, top_net, tap_net in (("a", "na", "ta"), ("b", "nb", "tb")):
        names = [f"{branch}{k}" for k in range(1, R1_UNITS + 1)]
        sides, points = chain(names, "top", r1_route(branch))
        enter(top_net, pieces[names[0]], sides[0][0], "t0i")
        drop(tap_net, *points[R1_TOP_UNITS - 1])
        r1_ends[branch] = (pieces[names[-1]], sides[-1][1])

    # join the R1 ends to one vss drop
    (end_a, side_a), (end_b, side_b) = r1_ends["a"], r1_ends["b"]
    leg(end_a, side_a, tracks["b1i"])
    leg(end_b, side_b, tracks["b1i"])
    run("b1i", end_a["x"], end_b["x"], "vss")
    drop("vss", (end_a["x"] + end_b["x"]) / 2, tracks["b1i"])

    # wire R2 from vref, across to the right group, then to its piece in the centre column
    r2_links = ["b1i", "t1i", "direct", "b0i", "pads0t", "b0i", "direct", "t1i", "direct",
                "pads0b"]
    names = [f"r2_{k}" for k in range(1, R2_UNITS + 1)] + ["r2_p"]
    sides, _ = chain(names, "top", lambda k, p, q, end: r2_links[k - 1])
    enter("vref", pieces["r2_1"], sides[0][0], "t1i", x=col_x(0))

    # drop r2b beside ne's drop, which runs down the centre column
    piece = pieces["r2_p"]
    pad, x = piece[sides[-1][1]], col_x(centre) + 0.75
    y = snap(pad.center().y)
    box(cell, M1, pad.left, pad.bottom, x + 0.16, pad.top)
    via12(cell, x, y)
    drop("r2b", x, y)

    # wire R0 from nb, across the gap, to its piece at the top of the centre column
    r0_links = ["mid", "pads1t"]
    names = [f"r0_{k}" for k in range(1, R0_UNITS + 1)] + ["r0_p"]
    sides, _ = chain(names, "bottom", lambda k, p, q, end: r0_links[k - 1])
    enter("nb", pieces["r0_1"], sides[0][0], "b0i")
    end = snap(pieces["r0_p"][sides[-1][1]].center().y)
    via12(cell, col_x(centre), end)
    drop("ne", col_x(centre), end)

    # strap every ring to the vss bar, the dummies' pads too
    stacks = {}
    for name, piece in pieces.items():
        stacks.setdefault(piece["col"], []).append(piece)
        if name.startswith("d"):
            tie(piece, "bottom")
            tie(piece, "top")
    for col, stack in stacks.items():
        x = col_x(col) + RING_SIDE
        top = max(p["box"].top for p in stack) - 0.15    # m1.4 0.03 past the last mcon
        ring_strap(cell, x, bus["vss"], top,
                   [(p["box"].bottom + 0.3, p["box"].top - 0.3) for p in stack])
        via12(cell, x, bus["vss"])
        bar_x["vss"].append(x)

    # place the tap capacitors beside the array, ta's below tb's
    mim = device("dev_mim44").dbbox()
    row_right = last * pitch + 2.24
    riser = {"nb": row_right + 1.0, "tb": row_right + 2.0, "ta": row_right + 3.0,
             "na": row_right + 4.0}      # m2.2 spacing 0.14
    cap_x = riser["na"] + 4.0
    lower = row_bottom[0]
    upper = lower + mim.height() + 2.0   # capm.11 1.34 from the other plate's met3
    place(cell, "dev_mim44", cap_x, lower)
    place(cell, "dev_mim44", cap_x, upper)

    # Every riser climbs the same height from its bar, so the bars' order sets the ends'
    # order and no riser crosses a jog. na and ta end level with the lower plate; tb and
    # nb reach the upper one by short turns.
    climb = lower + mim.height() - 1.4 - bus["ta"]
    end_y = {net: bus[net] + climb for net in riser}
    land = {"na": cap_x - 0.8, "ta": cap_x - 2.0, "tb": cap_x - 3.0, "nb": cap_x - 1.6}
    for net in riser:
        x, y = riser[net], end_y[net]
        box(cell, M2, x - half, bus[net] - half, x + half, y + half)
        box(cell, M2, x - half, y - half, land[net] + half, y + half)
        via23(cell, land[net], y)
        bar_x[net].append(x)

    # reach na's bottom plate by a met3 tab
    y = end_y["na"]
    box(cell, M3, land["na"] - 0.3, y - 0.3, cap_x + 0.5, y + 0.3)

    # reach nb's bottom plate by a met3 tab turned up beside the lower plate
    y, turn = end_y["nb"], upper + 0.7
    box(cell, M3, land["nb"] - 0.3, y - 0.3, land["nb"] + 0.3, turn + 0.3)
    box(cell, M3, land["nb"] - 0.3, turn - 0.3, cap_x + 0.5, turn + 0.3)

    # bring each top plate down on met4 to a met3 island (capm.11 1.34 from either plate)
    y = end_y["ta"]
    box(cell, M3, land["ta"] - 0.3, y - 0.3, land["ta"] + 0.3, y + 0.3)
    box(cell, M4, land["ta"] - 0.3, y - 0.3, cap_x + 1.0, y + 0.3)
    via34(cell, land["ta"], y)
    y, turn = end_y["tb"], upper + 1.4
    box(cell, M3, land["tb"] - 0.3, y - 0.3, land["tb"] + 0.3, y + 0.3)
    box(cell, M4, land["tb"] - 0.3, y - 0.3, land["tb"] + 0.3, turn + 0.3)
    box(cell, M4, land["tb"] - 0.3, turn - 0.3, cap_x + 1.0, turn + 0.3)
    via34(cell, land["tb"], y)

    # draw the bus bars
    for net, y in bus.items():
        box(cell, M2, min(bar_x[net]) - half, y - half, max(bar_x[net]) + half, y + half)

    # report the tap risers and each resistor's centroid, weighted by drawn length
    rise = {net: climb + land[net] - riser[net] for net in ("ta", "tb")}
    print(f"bgr_res: tap risers ta {rise['ta']:.2f} um, tb {rise['tb']:.2f} um")
    array = db.DBox()
    for piece in pieces.values():
        array += piece["box"]
    for resistor, names in resistors.items():
        weight = sum(pieces[n]["length"] for n in names)
        x = sum(pieces[n]["length"] * pieces[n]["box"].center().x for n in names) / weight
        y = sum(pieces[n]["length"] * pieces[n]["box"].center().y for n in names) / weight
        dx, dy = (round(v, 2) + 0.0 for v in (x - array.center().x, y - array.center().y))
        print(f"bgr_res: {resistor} centroid x {x:.2f} um, {dx:+.2f} um from the array's "
              f"centre ({dy:+.2f} um in y)")
    return cell, pins


def draw_mirror():
    cell = ly.create_cell("bgr_mirror")

    # string order bottom to top: M1 on na, M2 on nb, M3 on vref, each centred on pair 5
    order = ["na", "nb", "vref", "vref", "na", "nb", "nb", "vref", "na"]
    rows = ["dummy"] + [(net, half) for net in order for half in (1, 2)] + ["dummy"]

    # Stack the devices a prBoundary apart so that neighbours share one ring and one well.
    # A gap can't work: nsdm would need 0.38 (nsd.2), the n-wells 1.27 (nwell.2a).
    pitch = 5.66
    width = 0.4  # rails and pg run, m2.1 0.14
    space = 0.4  # m2.2 0.14
    pad = 0.32  # met1 stubs as wide as the via1 pad, via.5a

    # column of 20 devices, dummies at both ends
    devices = []
    for k, row in enumerate(rows):
        t, bb = place(cell, "dev_p4l20", 0, k * pitch)
        devices.append((row, mos_pins("dev_p4l20", t), bb))
    column = devices[0][2] + devices[-1][2]
    middle = column.center().x
    bottom, top = column.bottom, column.top

    # rails left of the column, vdd nearest so the ring stubs cross no other rail
    rails = {"vdd": column.left - 0.62}
    for net in ("vddc", "na", "nb", "vref"):
        rails[net] = min(rails.values()) - width - space

    def stub(net, x, y):
        # run met1 from x to the rail, via1 there
        box(cell, M1, rails[net], y - pad / 2, x, y + pad / 2)
        via12(cell, rails[net], y)

    for row, pins, bb in devices:
        left_sd, right_sd = pins["sd"]
        ring = pins["ring"][0]
        y = left_sd.center().y

        # ring to vdd
        box(cell, M1, rails["vdd"], ring.bottom, ring.left + 0.2, ring.top)
        via12(cell, rails["vdd"], ring.center().y)

        if row == "dummy":
            # tie the gate strip beside the ring to the ring
            gate = min(pins["gate"], key=lambda b: abs(b.center().y - ring.center().y))
            box(cell, M1, gate.left, ring.bottom, gate.right, gate.top)
            stub("vddc", left_sd.right, y)

            # bridge the right strip over the pg run to the vddc rail in met3
            x = right_sd.center().x
            via12(cell, x, y)
            via23(cell, x, y)
            box(cell, M3, rails["vddc"] - width / 2, y - width / 2, x + width / 2, y + width / 2)
            via23(cell, rails["vddc"], y)
            continue

        net, half = row
        stub("vddc" if half == 1 else net, left_sd.right, y)

        # gate onto the pg run, top strip (0.235 from the next ring's met1, m1.2 0.14)
        gate = max(pins["gate"], key=lambda b: b.center().y)
        via12(cell, middle, gate.center().y)

        # join the string middle, right strips of the pair
        x = right_sd.center().x
        via12(cell, x, y)
        if half == 2:
            box(cell, M2, x - pad / 2, y - pitch, x + pad / 2, y)

    # pg run and rails, edge to edge
    box(cell, M2, middle - width / 2, bottom, middle + width / 2, top)
    for x in rails.values():
        box(cell, M2, x - width / 2, bottom, x + width / 2, top)

    # ports at both ends of each run
    pins = {}
    for net, x in [("vdd", rails["vdd"]), ("vddc", rails["vddc"]), ("pg", middle),
                   ("na", rails["na"]), ("nb", rails["nb"]), ("vref", rails["vref"])]:
        pins[net] = [(M2, db.DBox(x - width / 2, top - 1.0, x + width / 2, top)),
                     (M2, db.DBox(x - width / 2, bottom, x + width / 2, bottom + 1.0))]
    size = cell.dbbox()
    print(f"bgr_mirror: {len(devices)} devices, {size.width():.2f} x {size.height():.2f} um")
    return cell, pins


# channel blocks
# The amplifier and the power-down switches stand their device columns on a channel of met3
# tracks, one a net from the bottom edge up, and take their pins down from it in met2.
def boundary(name):
    """The prBoundary of device NAME in its own coordinates."""
    marker = db.Region(device(name).begin_shapes_rec(ly.layer(235, 4)))
    return marker.bbox().to_dtype(ly.dbu)


class Channel:
    """A block's met3 tracks, its met2 pins and the device columns standing on them."""
    rail = 0.32          # met2 rails as wide as the via1 pad, m2.1 0.14
    rail_pitch = 0.6     # m2.2 spacing 0.14 beside a via2 pad
    strip_clear = 0.32   # rail centre to a strip, m1.2 spacing 0.14 beside the pad
    column_gap = 3.0     # nwell.2a 1.27, lvtn and implant spacings
    track_pitch = 0.9    # met3 tracks 0.4 wide, m3.2 spacing 0.3
    pin_width = 0.4

    def __init__(self, cell, order):
        """Tracks in ORDER from the bottom edge up; a net listed again gets a guard track,
        tied to its first by its pin."""
        self.cell = cell
        rows = [(net, 1.5 + k * self.track_pitch) for k, net in enumerate(order)]
        self.track = {}
        for net, y in rows:
            self.track.setdefault(net, y)
        self.guards = [y for net, y in rows if self.track[net] != y]
        self.guarded = next((net for net, y in rows if self.track[net] != y), None)
        self.reach = {}
        self.base = rows[-1][1] + 3.0

    def connect(self, net, x, y):
        # met2 down from (x, y) to the net's track, via2 onto it
        ty = self.track[net]
        box(self.cell, M2, x - self.rail / 2, ty, x + self.rail / 2, y)
        via23(self.cell, x, ty)
        lo, hi = self.reach.get(net, (x, x))
        self.reach[net] = (min(lo, x), max(hi, x))

    def pins(self, nets):
        """Drop NETS left to right from their tracks to the bottom edge in met2, the guards'
        net past its guards; return the pins and the first free x."""
        pins = {}
        for k, net in enumerate(nets):
            x = 1.0 + k * 1.0           # m2.2 spacing 0.14
            stops = [self.track[net]] + (self.guards if net == self.guarded else [])
            box(self.cell, M2, x - self.pin_width / 2, 0, x + self.pin_width / 2, max(stops))
            for y in stops:
                via23(self.cell, x, y)
            self.reach[net] = (x, x)
            pins[net] = [(M2, db.DBox(x - self.pin_width / 2, 0, x + self.pin_width / 2, 1.0))]
        return pins, 1.0 + len(nets) + 1.0

    def column(self, left, segments):
        """Stack MOS devices a prBoundary apart from left, bottom to top; segments are
        (device, [(source, gate, drain), ...], ring net), source on the left strip. Each net
        gets one met2 rail down the column to its track. Return the column's right edge."""
        cell, rail, rail_pitch = self.cell, self.rail, self.rail_pitch
        first = mos_pins(segments[0][0], db.DCplxTrans())
        inner = first["sd"][1].left
        outer = first["sd"][1].right
        half_mid = inner - self.strip_clear

        # sort the nets onto rails
        kinds = {}
        for name, rows, ring in segments:
            for source, gate, drain in rows:
                kinds.setdefault(source, set()).add("S")
                kinds.setdefault(gate, set()).add("G")
                kinds.setdefault(drain, set()).add("D")
            kinds.setdefault(ring, set()).add("B")

        def side(net):
            k = kinds[net]
            if "S" in k and not k & {"D", "G"}:
                return 0
            if k & {"S", "G"}:
                return 1
            return 2
        nets = sorted(kinds, key=side)
        rail_x = {}
        if (len(nets) - 1) * rail_pitch <= 2 * half_mid:
            for k, net in enumerate(nets):
                rail_x[net] = (k - (len(nets) - 1) / 2) * rail_pitch
        else:
            groups = [[n for n in nets if side(n) == s] for s in range(3)]

            # Move what the middle has no room for to the side its strips are on, gates to
            # the right: a short channel leaves room for one gate rail and no stub.
            middle = groups[1]
            if (len(middle) - 1) * rail_pitch > 2 * max(half_mid, 0.0) or half_mid < 0:
                gates = [n for n in middle if kinds[n] <= {"G", "B"}]
                groups[1] = gates[:1]
                for net in middle:
                    if net in groups[1]:
                        continue
                    assert not {"S", "D"} <= kinds[net], (net, segments)
                    groups[0 if "S" in kinds[net] else 2].append(net)
            assert (len(groups[1]) - 1) * rail_pitch <= 2 * max(half_mid, 0.0), segments
            for k, net in enumerate(groups[1]):
                rail_x[net] = (k - (len(groups[1]) - 1) / 2) * rail_pitch
            for k, net in enumerate(groups[0]):
                rail_x[net] = -outer - 0.5 - k * rail_pitch
            for k, net in enumerate(groups[2]):
                rail_x[net] = outer + 0.5 + k * rail_pitch
        half_width = max(device(name).dbbox().right for name, _, _ in segments)
        reach_left = max(half_width, -min(rail_x.values()) + 0.5)
        reach_right = max(half_width, max(rail_x.values()) + 0.5)
        xc = left + reach_left
        rail_x = {net: xc + x for net, x in rail_x.items()}
        top = {}

        def tap(net, x, y):
            via12(cell, x, y)
            top[net] = max(top.get(net, y), y)

        def stub(net, strip, y):
            x = rail_x[net]
            box(cell, M1, min(x, strip.center().x), y - rail / 2, max(x, strip.center().x), y + rail / 2)
            tap(net, x, y)

        def stretch(net, strip):
            # tap a strip, stretched out in met1 to a rail beside it
            x = rail_x[net]
            if not strip.left + 0.16 <= x <= strip.right - 0.16:
                box(cell, M1, min(x, strip.center().x), strip.bottom, max(x, strip.center().x),
                    strip.top)
            tap(net, x, strip.center().y)

        # place and wire each device
        y = self.base
        for name, rows, ring in segments:
            pr = boundary(name)
            for source, gate, drain in rows:
                t = db.DCplxTrans(1, 0, False, xc, y - pr.bottom)
                cell.insert(db.DCellInstArray(device(name).cell_index(), t))
                pins = mos_pins(name, t)
                left_sd, right_sd = pins["sd"]
                centre, width = left_sd.center().y, left_sd.height()
                if width >= 1.0:
                    stub(source, left_sd, centre - width / 4)
                    stub(drain, right_sd, centre + width / 4)
                else:
                    # A narrow device takes both stubs at one height, so its source rail
                    # must lie left of its drain rail.
                    assert rail_x[source] + 0.46 <= rail_x[drain], (source, drain)
                    stub(source, left_sd, centre)
                    stub(drain, right_sd, centre)

                # tap the gate on its upper strip (0.235 from the next ring, m1.2 0.14)
                stretch(gate, max(pins["gate"], key=lambda b: b.center().y))
                stretch(ring, pins["ring"][0])
                y += pr.height()

        for net, x in rail_x.items():
            self.connect(net, x, top[net])
        return xc + reach_right

    def columns(self, left, columns):
        """Stack each column of COLUMNS from left, a gap apart; return the right edge."""
        for segments in columns:
            left = self.column(left, segments) + self.column_gap
        return left - self.column_gap

    def draw(self):
        # draw the tracks
        for net, (lo, hi) in self.reach.items():
            y = self.track[net]
            box(self.cell, M3, lo - 0.2, y - 0.2, hi + 0.2, y + 0.2)


# amplifier
# Channel tracks from the bottom edge up, one a net. Each input lies between two vss tracks,
# the later ones guards, so only vss descends across the inputs; vdd shields them from out.
AMP_TRACKS = ["vss", "inp", "vss", "inn", "vss", "vdd", "out", "kick", "pb", "pc", "rs", "cs",
              "d1", "o1", "xd", "xo", "nc", "vcn", "vddc", "bias", "en", "hold", "qd", "qo"]

# Pins left to right on the bottom edge. The start-up and power-down ones lie left of out,
# where no other track reaches, so out and the inputs keep their places beside each other.
AMP_PINS = ["hold", "en", "bias", "vddc", "out", "kick", "vdd", "inp", "vss", "inn"]

# device columns left to right, each (device, [(source, gate, drain), ...], ring net) from
# the bottom up; a device is added as a row, a segment or a column here, and a net new to
# the amplifier needs its track in AMP_TRACKS
PAIR_A, PAIR_B = ("cs", "inn", "d1"), ("cs", "inp", "o1")
LOAD_A, LOAD_B = ("vss", "d1", "d1"), ("vss", "d1", "o1")
AMP_COLUMNS = [
    # bias cell, xbn1 in the middle of its four; the clamps' sense sinks on top
    [("dev_n8l8", [("rs", "kick", "pb"), ("rs", "kick", "pb"), ("vss", "kick", "kick"),
                   ("rs", "kick", "pb"), ("rs", "kick", "pb"), ("vss", "kick", "pc")], "vss"),
     ("dev_n0p5l8", [("vss", "kick", "qd"), ("vss", "kick", "qo")], "vss")],

    # pmos units, bias pair in the middle, the start-up's bias copy on top; the load's
    # third finger at the bottom
    [("dev_p2l10", [("vddc", "pb", "out"), ("vddc", "pb", "cs"), ("vddc", "pb", "cs"),
                    ("vddc", "pb", "cs"), ("vddc", "pb", "cs"), ("vddc", "pb", "vcn"),
                    ("vddc", "pb", "pb"), ("vddc", "pb", "kick"),
                    ("vddc", "pb", "cs"), ("vddc", "pb", "cs"), ("vddc", "pb", "cs"),
                    ("vddc", "pb", "cs"), ("vddc", "pb", "out"), ("vddc", "pb", "out"),
                    ("vddc", "pb", "bias")], "vdd")],

    # input pair in common centroid, A B B A / B A A B
    [("dev_p12l20", [PAIR_A, PAIR_B, PAIR_B, PAIR_A], "vdd")],
    [("dev_p12l20", [PAIR_B, PAIR_A, PAIR_A, PAIR_B], "vdd")],

    # load mirror interdigitated
    [("dev_n12l20", [LOAD_A, LOAD_B, LOAD_A, LOAD_B], "vss")],
    [("dev_n12l20", [LOAD_B, LOAD_A, LOAD_B, LOAD_A], "vss")],

    # Ahuja buffer, the clamps' sense devices on top
    [("dev_p16l4", [("xd", "pc", "d1"), ("xo", "pc", "o1")], "vdd"),
     ("dev_p1l4", [("xd", "pc", "qd"), ("xo", "pc", "qo")], "vdd")],
    [("dev_p16l20", [("vddc", "pb", "xd"), ("vddc", "pb", "xo")], "vdd"),
     ("dev_p1l20", [("vddc", "pc", "pc")], "vdd")],

    # clamps, then the power-down pull-ups on pb and pc
    [("dev_p1l1", [("vddc", "qd", "xd"), ("vddc", "qo", "xo")], "vdd"),
     ("dev_p0p42l0p5", [("vddc", "en", "pb"), ("vddc", "en", "pc")], "vdd")],

    # first-stage outputs joined while the start-up holds
    [("dev_n0p42l1", [("d1", "hold", "o1")], "vss")],

    # second stage, cascode bias diode on top
    [("dev_n3p6l20", [("vss", "o1", "nc")] * 6, "vss"),
     ("dev_n0p5l20", [("vss", "vcn", "vcn")], "vss")],
    [("dev_n10l1", [("nc", "vcn", "out")], "vss")],
]


def draw_amp():
    cell = ly.create_cell("bgr_amp")
    channel = Channel(cell, AMP_TRACKS)
    base, connect = channel.base, channel.connect

    # drop the pins at the left, vss's past its guards
    pins, left = channel.pins(AMP_PINS)

    # chain the bias resistor, 9 units from rs to vss
    unit = device("dev_res44").dbbox()
    res_pitch = 2.62             # psd.2 spacing 0.38 between units
    middle = base - unit.bottom
    pad_y = {"bottom": middle - 23.0, "top": middle + 23.0}
    unit_x = [left + unit.right + k * res_pitch for k in range(9)]
    for x in unit_x:
        cell.insert(db.DCellInstArray(device("dev_res44").cell_index(),
                                      db.DCplxTrans(1, 0, False, x, middle)))

        # strap the ring between the links to the vss track
        y1, y2 = pad_y["bottom"] + 0.85, pad_y["top"] - 0.85     # m1.2 0.14 from the links
        ring_strap(cell, x + RING_SIDE, y1, y2, [(y1 + 0.15, y2 - 0.15)])
        via12(cell, x + RING_SIDE, y1 + 0.15)
        connect("vss", x + RING_SIDE, y1 + 0.15)
    for k in range(8):
        end = "bottom" if k % 2 == 0 else "top"
        box(cell, M1, unit_x[k] - 0.295, pad_y[end] - 0.5, unit_x[k + 1] + 0.295, pad_y[end] + 0.5)
    via12(cell, unit_x[0], pad_y["top"])
    connect("rs", unit_x[0], pad_y["top"])
    via12(cell, unit_x[8], pad_y["bottom"])
    connect("vss", unit_x[8], pad_y["bottom"])
    left = unit_x[8] + unit.right + channel.column_gap

    # stack the device columns
    left = channel.columns(left, AMP_COLUMNS) + channel.column_gap

    # place Cc, bottom plate on out through a met3 tab
    mim = device("dev_mim60").dbbox()
    plate = base + 3.0
    xc = left - mim.left
    cell.insert(db.DCellInstArray(device("dev_mim60").cell_index(),
                                  db.DCplxTrans(1, 0, False, xc, plate - mim.bottom)))
    tab_x, tab_y = xc + 20.0, plate - 1.0
    box(cell, M3, tab_x - 0.6, plate - 1.6, tab_x + 0.6, plate + 0.1)
    via23(cell, tab_x, tab_y)
    connect("out", tab_x, tab_y)

    # bring the top plate out on met4 to a met3 island (capm.2b_a 1.2 from the bottom plate)
    # Keep this one call for the xo net: the o1 track is reached the same way.
    island_x, island_y = xc - 20.0, plate - 1.2 - 0.6
    box(cell, M4, island_x - 0.6, island_y - 0.6, island_x + 0.6, plate + 1.0)
    box(cell, M3, island_x - 0.6, island_y - 0.6, island_x + 0.6, island_y + 0.6)
    via34(cell, island_x, island_y)
    via23(cell, island_x, island_y)
    connect("xo", island_x, island_y)

    # draw the tracks, the guards from the vss pin as far as either input runs
    channel.draw()
    far = max(channel.reach["inp"][1], channel.reach["inn"][1])
    for y in channel.guards:
        box(cell, M3, pins["vss"][0][1].center().x - 0.2, y - 0.2, far + 0.2, y + 0.2)

    size = cell.dbbox()
    print(f"bgr_amp: {size.width():.2f} x {size.height():.2f} um")
    return cell, pins


# power-down switches
POWER_TRACKS = ["vss", "vdd", "vddc", "en", "enb", "pg", "vref", "kick"]
POWER_PINS = ["vss", "vdd", "vddc", "en", "pg", "vref", "kick"]

# The header's drain and the pg switch's source both face the vddc rail on the right, so
# the pg switch is drawn with pg on its left strip.
POWER_COLUMNS = [
    # header, inverter's PMOS, pg switch
    [("dev_p20l0p5", [("vdd", "enb", "vddc")], "vdd"),
     ("dev_p0p42l0p5", [("vdd", "en", "enb")], "vdd"),
     ("dev_p1l0p5", [("pg", "en", "vddc")], "vdd")],

    # inverter's NMOS, vref and kick switches, keeper on top
    [("dev_n0p42l0p5", [("vss", "en", "enb")], "vss"),
     ("dev_n1l0p5", [("vss", "enb", "vref"), ("vss", "enb", "kick")], "vss"),
     ("dev_n0p42l8", [("vss", "enb", "en")], "vss")],
]


def draw_power():
    cell = ly.create_cell("bgr_power")
    channel = Channel(cell, POWER_TRACKS)
    pins, left = channel.pins(POWER_PINS)
    channel.columns(left, POWER_COLUMNS)
    channel.draw()
    size = cell.dbbox()
    print(f"bgr_power: {size.width():.2f} x {size.height():.2f} um")
    return cell, pins


# output trim
# Ports and tracks of the trim block; the pin inverters' outputs tb reach the shunts'
# gates through the channel.
BITS = range(6, -1, -1)
TRIM_PINS = ["r2b", "vss", "vdd"] + [f"trim{k}" for k in BITS]
TRIM_TRACKS = TRIM_PINS + [f"tb{k}" for k in BITS]
TRIM_COLUMNS = [
    # pin inverters' PMOS
    [("dev_p0p42l0p5", [("vdd", f"trim{k}", f"tb{k}") for k in BITS], "vdd")],

    # keepers, pin inverters' NMOS on top; the wide keepers first, so that the rails clear
    # their strips
    [("dev_n0p42l8", [("vss", f"tb{k}", f"trim{k}") for k in BITS], "vss"),
     ("dev_n0p42l0p5", [("vss", f"trim{k}", f"tb{k}") for k in BITS], "vss")],
]

# Units left to right, each (name, top net, bottom net); the dummies at the row ends. Bit 3's
# two units stand side by side in parallel.
TRIM_ROW = [("ud1", "vss", "vss"), ("u6a", "r2b", "s6a"), ("u6b", "s6b", "s6a"),
            ("u6c", "s6b", "s6c"), ("u6d", "s5", "s6c"), ("u5a", "s5", "s5a"),
            ("u5b", "s4", "s5a"), ("u4a", "s4", "s3"), ("u3a", "s2", "s3"), ("u3b", "s2", "s3"),
            ("ud2", "vss", "vss")]

# shunt nodes from vss: shunt k lies between node k and node k + 1
TRIM_NODES = ["vss", "s0", "s1", "s2", "s3", "s4", "s5", "r2b"]


def pad_vias(cell, pad, upper):
    """An array of via1 over a met1 pad, met2 over them, and via2 to met3 if upper."""
    nx = max(1, int((pad.width() - 0.32) / 0.4) + 1)
    ny = max(1, int((pad.height() - 0.32) / 0.4) + 1)
    x0 = pad.center().x - (nx - 1) * 0.2
    y0 = pad.center().y - (ny - 1) * 0.2
    box(cell, M2, pad.left, pad.bottom, pad.right, pad.top)
    for i in range(nx):
        for j in range(ny):
            square(cell, VIA1, x0 + 0.4 * i, y0 + 0.4 * j, 0.15)
    if upper:
        # via2 0.2 at 0.5 pitch, met2 enclosure 0.085 and met3 0.065
        mx = max(1, int((pad.width() - 0.4) / 0.5) + 1)
        my = max(1, int((pad.height() - 0.4) / 0.5) + 1)
        x0 = pad.center().x - (mx - 1) * 0.25
        y0 = pad.center().y - (my - 1) * 0.25
        box(cell, M3, pad.left, pad.bottom, pad.right, pad.top)
        for i in range(mx):
            for j in range(my):
                square(cell, VIA2, x0 + 0.5 * i, y0 + 0.5 * j, 0.2)


def m1_pads(name, t):
    """Met1 pads of a resistor device placed by t, bottom first."""
    return sorted((s.dbbox().transformed(t) for s in device(name).shapes(M1).each()),
                  key=lambda b: b.bottom)


def via_array(cell, cut, size, pitch, area):
    """Cuts of SIZE at PITCH over the middle of AREA, 0.1 um in from its edges."""
    nx = max(1, int((area.width() - 0.2 - size) / pitch) + 1)
    ny = max(1, int((area.height() - 0.2 - size) / pitch) + 1)
    x0 = area.center().x - (nx - 1) * pitch / 2
    y0 = area.center().y - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            square(cell, cut, x0 + pitch * i, y0 + pitch * j, size)


def draw_trim():
    cell = ly.create_cell("bgr_trim")
    channel = Channel(cell, TRIM_TRACKS)
    base, connect = channel.base, channel.connect
    pins, left = channel.pins(TRIM_PINS)
    right = channel.columns(left, TRIM_COLUMNS)

    # place the shunts in a row right of the r2b lane, shunt 6 on the left
    # Their fingers stand upright. Met2 lines across the row join each node's strips on two
    # neighbouring shunts, the nodes on alternate lines, and a met3 band over each pair of
    # facing halves ties a node's lines together, so no current runs far along a strip.
    shunt = "dev_n25l0p15f4"
    pr, outline = boundary(shunt), device(shunt).dbbox()
    pitch = pr.width()                   # neighbours share one ring
    r2b_x = right + 0.3
    shunt_x = [snap(r2b_x + 1.9 + (6 - k) * pitch) for k in range(7)]
    gate_y = snap(base + 0.5)
    yc = snap(gate_y + 0.4 - outline.bottom)
    metal = [p.bbox().to_dtype(ly.dbu)
             for p in db.Region(device(shunt).begin_shapes_rec(M1)).merged().each()]
    strips = sorted((b for b in metal if b.height() > 4.0), key=lambda b: b.center().x)
    gates = [b for b in metal if b.height() <= 4.0]
    assert len(strips) == 5 and len(gates) == 4, (strips, gates)
    strip_x = [b.center().x for b in strips]
    # met2 lines 0.32 wide at 0.6 pitch, each via1 0.5 in from the strips' ends
    count = round((strips[0].height() - 1.0) / 0.6) + 1
    rows = [snap(yc + strips[0].bottom + 0.5 + 0.6 * r) for r in range(count)]

    for k, x in enumerate(shunt_x):
        cell.insert(db.DCellInstArray(device(shunt).cell_index(),
                                      db.DCplxTrans(1, 0, False, x, yc)))

        # widen the strips for via1, even ones onto node k's lines, odd ones onto k + 1's
        for j, sx in enumerate(strip_x):
            strip = strips[j]
            box(cell, M1, x + sx - 0.145, yc + strip.bottom, x + sx + 0.145, yc + strip.top)
            for r, y in enumerate(rows):
                if r % 2 == (k + j) % 2:
                    square(cell, VIA1, x + sx, y, 0.15)

        # join the gate contacts over the right ring, down past the ring to the tb rail
        ring_x = x + pitch / 2
        for upper in (True, False):
            side = [b for b in gates if (b.center().y > 0) == upper]
            bar = side[0] + side[1]
            box(cell, M1, x + bar.left, yc + bar.bottom, ring_x + 0.115, yc + bar.top)
        box(cell, M1, ring_x - 0.115, gate_y, ring_x + 0.115, yc + max(b.top for b in gates))
        via12(cell, ring_x, gate_y)
        connect(f"tb{k}", ring_x, gate_y)

    # node lines in met2, node n across shunt n's even strips and shunt n - 1's odd ones
    vss_bar = (shunt_x[0] + 1.85, shunt_x[0] + 2.35)
    for n in range(8):
        lo = shunt_x[n] + strip_x[0] - 0.16 if n < 7 else r2b_x - 0.4
        hi = shunt_x[n - 1] + strip_x[3] + 0.16 if n > 0 else vss_bar[1]
        for r, y in enumerate(rows):
            if r % 2 == n % 2:
                box(cell, M2, lo, y - 0.16, hi, y + 0.16)

    # node bands in met3, via2 onto their lines clear of the via1
    band = {}
    for n in range(1, 7):
        x, x_next = shunt_x[n], shunt_x[n - 1]
        band[TRIM_NODES[n]] = db.DBox(x + 0.15, rows[0] - 0.3, x_next - 0.15, rows[-1] + 0.3)
        box(cell, M3, x + 0.15, rows[0] - 0.3, x_next - 0.15, rows[-1] + 0.3)
        for r, y in enumerate(rows):
            if r % 2 == n % 2:
                for via_x in (x + strip_x[3], x + pitch / 2, x_next + strip_x[0]):
                    square(cell, VIA2, via_x, y, 0.2)

    # r2b's lines onto its lane, vss's onto a met2 bar down to the vss track
    for r, y in enumerate(rows):
        if r % 2 == 1:
            square(cell, VIA2, r2b_x, y, 0.2)
    box(cell, M2, vss_bar[0], gate_y - 0.16, vss_bar[1], rows[-1] + 0.16)
    connect("vss", sum(vss_bar) / 2, gate_y)

    # place the fine pieces in a column right of the row, bit 0's at the bottom
    fine = {0: "dev_fine3p22", 1: "dev_fine7p58", 2: "dev_fine16p3"}
    half = device(fine[0]).dbbox().width() / 2
    fine_x = snap(shunt_x[0] + outline.right + 0.4 + half)

    def put_fine(k, y_bottom):
        dev = device(fine[k]).dbbox()
        t = db.DCplxTrans(1, 0, False, fine_x, snap(y_bottom - dev.bottom))
        cell.insert(db.DCellInstArray(device(fine[k]).cell_index(), t))
        return m1_pads(fine[k], t), dev.transformed(t)

    pads0, box0 = put_fine(0, gate_y)
    pads1, box1 = put_fine(1, box0.top + 0.4)
    pads2, box2 = put_fine(2, box1.top + 0.4)

    # bit 0's bottom pad onto the vss bar
    pad = pads0[0]
    pad_vias(cell, pad, False)
    box(cell, M2, vss_bar[1] - 0.1, pad.bottom, pad.left, pad.top)
    assert gate_y <= pad.bottom and pad.left >= vss_bar[1] + 0.3, pad

    # join facing pads in met2, then up to met4 and across the row to their node's band
    joint_top = 0.0
    for net, lower, upper in (("s0", pads0[1], pads1[0]), ("s1", pads1[1], pads2[0])):
        pad_vias(cell, lower, False)
        pad_vias(cell, upper, False)
        joint = db.DBox(lower.left, lower.bottom, lower.right, upper.top)
        joint_top = max(joint_top, joint.top)
        box(cell, M2, joint.left, joint.bottom, joint.right, joint.top)
        box(cell, M3, joint.left, joint.bottom, joint.right, joint.top)
        via_array(cell, VIA2, 0.2, 0.5, joint)
        target = band[net]
        strap = db.DBox(target.left, joint.bottom, joint.right, joint.top)
        assert target.bottom + 0.1 <= strap.bottom and strap.top <= target.top - 0.1, (net, strap)
        box(cell, M4, strap.left, strap.bottom, strap.right, strap.top)
        via_array(cell, VIA3, 0.2, 0.5, joint)
        via_array(cell, VIA3, 0.2, 0.5, db.DBox(target.left, strap.bottom, target.right, strap.top))

    # bit 2's top pad up to met3 for s2's plate
    pad_vias(cell, pads2[1], True)

    # place the unit row on top, right-aligned, with a band for the taps below it
    unit = "dev_res2p85"
    ub = device(unit).dbbox()
    upads = m1_pads(unit, db.DCplxTrans())
    unit_pitch = ub.width() + 0.38      # psd.2 0.38 between the units' implants
    width = max(fine_x + half, left + len(TRIM_ROW) * unit_pitch)
    jogs = max(yc + outline.top, box2.top) + 0.5
    lanes = {"r2b": r2b_x}
    for net in ("s5", "s4", "s3", "s2"):
        lanes[net] = band[net].center().x
    row_y = snap(jogs + 1.2 * len(lanes) + 1.0 - ub.bottom)
    unit_x = [snap(width - ub.right - (len(TRIM_ROW) - 1 - i) * unit_pitch)
              for i in range(len(TRIM_ROW))]
    top_pad, bottom_pad = {}, {}
    for i, (name, top, bottom) in enumerate(TRIM_ROW):
        t = db.DCplxTrans(1, 0, False, unit_x[i], row_y)
        cell.insert(db.DCellInstArray(device(unit).cell_index(), t))
        bottom_pad[name], top_pad[name] = (p.transformed(t) for p in upads)

    # link neighbours sharing a net, pad to pad in met1
    for (a, a_top, a_bottom), (b, b_top, b_bottom) in zip(TRIM_ROW, TRIM_ROW[1:]):
        for pads, net_a, net_b in ((top_pad, a_top, b_top), (bottom_pad, a_bottom, b_bottom)):
            if net_a == net_b and net_a != "vss":
                p, q = pads[a], pads[b]
                box(cell, M1, p.left, p.bottom, q.right, p.top)

    # tie each dummy's pads to its own ring's left side (mcon on the ring's li)
    ring_side = -1.99
    for i, (name, top, bottom) in enumerate(TRIM_ROW):
        x = unit_x[i] + ring_side
        y1, y2 = bottom_pad[name].bottom + 0.3, top_pad[name].top - 0.3
        if top == "vss":
            ring_strap(cell, x, y1 - 0.3, y2 + 0.3, [(y1, y2)])
            for pad in (top_pad[name], bottom_pad[name]):
                box(cell, M1, x - 0.145, pad.bottom, pad.right, pad.top)

    # taps: where each node meets the row, on a pad or the link's middle
    def middle(pads, a, b):
        return (pads[a].center().x + pads[b].center().x) / 2

    taps = {"r2b": (top_pad["u6a"].center().x, top_pad["u6a"]),
            "s5": (middle(top_pad, "u6d", "u5a"), top_pad["u6d"]),
            "s4": (middle(top_pad, "u5b", "u4a"), top_pad["u5b"]),
            "s3": (middle(bottom_pad, "u4a", "u3a"), bottom_pad["u4a"]),
            "s2": (middle(top_pad, "u3a", "u3b"), top_pad["u3a"])}

    # Order the taps' jogs in the band so that no met3 jog crosses another net's riser: a
    # jog that passes a riser standing above the band lies above that riser's foot.
    def span(net):
        return sorted((taps[net][0], lanes[net]))

    below = {net: set() for net in lanes}
    for a in lanes:
        lo, hi = span(a)
        for b in lanes:
            if a != b and lo - 0.7 < taps[b][0] < hi + 0.7:
                below[b].add(a)          # b's riser stands above a's jog
            if a != b and lo - 0.7 < lanes[b] < hi + 0.7:
                below[a].add(b)          # b's lane hangs below a's jog
    order = []
    while below:
        free = sorted(net for net, under in below.items() if not under - set(order))
        if not free:
            sys.exit(f"bgr_trim layout: tap jogs cross, {below}")
        order.append(free[0])
        del below[free[0]]
    jog_y = {net: jogs + 0.6 + 1.2 * k for k, net in enumerate(order)}

    # each tap: via stack on its pad, riser to its jog, lane down into its node's band
    for net, (x, pad) in taps.items():
        spot = db.DBox(x - 0.6, pad.bottom, x + 0.6, pad.top)
        box(cell, M1, spot.left, spot.bottom, spot.right, spot.top)
        pad_vias(cell, spot, True)
        y, lane = jog_y[net], lanes[net]
        box(cell, M3, x - 0.4, y - 0.4, x + 0.4, pad.center().y)
        box(cell, M3, min(x, lane) - 0.4, y - 0.4, max(x, lane) + 0.4, y + 0.4)
        if net == "r2b":
            continue
        box(cell, M3, lane - 0.4, band[net].top - 0.4, lane + 0.4, y + 0.4)

    # r2b: its lane past shunt 6's drain lines, then down to the r2b track
    box(cell, M3, r2b_x - 0.4, base - 1.0, r2b_x + 0.4, jog_y["r2b"] + 0.4)
    via23(cell, r2b_x, base - 1.0)
    connect("r2b", r2b_x, base - 1.0)

    # bit 2's top pad onto s2's band by a met3 plate, clear of the bands and joints below
    pad, s2 = pads2[1], band["s2"]
    floor = max(s2.top, joint_top) + 0.4
    assert floor + 1.0 <= pad.bottom, (floor, pad)
    box(cell, M3, s2.left, s2.top - 0.5, s2.right, pad.top)
    box(cell, M3, s2.left, floor, pad.right, pad.top)

    channel.draw()
    size = cell.dbbox()
    print(f"bgr_trim: {size.width():.2f} x {size.height():.2f} um")
    return cell, pins


# the core's ports and channel tracks from the blocks down: each tap runs between the other
# tap and its own side's node, and out between the supplies, clear of both taps
CORE_PORTS = ("vdd", "vss", "out", "pg", "vref", "na", "kick", "bias", "hold", "en",
              "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
CORE_TRACKS = ("trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "r2b",
               "ne", "nb", "tb", "ta", "na", "vref", "pg", "kick", "bias", "hold", "en", "vddc",
               "vdd", "out", "vss")


def draw_core():
    top = ly.create_cell("bgr_core")
    blocks = [(*draw(), nets, below) for draw, nets, below in CORE_BLOCKS]

    # stack the channel tracks, supplies at the bottom
    ports, order = CORE_PORTS, CORE_TRACKS
    wide = {"vdd": 1.0, "vss": 1.0, "vddc": 1.0}    # others 0.5, m2.1 0.14
    space = 0.5                        # m2.2 0.14

    # The trim pins carry no current, so their tracks are narrow and close.
    narrow = {f"trim{k}" for k in BITS}
    gap = 3.0                          # nwell.2a 1.27, clear of the tap rings
    tracks = {}
    y = 0.0
    for net in reversed(order):
        width = 0.3 if net in narrow else wide.get(net, 0.5)
        tracks[net] = (y, y + width)
        y += width + (0.3 if net in narrow else space)
    base = y + 0.5

    # place the blocks in a row on the channel, a stacked one on its block's left part
    drops = {net: [] for net in order}
    placed = {}
    x = 0.0
    for cell, pins, nets, below in blocks:
        bb = cell.dbbox()
        if below:
            under = placed[below]
            at = (under.left + STACK_INSET, under.top + gap)
        else:
            at = (x, base)
            x += bb.width() + gap
        t = db.DCplxTrans(1, 0, False, at[0] - bb.left, at[1] - bb.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        placed[cell.name] = bb.transformed(t)
        print(f"bgr_core layout: {cell.name} at x {at[0]:.2f} y {at[1]:.2f}, "
              f"{bb.width():.2f} x {bb.height():.2f} um")

        # take the narrow pins on the bottom edge
        for port, shapes in pins.items():
            net = nets.get(port, port)
            found = [(layer, pin.transformed(t), M4 if below else M3) for layer, pin in shapes
                     if pin.bottom - bb.bottom < 0.005 and pin.width() <= 2.0]
            if not found:
                sys.exit(f"bgr_core layout: {cell.name} has no {port} pin on its bottom edge")
            if net not in drops:
                sys.exit(f"bgr_core layout: no channel track for {net} of {cell.name}")
            drops[net] += found

    # drop met3 from each pin to its track, met4 over the block below
    # A met2 pin gets its via2 in its lowest micron, so the drop reaches no further into the block.
    for net, found in drops.items():
        y1, y2 = tracks[net]
        for layer, pin, metal in found:
            xc, half = pin.center().x, pin.width() / 2
            reach = pin.bottom + min(pin.height(), 1.0)
            ends = (pin.bottom + reach) / 2, (y1 + y2) / 2
            if layer == M2:
                via23(top, xc, ends[0])
            box(top, metal, xc - half, ends[1], xc + half, reach)
            via23(top, xc, ends[1])
            if metal == M4:
                for y in ends:
                    via34(top, xc, y)
                    square(top, M3, xc, y, 0.5)     # m3.6 area 0.24

    # run the tracks, ports from the left edge with their labels
    for net in order:
        y1, y2 = tracks[net]
        xs = [pin.center().x for _, pin, _ in drops[net]]
        if net in ports:
            box(top, M2, 0.0, y1, max(xs + [10.0]) + 0.25, y2)
            label(top, M2, net, 0.0, y1, 2.0, y2)
        elif xs:
            box(top, M2, min(xs) - 0.25, y1, max(xs) + 0.25, y2)

    size = top.dbbox()
    print(f"bgr_core: {size.width():.2f} x {size.height():.2f} um")
    return top, {}


# The core's blocks, each with its ports' nets in bgr_core and the block it stands on; a
# block added here drops its bottom-edge pins to CORE_TRACKS. The power switches stand on
# the pnp array, far lower than the resistors, with their pins left of its ne and na drops.
STACK_INSET = 1.5
CORE_BLOCKS = [(draw_pnp, {}, None), (draw_trim, {}, None), (draw_res, {}, None), (draw_mirror, {}, None),
               (draw_amp, {"inp": "tb", "inn": "ta"}, None), (draw_power, {}, "bgr_pnp")]

BLOCKS = {"pnp": draw_pnp, "trim": draw_trim, "res": draw_res, "mirror": draw_mirror, "power": draw_power,
          "amp": draw_amp, "core": draw_core}

if __name__ == "__main__":
    # make one block alone (its ports labelled) or the whole core
    block = sys.argv[1] if len(sys.argv) > 1 else "core"
    if block not in BLOCKS:
        sys.exit(f"bgr_core layout: unknown block {block!r}; one of {', '.join(BLOCKS)}")
    print(f"bgr_core layout: drawing {block}")
    top, pins = BLOCKS[block]()
    if block != "core":
        for net, shapes in pins.items():
            layer, b = shapes[0]
            label(top, layer, net, b.left, b.bottom, b.right, b.top)
    os.makedirs(GDS, exist_ok=True)
    out = os.path.join(GDS, top.name + ".gds")
    top.write(out)
    print(f"bgr_core layout: wrote {out}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
