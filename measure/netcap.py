"""Extracted capacitance of each net of the drawn slice, with the slice's groups of nets.

Run as python3 -m measure.netcap NETLIST [SUBCKT]. A coupling capacitor counts in full at both of its nets,
as a node's switched charge sees it when the other end stays put, so the figures are upper bounds."""

import sys
from pathlib import Path

from .waves import MeasureError

SUBCKT = "luzel_column"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
GROUPS = [
    ("sense amplifier, own nets", lambda net: net.startswith("xsense_")),
    ("write driver, own nets", lambda net: net.startswith("xwrite_")),
    ("BL", lambda net: net == "bl"),
    ("BLB", lambda net: net == "blb"),
    ("RBL", lambda net: net == "rbl"),
    ("RBLB", lambda net: net == "rblb"),
    ("SAE", lambda net: net == "SAE"),
    ("WEN", lambda net: net == "WEN"),
    ("PCHB", lambda net: net == "PCHB"),
    ("D", lambda net: net == "D"),
    ("OUTP and OUTN", lambda net: net in ("OUTP", "OUTN")),
]


def farads(word):
    text = word.lower()
    if text.endswith("ff"):
        text = text[:-1]          # 1.5fF, femtofarads with the unit spelt out
    for suffix, scale in SCALE.items():
        if text.endswith(suffix) and not text.endswith("e" + suffix):
            try:
                return float(text[:-1]) * scale
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"'{word}' is not a capacitance") from None


def capacitors(text, subckt=SUBCKT):
    """[(net, net, farads)] of one subcircuit's capacitors."""
    found, inside, seen = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise MeasureError(f"line {number}: a capacitor needs two nets and a value")
            found.append((words[1], words[2], farads(words[3])))
    if not seen:
        raise MeasureError(f"no subcircuit {subckt}")
    if not found:
        raise MeasureError(f"subcircuit {subckt} holds no capacitor")
    return found


def capacitances(text, subckt=SUBCKT):
    """{net: farads} over the capacitors of one subcircuit."""
    found = {}
    for first, second, value in capacitors(text, subckt):
        for net in (first, second):
            found[net] = found.get(net, 0.0) + value
    return found


def coupling(text, net, other, subckt=SUBCKT):
    """Farads between two nets."""
    return sum(value for first, second, value in capacitors(text, subckt) if {first, second} == {net, other})


def groups(found):
    return {name: sum(value for net, value in found.items() if belongs(net)) for name, belongs in GROUPS}


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m measure.netcap NETLIST [SUBCKT]", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        text = path.read_text()
        found = capacitances(text, *arguments[1:])
    except MeasureError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    print("| nets | fF |\n|---|---|")
    for name, value in groups(found).items():
        print(f"| {name} | {value * 1e15:.1f} |")
    print("\n| net | fF |\n|---|---|")
    for net, value in sorted(found.items()):
        if net.startswith(("xsense_", "xwrite_")):
            print(f"| {net} | {value * 1e15:.2f} |")
    print("\n| sense amplifier net | to RBL, fF | to RBLB, fF |\n|---|---|---|")
    for net in sorted(found):
        if net.startswith("xsense_"):
            to_rbl, to_rblb = (coupling(text, net, line, *arguments[1:]) * 1e15 for line in ("rbl", "rblb"))
            print(f"| {net} | {to_rbl:.3f} | {to_rblb:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
