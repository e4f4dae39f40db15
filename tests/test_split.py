import importlib.util
from pathlib import Path

import pytest

import post

from measure import pattern, split
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8

specification = importlib.util.spec_from_file_location("split_cases", CASES / "split_cases.py")
cases = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cases)


def case(name):
    return read_table(CASES / f"split_{name}.txt")


def run_post(folder):
    return post.run_post("split", folder, VDD)


# KNOWN ANSWERS

def test_known_figures():
    found = split.figures(case("known"), VDD)
    assert found["split_mv"] == pytest.approx(200, abs=0.5)
    assert found["split_same_mv"] == pytest.approx(200, abs=0.5)
    assert found["dip_mv"] == pytest.approx(80, abs=0.5)
    assert found["rwlb_low_pct"] == pytest.approx(5, abs=0.01)
    assert found["release_margin_ps"] == pytest.approx(135.5, abs=0.2)
    # RWLB through 0.9 V at 0.2526 ns falling and at 1.0474 ns rising
    assert found["rwlb_window_ps"] == pytest.approx(794.7, abs=0.2)
    # the high bitline gives up 30 mV between SAE and the decision at 1.35 ns
    assert found["split_decision_0_mv"] == pytest.approx(170, abs=0.5)
    assert found["split_decision_1_mv"] == pytest.approx(170, abs=0.5)
    assert found["split_decision_mv"] == pytest.approx(170, abs=0.5)


def test_runt_word_line_has_no_window():
    found = split.figures(cases.waves(cases.uniform(0.2), cases.uniform(0.0), low=0.6), VDD)
    assert found["rwlb_window_ps"] == 0.0
    assert found["rwlb_low_pct"] == pytest.approx(60, abs=0.01)


def test_swapped_bitlines_give_negative_split():
    found = split.figures(case("swapped"), VDD)
    assert found["split_mv"] == pytest.approx(-200, abs=0.5)
    assert found["split_decision_mv"] == pytest.approx(-170, abs=0.5)


def test_sign_follows_each_column():
    measured = split.splits(case("known"), VDD, 0)
    swapped = split.splits(case("swapped"), VDD, 0)
    for bit in range(pattern.BITS):
        assert measured[bit] == pytest.approx(0.2, abs=1e-3)
        assert swapped[bit] == pytest.approx(-0.2, abs=1e-3)


def test_sae_before_release_gives_negative_margin():
    found = split.figures(case("sae_early"), VDD)
    assert found["release_margin_ps"] == pytest.approx(-114.5, abs=0.2)


# WORST COLUMN, IN EITHER ORDER

@pytest.mark.parametrize("weak", [0, 7])
def test_smallest_opposite_column(weak):
    falls = cases.uniform(0.25)
    falls[weak] = 0.13
    falls[12] = 0.05      # a same-data column is not in the locked figure
    found = split.figures(cases.waves(falls, cases.uniform(0.0)), VDD)
    assert found["split_mv"] == pytest.approx(130, abs=0.5)


@pytest.mark.parametrize("wrong", [1, 6])
def test_one_wrong_way_column_sets_the_split(wrong):
    table = cases.waves(cases.uniform(0.25), cases.uniform(0.0))
    table[f"rbl{wrong}"], table[f"rblb{wrong}"] = table[f"rblb{wrong}"], table[f"rbl{wrong}"]
    assert split.figures(table, VDD)["split_mv"] == pytest.approx(-250, abs=0.5)


