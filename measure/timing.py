"""Setup and hold of the input latches against CLK rising, and the earliest and last DOUT edges of a read."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .access import access_times
from .waves import MeasureError, at, column, crossing, read_table, run_folder, supply

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "timing_capture.inc"
NS = 1e-9

# SEARCH
# Launch offsets are the input source's edge against the CLK source's edge. Nine halvings of 5.12 ns leave
# a 10 ps bracket.
EARLIEST_NS = -4.0
LATEST_NS = 1.12
STEPS = 9
CLOCK_NS = 5.0
EDGE_NS = 0.1
# CLK stays high to the end, so the latches stay closed, and the held value is read once it has settled.
CHECK_NS = 4.0
STOP_NS = CLOCK_NS + CHECK_NS + 2.0
RAIL_SHARE = 0.1


@dataclass(frozen=True)
class Test:
    """One edge of one input: the pin that moves, the latch node that holds its inverse, and the transient
    it shares with other tests whose latches do not interact."""

    name: str
    edge: str
    pin: str
    held: str
    group: str

    @property
    def label(self):
        return f"{self.name} {self.edge}"


# DIN is latched only ahead of a selected write, so the ADDR and DIN tests run with CSB and WEB low, and
# the CSB and WEB tests run on their own.
TESTS = [
    Test("addr", "rise", "addr0", "xcontrol.xaddr0.held", "write"),
    Test("addr", "fall", "addr1", "xcontrol.xaddr1.held", "write"),
    Test("din", "rise", "din0", "xio0.held", "write"),
    Test("din", "fall", "din1", "xio1.held", "write"),
    Test("csb", "rise", "csb", "xcontrol.xcsb.held", "deselect"),
    Test("web", "fall", "web", "xcontrol.xweb.held", "deselect"),
    Test("csb", "fall", "csb", "xcontrol.xcsb.held", "select"),
    Test("web", "rise", "web", "xcontrol.xweb.held", "select"),
]
# Every pin that no test of the transient moves stays low, which makes the ADDR and DIN transient a write.
PINS = ["csb", "web", "addr0", "addr1", "addr2", "addr3", "din0", "din1"]
INPUTS = ["csb", "web", "addr", "din"]


def levels(edge):
    """(old, new) level of a pin moving in this direction."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    return (0, 1) if edge == "rise" else (1, 0)


# DECK
def source(pin, edge=None, offset_ns=None):
    node = f"{pin}_in"
    if edge is None:
        return f"V{pin.upper()}IN {node} 0 0"
    old, new = levels(edge)
    start = CLOCK_NS + offset_ns
    return (f"V{pin.upper()}IN {node} 0 PWL(0 {{{old}*vdd}} {start:.4f}n {{{old}*vdd}} "
            f"{start + EDGE_NS:.4f}n {{{new}*vdd}})")


