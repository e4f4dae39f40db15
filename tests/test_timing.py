import importlib.util
import os
import subprocess
import sys

import pytest

from measure import pattern, timing
from measure.waves import MeasureError

from post import ROOT

VDD = 1.8
NS = 1e-9
STEP = 0.01 * NS


def ramp_wave(moments, edges, start):
    """Levels at each moment for a node that starts at `start` and switches at each (moment, level)."""
    values = []
    for moment in moments:
        level = start
        for when, after in edges:
            if moment >= when + STEP:
                level = after
            elif moment > when - STEP:
                before = level
                level = before + (after - before) * (moment - (when - STEP)) / (2 * STEP)
                break
        values.append(level)
    return values


def capture_table(clock_ns=7.0, pins=None, held=None, flops=(0.3, 0.35), stop_ns=16.0):
    """A capture transient: CLK rises at clock_ns; pins: {name: (moment_ns, edge)}; held: {node: final level
    after CLK}; the reference flip-flops' Q switch flops[0] and flops[1] after CLK."""
    marks = {0.0, stop_ns * NS}
    events = [clock_ns, clock_ns + 0.5] + [moment for moment, _ in (pins or {}).values()] + [clock_ns + delay for delay in flops]
    for moment in events:
        for offset in (-STEP, 0.0, STEP):
            marks.add(moment * NS + offset)
    moments = sorted(moment for moment in marks if moment <= stop_ns * NS)
    table = {"time": moments, "clk": ramp_wave(moments, [(clock_ns * NS, VDD)], 0.0)}
    for name, (moment, edge) in (pins or {}).items():
        old, new = timing.levels(edge)
        table[name] = ramp_wave(moments, [(moment * NS, new * VDD)], old * VDD)
    for node, level in (held or {}).items():
        table[f"v({node})"] = ramp_wave(moments, [((clock_ns + 0.5) * NS, level)], VDD - level)
    table["qrise"] = ramp_wave(moments, [((clock_ns + flops[0]) * NS, VDD)], 0.0)
    table["qfall"] = ramp_wave(moments, [((clock_ns + flops[1]) * NS, 0.0)], VDD)
    return table


ADDR_RISE = timing.TESTS[0]
ADDR_FALL = timing.TESTS[1]


def test_rising_input_captured_before_clock():
    table = capture_table(pins={"addr0": (6.5, "rise")}, held={ADDR_RISE.held: 0.0})
    kind, skew = timing.outcome(table, ADDR_RISE, VDD)
    assert kind == "new"
    assert skew == pytest.approx(-0.5 * NS, abs=0.005 * NS)


def test_rising_input_after_clock_keeps_old_value():
    table = capture_table(pins={"addr0": (7.25, "rise")}, held={ADDR_RISE.held: VDD})
    kind, skew = timing.outcome(table, ADDR_RISE, VDD)
    assert kind == "old"
    assert skew == pytest.approx(0.25 * NS, abs=0.005 * NS)


def test_falling_input_captured_holds_high_node():
    table = capture_table(pins={"addr1": (5.0, "fall")}, held={ADDR_FALL.held: VDD})
    assert timing.outcome(table, ADDR_FALL, VDD)[0] == "new"


@pytest.mark.parametrize("share", [0.5, 0.12, 0.88])
def test_latch_between_the_rails_is_undecided(share):
    table = capture_table(pins={"addr0": (6.5, "rise")}, held={ADDR_RISE.held: share * VDD})
    assert timing.outcome(table, ADDR_RISE, VDD)[0] == "undecided"


def test_pin_moving_the_wrong_way_fails():
    table = capture_table(pins={"addr0": (6.5, "fall")}, held={ADDR_RISE.held: 0.0})
    with pytest.raises(MeasureError):
        timing.outcome(table, ADDR_RISE, VDD)


def test_latch_node_missing_fails():
    table = capture_table(pins={"addr0": (6.5, "rise")})
    with pytest.raises(MeasureError):
        timing.outcome(table, ADDR_RISE, VDD)


