import pytest

from measure import pattern, split
from measure.waves import MeasureError

VDD = 1.8
NS = 1e-9


def table(falls, dips, strobe_ns=2.0):
    """RBL or RBLB of each column falls linearly from the read's CLK edge; SAE rises strobe_ns later."""
    start = pattern.rise_ns(0) * NS
    times = [0.0, start] + [start + step * 0.1 * NS for step in range(1, 60)] + [40 * NS]
    strobe = start + strobe_ns * NS
    waves = {"time": times, "sae": [VDD if moment > strobe else 0.0 for moment in times]}
    for bit in range(pattern.BITS):
        slope = falls[bit] / (strobe_ns * NS)
        falling = [VDD - max(0.0, min(moment - start, strobe_ns * NS)) * slope for moment in times]
        high = [VDD] * len(times)
        odd = bit % 2
        waves[f"rbl{bit}"], waves[f"rblb{bit}"] = (high, falling) if odd else (falling, high)
        waves[f"high{bit}"] = [VDD - dips[bit] if start < moment < start + 1 * NS else VDD for moment in times]
    return waves


def uniform(value):
    return {bit: value for bit in range(pattern.BITS)}


def test_known_split_at_strobe():
    waves = table(uniform(0.2), uniform(0.05))
    measured = split.splits(waves, VDD)
    assert all(value == pytest.approx(0.2, abs=0.01) for value in measured.values())


@pytest.mark.parametrize("weak", [0, 7])
def test_smallest_opposite_column(weak):
    falls = uniform(0.25)
    falls[weak] = 0.13
    falls[12] = 0.05      # a same-data column is not in the locked figure
    measured = split.splits(table(falls, uniform(0.0)), VDD)
    assert split.smallest(measured, pattern.OPPOSITE_COLUMNS) == pytest.approx(0.13, abs=0.01)


@pytest.mark.parametrize("strong", [8, 15])
def test_largest_same_column(strong):
    falls = uniform(0.2)
    falls[strong] = 0.42
    falls[3] = 0.6        # an opposite-data column is not in the swing figure
    measured = split.splits(table(falls, uniform(0.0)), VDD)
    assert split.largest(measured, pattern.SAME_COLUMNS) == pytest.approx(0.42, abs=0.01)


@pytest.mark.parametrize("deep", [0, 15])
def test_largest_dip(deep):
    dips = uniform(0.03)
    dips[deep] = 0.12
    measured = split.dips(table(uniform(0.2), dips), VDD)
    assert split.largest(measured, range(pattern.BITS)) == pytest.approx(0.12, abs=1e-6)


def test_no_strobe_fails():
    waves = table(uniform(0.2), uniform(0.0))
    waves["sae"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError):
        split.splits(waves, VDD)


def test_missing_bitline_fails():
    waves = table(uniform(0.2), uniform(0.0))
    del waves["rblb4"]
    with pytest.raises(MeasureError):
        split.splits(waves, VDD)
