from pathlib import Path

import pytest

import post

from measure import column
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def case(name):
    return read_table(CASES / f"column_{name}.txt")


def run_post(folder):
    return post.run_post("column", folder, VDD)


# KNOWN ANSWERS

def test_known_split():
    assert column.column_split(case("known"), VDD) == pytest.approx(0.2, abs=1e-4)


def test_swapped_bitlines_give_negative_split():
    assert column.column_split(case("swapped"), VDD) == pytest.approx(-0.25, abs=1e-4)


# WORST COLUMN, IN EITHER ORDER

@pytest.mark.parametrize("name", ["low_first", "low_last"])
def test_smallest_column_wins(name):
    assert column.column_split(case(name), VDD) == pytest.approx(0.12, abs=1e-4)


# BROKEN INPUTS

def test_no_sense_enable_fails():
    with pytest.raises(MeasureError):
        column.column_split(case("no_sae"), VDD)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "column_garbled.txt")


def test_post_prints_split(tmp_path):
    (tmp_path / "column.txt").write_text((CASES / "column_known.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "split_mv = 200.00"


@pytest.mark.parametrize("source", [None, "column_garbled.txt", "column_no_sae.txt"])
def test_post_fails_without_a_figure(tmp_path, source):
    if source:
        (tmp_path / "column.txt").write_text((CASES / source).read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "split_mv" not in result.stdout