def deck(header, netlist, group, offsets, table):
    """A transient of one group with each of its tests launched at offsets[test] (ns)."""
    moving = {test.pin: test for test in offsets if test.group == group}
    lines = ["luzel input capture at CLK rising", f".include {header}", f".include {netlist}",
             f".include {CIRCUIT}", "",
             f"VCLKIN clk_in 0 PWL(0 0 {CLOCK_NS}n 0 {CLOCK_NS + EDGE_NS}n {{vdd}})"]
    for pin in PINS:
        if pin in moving:
            lines.append(source(pin, moving[pin].edge, offsets[moving[pin]]))
        else:
            lines.append(source(pin))
    vectors = ["v(clk)", "v(qrise)", "v(qfall)"] + [f"v({pin})" for pin in PINS] + \
              sorted({f"v({test.held})" for test in TESTS})
    # The read access came out about 3 % late at the default reltol, so these races use that bench's 1e-4.
    lines += ["", ".options reltol=1e-4", ".control", "set num_threads=1", "save " + " ".join(vectors),
              f"tran 10p {STOP_NS}n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING A TRANSIENT
def clock_edge(table, vdd):
    return crossing(column(table, "time"), column(table, "clk"), vdd / 2, "rise", 0.0)


def captured(table, node, vdd):
    """The D value that a latch holds CHECK_NS after CLK rises (its node holds the inverse), or None where
    the node is within RAIL_SHARE of neither rail."""
    level = at(column(table, "time"), column(table, node), clock_edge(table, vdd) + CHECK_NS * NS)
    if level < RAIL_SHARE * vdd:
        return 1
    if level > (1 - RAIL_SHARE) * vdd:
        return 0
    return None


def outcome(table, test, vdd):
    """('new', 'old' or 'undecided', the input pin's 50 % crossing against CLK's in seconds)."""
    time = column(table, "time")
    skew = crossing(time, column(table, test.pin), vdd / 2, test.edge, 0.0) - clock_edge(table, vdd)
    new = levels(test.edge)[1]
    value = captured(table, test.held, vdd)
    if value is None:
        return "undecided", skew
    return ("new" if value == new else "old"), skew


def transition(table, node, vdd, edge):
    """10 to 90 % time of the first edge of a node in that direction."""
    time, values = column(table, "time"), column(table, node)
    low, high = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    start = crossing(time, values, low * vdd, edge, 0.0)
    return crossing(time, values, high * vdd, edge, start) - start


def flop_clock_to_q(table, vdd):
    """The faster of the reference flip-flops' two edges, CLK pin to Q at 50 %."""
    time = column(table, "time")
    edge = clock_edge(table, vdd)
    rising = crossing(time, column(table, "qrise"), vdd / 2, "rise", edge)
    falling = crossing(time, column(table, "qfall"), vdd / 2, "fall", edge)
    return min(rising, falling) - edge


# SEARCH
def search(trial, tests, earliest=EARLIEST_NS, latest=LATEST_NS, steps=STEPS):
    """Bisects each test's launch offset, all tests at once. trial({test: offset_ns}) runs the groups of the
    tests it is given and returns {test: (kind, skew)}. A latch that is still undecided at the check counts
    against both ends, so each test keeps two brackets: setup between the latest launch that captured the
    new value and the earliest that did not, and hold between the latest launch that did not keep the old
    value and the earliest that did. They coincide until a launch leaves the latch undecided. Returns
    {test: (skew at the setup bracket's capturing end, skew at the hold bracket's keeping end)}."""
    tests = list(tests)
    seen = {test: {} for test in tests}
    setup = {test: [earliest, latest] for test in tests}
    hold = {test: [earliest, latest] for test in tests}

    def observe(offsets):
        for test, (kind, skew) in trial(offsets).items():
            offset = offsets[test]
            seen[test][offset] = (kind, skew)
            if kind == "new":
                setup[test][0] = max(setup[test][0], offset)
            else:
                setup[test][1] = min(setup[test][1], offset)
            if kind == "old":
                hold[test][1] = min(hold[test][1], offset)
            else:
                hold[test][0] = max(hold[test][0], offset)
            if setup[test][0] > setup[test][1] or hold[test][0] > hold[test][1] or setup[test][1] > hold[test][1]:
                raise MeasureError(f"{test.label}: the captured value does not follow the launch time "
                                   f"({kind} at {offset:+.4f} ns)")

    for offset, wanted, wrong in [(earliest, "new", "did not capture the new value"),
                                  (latest, "old", "did not keep the old value")]:
        observe({test: offset for test in tests})
        for test in tests:
            if seen[test][offset][0] != wanted:
                raise MeasureError(f"{test.label}: a launch {offset:+.2f} ns from CLK {wrong}, so the search "
                                   "range does not hold the boundary")
    for _ in range(steps):
        observe({test: sum(setup[test]) / 2 for test in tests})
        split = {test.group for test in tests if hold[test] != setup[test]}
        if split:
            observe({test: sum(hold[test]) / 2 for test in tests if test.group in split})
    return {test: (seen[test][setup[test][0]][1], seen[test][hold[test][1]][1]) for test in tests}


def figures(bounds):
    """Setup (the latest capturing launch, before CLK counted positive) and hold (the earliest launch that
    keeps the old value, after CLK counted positive) of each input and edge, in ns."""
    result = {}
    for test, (new_skew, old_skew) in bounds.items():
        result[f"{test.name}_setup_{test.edge}_ns"] = -new_skew / NS
        result[f"{test.name}_hold_{test.edge}_ns"] = old_skew / NS
    missing = [f"{name}_{kind}_{edge}_ns" for name in INPUTS for kind in ("setup", "hold")
               for edge in ("rise", "fall") if f"{name}_{kind}_{edge}_ns" not in result]
    if missing:
        raise MeasureError("no figure for " + ", ".join(missing))
    return result


# RUNNING NGSPICE
def simulate(folder, name, text):
    deck_path, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck_path.name}: " + (errors[0] if errors else f"exit {result.returncode}"))


def capture():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = supply()
    record = []
    first_table = {}

    def trial(offsets):
        number = len(record)
        result = {}
        for group in sorted({test.group for test in offsets}):
            table_path = folder / f"trial{number:02d}_{group}.txt"
            simulate(folder, f"trial{number:02d}_{group}", deck(header, netlist, group, offsets, table_path.name))
            table = read_table(table_path)
            first_table.setdefault(group, table)
            for test in TESTS:
                if test.group == group:
                    result[test] = outcome(table, test, vdd)
        record.append([(test, offsets[test], *result[test]) for test in TESTS if test in result])
        return result

    try:
        bounds = search(trial, TESTS)
    finally:
        lines = ["trial input edge offset_ns skew_ns captured"]
        for number, rows in enumerate(record):
            lines += [f"{number} {test.name} {test.edge} {offset:.4f} {skew / NS:.4f} {kind}"
                      for test, offset, kind, skew in rows]
        (folder / "trials.txt").write_text("\n".join(lines) + "\n")

    values = figures(bounds)
    write = first_table["write"]
    values["flop_clock_to_q_ns"] = flop_clock_to_q(write, vdd) / NS
    values["clk_transition_ns"] = transition(write, "clk", vdd, "rise") / NS
    values["input_transition_ns"] = transition(write, "addr0", vdd, "rise") / NS
    return values


def dout():
    """The read access bench's waveforms: the last DOUT edge, as t_access_ns, and the earliest."""
    times = access_times(read_table(run_folder() / "access.txt"), supply())
    if not times:
        raise MeasureError("no DOUT edge was timed")
    return {"t_access_ns": max(times.values()) / NS, "t_dout_min_ns": min(times.values()) / NS}


MODES = {"capture": capture, "dout": dout}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: python3 -m measure.timing {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        values = MODES[arguments[0]]()
    except MeasureError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
