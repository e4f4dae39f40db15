"""The time-step sweep's copy caps every transient at 20 ps and leaves a finer one alone."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sweeps  # noqa: E402


def test_coarse_cap_becomes_20ps():
    assert sweeps.fine_tran("tran 0.5n 1610n 0 0.1n") == "tran 0.5n 1610n 0 20p"


def test_default_cap_is_the_print_step():
    # ngspice caps a 0.1 ns print step over 160 ns at 0.1 ns, which is coarser than 20 ps.
    assert sweeps.fine_tran("tran 0.1n 160n") == "tran 0.1n 160n 0 20p"


def test_finer_step_and_uic_kept():
    assert sweeps.fine_tran("tran 10p 12n uic") == "tran 10p 12n uic"


def test_indent_and_uic_carried():
    assert sweeps.fine_tran("    tran 50p 11n uic") == "    tran 50p 11n 0 20p uic"


def test_seconds_known_answers():
    assert sweeps.seconds("0.5n") == pytest.approx(0.5e-9)
    assert sweeps.seconds("20p") == pytest.approx(20e-12)
    assert sweeps.seconds("1610n") == pytest.approx(1.61e-6)


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        sweeps.fine_tran("tran 0.5x 1610n")
