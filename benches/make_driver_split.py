#!/usr/bin/env python3
"""Rewrites a copy of the project so that the checkerboard bench prints the supply current of every PMOS in
the schematic blocks (control, decoder, sense-enable delay, data I/O) at tt.

Run as make_driver_split.py COPY, where COPY holds copies of cells/, benches/, measure/ and signoff/. Each
device terminal on VDD is moved to a node of its own behind a 0 V source, and the bench averages each
source's current over the alternating reads and writes and sums it over the instances of its subcircuit.
The drawn slice has one supply and is left out.
"""

import re
import sys
from pathlib import Path

BLOCKS = ["cells/luzel_control.sp", "cells/luzel_row_decoder.sp", "cells/luzel_sae_delay.sp",
          "cells/luzel_data_io.sp"]
# instance paths of each subcircuit in the macro bench
INSTANCES = {
    "luzel_control": ["xmem.xcontrol"],
    "luzel_control_latch": [f"xmem.xcontrol.{name}" for name in ("xcsb", "xweb", "xaddr0", "xaddr1", "xaddr2", "xaddr3")],
    "luzel_row_decoder": ["xmem.xdecoder"],
    "luzel_row_decoder_predecode": ["xmem.xdecoder.xlow", "xmem.xdecoder.xhigh"],
    "luzel_row_decoder_group": [f"xmem.xdecoder.xgroup{index}" for index in range(4)],
    "luzel_row_decoder_row": [f"xmem.xdecoder.xrow{index}" for index in range(16)],
    "luzel_data_io": [f"xmem.xio{index}" for index in range(16)],
    "luzel_sae_delay": ["xmem.xdelay"],
}


def split_supplies(text):
    """(netlist with an ammeter on every PMOS's VDD terminals, [(subcircuit, device)])."""
    lines, devices, subcircuit = [], [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        if words and words[0].startswith("X") and "pfet" in line and "VDD" in words[1:5]:
            node = f"vdd_{words[0].lower()}"
            words = [node if 1 <= index <= 4 and word == "VDD" else word for index, word in enumerate(words)]
            lines.append(f"VA{words[0]} VDD {node} 0")
            devices.append((subcircuit, words[0]))
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", devices


def bench(text, devices, instances):
    window = re.search(r"meas tran idd_avg avg i\(vddm\) (from=\S+ to=\S+)", text)
    if not window or text.count("tran 0.5n 1610n") != 1:
        raise SystemExit("the checkerboard's transient or current window was not found")
    saved, measures, sums = [], [], []
    for subcircuit, device in devices:
        if subcircuit not in instances:
            raise SystemExit(f"no instance path for subcircuit {subcircuit}")
        names = []
        for path in instances[subcircuit]:
            vector = f"i(v.{path}.va{device.lower()})"
            name = f"ammeter{len(saved)}"
            saved.append(vector)
            measures.append(f"meas tran {name} avg {vector} {window.group(1)}")
            names.append(name)
        label = f"{subcircuit}.{device}"
        total = f"drawn_{len(sums)}"
        sums += [f"let {total} = -({' + '.join(names)})*1e6", f'echo "DRIVER {label} $&{total}"']
    text = text.replace("tran 0.5n 1610n", "save " + " ".join(saved) + "\ntran 0.5n 1610n")
    anchor = "let idd_avg_ua = -idd_avg*1e6"
    return text.replace(anchor, anchor + "\n" + "\n".join(measures + sums), 1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_driver_split.py COPY")
    copy = Path(sys.argv[1])
    found = []
    for path in BLOCKS:
        netlist, devices = split_supplies((copy / path).read_text())
        (copy / path).write_text(netlist)
        found += devices
    deck = copy / "benches/checkerboard.sp"
    deck.write_text(bench(deck.read_text(), found, INSTANCES))
