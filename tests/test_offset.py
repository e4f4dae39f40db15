import shutil
from pathlib import Path

import pytest

import post

from measure import offset

CASES = Path(__file__).parent / "cases"


def measure_case(name):
    return offset.offset(offset.read_table(CASES / f"offset_{name}.txt"))


def run_post(folder):
    return post.run_post("offset", folder)


# KNOWN ANSWERS
# The bisection ends within 0.47 mV of the threshold, so 0.3 mV catches a factor of 2 or a sign.

def test_positive_offset():
    mean, up, down = measure_case("plus7")
    assert mean == pytest.approx(7.0, abs=0.3)
    assert up == pytest.approx(7.0, abs=0.3)
    assert down == pytest.approx(7.0, abs=0.3)


def test_negative_offset():
    mean, _, _ = measure_case("minus7")
    assert mean == pytest.approx(-7.0, abs=0.3)


def test_searches_kept_apart_in_either_order():
    zero_first = measure_case("zero_first_low")
    one_first = measure_case("one_first_low")
    reversed_gap = measure_case("zero_first_high")
    assert zero_first[0] == pytest.approx(7.0, abs=0.3)
    assert zero_first[1:] == pytest.approx((6.5, 7.5), abs=0.3)
    assert one_first[1:] == pytest.approx((6.5, 7.5), abs=0.3)
    assert reversed_gap[1:] == pytest.approx((7.5, 6.5), abs=0.3)


def test_unresolved_decision_at_crossing_is_allowed():
    mean, _, _ = measure_case("unresolved_near")
    assert mean == pytest.approx(7.0, abs=0.5)


def test_post_prints_signed_figure(tmp_path):
    shutil.copy(CASES / "offset_minus7.txt", tmp_path / offset.FILE_NAME)
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert "offset_mv = -6.797" in result.stdout.splitlines()


# BAD SEQUENCES

@pytest.mark.parametrize("name", ["never_changes", "range_end", "swapped", "chatter", "direction_gap",
                                  "unresolved_far", "unresolved_end", "first_unresolved", "first_wrong_way", "few_decisions"])
def test_bad_sequence_fails(name):
    with pytest.raises(offset.OffsetError):
        measure_case(name)


# BAD FILES

@pytest.mark.parametrize("name", ["garbled", "no_vdd"])
def test_bad_file_fails(name):
    with pytest.raises(offset.OffsetError):
        measure_case(name)


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_garbled_file_fails_without_figure(tmp_path):
    shutil.copy(CASES / "offset_garbled.txt", tmp_path / offset.FILE_NAME)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / offset.FILE_NAME).write_text("")
    with pytest.raises(offset.OffsetError):
        offset.read_table(tmp_path / offset.FILE_NAME)
