import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "luzel_column.gds"

layout = db.Layout()
layout.dbu = 0.001

NWELL = layout.layer(64, 20)
DIFF = layout.layer(65, 20)
TAP = layout.layer(65, 44)
POLY = layout.layer(66, 20)
LICON = layout.layer(66, 44)
LI = layout.layer(67, 20)
MCON = layout.layer(67, 44)
M1 = layout.layer(68, 20)
VIA = layout.layer(68, 44)
M2 = layout.layer(69, 20)
VIA2 = layout.layer(69, 44)
M3 = layout.layer(70, 20)
NSDM = layout.layer(93, 44)
PSDM = layout.layer(94, 20)
NPC = layout.layer(95, 20)
LABEL = {M1: layout.layer(68, 5), M2: layout.layer(69, 5)}

WIDTH = 9.8            # slice pitch
CELL_HEIGHT = 3.15
ROWS = 16
RWLB_Y = 0.25
WWL_Y = 1.9            # well clear of RWLB, which would otherwise load both lines by 1 fF a cell


# HELPERS

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(LABEL[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def licons(cell, x1, x2, y1, y2, along_y=False):
    """Contacts at 0.34 um pitch between the given centres, with li1 over them. Returns the last centre."""
    across = max(1, int((x2 - x1 + 0.17) / 0.34 + 1e-6))
    up = max(1, int((y2 - y1 + 0.17) / 0.34 + 1e-6))
    xs = (x1 + x2) / 2 - (across - 1) * 0.17
    ys = (y1 + y2) / 2 - (up - 1) * 0.17
    for i in range(across):
        for j in range(up):
            x, y = xs + i * 0.34, ys + j * 0.34
            box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    ex, ey = (0.085, 0.165) if along_y else (0.165, 0.085)
    box(cell, LI, xs - ex, ys - ey, xs + (across - 1) * 0.34 + ex, ys + (up - 1) * 0.34 + ey)
    return xs + (across - 1) * 0.34, ys + (up - 1) * 0.34


def poly_contact(cell, x, y):
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)


def mcon(cell, x, y):
    """li1 to met1, with a met1 pad long in y."""
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, M1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via(cell, x, y):
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, M2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, M2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box(cell, M3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# BITCELL
# The latch sits in the middle with both pull-ups in one p strip, and the read devices lie outside it under
# RBL and RBLB. Each read line has one equal drain a cell and the same neighbours (an edge VSS line and a
# write bitline), so the two see the same load. Rows are mirrored in pairs, and the two cells of a pair
# share the taps along their common edge.

def draw_bitcell():
    cell = layout.create_cell("luzel_bitcell")
    yw, y1, y2 = 0.75, 1.45, 2.05          # WWL gates, QB gates, Q gates
    rdl, nl, p, nr, rdr = (0.9, 1.32), (1.95, 2.95), (3.65, 6.15), (6.85, 7.85), (8.48, 8.9)
    top = CELL_HEIGHT

    # wells and implants
    box(cell, NWELL, p[0] - 0.18, 0, p[1] + 0.18, top)
    box(cell, PSDM, p[0] - 0.125, y1 - 0.5, p[1] + 0.125, y2 + 0.5)
    box(cell, NSDM, rdl[0] - 0.125, 0, nl[1] + 0.125, top)
    box(cell, NSDM, nr[0] - 0.125, 0, rdr[1] + 0.125, top)

    # diffusion: pass gates 0.84 wide below the step, pull-downs 1.0 wide above it
    box(cell, DIFF, nl[0], yw - 0.36, nl[0] + 0.84, y1 - 0.35)
    box(cell, DIFF, nl[0], y1 - 0.35, nl[1], y1 + 0.36)
    box(cell, DIFF, nr[1] - 0.84, yw - 0.36, nr[1], y2 - 0.35)
    box(cell, DIFF, nr[0], y2 - 0.35, nr[1], y2 + 0.36)
    box(cell, DIFF, p[0], y1 - 0.375, p[1], y2 + 0.375)
    box(cell, DIFF, rdl[0], y1 - 0.935, rdl[1], y1 + 0.935)
    box(cell, DIFF, rdr[0], y2 - 0.935, rdr[1], y2 + 0.935)

    # taps at the top edge, shared with the mirrored neighbour
    box(cell, TAP, 0.14, 2.7, 0.57, top)
    box(cell, TAP, WIDTH - 0.57, 2.7, WIDTH - 0.14, top)
    box(cell, PSDM, 0.015, 2.575, 0.695, top)
    box(cell, PSDM, WIDTH - 0.695, 2.575, WIDTH - 0.015, top)
    box(cell, TAP, 4.685, 2.7, 5.115, top)
    box(cell, NSDM, 4.56, 2.575, 5.24, top)
    for tap_x, strap_x in ((0.355, 0.28), (WIDTH - 0.355, WIDTH - 0.28), (4.9, 4.9)):
        licons(cell, tap_x, tap_x, 2.915, 2.915)
        mcon(cell, strap_x, 2.915)
    box(cell, LI, 0.19, 2.83, 0.44, 3.0)
    box(cell, LI, WIDTH - 0.44, 2.83, WIDTH - 0.19, 3.0)

    # gates
    box(cell, POLY, nl[0] - 0.13, yw - 0.075, nr[1] + 0.13, yw + 0.075)              # WWL
    box(cell, POLY, rdl[0] - 0.13, y1 - 0.65, rdl[1] + 0.13, y1 + 0.65)               # QB: read left
    box(cell, POLY, rdl[1] + 0.13, y1 - 0.075, 3.3, y1 + 0.075)                       # pull-down left
    box(cell, POLY, 3.3, y1 - 0.09, 6.5, y1 + 0.09)                                   # pull-up left
    box(cell, POLY, 3.135, y2 - 0.09, 6.5, y2 + 0.09)                                 # Q: pull-up right
    box(cell, POLY, 6.5, y2 - 0.075, rdr[0] - 0.13, y2 + 0.075)                       # pull-down right
    box(cell, POLY, rdr[0] - 0.13, y2 - 0.65, rdr[1] + 0.13, y2 + 0.65)               # read right
    poly_contact(cell, 6.5, y1)
    poly_contact(cell, 3.3, y2)
    poly_contact(cell, 6.5, yw)

    # source and drain contacts
    licons(cell, nl[0] + 0.06, nl[0] + 0.78, yw - 0.215, yw - 0.215)                  # BL
    licons(cell, nl[0] + 0.06, nl[0] + 0.78, y1 - 0.3, y1 - 0.3)                      # Q
    licons(cell, nl[0] + 0.06, nl[1] - 0.06, y1 + 0.215, y1 + 0.215)                  # VSS
    licons(cell, nr[1] - 0.78, nr[1] - 0.06, yw - 0.215, yw - 0.215)                  # BLB
    licons(cell, nr[1] - 0.78, nr[1] - 0.06, y2 - 0.215, y2 - 0.215)                  # QB
    licons(cell, nr[0] + 0.06, nr[1] - 0.06, y2 + 0.215, y2 + 0.215)                  # VSS
    for y in (y1 - 0.23, y1 + 0.3, y2 + 0.23):                                        # Q, VDD, QB
        licons(cell, p[0] + 0.06, p[1] - 0.06, y, y)
    for x, y in ((1.11, y1 - 0.79), (1.11, y1 + 0.79), (8.69, y2 - 0.79), (8.69, y2 + 0.79)):
        licons(cell, x, x, y, y)

    # local interconnect
    box(cell, LI, nl[0] + 0.06, y1 - 0.385, p[0] + 0.1, y1 - 0.145)                  # Q
    box(cell, LI, 3.215, y1 - 0.385, 3.385, y2 + 0.165)
    box(cell, LI, 6.415, y1 - 0.165, 6.585, y2 + 0.315)                                # QB
    box(cell, LI, p[1] - 0.1, y2 + 0.145, 6.585, y2 + 0.315)
    box(cell, LI, 6.415, y2 - 0.3, nr[1] - 0.6, y2 - 0.13)
    box(cell, LI, 0.19, y1 + 0.13, nl[1] - 0.04, y1 + 0.3)                            # VSS
    box(cell, LI, nr[0] + 0.04, y2 + 0.13, WIDTH - 0.19, y2 + 0.3)
    box(cell, LI, 0.945, y1 - 0.875, 1.72, y1 - 0.705)                                 # RWLB
    box(cell, LI, 1.55, 0.165, 1.72, y1 - 0.705)
    box(cell, LI, 8.08, y2 - 0.875, 8.855, y2 - 0.705)
    box(cell, LI, 8.08, 0.165, 8.25, y2 - 0.705)

    # metal
    for x1, x2 in ((0.07, 0.49), (0.995, 1.225), (2.425, 2.655), (4.75, 5.05), (7.145, 7.375),
                   (8.575, 8.805), (WIDTH - 0.49, WIDTH - 0.07)):
        box(cell, M1, x1, 0, x2, top)
    for x, y in ((0.28, y1 + 0.215), (WIDTH - 0.28, y2 + 0.215), (2.54, yw - 0.215), (7.26, yw - 0.215),
                 (1.11, y1 + 0.79), (8.69, y2 + 0.79), (4.9, y1 + 0.3)):
        mcon(cell, x, y)
    for x in (1.635, 8.165):
        mcon(cell, x, RWLB_Y)
        via(cell, x, RWLB_Y)
    mcon(cell, 6.5, yw)
    box(cell, M1, 6.37, yw - 0.145, 6.63, WWL_Y)
    via(cell, 6.5, WWL_Y)
    box(cell, M2, 0, RWLB_Y - 0.18, WIDTH, RWLB_Y + 0.18)                              # RWLB
    box(cell, M2, 0, WWL_Y - 0.13, WIDTH, WWL_Y + 0.13)                                # WWL
    return cell


# PERIPHERY
# Each band is one row of NMOS or PMOS under a channel of met2 tracks, one track a net. Every terminal is
# strapped up on met1 to its net's track, and a net that reaches more than one channel is carried on a met3
# column. Sizes and nets come from the blocks' own netlists, so the drawing and the schematic cannot drift.

BLOCKS = {
    "precharge": ("luzel_precharge", {"PCHB": "PCHB", "RBL": "rbl", "RBLB": "rblb", "VDD": "VDD"}),
    "sense": ("luzel_sense_amp", {"SAE": "SAE", "INP": "rbl", "INN": "rblb", "OUTP": "OUTP", "OUTN": "OUTN",
                                  "VDD": "VDD", "VSS": "VSS"}),
    "write": ("luzel_write_driver", {"WEN": "WEN", "D": "D", "BL": "bl", "BLB": "blb", "VDD": "VDD", "VSS": "VSS"}),
}

# A name ending in ' is drawn mirrored, with its drain on the left. The sense amplifier's rows are mirror
# images about the slice's centre, and its input pair is split into two fingers a side and drawn ABBA.
BANDS = [
    ("p", "precharge", ["XMPL", "XMEQ", "XMPR'"]),
    ("n", "sense", ["XMIP/0", "XMIN/0", "XMT", "XMIN/1'", "XMIP/1'"]),
    ("n", "sense", ["XMLN", "XMBNN", "XMONN", "XMONP'", "XMBNP'", "XMLP'"]),
    ("p", "sense", ["XMUN", "XMRON", "XMROP'", "XMUP'"]),
    ("p", "sense", ["XMRSN", "XMBPN", "XMOPN", "XMOPP'", "XMBPP'", "XMRSP'"]),
    ("p", "write", ["XMPW", "XMPI", "XMPL0", "XMPL1", "XMPR0"]),
    ("p", "write", ["XMPR1", "XMPL", "XMPLG", "XMPR", "XMPRG"]),
    ("n", "write", ["XMNW", "XMNI", "XMNL0", "XMNL1"]),
    ("n", "write", ["XMNR0", "XMNR1", "XMDL", "XMDR"]),
]

CENTRE = WIDTH / 2
ARRAY_LINES = {"rbl": 1.11, "bl": 2.54, "VDD": CENTRE, "blb": 7.26, "rblb": 8.69}
# the sense amplifier's differential nets, on met3 columns at equal distances either side of the centre
PAIRS = {("sense.sn", "sense.sp"): 0.63, ("sense.latchn", "sense.latchp"): 1.26, ("sense.bufn", "sense.bufp"): 3.0}
ACROSS = ("PCHB", "SAE", "WEN")      # control lines that run on through the neighbouring slices
TRACK_PITCH = 0.44
COLUMN_PITCH = 0.63


def read_devices(netlist, ports, block):
    """{instance: (kind, w, l, drain, gate, source)} of a block, its internal nets prefixed by the block."""
    devices = {}
    for line in (ROOT / "cells" / f"{netlist}.sp").read_text().splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, _, model, *params = line.split()
        values = dict(param.split("=") for param in params)
        net = lambda node: ports.get(node, f"{block}.{node}")
        kind = "n" if "nfet" in model else "p"
        devices[name] = (kind, float(values["w"]), float(values["l"]), net(drain), net(gate), net(source))
    return devices


def straps(x0, l, mirror):
    """x of the gate, source and drain straps of a device whose diffusion starts at x0."""
    if mirror:
        return x0 + 0.855 + l, x0 + 0.425 + l, x0 + 0.145
    return x0 - 0.28, x0 + 0.145, x0 + 0.425 + l


def transistor(cell, x0, yb, w, l, mirror=False):
    """Gate poly upwards to a contact above the diffusion. Returns the strap points of gate, source, drain."""
    xg = x0 + 0.285 + l / 2
    xgate, xs, xd = straps(x0, l, mirror)
    box(cell, DIFF, x0, yb, x0 + 0.57 + l, yb + w)
    box(cell, POLY, xg - l / 2, yb - 0.13, xg + l / 2, yb + w + 0.2)
    yc = yb + w + 0.32                 # 0.235 from p diffusion
    box(cell, LICON, xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
    box(cell, POLY, xg - 0.165, yc - 0.135, xg + 0.165, yc + 0.135)
    box(cell, NPC, xg - 0.185, yc - 0.185, xg + 0.185, yc + 0.185)
    box(cell, LI, min(xgate - 0.085, xg - 0.165), yc - 0.085, max(xgate + 0.085, xg + 0.165), yc + 0.085)
    mcon(cell, xgate, yc)
    points = [(xgate, yc)]
    for x in (xs, xd):
        _, top = licons(cell, x, x, yb + 0.145, yb + w - 0.145, along_y=True)
        mcon(cell, x, top)
        points.append((x, top))
    return points


def draw_periphery(cell):
    devices = {}
    for block, (netlist, ports) in BLOCKS.items():
        devices[block] = read_devices(netlist, ports, block)
    fingers = {}
    for _, block, names in BANDS:
        for name in names:
            base = name.rstrip("'").split("/")[0]
            fingers[(block, base)] = fingers.get((block, base), 0) + 1
    netlists = {(block, name) for block in devices for name in devices[block]}
    if netlists != set(fingers):
        sys.exit(f"placed but not in the netlists: {sorted(set(fingers) - netlists)}; "
                 f"in the netlists but not placed: {sorted(netlists - set(fingers))}")

    # array lines drop to met3 just below the cells
    tracks = {}          # net: [(y, [x of straps])]
    columns = {net: [-0.25] for net in ARRAY_LINES}
    for net, x in ARRAY_LINES.items():
        half = 0.15 if net == "VDD" else 0.115
        box(cell, M1, x - half, -0.41, x + half, 0)
        via(cell, x, -0.25)
        via2(cell, x, -0.25)

    y = -0.55
    wells = []
    for kind, block, names in BANDS:
        placed = []
        for name in names:
            base = name.rstrip("'").split("/")[0]
            dkind, w, l, drain, gate, source = devices[block][base]
            if dkind != kind:
                sys.exit(f"{block} {base} is not {kind}MOS")
            placed.append((w / fingers[(block, base)], l, name.endswith("'"), (gate, source, drain)))
        tallest = max(w for w, _, _, _ in placed)

        # devices from the left, then the row is centred where the tap leaves room
        x0, origins = 0.0, []
        for index, (w, l, mirror, _) in enumerate(placed):
            origins.append(x0)
            following = placed[index + 1][2] if index + 1 < len(placed) else mirror
            if mirror and not following:
                gap = 0.96                   # two gate straps side by side
            elif following and not mirror:
                gap = 0.27                   # two drains back to back, no strap between
            else:
                gap = 0.55
            x0 += 0.57 + l + gap
        xs = [x for origin, (_, l, mirror, _) in zip(origins, placed) for x in straps(origin, l, mirror)]
        shift = max(CENTRE - (min(xs) + max(xs)) / 2, (1.58 if kind == "p" else 1.04) - origins[0])
        shift = round(shift / 0.005) * 0.005          # the kit's 5 nm grid
        origins = [origin + shift for origin in origins]
        right = origins[-1] + 0.57 + placed[-1][1]
        if max(xs) + shift + 0.13 > WIDTH - 0.63:
            sys.exit(f"band of {names} is too wide")

        # tracks ordered by the mean place of their straps, so mirrored nets sit mirrored in the channel
        where = {}
        for origin, (_, l, mirror, terminals) in zip(origins, placed):
            for x, net in zip(straps(origin, l, mirror), terminals):
                where.setdefault(net, []).append(x)
        if kind == "p":
            where.setdefault("VDD", []).append(0.9)
        nets = sorted(where, key=lambda net: sum(where[net]) / len(where[net]))
        track_y = {net: y - 0.25 - TRACK_PITCH * i for i, net in enumerate(nets)}
        top_of_row = y - 0.25 - TRACK_PITCH * (len(nets) - 1) - 0.25
        yb = top_of_row - tallest - 0.55

        for origin, (w, l, mirror, terminals) in zip(origins, placed):
            for (x, ypad), net in zip(transistor(cell, origin, yb, w, l, mirror), terminals):
                box(cell, M1, x - 0.13, ypad - 0.145, x + 0.13, track_y[net] + 0.16)
                via(cell, x, track_y[net])
        implant, other = (PSDM, NSDM) if kind == "p" else (NSDM, PSDM)
        box(cell, implant, origins[0] - 0.125, yb - 0.125, right + 0.125, yb + tallest + 0.125)

        # taps
        if kind == "n":
            for x1, x2, xm in ((0.14, 0.57, 0.28), (WIDTH - 0.57, WIDTH - 0.14, WIDTH - 0.28)):
                box(cell, TAP, x1, yb, x2, yb + 0.5)
                box(cell, other, x1 - 0.125, yb - 0.125, x2 + 0.125, yb + 0.625)
                licons(cell, (x1 + x2) / 2, (x1 + x2) / 2, yb + 0.25, yb + 0.25)
                box(cell, LI, min(xm, x1 + 0.05) - 0.085, yb + 0.165, max(xm, x2 - 0.05) + 0.085, yb + 0.335)
                mcon(cell, xm, yb + 0.25)
        else:
            box(cell, TAP, 0.685, yb, 1.115, yb + 0.5)
            box(cell, other, 0.56, yb - 0.125, 1.24, yb + 0.625)
            licons(cell, 0.9, 0.9, yb + 0.25, yb + 0.25)
            mcon(cell, 0.9, yb + 0.25)
            box(cell, M1, 0.77, yb + 0.105, 1.03, track_y["VDD"] + 0.16)
            via(cell, 0.9, track_y["VDD"])
            wells.append((yb - 0.18, yb + max(0.5, tallest) + 0.35, right + 0.18))

        for net in nets:
            tracks.setdefault(net, []).append((track_y[net], where[net]))
        y = yb - 0.35

    # wells; PMOS rows one above the other share their well across the channel between them
    for bottom, top_, right in wells:
        box(cell, NWELL, 0.505, bottom, right, top_)
    for (bottom, _, right), (_, top_, right2) in zip(wells, wells[1:]):
        if abs(bottom - top_) < 6:
            box(cell, NWELL, 0.505, top_ - 0.01, min(right, right2), bottom + 0.01)

    # met3 columns for nets on more than one channel: pairs first, then the rest where no column runs beside
    column_x = dict(ARRAY_LINES)
    for (left, right_net), distance in PAIRS.items():
        column_x[left], column_x[right_net] = CENTRE - distance, CENTRE + distance
    placed_columns = []
    for net, x in column_x.items():
        ys = columns.get(net, []) + [t for t, _ in tracks.get(net, [])]
        if len(ys) < 2:
            sys.exit(f"{net} has a column but reaches one channel")
        placed_columns.append((x, min(ys), max(ys)))
    for net, found in tracks.items():
        if net in column_x or net == "VSS" or len(found) < 2:
            continue
        low, high = min(t for t, _ in found), max(t for t, _ in found)
        x = 0.4
        while any(abs(x - other) < COLUMN_PITCH and low < top_ + 0.5 and high > bottom - 0.5
                  for other, bottom, top_ in placed_columns):
            x += 0.05
        if x > WIDTH - 0.4:
            sys.exit(f"no room for the column of {net}")
        column_x[net] = x
        placed_columns.append((x, low, high))
    for x, low, high in placed_columns:
        box(cell, M3, x - 0.165, low - 0.165, x + 0.165, high + 0.165)

    # tracks; a control line crosses the slice once, in its first channel, to keep its load down
    for net, found in tracks.items():
        for index, (t, xs) in enumerate(found):
            xs = list(xs)
            if net in column_x:
                via2(cell, column_x[net], t)
                xs.append(column_x[net])
            if net == "VSS":
                for x in (0.28, WIDTH - 0.28):
                    via(cell, x, t)
                xs += [0.28, WIDTH - 0.28]
            if net in ACROSS and index == 0:
                xs += [0.16, WIDTH - 0.16]
            box(cell, M2, min(xs) - 0.16, t - 0.15, max(xs) + 0.16, t + 0.15)
    for net in ACROSS + ("D", "OUTP", "OUTN"):
        t, xs = tracks[net][0]
        label(cell, M2, net, xs[0], t)
    return y


# TOP
top = layout.create_cell("luzel_column")
bitcell = draw_bitcell()

# array; the word lines are drawn again in the top cell under their labels
for row in range(ROWS):
    pair, upper = divmod(row, 2)
    base = pair * 2 * CELL_HEIGHT
    if upper:
        placement = db.DTrans(db.DTrans.M0, db.DVector(0, base + 2 * CELL_HEIGHT))
        wwl, rwlb = base + 2 * CELL_HEIGHT - WWL_Y, base + 2 * CELL_HEIGHT - RWLB_Y
    else:
        placement = db.DTrans(db.DVector(0, base))
        wwl, rwlb = base + WWL_Y, base + RWLB_Y
    top.insert(db.DCellInstArray(bitcell.cell_index(), placement))
    box(top, M2, 0, wwl - 0.13, WIDTH, wwl + 0.13)
    box(top, M2, 0, rwlb - 0.18, WIDTH, rwlb + 0.18)
    label(top, M2, f"WWL{row}", WIDTH / 2, wwl)
    label(top, M2, f"RWLB{row}", WIDTH / 2, rwlb)

bottom = draw_periphery(top)

# VSS runs down both edges, outside RBL and RBLB, so no read bitline faces the neighbouring slice's
for x1, x2 in ((0.07, 0.49), (WIDTH - 0.49, WIDTH - 0.07)):
    box(top, M1, x1, bottom, x2, ROWS * CELL_HEIGHT)
label(top, M1, "VSS", 0.28, 1.0)
box(top, M1, 4.75, 0, 5.05, ROWS * CELL_HEIGHT)
label(top, M1, "VDD", 4.9, 1.0)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
