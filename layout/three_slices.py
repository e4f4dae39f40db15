"""Three abutted column slices with their schematic, for the neighbour coupling run (make edge-coupling)."""

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "edge"
SLICES = ("xleft", "xmiddle", "xright")
PORTS = ([f"WWL{row}" for row in range(16)] + [f"RWLB{row}" for row in range(16)] + ["PCHB", "SAE", "WEN"])

# LAYOUT
layout = db.Layout()
layout.read(str(ROOT / "build" / "layout" / "luzel_column.gds"))
slice_cell = layout.cell("luzel_column")
pitch = slice_cell.dbbox().width()

# Each slice's own labels would name three nets alike, so they are dropped and given again per slice.
labels = {}
for index in layout.layer_indexes():
    for shape in slice_cell.shapes(index).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, (index, shape.dtext.x, shape.dtext.y))
    slice_cell.shapes(index).clear(db.Shapes.STexts)

top = layout.create_cell("luzel_column3")
for position, name in enumerate(SLICES):
    offset = position * pitch
    top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(db.DVector(offset, 0))))
    for port in ("D", "OUTP", "OUTN"):
        index, x, y = labels[port]
        top.shapes(index).insert(db.DText(f"{port}_{name[1:]}", db.DTrans(db.DVector(x + offset, y))))
for port in PORTS + ["VDD", "VSS"]:
    index, x, y = labels[port]
    top.shapes(index).insert(db.DText(port, db.DTrans(db.DVector(x + pitch, y))))

# the slices' VDD lines are joined on met4, as the macro's supply grid would join them
VIA3, M3, M4 = layout.layer(70, 44), layout.layer(70, 20), layout.layer(71, 20)
for position in range(len(SLICES)):
    x = position * pitch + 4.9
    top.shapes(VIA3).insert(db.DBox(x - 0.1, -0.35, x + 0.1, -0.15))
    top.shapes(M3).insert(db.DBox(x - 0.2, -0.45, x + 0.2, -0.05))
top.shapes(M4).insert(db.DBox(0, -0.45, len(SLICES) * pitch, -0.05))

FOLDER.mkdir(parents=True, exist_ok=True)
layout.write(str(FOLDER / "luzel_column3.gds"))

# SCHEMATIC
own = [f"{port}_{name[1:]}" for name in SLICES for port in ("D", "OUTP", "OUTN")]
lines = [f".subckt luzel_column3 {' '.join(PORTS + own)} VDD VSS"]
for name in SLICES:
    tail = name[1:]
    lines.append(f"{name} {' '.join(PORTS)} D_{tail} OUTP_{tail} OUTN_{tail} VDD VSS luzel_column")
lines.append(".ends")
(FOLDER / "luzel_column3.sp").write_text("\n".join(lines) + "\n")

# MACRO
# the first three columns are the piece drawn together
macro = []
for line in (ROOT / "cells" / "luzel.sp").read_text().splitlines():
    words = line.split()
    if line.startswith(".subckt luzel "):
        line = line.replace(".subckt luzel ", ".subckt luzel_edge ", 1)
    elif words and words[0] in ("xcol1", "xcol2"):
        continue
    elif words and words[0] == "xcol0":
        shared = words[1:36]
        data = [f"{name}{bit}" for bit in range(3) for name in ("d", "outp", "outn")]
        line = f"xedge {' '.join(shared + data)} VDD VSS luzel_column3"
    macro.append(line)
(FOLDER / "luzel_edge.sp").write_text("\n".join(macro) + "\n")

# STORED DATA
# The neighbours hold all ones, so their RBLB falls beside the middle slice's RBL, which must stay up while
# the middle slice reads a 1 against a background of zeros, as the lone slices do.
READ_ROW = 15
state = ["* Stored data of the neighbour coupling run."]
for row in range(16):
    value = 1 if row == READ_ROW else 0
    for name, stored in (("xleft", 1), ("xmiddle", value), ("xright", 1)):
        node = f"XMEM.xedge.{name}_xcell{row}"
        state.append(f".ic v({node}_q)={{{stored}*vdd}} v({node}_qb)={{{1 - stored}*vdd}}")
    for bit in range(3, 16):
        node = f"XMEM.xcol{bit}.xcell{row}"
        state.append(f".ic v({node}_q)={{{value}*vdd}} v({node}_qb)={{{1 - value}*vdd}}")
(FOLDER / "edge_state.inc").write_text("\n".join(state) + "\n")
