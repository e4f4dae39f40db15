"""Reading the waveform files that ngspice's wrdata writes, with wr_singlescale and wr_vecnames set."""

import os
from bisect import bisect_left
from pathlib import Path


class MeasureError(Exception):
    """The input cannot give the figure, so no figure is printed."""


def read_table(path):
    """{column name: list of floats}; the first column is the scale (time or sweep)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path} names a column twice")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} goes backwards")
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name}; the file has {', '.join(table)}")


def at(scale, values, point):
    """Linear interpolation; a point outside the scale is an error, not an end value."""
    if not scale[0] <= point <= scale[-1]:
        raise MeasureError(f"{point:g} lies outside {scale[0]:g} to {scale[-1]:g}")
    index = bisect_left(scale, point)
    if scale[index] == point:
        return values[index]
    left, right = index - 1, index
    share = (point - scale[left]) / (scale[right] - scale[left])
    return values[left] + share * (values[right] - values[left])


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def crossing(scale, values, level, direction, after):
    """First time after `after` at which values cross level going up ("rise") or down ("fall")."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    sign = 1 if direction == "rise" else -1
    start = bisect_left(scale, after)
    for index in range(max(start, 1), len(scale)):
        before, now = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= now and scale[index - 1] >= after - 1e-15:
            share = before / (before - now)
            return scale[index - 1] + share * (scale[index] - scale[index - 1])
    raise MeasureError(f"no {direction} through {level:g} after {after:g}")
