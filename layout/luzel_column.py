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
# The periphery is drawn in channels of met2 tracks, each between a row of devices above it, drawn upside
# down, and a row below it. Every terminal is strapped on met1 into its channel, a track carries several nets
# side by side, and a net that reaches more than one channel drops onto a met3 column. Sizes and nets come
# from the blocks' own netlists, so the drawing and the schematic cannot drift.

BLOCKS = {
    "precharge": ("luzel_precharge", {"PCHB": "PCHB", "RBL": "rbl", "RBLB": "rblb", "VDD": "VDD"}),
    "sense": ("luzel_sense_amp", {"SAE": "SAE", "INP": "rbl", "INN": "rblb", "OUTP": "OUTP", "OUTN": "OUTN",
                                  "VDD": "VDD", "VSS": "VSS"}),
    "write": ("luzel_write_driver", {"WEN": "WEN", "D": "D", "BL": "bl", "BLB": "blb", "VDD": "VDD", "VSS": "VSS"}),
}

# Channels from the array down, each an upper and a lower row. A name ending in ' is drawn mirrored, with its
# drain on the left, NAME/n is one finger of a device, and +GAP widens the space after a device. The write
# driver sits next to the array, so the write bitlines end there. The sense amplifier's rows are mirror
# images about the slice's centre with the differential nets swapped, and the input pair is a quad across
# its two NMOS rows.
CHANNELS = [
    (("n", ["write.XMNL1", "write.XMNL0", "write.XMDL", "write.XMDR'", "write.XMNR0'", "write.XMNR1'"]),
     ("p", ["write.XMPL1", "write.XMPL0", "write.XMPR0'", "write.XMPR1'"])),
    (("p", ["write.XMPW", "write.XMPI", "write.XMPLG", "write.XMPL", "write.XMPR'", "write.XMPRG'"]),
     ("n", ["write.XMNW", "write.XMNI"])),
    (("p", ["precharge.XMPL", "sense.XMUN+0.28", "precharge.XMEQ'", "sense.XMUP'", "precharge.XMPR'"]),
     ("p", ["sense.XMRSN", "sense.XMRON", "sense.XMRT+0.28", "sense.XMROP'", "sense.XMRSP'"])),
    (("n", ["sense.XMIP/0", "sense.XMT/0", "sense.XMT/1'", "sense.XMIN/0'"]),
     ("n", ["sense.XMIN/1", "sense.XMLN", "sense.XMLP'", "sense.XMIP/1'"])),
    (("n", ["sense.XMONP", "sense.XMONN'"]),
     ("p", ["sense.XMOPP", "sense.XMOPN'"])),
]

CENTRE = WIDTH / 2
ARRAY_LINES = {"rbl": 1.11, "bl": 2.54, "VDD": CENTRE, "blb": 7.26, "rblb": 8.69}
MIRRORED = [("rbl", "rblb"), ("sense.sn", "sense.sp"), ("sense.latchn", "sense.latchp"), ("OUTP", "OUTN"),
            ("sense.tail", "sense.tail"), ("SAE", "SAE")]
# the sense amplifier's nets between its channels, at equal distances either side of the centre; the tail and
# SAE take two each so that they stay symmetric too
COLUMNS = {"sense.tail": [CENTRE - 0.63, CENTRE + 0.63], "SAE": [CENTRE - 1.26, CENTRE + 1.26],
           "sense.sn": [CENTRE - 1.89], "sense.sp": [CENTRE + 1.89],
           "sense.latchn": [CENTRE - 2.52], "sense.latchp": [CENTRE + 2.52]}
# RBL and RBLB are joined to their columns from each row apart, and the parts that cross the quad keep to the
# bottom of its channel, away from its common nodes
LAST = ("rblb@l", "rbl@l")
ACROSS = ("PCHB", "SAE", "WEN")      # control lines that run on through the neighbouring slices
TRACK_PITCH = 0.46
COLUMN_PITCH = 0.63
EDGE = 0.8              # from a row's diffusion edge to its nearest track
STRAP_ROOM = 0.4        # met1 straps closer than this in x cannot pass each other


