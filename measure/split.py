"""Bitline split at sense enable and at the decision, the read row's RWLB and its window below half VDD, and the dip of the read cell's high node, from the bitline_split bench."""

import sys

from . import pattern
from .waves import MeasureError, at, column, crossing, read_table, run_folder, supply

DIP_WINDOW_NS = 4.0        # from the CLK edge of the read, longer than the read word-line pulse
RELEASED = 0.9             # RWLB back at this share of VDD ends bitline development
HALF = 0.5                 # the read row's window is the time that RWLB spends below this share of VDD
DECIDED = 0.5              # |latchp - latchn| as a share of VDD at which the sense amplifier has decided


def read_cycles():
    return [index for index, _ in pattern.reads(pattern.split_bench())]


def window(time, cycle):
    start = pattern.rise_ns(cycle) * 1e-9
    stop = start + DIP_WINDOW_NS * 1e-9
    if time[-1] < stop:
        raise MeasureError("the run ends inside the read window")
    return start, stop


def strobe(table, vdd, cycle):
    """Time at which SAE rises through half VDD in this read's cycle."""
    time = column(table, "time")
    moment = crossing(time, column(table, "sae"), vdd / 2, "rise", pattern.rise_ns(cycle) * 1e-9)
    if moment > pattern.rise_ns(cycle + 1) * 1e-9:
        raise MeasureError("SAE rose after the next CLK edge")
    return moment


def splits(table, vdd, cycle):
    """{bit: volts} of the split at SAE, positive when the bitline of the stored value's read device fell.

    A stored 1 turns on the read device under RBLB, so RBL - RBLB is positive, and a stored 0 pulls RBL down.
    """
    time = column(table, "time")
    moment = strobe(table, vdd, cycle)
    found = {}
    for bit in range(pattern.BITS):
        difference = at(time, column(table, f"rbl{bit}"), moment) - at(time, column(table, f"rblb{bit}"), moment)
        found[bit] = difference if pattern.split_state(pattern.SPLIT_ROW, bit) else -difference
    return found


def decision_splits(table, vdd, cycle):
    """{bit: volts} of the split when each opposite-data column's latch has decided, signed as in splits().

    The latch nodes part only once SAE is up, so the split lost between SAE and the decision is the kickback
    and the coupling of the sense amplifier's own nodes into the floating bitlines."""
    time = column(table, "time")
    moment = strobe(table, vdd, cycle)
    found = {}
    for bit in pattern.OPPOSITE_COLUMNS:
        latch = [abs(p - n) for p, n in zip(column(table, f"latchp{bit}"), column(table, f"latchn{bit}"))]
        decided = crossing(time, latch, DECIDED * vdd, "rise", moment)
        if decided > pattern.rise_ns(cycle + 1) * 1e-9:
            raise MeasureError(f"column {bit} decided after the next CLK edge")
        difference = at(time, column(table, f"rbl{bit}"), decided) - at(time, column(table, f"rblb{bit}"), decided)
        found[bit] = difference if pattern.split_state(pattern.SPLIT_ROW, bit) else -difference
    return found


def dips(table, vdd, cycle):
    """{bit: volts} that the high node of the read cell falls below VDD during the read."""
    time = column(table, "time")
    start, stop = window(time, cycle)
    found = {}
    for bit in range(pattern.BITS):
        node = column(table, f"high{bit}")
        found[bit] = vdd - min(value for moment, value in zip(time, node) if start <= moment <= stop)
    return found


def word_line(table, vdd, cycle):
    """(lowest RWLB of the read row as a share of VDD, SAE 50 % minus RWLB back at 90 % in seconds,
    time that RWLB spends below half VDD in seconds, zero for a runt that never gets there)."""
    time = column(table, "time")
    rwlb = column(table, "rwlb")
    start, stop = window(time, cycle)
    lowest, bottom = min((value, moment) for moment, value in zip(time, rwlb) if start <= moment <= stop)
    if lowest > RELEASED * vdd:
        raise MeasureError(f"RWLB only falls to {lowest:.3f} V, so it has no release")
    released = crossing(time, rwlb, RELEASED * vdd, "rise", bottom)
    below = 0.0
    if lowest < HALF * vdd:
        below = crossing(time, rwlb, HALF * vdd, "rise", bottom) - crossing(time, rwlb, HALF * vdd, "fall", start)
    return lowest / vdd, strobe(table, vdd, cycle) - released, below


def smallest(values, bits):
    return min(values[bit] for bit in bits)


def largest(values, bits):
    return max(values[bit] for bit in bits)


def figures(table, vdd):
    """The printed figures, each the worst over the bench's reads and the columns that it names."""
    found = {"split_mv": [], "split_same_mv": [], "dip_mv": [], "rwlb_low_pct": [], "release_margin_ps": [],
             "rwlb_window_ps": [], "split_decision_0_mv": [], "split_decision_1_mv": [], "split_decision_mv": []}
    cycles = read_cycles()
    if not cycles:
        raise MeasureError("the bench schedule holds no read")
    for cycle in cycles:
        split = splits(table, vdd, cycle)
        swing = {bit: abs(value) for bit, value in split.items()}
        low, margin, below = word_line(table, vdd, cycle)
        found["split_mv"].append(smallest(split, pattern.OPPOSITE_COLUMNS) * 1e3)
        found["split_same_mv"].append(largest(swing, pattern.SAME_COLUMNS) * 1e3)
        found["dip_mv"].append(largest(dips(table, vdd, cycle), range(pattern.BITS)) * 1e3)
        found["rwlb_low_pct"].append(low * 100)
        found["release_margin_ps"].append(margin * 1e12)
        found["rwlb_window_ps"].append(below * 1e12)
        decided = decision_splits(table, vdd, cycle)
        for stored in (0, 1):
            columns = [bit for bit in pattern.OPPOSITE_COLUMNS if pattern.split_state(pattern.SPLIT_ROW, bit) == stored]
            if not columns:
                raise MeasureError(f"the read row stores no {stored} in the opposite-data columns")
            found[f"split_decision_{stored}_mv"].append(smallest(decided, columns) * 1e3)
        found["split_decision_mv"].append(smallest(decided, pattern.OPPOSITE_COLUMNS) * 1e3)
    worst = {"split_mv": min, "split_same_mv": max, "dip_mv": max, "rwlb_low_pct": max, "release_margin_ps": min,
             "rwlb_window_ps": min, "split_decision_0_mv": min, "split_decision_1_mv": min, "split_decision_mv": min}
    return {name: worst[name](values) for name, values in found.items()}


def main():
    try:
        result = figures(read_table(run_folder() / "split.txt"), supply())
    except MeasureError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