def test_transient_ending_before_the_check_fails():
    table = capture_table(pins={"addr0": (6.5, "rise")}, held={ADDR_RISE.held: 0.0},
                          stop_ns=7.0 + timing.CHECK_NS - 1.0)
    with pytest.raises(MeasureError):
        timing.outcome(table, ADDR_RISE, VDD)


@pytest.mark.parametrize("rise_ns, fall_ns", [(0.3, 0.35), (0.42, 0.27)])
def test_flop_clock_to_q_takes_the_faster_edge(rise_ns, fall_ns):
    table = capture_table(flops=(rise_ns, fall_ns))
    assert timing.flop_clock_to_q(table, VDD) == pytest.approx(min(rise_ns, fall_ns) * NS, abs=0.005 * NS)


def test_transition_of_a_ramp():
    table = capture_table()
    # 2 * STEP from 0 to VDD, so 10 to 90 % takes 0.8 of it
    assert timing.transition(table, "clk", VDD, "rise") == pytest.approx(1.6 * STEP, rel=0.01)


# SEARCH
def fake_trial(boundaries, pin_delay_ns=0.05, calls=None):
    """A latch that captures the new value when the launch offset is below its boundary (ns); the pin edge
    comes pin_delay_ns after the source edge."""
    def trial(offsets):
        if calls is not None:
            calls.append(dict(offsets))
        return {test: ("new" if offset < boundaries[test] else "old", (offset + pin_delay_ns) * NS)
                for test, offset in offsets.items()}
    return trial


def test_search_brackets_each_boundary():
    boundaries = {test: -0.37 if test.edge == "rise" else -2.0 for test in timing.TESTS}
    calls = []
    bounds = timing.search(fake_trial(boundaries, calls=calls), timing.TESTS)
    assert len(calls) == 2 + timing.STEPS
    for test, (new_skew, old_skew) in bounds.items():
        edge = (boundaries[test] + 0.05) * NS
        assert new_skew < edge <= old_skew
        assert old_skew - new_skew == pytest.approx(10e-12, rel=0.01)


def window_trial(new_below, old_from, pin_delay_ns=0.05):
    """A latch that is left undecided by launches between new_below and old_from (ns)."""
    def trial(offsets):
        result = {}
        for test, offset in offsets.items():
            kind = "new" if offset < new_below[test] else "old" if offset >= old_from[test] else "undecided"
            result[test] = (kind, (offset + pin_delay_ns) * NS)
        return result
    return trial


def test_undecided_launches_count_against_setup_and_hold():
    new_below = {test: -0.9 if test.edge == "rise" else -2.1 for test in timing.TESTS}
    old_from = {test: value + 0.3 for test, value in new_below.items()}
    bounds = timing.search(window_trial(new_below, old_from), timing.TESTS)
    values = timing.figures(bounds)
    assert values["addr_setup_rise_ns"] == pytest.approx(0.85, abs=0.011)
    assert values["addr_hold_rise_ns"] == pytest.approx(-0.55, abs=0.011)
    assert values["din_setup_fall_ns"] == pytest.approx(2.05, abs=0.011)
    assert values["din_hold_fall_ns"] == pytest.approx(-1.75, abs=0.011)


def test_outcome_that_does_not_follow_the_launch_fails():
    # undecided at 0 splits the brackets, and the hold bracket's probe at 2 ns then captures the new value
    def kind(offset):
        if offset == 0.0:
            return "undecided"
        return "new" if offset < 0.0 or 1.5 < offset < 2.5 else "old"

    def trial(offsets):
        return {test: (kind(offset), offset * NS) for test, offset in offsets.items()}
    with pytest.raises(MeasureError, match="does not follow"):
        timing.search(trial, timing.TESTS, earliest=-4.0, latest=4.0)