def read_devices(netlist, ports, block):
    """{block.instance: (kind, w, l, drain, gate, source)}, internal nets prefixed by the block."""
    devices = {}
    for line in (ROOT / "cells" / f"{netlist}.sp").read_text().splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, _, model, *params = line.split()
        values = dict(param.split("=") for param in params)
        net = lambda node: ports.get(node, f"{block}.{node}")
        kind = "n" if "nfet" in model else "p"
        devices[f"{block}.{name}"] = (kind, float(values["w"]), float(values["l"]), net(drain), net(gate),
                                      net(source))
    return devices


def parse(name):
    """(instance, mirrored, extra gap after it) of a placement name."""
    name, _, extra = name.partition("+")
    return name.rstrip("'").split("/")[0], name.endswith("'"), float(extra or 0)


def straps(x0, l, mirror):
    """x of the gate, source and drain straps of a device whose diffusion starts at x0."""
    if mirror:
        return x0 + 0.885 + l, x0 + 0.455 + l, x0 + 0.145
    return x0 - 0.28, x0 + 0.145, x0 + 0.455 + l


class Row:
    """Devices side by side with their diffusion edges on one line, the near edge, and their contacts beyond
    it, facing up (+1) or down (-1)."""

    def __init__(self, kind, names, devices, fingers, face):
        self.kind, self.face = kind, face
        self.placed = []
        for name in names:
            base, mirror, extra = parse(name)
            dkind, w, l, drain, gate, source = devices[base]
            if dkind != kind:
                sys.exit(f"{base} is not {kind}MOS")
            self.placed.append((w / fingers[base], l, mirror, extra, (gate, source, drain)))
        self.tallest = max(place[0] for place in self.placed)
        self.depth = max(self.tallest, 0.5) if kind == "n" else self.tallest

        x0, origins = 0.0, []
        for index, (w, l, mirror, extra, _) in enumerate(self.placed):
            origins.append(x0)
            following = self.placed[index + 1][2] if index + 1 < len(self.placed) else mirror
            if mirror and not following:
                gap = 0.96                   # two gate straps side by side
            elif following and not mirror:
                gap = 0.27                   # back to back, no strap between
            else:
                gap = 0.55
            x0 += 0.6 + l + gap + extra
        xs = [x for origin, (_, l, mirror, _, _) in zip(origins, self.placed) for x in straps(origin, l, mirror)]
        right = origins[-1] + 0.6 + self.placed[-1][1]
        low, high = min(min(xs) - 0.13, 0.0), max(max(xs) + 0.13, right)
        shift = CENTRE - (low + high) / 2
        if kind == "n":                      # clear of the substrate taps at both edges
            shift = max(shift, 0.87 - origins[0])
        shift = round(shift / 0.005) * 0.005
        if low + shift < 0.63 or high + shift > WIDTH - 0.63 or (kind == "n" and right + shift > WIDTH - 0.87):
            sys.exit(f"row {names} is too wide")
        self.origins = [origin + shift for origin in origins]
        self.right = right + shift
        self.straps = []
        for origin, (_, l, mirror, _, terminals) in zip(self.origins, self.placed):
            self.straps += list(zip(straps(origin, l, mirror), terminals))

    def y(self, v):
        return self.near + self.face * v

    def box(self, cell, layer, x1, v1, x2, v2):
        box(cell, layer, x1, self.y(v1), x2, self.y(v2))

    def draw(self, cell, near, track_y, vias):
        """Devices with their near diffusion edge at y = near, each terminal strapped to its net's track."""
        self.near = near
        for origin, (w, l, mirror, _, terminals) in zip(self.origins, self.placed):
            xg = origin + 0.285 + l / 2
            xgate, xs, xd = straps(origin, l, mirror)
            self.box(cell, DIFF, origin, -w, origin + 0.6 + l, 0)
            self.box(cell, POLY, xg - l / 2, -w - 0.13, xg + l / 2, 0.2)
            vc = 0.32                        # 0.235 from p diffusion
            self.box(cell, LICON, xg - 0.085, vc - 0.085, xg + 0.085, vc + 0.085)
            self.box(cell, POLY, xg - 0.165, vc - 0.135, xg + 0.165, vc + 0.135)
            self.box(cell, NPC, xg - 0.185, vc - 0.185, xg + 0.185, vc + 0.185)
            self.box(cell, LI, min(xgate - 0.085, xg - 0.165), vc - 0.085, max(xgate + 0.085, xg + 0.165),
                     vc + 0.085)
            pads = [(xgate, self.y(vc))]
            for x in (xs, xd):
                count = max(1, int((w - 0.29 + 0.17) / 0.34 + 1e-6))
                first = -w / 2 - (count - 1) * 0.17
                for i in range(count):
                    v = first + i * 0.34
                    self.box(cell, LICON, x - 0.085, v - 0.085, x + 0.085, v + 0.085)
                self.box(cell, LI, x - 0.085, first - 0.165, x + 0.085, first + (count - 1) * 0.34 + 0.165)
                pads.append((x, self.y(first + (count - 1) * 0.34)))
            for (x, ypad), net in zip(pads, terminals):
                mcon(cell, x, ypad)
                box(cell, M1, x - 0.07, ypad, x + 0.07, track_y[net] + 0.16 * self.face)
                vias.setdefault((track_y[net], net), []).append(x)
        implant = PSDM if self.kind == "p" else NSDM
        self.box(cell, implant, self.origins[0] - 0.125, -self.tallest - 0.125, self.right + 0.125, 0.125)

        # substrate taps at both edges, against the back of the row
        if self.kind == "n":
            for x1, x2, xm in ((0.14, 0.57, 0.28), (WIDTH - 0.57, WIDTH - 0.14, WIDTH - 0.28)):
                vt = -self.depth + 0.25
                self.box(cell, TAP, x1, vt - 0.25, x2, vt + 0.25)
                self.box(cell, PSDM, x1 - 0.125, vt - 0.375, x2 + 0.125, vt + 0.375)
                box(cell, LICON, (x1 + x2) / 2 - 0.085, self.y(vt) - 0.085, (x1 + x2) / 2 + 0.085, self.y(vt) + 0.085)
                box(cell, LI, min(xm, x1 + 0.05) - 0.085, self.y(vt) - 0.085, max(xm, x2 - 0.05) + 0.085,
                    self.y(vt) + 0.085)
                mcon(cell, xm, self.y(vt))


