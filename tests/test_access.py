import pytest

from measure import access, pattern
from measure.waves import MeasureError, crossing

VDD = 1.8
NS = 1e-9


def table(delays):
    """Ideal ramps: CLK rises at each timed read, DOUT bit moves delays[(bit, direction)] after it."""
    times = [0.0, 1000.0 * NS]
    tables = {"time": times}
    levels = {"fall": (VDD, 0.0), "rise": (0.0, VDD)}
    step = 0.01 * NS

    def wave(edges):
        points = {0.0: edges[0][1][0], 1000.0 * NS: edges[-1][1][1]}
        for moment, (before, after) in edges:
            points[moment - step] = before
            points[moment + step] = after
        return points

    clock_edges = [(pattern.rise_ns(index) * NS, (0.0, VDD)) for index, _ in pattern.timed_reads()]
    waves = {"clk": wave(clock_edges)}
    for bit in range(pattern.BITS):
        waves[f"dout{bit}"] = wave([(pattern.rise_ns(index) * NS + delays[(bit, direction)], levels[direction])
                                    for index, direction in pattern.timed_reads()])
    moments = sorted(set().union(*[set(points) for points in waves.values()]))
    tables = {"time": moments}
    for name, points in waves.items():
        known = sorted(points.items())
        values = []
        for moment in moments:
            previous = [value for when, value in known if when <= moment][-1]
            values.append(points.get(moment, previous))
        tables[name] = values
    return tables


def delays_with(worst_key, worst_ns):
    delays = {(bit, direction): 2.0 * NS for bit in range(pattern.BITS) for direction in ("fall", "rise")}
    delays[worst_key] = worst_ns * NS
    return delays


@pytest.mark.parametrize("worst_key", [(0, "fall"), (15, "rise"), (7, "fall")])
def test_slowest_edge_is_reported(worst_key):
    key, seconds = access.worst(access.access_times(table(delays_with(worst_key, 3.3)), VDD))
    assert key == worst_key
    assert seconds == pytest.approx(3.3 * NS, abs=0.02 * NS)


def test_known_delay_for_every_edge():
    times = access.access_times(table(delays_with((3, "rise"), 2.0)), VDD)
    assert len(times) == 32
    assert all(value == pytest.approx(2.0 * NS, abs=0.02 * NS) for value in times.values())


def test_edge_in_wrong_direction_fails():
    waves = table(delays_with((0, "fall"), 2.0))
    waves["dout4"] = [VDD - value for value in waves["dout4"]]
    with pytest.raises(MeasureError):
        access.access_times(waves, VDD)


def test_edge_after_next_clock_fails():
    with pytest.raises(MeasureError):
        access.access_times(table(delays_with((2, "rise"), 30.0)), VDD)


def test_missing_column_fails():
    waves = table(delays_with((0, "fall"), 2.0))
    del waves["dout9"]
    with pytest.raises(MeasureError):
        access.access_times(waves, VDD)


def test_no_edges_fail():
    with pytest.raises(MeasureError):
        access.worst({})


def test_crossing_direction():
    scale = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert crossing(scale, values, 0.5, "rise", 0.0) == pytest.approx(0.5)
    assert crossing(scale, values, 0.5, "fall", 0.0) == pytest.approx(1.5)
    assert crossing(scale, values, 0.5, "rise", 1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(scale, values, 0.5, "fall", 2.0)
