"""Energy of each access and the read bitlines' highest level during writes, from the checkerboard bench."""

from . import pattern
from .waves import MeasureError, at, column


def integral(scale, values, start, stop):
    """Trapezoidal integral of values over [start, stop], which must lie inside the scale."""
    if not scale[0] <= start < stop <= scale[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} lies outside the run")
    points = [(start, at(scale, values, start))]
    points += [(moment, value) for moment, value in zip(scale, values) if start < moment < stop]
    points.append((stop, at(scale, values, stop)))
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def cycle_window(index):
    return pattern.rise_ns(index) * 1e-9, pattern.rise_ns(index + 1) * 1e-9


def energies(table, vdd, cycles):
    """{"read": joules, "write": joules}, each the mean over that access's cycles in the alternating section.

    The current is the macro source's, negative while it delivers, so one cycle's energy is -VDD times its
    integral from one CLK rise to the next."""
    time = column(table, "time")
    current = column(table, "isupply")
    found = {"read": [], "write": []}
    for index in pattern.alternating(cycles):
        cycle = cycles[index]
        if not cycle.select:
            continue
        found["write" if cycle.write else "read"].append(-vdd * integral(time, current, *cycle_window(index)))
    for kind, values in found.items():
        if not values:
            raise MeasureError(f"the alternating section holds no {kind}")
    return {kind: sum(values) / len(values) for kind, values in found.items()}


def write_bitline_peak(table, cycles):
    """Highest level of any RBL or RBLB over every write cycle, CLK rise to the next CLK rise."""
    time = column(table, "time")
    lines = [column(table, f"{name}{bit}") for bit in range(pattern.BITS) for name in ("rbl", "rblb")]
    windows = [cycle_window(index) for index, cycle in enumerate(cycles) if cycle.select and cycle.write]
    if not windows:
        raise MeasureError("the schedule holds no write")
    if time[-1] < windows[-1][1]:
        raise MeasureError("the run ends inside a write")
    highest = None
    for start, stop in windows:
        inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
        if not inside:
            raise MeasureError(f"no sample inside the write from {start:g} s")
        peak = max(line[index] for line in lines for index in inside)
        highest = peak if highest is None else max(highest, peak)
    return highest