def pack_tracks(upper, lower, columns, across, split=()):
    """The channel's tracks from the top, each a list of keys, each key's extent in x, and the key of every
    (row, net). A key is a net, or for a net in split its upper or lower part, each joined to its column.
    Mirrored nets share a track, and a net strapped from above lies above any net strapped from below
    beside it."""
    both = {net for _, net in upper.straps} & {net for _, net in lower.straps}
    split = tuple(split) + tuple(net for net in ("rbl", "rblb") if net in both and net in columns and net not in split)
    key = lambda row, net: f"{net}@{'u' if row is upper else 'l'}" if net in split else net
    where = {}
    for row in (upper, lower):
        for x, net in row.straps:
            where.setdefault(key(row, net), []).append(x)
    extent = {}
    for name, xs in where.items():
        net = name.split("@")[0]
        low, high = min(xs) - 0.16, max(xs) + 0.16
        for x in columns.get(net, []):
            low, high = min(low, x - 0.185), max(high, x + 0.185)
        if net == "VSS":
            low, high = 0.12, WIDTH - 0.12
        if net in across and not name.endswith("@l"):
            low, high = 0, WIDTH
        extent[name] = (low, high)

    def apart(a, b):
        return b[0] - a[1] >= 0.14 - 1e-6 or a[0] - b[1] >= 0.14 - 1e-6

    unit = {name: name for name in where}
    for left, right in MIRRORED:
        for side in ("", "@u", "@l"):
            one, other = left + side, right + side
            if left != right and one in where and other in where and apart(extent[one], extent[other]):
                unit[other] = one
    members = {}
    for name, group in unit.items():
        members.setdefault(group, []).append(name)

    above = {group: set() for group in members}          # groups that must lie above this one
    for xa, net_a in upper.straps:
        for xb, net_b in lower.straps:
            a, b = key(upper, net_a), key(lower, net_b)
            if net_a != net_b and abs(xa - xb) < STRAP_ROOM:
                if unit[a] == unit[b]:
                    sys.exit(f"{a} and {b} meet at x = {xa:.2f} on one track")
                above[unit[b]].add(unit[a])

    # nets strapped only from above come first and those strapped only from below last, to keep straps short
    from_upper = {key(upper, net) for _, net in upper.straps}
    from_lower = {key(lower, net) for _, net in lower.straps}
    side = {group: (0 if not set(names) & from_lower else 2 if not set(names) & from_upper else 1)
            for group, names in members.items()}
    crossing = (all(name in extent for name in LAST)
                and min(extent[name][1] for name in LAST) - max(extent[name][0] for name in LAST) > 1)
    last = LAST if crossing else ()
    tracks, done = [], set()
    while len(done) < len(members):
        ready = sorted((group for group in members if group not in done and above[group] <= done),
                       key=lambda group: min(extent[name][0] for name in members[group]))
        if any(group not in last for group in ready):
            ready = [group for group in ready if group not in last]
            lowest = min(side[group] for group in ready)
            ready = [group for group in ready if side[group] == lowest]
        elif ready:
            ready.sort(key=last.index)
            if tracks and tracks[-1] and not set(tracks[-1]) & set(last):
                tracks += [[], []]        # free tracks between them and the rest
        if not ready:
            loop = set(members) - done
            splittable = sorted(net for net in {name.split("@")[0] for name in loop}
                                if net in columns and net not in split
                                and any(n == net for _, n in upper.straps) and any(n == net for _, n in lower.straps))
            if not splittable:
                sys.exit(f"straps cross in a loop among {sorted(loop)}")
            mirror = dict(MIRRORED + [(right, left) for left, right in MIRRORED])
            more = {splittable[0], mirror.get(splittable[0], splittable[0])}
            return pack_tracks(upper, lower, columns, across, tuple(split) + tuple(more & set(columns)))
        track = []
        for group in ready:
            if all(apart(extent[name], extent[other]) for name in members[group] for other in track):
                track += members[group]
        done |= {unit[name] for name in track}
        tracks.append(track)
    return tracks, extent, key


