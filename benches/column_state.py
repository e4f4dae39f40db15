#!/usr/bin/env python3
"""Types out column_state.inc for the column bench. Run it from the project root after changing it here."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from measure import pattern  # noqa: E402

sys.path.insert(0, str(HERE))
import make_stimulus  # noqa: E402


def opposite(row, bit):
    """The split bench's read row, with every other cell of the column holding its inverse."""
    selected = pattern.split_state(pattern.SPLIT_ROW, bit)
    return selected if row == pattern.SPLIT_ROW else 1 - selected


def stored():
    # The extracted slice is flat, so a cell's nodes are xcellN_q and xcellN_qb inside each column.
    return make_stimulus.stored(opposite, generator="benches/column_state.py")


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "column_state.inc"
    target.write_text(stored())
