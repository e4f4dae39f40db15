"""Read access of the read_access bench: CLK pin rising to the last DOUT pin through half VDD."""

import sys

from . import pattern
from .waves import MeasureError, column, crossing, read_table, run_folder, supply


def access_times(table, vdd):
    """{(bit, direction): seconds} for every DOUT edge of the timed reads."""
    time = column(table, "time")
    clock = column(table, "clk")
    found = {}
    for index, direction in pattern.timed_reads():
        start = crossing(time, clock, vdd / 2, "rise", pattern.rise_ns(index) * 1e-9 - 0.5e-9)
        for bit in range(pattern.BITS):
            edge = crossing(time, column(table, f"dout{bit}"), vdd / 2, direction, start)
            if edge > pattern.rise_ns(index + 1) * 1e-9:
                raise MeasureError(f"DOUT{bit} {direction} comes after the next CLK edge")
            found[(bit, direction)] = edge - start
    return found


def worst(times):
    """The slowest edge and its name."""
    if not times:
        raise MeasureError("no DOUT edge was timed")
    key = max(times, key=times.get)
    return key, times[key]


def main():
    try:
        (bit, direction), seconds = worst(access_times(read_table(run_folder() / "access.txt"), supply()))
    except MeasureError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    print(f"slowest: DOUT{bit} {direction}", file=sys.stderr)
    print(f"t_access_ns = {seconds * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