def test_figures_sign_and_scale():
    boundaries = {test: -0.37 if test.edge == "rise" else -2.0 for test in timing.TESTS}
    values = timing.figures(timing.search(fake_trial(boundaries, pin_delay_ns=0.0), timing.TESTS))
    assert values["addr_setup_rise_ns"] == pytest.approx(0.37, abs=0.011)
    assert values["addr_hold_rise_ns"] == pytest.approx(-0.37, abs=0.011)
    assert values["din_setup_fall_ns"] == pytest.approx(2.0, abs=0.011)
    assert values["csb_hold_fall_ns"] == pytest.approx(-2.0, abs=0.011)
    assert values["web_setup_rise_ns"] + values["web_hold_rise_ns"] > 0


def test_search_range_too_late_fails():
    boundaries = {test: -5.0 for test in timing.TESTS}
    with pytest.raises(MeasureError, match="range"):
        timing.search(fake_trial(boundaries), timing.TESTS)


def test_search_range_too_early_fails():
    boundaries = {test: 3.0 for test in timing.TESTS}
    with pytest.raises(MeasureError, match="range"):
        timing.search(fake_trial(boundaries), timing.TESTS)


def test_figures_missing_input_fails():
    boundaries = {test: -0.5 for test in timing.TESTS}
    tests = [test for test in timing.TESTS if test.name != "web"]
    with pytest.raises(MeasureError, match="web"):
        timing.figures(timing.search(fake_trial(boundaries), tests))


# DECK
def test_deck_moves_only_its_group():
    offsets = {test: -1.0 for test in timing.TESTS}
    text = timing.deck("header.spice", "cells.spice", "write", offsets, "out.txt")
    assert text.splitlines()[0].startswith("luzel")
    assert ".include cells.spice" in text
    start = timing.CLOCK_NS - 1.0
    assert f"VADDR0IN addr0_in 0 PWL(0 {{0*vdd}} {start:.4f}n {{0*vdd}} {start + 0.1:.4f}n {{1*vdd}})" in text
    assert f"VADDR1IN addr1_in 0 PWL(0 {{1*vdd}} {start:.4f}n {{1*vdd}} {start + 0.1:.4f}n {{0*vdd}})" in text
    assert "VCSBIN csb_in 0 0" in text and "VWEBIN web_in 0 0" in text
    select = timing.deck("header.spice", "cells.spice", "select", offsets, "out.txt")
    assert "VCSBIN csb_in 0 PWL(0 {1*vdd}" in select and "VADDR0IN addr0_in 0 0" in select


