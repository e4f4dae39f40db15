#!/usr/bin/env python3
"""Rewrites a copy of the project so that the checkerboard bench gives each block its own supply source.

Run as make_supply_split.py [--extracted] COPY, where COPY holds copies of cells/, benches/, measure/ and
signoff/. With --extracted the column keeps its single supply, so that its drawn extraction can stand in,
and the sixteen slices share one source.
"""

import re
import sys
from pathlib import Path

# block, supply node inside the macro, bench source
BLOCKS = [("control", "VDDCONTROL"), ("delay", "VDDDELAY"), ("decoder", "VDDDECODER"), ("cells", "VDDCELLS"),
          ("precharge", "VDDPRECHARGE"), ("sense", "VDDSENSE"), ("write", "VDDWRITE"), ("dataio", "VDDDATAIO")]
COLUMN_SUPPLIES = "VDDCELLS VDDPRECHARGE VDDSENSE VDDWRITE"
# The drawn column's extraction has one supply, so the split runs the column's schematic with the bitline
# wire estimate that it carried before it was drawn.
BITLINE_WIRES = ["CRBL rbl VSS 14f", "CRBLB rblb VSS 14f", "CBL bl VSS 14f", "CBLB blb VSS 14f"]
EXTRACTED_BLOCKS = [("control", "VDDCONTROL"), ("delay", "VDDDELAY"), ("decoder", "VDDDECODER"),
                    ("column", "VDDCOLUMN"), ("dataio", "VDDDATAIO")]


def replace_supply(line, node):
    """Replace the one VDD of an instance or port line, which must be there."""
    words = line.split()
    if words.count("VDD") != 1:
        raise SystemExit(f"expected one VDD in: {line}")
    return " ".join(node if word == "VDD" else word for word in words)


def column(text):
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt luzel_column"):
            line = replace_supply(line, COLUMN_SUPPLIES)
        elif line.startswith("xcell"):
            line = replace_supply(line, "VDDCELLS")
        elif line.startswith("xprecharge"):
            line = replace_supply(line, "VDDPRECHARGE")
        elif line.startswith("xsense"):
            line = replace_supply(line, "VDDSENSE")
        elif line.startswith("xwrite"):
            line = replace_supply(line, "VDDWRITE")
        if line == ".ends" and not re.search(r"^CBL ", text, re.M):
            lines += ["* BITLINE WIRES"] + BITLINE_WIRES
        lines.append(line)
    return "\n".join(lines) + "\n"


def macro(text, blocks=BLOCKS):
    column_supplies = "VDDCOLUMN" if blocks == EXTRACTED_BLOCKS else COLUMN_SUPPLIES
    instance = {"xcontrol": "VDDCONTROL", "xdelay": "VDDDELAY", "xdecoder": "VDDDECODER", "xcol": column_supplies,
                "xio": "VDDDATAIO"}
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt luzel "):
            line = replace_supply(line, " ".join(node for _, node in blocks))
        else:
            match = re.match(r"(xcontrol|xdelay|xdecoder|xcol|xio)", line)
            if match:
                line = replace_supply(line, instance[match.group(1)])
        lines.append(line)
    result = "\n".join(lines) + "\n"
    if re.search(r"\bVDD\b", result):
        raise SystemExit("a VDD connection was left in the macro")
    return result


def bench(text, blocks=BLOCKS):
    if text.count("+ vddm 0 luzel") != 1 or text.count("VDDM vddm 0 {vdd}") != 1:
        raise SystemExit("the checkerboard's macro supply was not found")
    if text.count("let isupply = i(vddm)") != 1:
        raise SystemExit("the checkerboard's supply current for the energy figures was not found")
    text = text.replace("let isupply = i(vddm)", "let isupply = " + " + ".join(f"i(vdd{name})" for name, _ in blocks))
    nodes = " ".join(f"vdd{name}" for name, _ in blocks)
    text = text.replace("+ vddm 0 luzel", f"+ {nodes} 0 luzel")
    sources = "\n".join(f"VDD{name.upper()} vdd{name} 0 {{vdd}}" for name, _ in blocks)
    text = text.replace("VDDM vddm 0 {vdd}", sources)
    saved = " ".join(f"i(vdd{name})" for name, _ in blocks)
    text = text.replace("i(vddm)\n", f"{saved}\n", 1)
    window = re.search(r"meas tran idd_avg avg i\(vddm\) (from=\S+ to=\S+)", text)
    if not window:
        raise SystemExit("the checkerboard's current window was not found")
    lines = []
    for name, _ in blocks:
        lines += [f"meas tran idd_{name} avg i(vdd{name}) {window.group(1)}",
                  f"let idd_{name}_ua = -idd_{name}*1e6", f"print idd_{name}_ua"]
    total = " + ".join(f"idd_{name}" for name, _ in blocks)
    lines += [f"let idd_avg_ua = -({total})*1e6", "print idd_avg_ua"]
    start = text.index(window.group(0))
    end = text.index("print idd_avg_ua", start) + len("print idd_avg_ua")
    return text[:start] + "\n".join(lines) + text[end:]


if __name__ == "__main__":
    arguments = sys.argv[1:]
    extracted = "--extracted" in arguments
    arguments = [word for word in arguments if word != "--extracted"]
    if len(arguments) != 1:
        raise SystemExit("usage: make_supply_split.py [--extracted] COPY")
    copy = Path(arguments[0])
    blocks = EXTRACTED_BLOCKS if extracted else BLOCKS
    rewrites = [("cells/luzel.sp", lambda text: macro(text, blocks)),
                ("benches/checkerboard.sp", lambda text: bench(text, blocks))]
    if not extracted:
        rewrites.append(("cells/luzel_column.sp", column))
    for path, rewrite in rewrites:
        target = copy / path
        target.write_text(rewrite(target.read_text()))
