import subprocess
import sys
from pathlib import Path

import pytest

from measure import netcap
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def known():
    return (CASES / "netcap_known.spice").read_text()


def test_each_net_counts_its_capacitors_at_both_ends():
    found = netcap.capacitances(known())
    assert found["rbl"] == pytest.approx(3.5e-15)
    assert found["rblb"] == pytest.approx(1.5e-15)
    assert found["xsense_tail"] == pytest.approx(4e-15)
    assert found["SAE"] == pytest.approx(4e-15)
    assert "A" not in found            # the other subcircuit is not read


@pytest.mark.parametrize("net, other, farads", [("xsense_tail", "rbl", 0.5e-15), ("rblb", "xsense_tail", 1.5e-15)])
def test_coupling_either_way_round(net, other, farads):
    assert netcap.coupling(known(), net, other) == pytest.approx(farads)
    assert netcap.coupling(known(), other, net) == pytest.approx(farads)


def test_groups():
    found = netcap.groups(netcap.capacitances(known()))
    assert found["sense amplifier, own nets"] == pytest.approx(4e-15)
    assert found["write driver, own nets"] == pytest.approx(4e-15)
    assert found["RBL"] == pytest.approx(3.5e-15)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        netcap.capacitances(known().replace("1.5fF", "1.5xF"))


def test_short_capacitor_line_fails():
    with pytest.raises(MeasureError):
        netcap.capacitances(known().replace("Cw0 rbl VSS 3e-15", "Cw0 rbl VSS"))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        netcap.capacitances(known(), "luzel_nothing")


def test_command_prints_tables_and_fails_without_file(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.netcap", str(CASES / "netcap_known.spice")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "| RBL | 3.5 |" in run.stdout
    assert "| xsense_tail | 0.500 | 1.500 |" in run.stdout
    missing = subprocess.run([sys.executable, "-m", "measure.netcap", str(tmp_path / "absent.spice")], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert missing.stdout == ""