@pytest.mark.parametrize("stored, other", [(0, 1), (1, 0)])
def test_decision_split_by_stored_value(stored, other):
    losses = {bit: 0.06 if pattern.split_state(pattern.SPLIT_ROW, bit) == stored else 0.01 for bit in range(pattern.BITS)}
    found = split.figures(cases.waves(cases.uniform(0.2), cases.uniform(0.0), losses=losses), VDD)
    assert found[f"split_decision_{stored}_mv"] == pytest.approx(140, abs=0.5)
    assert found[f"split_decision_{other}_mv"] == pytest.approx(190, abs=0.5)
    assert found["split_decision_mv"] == pytest.approx(140, abs=0.5)
    assert found["split_mv"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("weak", [0, 7])
def test_smallest_decision_column(weak):
    losses = cases.uniform(0.02)
    losses[weak] = 0.09
    losses[12] = 0.19     # a same-data column is not in the decision figures
    found = split.figures(cases.waves(cases.uniform(0.2), cases.uniform(0.0), losses=losses), VDD)
    assert found["split_decision_mv"] == pytest.approx(110, abs=0.5)
    stored = pattern.split_state(pattern.SPLIT_ROW, weak)
    assert found[f"split_decision_{stored}_mv"] == pytest.approx(110, abs=0.5)
    assert found[f"split_decision_{1 - stored}_mv"] == pytest.approx(180, abs=0.5)


def test_late_decision_reads_a_later_split():
    # decided at 1.55 ns, after the whole 30 mV loss
    found = split.figures(cases.waves(cases.uniform(0.2), cases.uniform(0.0), losses=cases.uniform(0.03),
                                      decide_ns=(1.45, 1.65)), VDD)
    assert found["split_decision_mv"] == pytest.approx(170, abs=0.5)
    early = split.figures(cases.waves(cases.uniform(0.2), cases.uniform(0.0), losses=cases.uniform(0.03),
                                      decide_ns=(1.25, 1.35)), VDD)
    # decided at 1.30 ns, halfway through the loss
    assert early["split_decision_mv"] == pytest.approx(185, abs=0.5)


@pytest.mark.parametrize("strong", [8, 15])
def test_largest_same_column(strong):
    falls = cases.uniform(0.2)
    falls[strong] = 0.42
    falls[3] = 0.6        # an opposite-data column is not in the swing figure
    found = split.figures(cases.waves(falls, cases.uniform(0.0)), VDD)
    assert found["split_same_mv"] == pytest.approx(420, abs=0.5)


@pytest.mark.parametrize("deep", [0, 15])
def test_largest_dip(deep):
    dips = cases.uniform(0.03)
    dips[deep] = 0.12
    found = split.figures(cases.waves(cases.uniform(0.2), dips), VDD)
    assert found["dip_mv"] == pytest.approx(120, abs=1e-3)


def test_post_prints_every_figure(tmp_path):
    (tmp_path / "split.txt").write_text((CASES / "split_known.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["split_mv"]) == pytest.approx(200, abs=0.5)
    assert float(printed["rwlb_low_pct"]) == pytest.approx(5, abs=0.01)
    assert float(printed["release_margin_ps"]) == pytest.approx(135.5, abs=0.2)
    assert float(printed["rwlb_window_ps"]) == pytest.approx(794.7, abs=0.2)
    assert float(printed["split_decision_mv"]) == pytest.approx(170, abs=0.5)
    assert set(printed) == {"split_mv", "split_same_mv", "dip_mv", "rwlb_low_pct", "release_margin_ps", "rwlb_window_ps",
                            "split_decision_0_mv", "split_decision_1_mv", "split_decision_mv"}


# INPUTS THAT CANNOT GIVE A FIGURE

def test_no_strobe_fails():
    table = case("known")
    table["sae"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        split.figures(table, VDD)


def test_missing_bitline_fails():
    table = case("known")
    del table["rblb4"]
    with pytest.raises(MeasureError):
        split.figures(table, VDD)


def test_missing_word_line_fails():
    table = case("known")
    del table["rwlb"]
    with pytest.raises(MeasureError):
        split.figures(table, VDD)


def test_missing_latch_node_fails():
    table = case("known")
    del table["latchn3"]
    with pytest.raises(MeasureError):
        split.figures(table, VDD)


def test_latch_that_never_decides_fails():
    table = case("known")
    table["latchn5"] = list(table["latchp5"])
    with pytest.raises(MeasureError):
        split.figures(table, VDD)


def test_word_line_that_never_falls_fails():
    with pytest.raises(MeasureError):
        split.figures(case("no_release"), VDD)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        case("garbled")


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
