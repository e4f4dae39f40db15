"""Bitline split at sense enable of the drawn column slice, from the column bench."""

import sys

from . import pattern, split
from .waves import MeasureError, read_table, run_folder, supply


READ_CYCLE = 0             # the bench's one read, on the first CLK edge


def column_split(table, vdd):
    """Smallest signed split in volts over all sixteen columns, which all hold the opposite background."""
    return split.smallest(split.splits(table, vdd, READ_CYCLE), range(pattern.BITS))


def main():
    try:
        value = column_split(read_table(run_folder() / "column.txt"), supply())
    except MeasureError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    print(f"split_mv = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
