"""Bitline split at sense enable, and the dip of the read cell's high node, from the bitline_split bench."""

import sys

from . import pattern
from .waves import MeasureError, at, column, crossing, read_table, run_folder, supply

DIP_WINDOW_NS = 4.0        # from the CLK edge of the read, longer than the RWLB pulse


def splits(table, vdd):
    """{bit: volts} of |RBL - RBLB| when SAE crosses half VDD."""
    time = column(table, "time")
    strobe = crossing(time, column(table, "sae"), vdd / 2, "rise", pattern.rise_ns(0) * 1e-9)
    if strobe > pattern.rise_ns(1) * 1e-9:
        raise MeasureError("SAE rose after the next CLK edge")
    return {bit: abs(at(time, column(table, f"rbl{bit}"), strobe) - at(time, column(table, f"rblb{bit}"), strobe))
            for bit in range(pattern.BITS)}


def dips(table, vdd):
    """{bit: volts} that the high node of the read cell falls below VDD during the read."""
    time = column(table, "time")
    start = pattern.rise_ns(0) * 1e-9
    stop = start + DIP_WINDOW_NS * 1e-9
    if time[-1] < stop:
        raise MeasureError("the run ends inside the dip window")
    found = {}
    for bit in range(pattern.BITS):
        node = column(table, f"high{bit}")
        lowest = min(value for moment, value in zip(time, node) if start <= moment <= stop)
        found[bit] = vdd - lowest
    return found


def smallest(values, bits):
    return min(values[bit] for bit in bits)


def largest(values, bits):
    return max(values[bit] for bit in bits)


def main():
    try:
        table, vdd = read_table(run_folder() / "split.txt"), supply()
        split, dip = splits(table, vdd), dips(table, vdd)
    except MeasureError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    print(f"split_mv = {smallest(split, pattern.OPPOSITE_COLUMNS) * 1e3:.2f}")
    print(f"split_same_mv = {largest(split, pattern.SAME_COLUMNS) * 1e3:.2f}")
    print(f"dip_mv = {largest(dip, range(pattern.BITS)) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
