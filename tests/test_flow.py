import json
from pathlib import Path

import pytest

from flow import march_flow
from flow.march_flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PER_UM2 = {"nfet": 6e-15, "pfet": 5e-15}


def case(name):
    return (CASES / name).read_text()


def project_cells():
    return (ROOT / "cells/luzel_control.sp").read_text() + (ROOT / "cells/luzel_data_io.sp").read_text()


# SLACK

def test_known_slack():
    assert march_flow.parse_worst_slack(case("flow_timing_slow.log")) == {"setup": 17.2874, "hold": 0.8441}


def test_negative_slack():
    assert march_flow.parse_worst_slack(case("flow_timing_negative.log")) == {"setup": -1.2345, "hold": -0.0312}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 17.2874\n",
    "worst slack min 0.8441\n",
    "worst slack max 17.2874\nworst slack min INF\n",
    "worst slack max 1.2.3\nworst slack min 0.8441\n",
    "worst slack max 17.2874\nworst slack max 17.0\nworst slack min 0.8441\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        march_flow.parse_worst_slack(text)


def test_worst_corner_in_both_orders():
    first = {"slow": {"setup": 1.0, "hold": 0.5}, "fast": {"setup": 2.0, "hold": 0.2}}
    second = {"slow": {"setup": 2.0, "hold": 0.2}, "fast": {"setup": 1.0, "hold": 0.5}}
    assert march_flow.worst_over_corners(first) == {"setup": 1.0, "hold": 0.2}
    assert march_flow.worst_over_corners(second) == {"setup": 1.0, "hold": 0.2}


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        march_flow.worst_over_corners({"slow": {"setup": 1.0, "hold": 0.5}})


# ROUTING

def test_known_violation_count():
    assert march_flow.parse_route_report(case("flow_route_32.rpt")) == 32
    assert march_flow.route_violations(CASES / "flow_route_32.rpt", CASES / "flow_route_32.json") == 32


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert march_flow.route_violations(report, metrics) == 0


def test_report_and_metrics_must_agree(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 31}))
    with pytest.raises(FlowError):
        march_flow.route_violations(CASES / "flow_route_32.rpt", metrics)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError):
        march_flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_32.json")


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a net:b\nbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n",
    "Found 3 violations\n",
])
def test_garbled_route_report_fails(text):
    with pytest.raises(FlowError):
        march_flow.parse_route_report(text)


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "none"}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        march_flow.parse_route_metric(text)


# LOADS

def test_tiny_netlist_load():
    subcircuits = march_flow.read_subcircuits(case("flow_tiny.sp"))
    load = march_flow.gate_load(subcircuits, "pair", "in")
    assert load["nfet"] == pytest.approx(4.0)
    assert load["pfet"] == pytest.approx(1.0)
    assert load["farad"] == pytest.approx(1.5e-15)
    farad = load["nfet"] * PER_UM2["nfet"] + load["pfet"] * PER_UM2["pfet"] + load["farad"]
    assert farad == pytest.approx(30.5e-15)
    assert march_flow.gate_load(subcircuits, "pair", "gate")["nfet"] == pytest.approx(0.063)


@pytest.mark.parametrize("port", ["out", "nothere"])
def test_pin_on_a_drain_or_missing_fails(port):
    with pytest.raises(FlowError):
        march_flow.gate_load(march_flow.read_subcircuits(case("flow_tiny.sp")), "pair", port)


def test_macro_loads_from_the_project_cells():
    loads = march_flow.macro_loads((ROOT / "cells/luzel.sp").read_text(), project_cells(), PER_UM2)
    assert set(loads) == {"CLK", *march_flow.MACRO_PINS.values()}
    nfet, pfet, farad = loads["CSB"]
    assert (nfet, pfet) == (pytest.approx(1.26), pytest.approx(0.42))
    assert farad == pytest.approx(9.66e-15)
    assert loads["DIN7"][2] == pytest.approx(9.66e-15)
    assert loads["CLK"][:2] == (pytest.approx(0.063), pytest.approx(0.126))


def test_load_file_is_in_picofarads(tmp_path):
    loads = march_flow.macro_loads((ROOT / "cells/luzel.sp").read_text(), project_cells(), PER_UM2)
    lines = march_flow.write_loads(loads, tmp_path).read_text().splitlines()
    assert "set_load 0.009660 [get_ports {csb}]" in lines
    assert "set_load 0.009660 [get_ports {din[15]}]" in lines
    assert len(lines) == len(march_flow.MACRO_PINS)


def test_pin_into_a_missing_block_fails():
    with pytest.raises(FlowError):
        march_flow.macro_loads((ROOT / "cells/luzel.sp").read_text(), (ROOT / "cells/luzel_control.sp").read_text(),
                               PER_UM2)


def test_missing_top_level_fails():
    with pytest.raises(FlowError):
        march_flow.macro_loads(case("flow_tiny.sp"), project_cells(), PER_UM2)


# GATE CAPACITANCE

def test_known_gate_capacitance():
    found = march_flow.parse_gate_capacitance(case("flow_gate_charge.log"))
    assert found["nfet"] == pytest.approx(6.3345e-15, rel=1e-4)
    assert found["pfet"] == pytest.approx(4.8234e-15, rel=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "nfet_per_um2 = 6.33e-15\n",
    "nfet_per_um2 = 6.33e-15\npfet_per_um2 = nan\n",
    "nfet_per_um2 = 6.33e-09\npfet_per_um2 = 4.82e-15\n",
    "nfet_per_um2 = 6.33e-15\npfet_per_um2 = -4.82e-15\n",
])
def test_missing_or_garbled_gate_capacitance_fails(text):
    with pytest.raises(FlowError):
        march_flow.parse_gate_capacitance(text)


def test_supply_from_the_header():
    assert march_flow.header_supply("* ss\n.temp -40\n.param vdd=1.62\n") == pytest.approx(1.62)
    with pytest.raises(FlowError):
        march_flow.header_supply("* ss\n.temp -40\n")