# CLOCK TO DOUT
def run_timing(mode, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.timing"] + mode, cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def access_table(delays_ns):
    """CLK rising at each timed read and every DOUT moving delays_ns[(bit, direction)] after it."""
    marks = {0.0, 200.0 * NS}
    edges = {"clk": []}
    levels = {"fall": 0.0, "rise": VDD}
    for index, direction in pattern.timed_reads():
        clock = pattern.rise_ns(index)
        edges["clk"] += [(clock * NS, VDD), ((clock + pattern.HIGH_NS) * NS, 0.0)]
        for bit in range(pattern.BITS):
            edges.setdefault(f"dout{bit}", []).append(((clock + delays_ns[(bit, direction)]) * NS, levels[direction]))
    for wave in edges.values():
        for moment, _ in wave:
            marks.update({moment - STEP, moment, moment + STEP})
    moments = sorted(marks)
    table = {"time": moments, "clk": ramp_wave(moments, edges["clk"], 0.0)}
    for bit in range(pattern.BITS):
        table[f"dout{bit}"] = ramp_wave(moments, edges[f"dout{bit}"], VDD)
    return table


def write_access(folder, table):
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{table[name][row]:.6e}" for name in names) for row in range(len(table["time"]))]
    (folder / "access.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("early, late", [((4, "rise"), (11, "fall")), ((11, "fall"), (4, "rise"))])
def test_dout_gives_earliest_and_last_edge(tmp_path, early, late):
    delays = {(bit, direction): 3.0 for bit in range(pattern.BITS) for direction in ("rise", "fall")}
    delays[early] = 2.2
    delays[late] = 3.6
    write_access(tmp_path, access_table(delays))
    result = run_timing(["dout"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["t_dout_min_ns"]) == pytest.approx(2.2, abs=0.02)
    assert float(lines["t_access_ns"]) == pytest.approx(3.6, abs=0.02)


def test_dout_missing_waveform_fails(tmp_path):
    result = run_timing(["dout"], tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_dout_garbled_waveform_fails(tmp_path):
    (tmp_path / "access.txt").write_text("time clk dout0\n0 0 1.8\n1e-9 zero 1.8\n2e-9 1.8 1.8\n")
    result = run_timing(["dout"], tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_capture_without_netlist_fails(tmp_path):
    result = run_timing(["capture"], tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_unknown_mode_fails(tmp_path):
    assert run_timing([], tmp_path).returncode != 0
    assert run_timing(["setup"], tmp_path).returncode != 0


# DOCUMENT
def load_driver():
    spec = importlib.util.spec_from_file_location("timing_driver", ROOT / "benches" / "timing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


driver = load_driver()


def run_log(folder, bench, text, corner="tt"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / driver.LOGS[bench]).write_text(text)


def test_figures_read_from_the_run_log(tmp_path):
    run_log(tmp_path, "capture", "addr_setup_rise_ns = 0.4679\naddr_hold_rise_ns = -0.4580\n")
    assert driver.read_figures(tmp_path, "capture") == {"addr_setup_rise_ns": 0.4679, "addr_hold_rise_ns": -0.458}


@pytest.mark.parametrize("text", ["addr_setup_rise_ns = fast\n", "timing: xio0.held undecided\n",
                                  "addr_setup_rise_ns 0.4\n"])
def test_garbled_run_log_fails(tmp_path, text):
    run_log(tmp_path, "clock_to_dout", "t_access_ns = 3.3381\n" + text)
    with pytest.raises(ValueError):
        driver.read_figures(tmp_path, "clock_to_dout")


def test_missing_or_doubled_run_log_fails(tmp_path):
    with pytest.raises(ValueError):
        driver.read_figures(tmp_path, "capture")
    run_log(tmp_path, "capture", "addr_setup_rise_ns = 0.4\n", "ss")
    run_log(tmp_path, "capture", "addr_setup_rise_ns = 0.4\n", "ss_temp_85")
    with pytest.raises(ValueError):
        driver.read_figures(tmp_path, "capture")


def corner_figures(setup_rise, setup_fall, flop):
    values = {}
    for name, _ in driver.INPUTS:
        values.update({f"{name}_setup_rise_ns": setup_rise, f"{name}_setup_fall_ns": setup_fall,
                       f"{name}_hold_rise_ns": -setup_rise + 0.01, f"{name}_hold_fall_ns": -setup_fall + 0.01})
    values["flop_clock_to_q_ns"] = flop
    return values


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_every_corner_line_takes_the_worst(order):
    corners = [corner_figures(0.5, 1.7, 0.3), corner_figures(0.2, 0.9, 0.15)]
    dout = [{"t_dout_min_ns": 2.0, "t_access_ns": 2.1}, {"t_dout_min_ns": 3.2, "t_access_ns": 3.3}]
    capture = {str(index): corners[index] for index in order}
    outputs = {str(index): dout[index] for index in order}
    row = driver.overall(capture, outputs)
    assert row[:2] == ["1.700", "-0.190"]
    assert row[-3:] == ["0.150", "2.000", "3.300"]


def test_every_corner_line_with_a_corner_missing():
    row = driver.overall({"tt": corner_figures(0.5, 1.7, 0.3), "ss": None}, {"tt": None})
    assert row == ["none"] * len(row)


@pytest.mark.parametrize("rise, fall, text", [(0.4, 1.1, "1.100 (falling)"), (1.1, 0.4, "1.100 (rising)")])
def test_datasheet_cell_names_the_edge(rise, fall, text):
    assert driver.worst({"web_setup_rise_ns": rise, "web_setup_fall_ns": fall}, "web", "setup") == text
    assert driver.worst({"web_setup_rise_ns": rise}, "web", "setup") == "none"