def ntap(cell, y):
    """Well tap under the VDD column at the centre, for the PMOS rows beside it."""
    box(cell, TAP, CENTRE - 0.215, y - 0.25, CENTRE + 0.215, y + 0.25)
    box(cell, NSDM, CENTRE - 0.34, y - 0.375, CENTRE + 0.34, y + 0.375)
    licons(cell, CENTRE, CENTRE, y, y)
    mcon(cell, CENTRE, y)
    via(cell, CENTRE, y)
    via2(cell, CENTRE, y)


def draw_periphery(cell):
    devices = {}
    for block, (netlist, ports) in BLOCKS.items():
        devices.update(read_devices(netlist, ports, block))
    fingers = {}
    for channel in CHANNELS:
        for _, names in channel:
            for name in names:
                base = parse(name)[0]
                fingers[base] = fingers.get(base, 0) + 1
    if set(devices) != set(fingers):
        sys.exit(f"placed but not in the netlists: {sorted(set(fingers) - set(devices))}; "
                 f"in the netlists but not placed: {sorted(set(devices) - set(fingers))}")
    rows = [(Row(*upper, devices, fingers, -1), Row(*lower, devices, fingers, 1)) for upper, lower in CHANNELS]

    # met3 columns: the array lines, the sense amplifier's pairs, and one over its straps for any other net
    # that reaches more than one channel
    reach = {}
    for index, pair in enumerate(rows):
        for row in pair:
            for x, net in row.straps:
                reach.setdefault(net, {}).setdefault(index, []).append(x)
    column_x = {net: [x] for net, x in ARRAY_LINES.items()}
    column_x.update(COLUMNS)
    channels_of = lambda net: (-1 if net in ARRAY_LINES else min(reach[net]), max(reach[net]))
    for net, found in reach.items():
        if len(found) < 2 or net in column_x or net == "VSS":
            continue
        xs = [x for group in found.values() for x in group]
        target = sum(xs) / len(xs)
        first, last = channels_of(net)
        taken = [x for other, places in column_x.items() for x in places
                 if channels_of(other)[0] <= last and channels_of(other)[1] >= first]
        candidates = [round(0.4 + 0.05 * i, 2) for i in range(int((WIDTH - 0.8) / 0.05) + 1)]
        free = [x for x in candidates if all(abs(x - other) >= COLUMN_PITCH for other in taken)]
        if not free:
            sys.exit(f"no room for the column of {net}")
        column_x[net] = [min(free, key=lambda x: abs(x - target))]

    # channels from the top; the rows behind each other share a well or the substrate, and every PMOS row
    # has a well tap behind it
    y, behind = -0.55, None
    spans = {}                 # net: [y of its tracks and taps]
    tracks_drawn, vias, pads, crossed = [], {}, {}, set()
    for index, (upper, lower) in enumerate(rows):
        if behind == "n" and upper.kind == "n":
            y -= 0.65
        elif behind == "p" and upper.kind == "p":
            ntap(cell, y - 0.55)
            spans.setdefault("VDD", []).append(y - 0.55)
            y -= 1.1
        elif behind:
            if behind == "p":
                ntap(cell, y - 0.55)
                spans.setdefault("VDD", []).append(y - 0.55)
            else:
                ntap(cell, y - 0.9)
                spans.setdefault("VDD", []).append(y - 0.9)
            y -= 1.45
        elif upper.kind == "p":
            sys.exit("the first row must be NMOS")
        top_of_upper = y
        upper_near = y - upper.depth
        here = {net: xs for net, xs in column_x.items() if index in reach.get(net, {})}
        across = [net for net in ACROSS if net not in crossed and index in reach.get(net, {})]
        crossed.update(across)
        tracks, extent, key = pack_tracks(upper, lower, here, across)
        track_y = {}
        for i, names in enumerate(tracks):
            for name in names:
                track_y[name] = upper_near - EDGE - TRACK_PITCH * i
        lower_near = upper_near - 2 * EDGE - TRACK_PITCH * (len(tracks) - 1)
        for row, near in ((upper, upper_near), (lower, lower_near)):
            row.draw(cell, near, {net: track_y[key(row, net)] for _, net in row.straps}, vias)
        y = lower_near - lower.depth

        # wells: a PMOS row's well reaches over its tap behind it, and over the channel when both rows are PMOS
        for row, back, near in ((upper, top_of_upper, upper_near), (lower, y, lower_near)):
            if row.kind == "p":
                outer = back + (0.98 if row is upper else -0.98)
                inner = near + (-0.18 if row is upper else 0.18)
                if upper.kind == lower.kind == "p":
                    inner = lower_near if row is upper else upper_near
                box(cell, NWELL, 0, outer, WIDTH, inner)

        for name, ty in track_y.items():
            net = name.split("@")[0]
            spans.setdefault(net, []).append(ty)
            low, high = extent[name]
            tracks_drawn.append((net, ty, low, high))
            if net == "VSS":
                for x in (0.28, WIDTH - 0.28):
                    vias.setdefault((ty, net), []).append(x)
            for x in here.get(net, []):
                via2(cell, x, ty)
                pads.setdefault((ty, net), []).append((x - 0.185, x + 0.185))
        behind = lower.kind

    if behind == "p":
        ntap(cell, y - 0.55)
        spans.setdefault("VDD", []).append(y - 0.55)
        box(cell, NWELL, 0, y - 0.98, WIDTH, y)
        y -= 1.1

    for net, ty, low, high in tracks_drawn:
        box(cell, M2, low, ty - 0.07, high, ty + 0.07)

    # straps of one net from both rows that land side by side share a via
    for (ty, net), xs in vias.items():
        xs = sorted(xs)
        cluster = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - cluster[-1] < 0.46:
                cluster.append(x)
                continue
            via(cell, cluster[0], ty)
            box(cell, M1, cluster[0] - 0.13, ty - 0.16, cluster[-1] + 0.13, ty + 0.16)
            pads.setdefault((ty, net), []).append((cluster[0] - 0.16, cluster[0] + 0.16))
            cluster = [x]

    # pads of one track close together are joined at full height, which leaves no notch between them
    for (ty, _), found in pads.items():
        found.sort()
        for (_, end), (start, _) in zip(found, found[1:]):
            if 0 < start - end < 0.3:
                box(cell, M2, end - 0.01, ty - 0.13, start + 0.01, ty + 0.13)
    for net, xs in column_x.items():
        ys = spans.get(net, []) + ([-0.25] if net in ARRAY_LINES else [])
        for x in xs:
            box(cell, M3, x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)
    for net in ACROSS + ("D", "OUTP", "OUTN"):
        for name, ty, low, high in tracks_drawn:
            if name == net:
                label(cell, M2, net, max(low + 0.2, 0.2), ty)
                break

    # the array lines drop to met3 just below the cells
    for net, x in ARRAY_LINES.items():
        half = 0.15 if net == "VDD" else 0.115
        box(cell, M1, x - half, -0.41, x + half, 0)
        via(cell, x, -0.25)
        via2(cell, x, -0.25)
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
