"""Step marks of the checkerboard's stimulus: corners only through the reads, 200 ps apart."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import make_stimulus  # noqa: E402
from measure import pattern  # noqa: E402


def mark_times(cycles):
    text = " ".join(make_stimulus.step_marks(cycles))
    return [float(value) for value in re.findall(r"([0-9.]+)n", text)]


def test_marks_fall_only_in_read_windows():
    cycles = pattern.checkerboard()
    times = mark_times(cycles)
    reads = [index for index, cycle in enumerate(cycles) if cycle.select and not cycle.write]
    assert len(times) == 16 * len(reads)
    for time in times:
        cycle = int((time - pattern.FIRST_RISE_NS) // pattern.PERIOD_NS)
        offset = time - pattern.rise_ns(cycle)
        assert cycle in reads
        assert 1.0 - 1e-9 <= offset <= 4.0 + 1e-9


def test_marks_are_200_ps_apart_within_a_read():
    times = mark_times(pattern.checkerboard())
    steps = [later - earlier for earlier, later in zip(times, times[1:]) if later - earlier < 1.0]
    assert steps and all(abs(step - 0.2) < 1e-6 for step in steps)


def test_write_only_schedule_has_no_marks():
    writes = [cycle for cycle in pattern.checkerboard() if cycle.write]
    assert mark_times(writes) == []
