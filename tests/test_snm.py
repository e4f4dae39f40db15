import os
import subprocess
import sys
from pathlib import Path

import pytest

import post

from measure import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figure(case):
    folder = CASES / case
    return snm.hold_snm(snm.read_curve(folder / snm.FORCED_Q_FILE), snm.read_curve(folder / snm.FORCED_QB_FILE))


def run_post(folder):
    return post.run_post("snm", folder)


# KNOWN ANSWERS
# Piecewise-linear inverters on a 1.8 V supply. Where the lobe's limiting corner is a knee, the largest
# square reaches exactly to it, so the side is the knee's distance from the rail.

def test_symmetric_inverters():
    assert figure("snm_symmetric") == pytest.approx(0.81, abs=1e-6)


def test_unequal_lobes_smaller_first():
    # lobes of 0.54 V (q low) and 1.08 V (q high)
    assert figure("snm_low_first") == pytest.approx(0.54, abs=1e-6)


def test_unequal_lobes_smaller_second():
    # the same inverters exchanged, so the 0.54 V lobe is now the q high one
    assert figure("snm_low_second") == pytest.approx(0.54, abs=1e-6)


def test_post_prints_millivolts():
    result = run_post(CASES / "snm_low_first")
    assert result.returncode == 0
    assert result.stdout.strip() == "snm_mv = 540.00"


# BAD INPUT

@pytest.mark.parametrize("case", ["snm_missing", "snm_garbled", "snm_short", "snm_monostable"])
def test_bad_input_fails(case):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_monostable_raises():
    with pytest.raises(snm.CurveError, match="two lobes"):
        figure("snm_monostable")


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_mismatched_sweeps_fail(tmp_path):
    source = CASES / "snm_symmetric"
    (tmp_path / snm.FORCED_Q_FILE).write_text((source / snm.FORCED_Q_FILE).read_text())
    rows = (source / snm.FORCED_QB_FILE).read_text().splitlines()
    scaled = [rows[0]] + [" ".join(f"{float(value) * 0.9:.6e}" for value in row.split()) for row in rows[1:]]
    (tmp_path / snm.FORCED_QB_FILE).write_text("\n".join(scaled) + "\n")
    assert run_post(tmp_path).returncode != 0
