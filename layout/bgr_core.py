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
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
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


def licon_m1(cell, x, y):
    # mcon 0.17 on li, met1 pad 0.29 x 0.35 (ct.4, m1.4a)
    square(cell, MCON, x, y, 0.17)
    box(cell, M1, x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def label(cell, layer, net, x1, y1, x2, y2):
    """Pin box and text on a metal, for a port of the top cell."""
    pin, text = PIN[layer]
    box(cell, layer, x1, y1, x2, y2)
    box(cell, pin, x1, y1, x2, y2)
    cell.shapes(text).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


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
R0_PARTIAL_LENGTH = 13.5
R2_UNITS = 11
R2_PARTIAL_LENGTH = 26.6


def draw_res():
    cell = ly.create_cell("bgr_res")
    unit = device("dev_res44")
    height = unit.dbbox().height()

    # partial pieces, named by length as devices.tcl names them
    r0_partial = f"dev_res{R0_PARTIAL_LENGTH:g}".replace(".", "p")
    r2_partial = f"dev_res{R2_PARTIAL_LENGTH:g}".replace(".", "p")

    # set out the grid
    pitch = 2.62                 # psd.2 psdm spacing 0.38 between units
    row_gap = 4.0                # two track pairs between the rows
    row_bottom = [7.5, 7.5 + height + row_gap]     # bus and bottom tracks below row 0
    a_offset, b_offset = 0.7, 1.5    # met1 and met2 track centres from the row edge
    half = 0.2                   # tracks 0.4 wide, m1.2 / m2.2 spacing 0.14
    pad_half = 0.295             # end pad half width
    line_half = 0.2              # met3 drops 0.4 wide, m3.2 spacing 0.3
    bus = {"vss": 4.9, "tb": 3.9, "nb": 2.9, "ta": 1.9, "na": 0.9}   # met2 bars, m2.2 0.14
    r2_per_row = (R2_UNITS + 1) // 2
    r1_per_row = R1_UNITS // 2
    r1_first = 1 + r2_per_row
    r0_first = r1_first + R1_UNITS

    def snap(v):
        # x.1b 5 nm grid
        return round(v / 0.005) * 0.005

    def col_x(col):
        return col * pitch + 1.12

    def track(row, side, style):
        offset = a_offset if style == "A" else b_offset
        if side == "top":
            return row_bottom[row] + height + offset
        return row_bottom[row] - offset

    # place every piece
    pieces = {}

    def put(name, dev, col, row, align="bottom"):
        h = device(dev).dbbox().height()
        y = row_bottom[row] if align == "bottom" else row_bottom[row] + height - h
        t, _ = place(cell, dev, col * pitch, y)
        pads = sorted((s.dbbox().transformed(t) for s in device(dev).shapes(M1).each()),
                      key=lambda b: b.bottom)
        pieces[name] = {"x": col_x(col), "row": row, "bottom": pads[0], "top": pads[1]}

    for k in range(1, R1_UNITS + 1):
        row, i = divmod(k - 1, r1_per_row)
        a_col = r1_first + 2 * i if row == 0 else r0_first - 1 - 2 * i
        b_col = a_col + 1 if row == 0 else a_col - 1
        put(f"a{k}", "dev_res44", a_col, row)
        put(f"b{k}", "dev_res44", b_col, row)
    r2_cols = [(c, 0) for c in range(1, r2_per_row + 1)] + \
              [(c, 1) for c in range(r2_per_row, 0, -1)]
    for k in range(1, R2_UNITS + 1):
        put(f"r2_{k}", "dev_res44", *r2_cols[k - 1])
    put("r2_p", r2_partial, *r2_cols[R2_UNITS], align="top")
    for k in range(1, R0_UNITS + 1):
        put(f"r0_{k}", "dev_res44", r0_first + k - 1, 0)
    put("r0_p", r0_partial, r0_first, 1)
    dummies = [(0, 0), (0, 1), (r0_first + R0_UNITS, 0), (r0_first + 1, 1)]
    for n, (col, row) in enumerate(dummies):
        put(f"d{n}", "dev_res44", col, row)

    # collect pins and bus taps
    pins = {net: [] for net in ("vss", "na", "ta", "nb", "tb", "ne", "vref")}
    bar_x = {net: [] for net in bus}

    def via_y(piece, side):
        # via1 0.3 um inside the pad's outer end
        pad = piece[side]
        return pad.top - 0.3 if side == "top" else pad.bottom + 0.3

    def leg(piece, side, y, style):
        x = piece["x"]
        if style == "A":
            pad = piece[side]
            box(cell, M1, x - pad_half, pad.bottom if side == "top" else pad.top, x + pad_half, y)
        else:
            yv = via_y(piece, side)
            via12(cell, x, yv)
            box(cell, M2, x - 0.16, yv, x + 0.16, y)

    def link(p, p_side, q, q_side, y, style):
        layer = M1 if style == "A" else M2
        leg(p, p_side, y, style)
        leg(q, q_side, y, style)
        x1, x2 = sorted((p["x"], q["x"]))
        box(cell, layer, x1 - pad_half, y - half, x2 + pad_half, y + half)

    def drop(net, x, y, style):
        # via stack from the track up to met3, met3 down to the block's bottom edge
        if style == "A":
            via12(cell, x, y)
        via23(cell, x, y)
        box(cell, M3, x - line_half, 0, x + line_half, y)
        if net in bus:
            via23(cell, x, bus[net])
            bar_x[net].append(x)
        pins[net].append((M3, db.DBox(x - line_half, 0, x + line_half, 0.6)))

    def chain(names, first_in, style, cross):
        """Wire NAMES in series, serpentine along each row; return each link's point on
        its track."""
        sides = []
        in_side = first_in
        for n, name in enumerate(names):
            if n:
                prev = pieces[names[n - 1]]
                if pieces[name]["row"] == prev["row"]:
                    in_side = out_side
                else:
                    in_side = "bottom" if pieces[name]["row"] > prev["row"] else "top"
            out_side = "bottom" if in_side == "top" else "top"
            sides.append((in_side, out_side))
        nodes = []
        for n in range(len(names) - 1):
            p, q = pieces[names[n]], pieces[names[n + 1]]
            if p["row"] == q["row"]:
                y = track(p["row"], sides[n][1], style)
            else:
                y = cross
            link(p, sides[n][1], q, sides[n + 1][0], y, style)
            nodes.append((p["x"], y))
        return nodes

    t0a, t0b = track(0, "top", "A"), track(0, "top", "B")
    t1a = track(1, "bottom", "A")

    # wire R1A on met1 and R1B on met2, taps after R1_TOP_UNITS
    for branch, style, top_net, tap_net in (("a", "A", "na", "ta"), ("b", "B", "nb", "tb")):
        names = [f"{branch}{k}" for k in range(1, R1_UNITS + 1)]
        nodes = chain(names, "top", style, t0a if style == "A" else t0b)
        first = pieces[names[0]]
        y = track(0, "top", style)
        leg(first, "top", y, style)
        drop(top_net, first["x"], y, style)
        drop(tap_net, *nodes[R1_TOP_UNITS - 1], style)

    # join the R1 ends to one vss drop
    end_a, end_b = pieces[f"a{R1_UNITS}"], pieces[f"b{R1_UNITS}"]
    leg(end_a, "bottom", t1a, "A")
    leg(end_b, "bottom", t1a, "A")
    box(cell, M1, min(end_a["x"], end_b["x"]) - pad_half, t1a - half,
        max(end_a["x"], end_b["x"]) + pad_half, t1a + half)
    drop("vss", (end_a["x"] + end_b["x"]) / 2, t1a, "A")

    # wire R2 from vref, its partial piece to the left dummy
    names = [f"r2_{k}" for k in range(1, R2_UNITS + 1)] + ["r2_p"]
    chain(names, "top", "A", t0a)
    first = pieces["r2_1"]
    leg(first, "top", t0a, "A")
    drop("vref", first["x"], t0a, "A")
    end, dummy = pieces["r2_p"], pieces["d1"]
    y = snap(end["bottom"].center().y)
    box(cell, M1, dummy["x"], y - half, end["x"], y + half)

    # wire R0 from nb to ne
    # R0 crosses between the rows on the upper track, clear of its own nb drop.
    names = [f"r0_{k}" for k in range(1, R0_UNITS + 1)] + ["r0_p"]
    chain(names, "top", "A", t1a)
    first = pieces["r0_1"]
    leg(first, "top", t0a, "A")
    drop("nb", first["x"], t0a, "A")
    end = pieces["r0_p"]
    y = snap(end["top"].center().y)
    x = end["x"] + 0.9          # m3.2 clear of the nb drop below
    box(cell, M1, end["x"], y - half, x + 0.16, y + half)
    drop("ne", x, y, "A")

    # strap the dummies and their rings to vss
    for name in ("d0", "d1", "d2", "d3"):
        d = pieces[name]
        bottom, top = d["bottom"].bottom - 0.805, d["top"].top + 0.805
        for y in (bottom + 0.21, top - 0.21):     # mcon on the ring's end strips
            licon_m1(cell, d["x"], y)
        box(cell, M1, d["x"] - pad_half, bottom + 0.035, d["x"] + pad_half, top - 0.035)
    left, right0, right1 = pieces["d0"], pieces["d2"], pieces["d3"]
    box(cell, M1, left["x"] - pad_half, bus["vss"] - 0.16, left["x"] + pad_half, pieces["d1"]["top"].top)
    box(cell, M1, right0["x"] - pad_half, bus["vss"] - 0.16, right0["x"] + pad_half, right0["top"].top)
    for d in (left, right0):
        via12(cell, d["x"], bus["vss"])
        bar_x["vss"].append(d["x"])
    # bring the upper right dummy down on met2 over R0
    yv = via_y(right1, "bottom")
    via12(cell, right1["x"], yv)
    box(cell, M2, right1["x"] - 0.16, bus["vss"], right1["x"] + 0.16, yv)
    bar_x["vss"].append(right1["x"])

    # place the tap capacitors beside the rows
    mim_h = device("dev_mim44").dbbox().height()
    row_right = (r0_first + R0_UNITS) * pitch + 2.24
    # The riser that climbs highest sits furthest left, so no riser crosses a jog.
    riser = {"tb": row_right + 1.0, "nb": row_right + 2.0, "ta": row_right + 3.0,
             "na": row_right + 4.0}      # m2.2 spacing 0.14
    cap_x = riser["na"] + 3.0
    caps = (("ta", "na", row_bottom[0]), ("tb", "nb", row_bottom[0] + mim_h + 2.0))  # capm.2b 1.2
    for top_net, bottom_net, y0 in caps:
        place(cell, "dev_mim44", cap_x, y0)

        # reach the bottom plate from a met3 tab
        yb = y0 + 1.6
        box(cell, M3, cap_x - 1.4, yb - 0.6, cap_x + 0.5, yb + 0.6)
        via23(cell, cap_x - 0.8, yb)

        # bring the top plate out on met4 to a met3 island (capm.2b_a 1.2 from the plate)
        yt = y0 + mim_h - 2.4
        xi = cap_x - 2.0
        box(cell, M4, xi - 0.6, yt - 0.6, cap_x + 1.0, yt + 0.6)
        box(cell, M3, xi - 0.6, yt - 0.6, xi + 0.6, yt + 0.6)
        via34(cell, xi, yt)
        via23(cell, xi, yt)

        # run the risers up from the bus and jog to the plates
        for net, x_end, y in ((bottom_net, cap_x - 0.8, yb), (top_net, xi, yt)):
            xr = riser[net]
            box(cell, M2, xr - half, bus[net] - half, xr + half, y + half)
            box(cell, M2, xr - half, y - half, x_end + half, y + half)
            bar_x[net].append(xr)

    # draw the bus bars
    for net, y in bus.items():
        box(cell, M2, min(bar_x[net]) - half, y - half, max(bar_x[net]) + half, y + half)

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
    for net in ("na", "nb", "vref"):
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
            stub("vdd", left_sd.right, y)

            # loop the right strip round the device end to the ring, 0.3 wide (m1.1 0.14)
            xe = bb.right + 0.3
            box(cell, M1, right_sd.left, y - pad / 2, xe, y + pad / 2)
            box(cell, M1, xe - 0.3, ring.bottom, xe, y + pad / 2)
            box(cell, M1, ring.right - 0.2, ring.bottom, xe, ring.top)
            continue

        net, half = row
        stub("vdd" if half == 1 else net, left_sd.right, y)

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
    for net, x in [("vdd", rails["vdd"]), ("pg", middle), ("na", rails["na"]),
                   ("nb", rails["nb"]), ("vref", rails["vref"])]:
        pins[net] = [(M2, db.DBox(x - width / 2, top - 1.0, x + width / 2, top)),
                     (M2, db.DBox(x - width / 2, bottom, x + width / 2, bottom + 1.0))]
    size = cell.dbbox()
    print(f"bgr_mirror: {len(devices)} devices, {size.width():.2f} x {size.height():.2f} um")
    return cell, pins


# amplifier
AMP_TRACKS = ["vdd", "vss", "inp", "inn", "out", "kick", "pb", "pc", "rs", "cs", "d1", "o1",
              "xd", "xo", "nc", "vcn"]


def boundary(name):
    """The prBoundary of device NAME in its own coordinates."""
    marker = db.Region(device(name).begin_shapes_rec(ly.layer(235, 4)))
    return marker.bbox().to_dtype(ly.dbu)


def draw_amp():
    cell = ly.create_cell("bgr_amp")
    rail = 0.32          # met2 rails as wide as the via1 pad, m2.1 0.14
    rail_pitch = 0.6     # m2.2 spacing 0.14 beside a via2 pad
    strip_clear = 0.32   # rail centre to a strip, m1.2 spacing 0.14 beside the pad
    column_gap = 3.0     # nwell.2a 1.27, lvtn and implant spacings
    track_pitch = 0.9    # met3 tracks 0.4 wide, m3.2 spacing 0.3
    pin_width = 0.4

    # set out the channel, one met3 track a net
    track = {net: 1.5 + k * track_pitch for k, net in enumerate(AMP_TRACKS)}
    reach = {}
    base = max(track.values()) + 3.0

    def connect(net, x, y):
        # met2 down from (x, y) to the net's track, via2 onto it
        ty = track[net]
        box(cell, M2, x - rail / 2, ty, x + rail / 2, y)
        via23(cell, x, ty)
        lo, hi = reach.get(net, (x, x))
        reach[net] = (min(lo, x), max(hi, x))

    def column(left, segments):
        """Stack MOS devices a prBoundary apart from left, bottom to top; segments are
        (device, [(source, gate, drain), ...], ring net) of one channel length. Each net
        gets one met2 rail down the column to its track. Return the column's right edge."""
        first = mos_pins(segments[0][0], db.DCplxTrans())
        inner = first["sd"][1].left
        outer = first["sd"][1].right
        half_mid = inner - strip_clear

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
            assert (len(groups[1]) - 1) * rail_pitch <= 2 * half_mid, segments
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

        # place and wire each device
        y = base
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
                gate_strip = max(pins["gate"], key=lambda b: b.center().y)
                tap(gate, rail_x[gate], gate_strip.center().y)

                # tap the ring, stretched out to an outside rail
                ring_strip = pins["ring"][0]
                x = rail_x[ring]
                if not ring_strip.left + 0.16 <= x <= ring_strip.right - 0.16:
                    box(cell, M1, min(x, ring_strip.center().x), ring_strip.bottom,
                        max(x, ring_strip.center().x), ring_strip.top)
                tap(ring, x, ring_strip.center().y)
                y += pr.height()

        for net, x in rail_x.items():
            connect(net, x, top[net])
        return xc + reach_right

    # drop the pins at the left, met2 from each track to the bottom edge
    pins = {}
    for k, net in enumerate(["vdd", "vss", "inp", "inn", "out", "kick"]):
        x = 1.0 + k * 1.0           # m2.2 spacing 0.14
        box(cell, M2, x - pin_width / 2, 0, x + pin_width / 2, track[net])
        via23(cell, x, track[net])
        reach[net] = (x, x)
        pins[net] = [(M2, db.DBox(x - pin_width / 2, 0, x + pin_width / 2, 1.0))]
    left = 8.0

    # chain the bias resistor, 9 units from rs to vss
    unit = device("dev_res44").dbbox()
    res_pitch = 2.62             # psd.2 spacing 0.38 between units
    pad_y = {"bottom": base - unit.bottom - 23.0, "top": base - unit.bottom + 23.0}
    unit_x = [left + unit.right + k * res_pitch for k in range(9)]
    for x in unit_x:
        cell.insert(db.DCellInstArray(device("dev_res44").cell_index(),
                                      db.DCplxTrans(1, 0, False, x, base - unit.bottom)))
    for k in range(8):
        end = "bottom" if k % 2 == 0 else "top"
        box(cell, M1, unit_x[k] - 0.295, pad_y[end] - 0.5, unit_x[k + 1] + 0.295, pad_y[end] + 0.5)
    via12(cell, unit_x[0], pad_y["top"])
    connect("rs", unit_x[0], pad_y["top"])
    via12(cell, unit_x[8], pad_y["bottom"])
    connect("vss", unit_x[8], pad_y["bottom"])
    left = unit_x[8] + unit.right + column_gap

    # stack the bias cell, xbn1 in the middle of its four
    left = column(left, [("dev_n8l8", [("rs", "kick", "pb"), ("rs", "kick", "pb"),
                                       ("vss", "kick", "kick"),
                                       ("rs", "kick", "pb"), ("rs", "kick", "pb"),
                                       ("vss", "kick", "pc")], "vss")]) + column_gap

    # stack the pmos units, bias pair in the middle
    unit_rows = [("vdd", "pb", "out"), ("vdd", "pb", "cs"), ("vdd", "pb", "cs"),
                 ("vdd", "pb", "cs"), ("vdd", "pb", "cs"), ("vdd", "pb", "vcn"),
                 ("vdd", "pb", "pb"), ("vdd", "pb", "kick"),
                 ("vdd", "pb", "cs"), ("vdd", "pb", "cs"), ("vdd", "pb", "cs"),
                 ("vdd", "pb", "cs"), ("vdd", "pb", "out"), ("vdd", "pb", "out")]
    left = column(left, [("dev_p2l10", unit_rows, "vdd")]) + column_gap

    # place the input pair as a common centroid, A B B A / B A A B
    a, b = ("cs", "inn", "d1"), ("cs", "inp", "o1")
    left = column(left, [("dev_p12l20", [a, b, b, a], "vdd")]) + column_gap
    left = column(left, [("dev_p12l20", [b, a, a, b], "vdd")]) + column_gap

    # interdigitate the load mirror
    a, b = ("vss", "d1", "d1"), ("vss", "d1", "o1")
    left = column(left, [("dev_n12l20", [a, b, a, b], "vss")]) + column_gap
    left = column(left, [("dev_n12l20", [b, a, b, a], "vss")]) + column_gap

    # stack the Ahuja buffer, its common-gate bias diode on top
    left = column(left, [("dev_p16l4", [("xd", "pc", "d1"), ("xo", "pc", "o1")], "vdd")]) + column_gap
    left = column(left, [("dev_p16l20", [("vdd", "pb", "xd"), ("vdd", "pb", "xo")], "vdd"),
                         ("dev_p1l20", [("vdd", "pc", "pc")], "vdd")]) + column_gap
    left = column(left, [("dev_n1l1", [("xd", "vdd", "vdd"), ("xo", "vdd", "vdd")], "vss")]) + column_gap

    # stack the second stage, cascode bias diode on top
    left = column(left, [("dev_n3l20", [("vss", "o1", "nc")] * 6, "vss"),
                         ("dev_n0p5l20", [("vss", "vcn", "vcn")], "vss")]) + column_gap
    left = column(left, [("dev_n10l1", [("nc", "vcn", "out")], "vss")]) + column_gap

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

    # draw the tracks
    for net, (lo, hi) in reach.items():
        box(cell, M3, lo - 0.2, track[net] - 0.2, hi + 0.2, track[net] + 0.2)

    size = cell.dbbox()
    print(f"bgr_amp: {size.width():.2f} x {size.height():.2f} um")
    return cell, pins


def draw_core():
    top = ly.create_cell("bgr_core")

    # draw the blocks left to right, each with its ports' nets in bgr_core
    blocks = [(*draw_pnp(), {}), (*draw_res(), {}), (*draw_mirror(), {})]
    try:
        blocks.append((*draw_amp(), {"inp": "tb", "inn": "ta"}))
    except NotImplementedError:
        print("bgr_core layout: no amplifier yet, its place left empty")

    # stack the channel tracks, supplies at the bottom
    ports = ("vdd", "vss", "out", "pg", "vref", "na", "kick")
    order = ("ne", "nb", "ta", "tb", "na", "vref", "pg", "out", "kick", "vdd", "vss")
    wide = {"vdd": 1.0, "vss": 1.0}    # others 0.5, m2.1 0.14
    space = 0.5                        # m2.2 0.14
    gap = 3.0                          # nwell.2a 1.27, clear of the tap rings
    tracks = {}
    y = 0.0
    for net in reversed(order):
        width = wide.get(net, 0.5)
        tracks[net] = (y, y + width)
        y += width + space
    base = y + 0.5

    # place the blocks in a row on the channel
    drops = {net: [] for net in order}
    x = 0.0
    for cell, pins, nets in blocks:
        bb = cell.dbbox()
        t = db.DCplxTrans(1, 0, False, x - bb.left, base - bb.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        print(f"bgr_core layout: {cell.name} at x {x:.2f} y {base:.2f}, "
              f"{bb.width():.2f} x {bb.height():.2f} um")

        # take the narrow pins on the bottom edge
        for port, shapes in pins.items():
            net = nets.get(port, port)
            found = [(layer, pin.transformed(t)) for layer, pin in shapes
                     if pin.bottom - bb.bottom < 0.005 and pin.width() <= 2.0]
            if not found:
                sys.exit(f"bgr_core layout: {cell.name} has no {port} pin on its bottom edge")
            drops[net] += found
        x += bb.width() + gap

    # drop met3 from each pin to its track
    # A met2 pin gets its via2 in its lowest micron, so the drop reaches no further into the block.
    for net, found in drops.items():
        y1, y2 = tracks[net]
        for layer, pin in found:
            xc, half = pin.center().x, pin.width() / 2
            reach = pin.bottom + min(pin.height(), 1.0)
            if layer == M2:
                via23(top, xc, (pin.bottom + reach) / 2)
            box(top, M3, xc - half, (y1 + y2) / 2, xc + half, reach)
            via23(top, xc, (y1 + y2) / 2)

    # run the tracks, ports from the left edge with their labels
    for net in order:
        y1, y2 = tracks[net]
        xs = [pin.center().x for _, pin in drops[net]]
        if net in ports:
            box(top, M2, 0.0, y1, max(xs + [10.0]) + 0.25, y2)
            label(top, M2, net, 0.0, y1, 2.0, y2)
        elif xs:
            box(top, M2, min(xs) - 0.25, y1, max(xs) + 0.25, y2)

    size = top.dbbox()
    print(f"bgr_core: {size.width():.2f} x {size.height():.2f} um")
    return top, {}


BLOCKS = {"pnp": draw_pnp, "res": draw_res, "mirror": draw_mirror, "amp": draw_amp,
          "core": draw_core}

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
