import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "luzel"
MACRO = ROOT / "cells" / "luzel.sp"
MODEL = ROOT / "rtl" / "luzel.sv"
CONTROLLER = ROOT / "rtl" / "luzel_march.sv"
BENCH = ROOT / "tb"

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
ROLES = ("drain", "gate", "source", "bulk")
DEPTH = 16


class BenchError(Exception):
    """The bench cannot give its figures, so none is printed."""


# SPICE NETLISTS

def spice_lines(text):
    """Logical lines of a SPICE file, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_subckts(text):
    """{name: (pins as typed, elements as lists of lower-case words)}, the name in lower case."""
    subckts, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subckt {words[1]} starts inside {current}")
            if len(words) < 2:
                raise BenchError("a .subckt line has no name")
            current = words[1].lower()
            if current in subckts:
                raise BenchError(f"subckt {current} is defined twice")
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subckts[current] = (pins, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends outside a subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current][1].append(line.lower().split())
    if current is not None:
        raise BenchError(f"subckt {current} has no .ends")
    return subckts


def instance(words):
    """(nodes, subckt or model name) of an X element; parameters follow the name."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise BenchError(f"instance {words[0]} has no nodes")
    return names[:-1], names[-1]


def reach(net, elements, subckts, found, blocks, depth=0):
    """Adds to found the MOSFET terminals that net reaches, and to blocks the subckts missing from the netlist."""
    if depth > DEPTH:
        raise BenchError("the hierarchy is deeper than expected, or instantiates itself")
    for words in elements:
        kind = words[0][0]
        if kind == "x":
            nodes, name = instance(words)
            if net not in nodes:
                continue
            if MOSFET.match(name):
                if len(nodes) != 4:
                    raise BenchError(f"MOSFET {words[0]} has {len(nodes)} nodes")
                found.update(role for role, node in zip(ROLES, nodes) if node == net)
            elif name in subckts:
                pins, inner = subckts[name]
                if len(pins) != len(nodes):
                    raise BenchError(f"{words[0]} gives {len(nodes)} nodes to {name}, which has {len(pins)} pins")
                for pin, node in zip(pins, nodes):
                    if node == net:
                        reach(pin.lower(), inner, subckts, found, blocks, depth + 1)
            else:
                blocks.add(name)
        elif kind == "m":
            found.update(role for role, node in zip(ROLES, words[1:5]) if node == net)
        elif kind == "c":
            continue
        elif net in words[1:]:
            raise BenchError(f"element {words[0]} on net {net} is neither a MOSFET, a capacitor nor an instance")


def port_directions(top_text, netlist_text, top=TOP):
    """{pin: input, output or supply} of the top subckt, from the MOSFET terminals that each pin reaches.

    Only the top subckt is taken from top_text, and every block that it instantiates comes from
    netlist_text. A pin that reaches a bulk is a supply, and only a supply may also run to blocks that the
    netlist leaves out."""
    tops = read_subckts(top_text)
    if top not in tops:
        raise BenchError(f"subckt {top} is missing from the macro netlist")
    subckts = read_subckts(netlist_text)
    subckts.pop(top, None)
    if not subckts:
        raise BenchError("the block netlist holds no subckt")
    pins, elements = tops[top]
    directions = {}
    for pin in pins:
        found, blocks = set(), set()
        reach(pin.lower(), elements, subckts, found, blocks)
        if "bulk" in found:
            directions[pin] = "supply"
        elif blocks:
            raise BenchError(f"{pin} runs to {', '.join(sorted(blocks))}, which the block netlist does not hold")
        elif found & {"drain", "source"}:
            directions[pin] = "output"
        elif "gate" in found:
            directions[pin] = "input"
        else:
            raise BenchError(f"{pin} reaches no MOSFET")
    return directions


# MODEL PORTS

def model_directions(source, work, top=TOP):
    """{bit name: input, output or inout} of the SystemVerilog model with its power pins, as Yosys reads them.

    A vector's bits are named as the macro's pins are (ADDR[3:0] gives ADDR0 to ADDR3)."""
    ports_file = Path(work) / f"{top}_ports.json"
    command = ["yosys", "-q", "-p",
               f"read_verilog -sv -lib -DUSE_POWER_PINS {source}; write_json {ports_file}"]
    result = run(command, "Yosys")
    try:
        modules = json.loads(ports_file.read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"Yosys wrote no readable port list: {error}; {result.stderr.strip()}") from None
    if top not in modules:
        raise BenchError(f"module {top} is missing from {source}")
    directions = {}
    for name, port in modules[top]["ports"].items():
        width = len(port["bits"])
        if port.get("upto"):
            raise BenchError(f"{name} is declared ascending, so {name}0 would not be its least significant bit")
        if width == 1 and "offset" not in port:
            directions[name] = port["direction"]
        else:
            for index in range(width):
                directions[f"{name}{port.get('offset', 0) + index}"] = port["direction"]
    return directions


def compare_ports(macro, model):
    """Each disagreement between the transistor macro's pins and the model's ports, as a sentence."""
    expected = {"input": "input", "output": "output", "supply": "inout"}
    problems = []
    for name, direction in macro.items():
        if name not in model:
            problems.append(f"{name} ({direction}) is a pin of the macro but not a port of the model")
        elif model[name] != expected[direction]:
            problems.append(f"{name} is {direction} in the macro and {model[name]} in the model")
    for name in model:
        if name not in macro:
            problems.append(f"{name} is a port of the model but not a pin of the macro")
    return problems


# SIMULATION

def run(command, tool, cwd=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    except OSError as error:
        raise BenchError(f"{tool} could not start: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{tool} exited with {result.returncode}: {(result.stderr or result.stdout).strip()}")
    return result


def simulate(work, name, sources):
    """Compiles the sources with Icarus, runs them, and returns what the simulation printed."""
    work = Path(work)
    program = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in sources], "iverilog")
    result = run(["vvp", "-n", str(program)], "vvp", cwd=work)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.stdout


CASE = re.compile(r"case (\w+) expect (pass|fail) done ([01xz]) fail ([01xz]) final ([01xz]) csb ([01xz]) "
                  r"cycles (\d+) accesses (\d+) margin (-?\d+) verdict (right|wrong)")
CHECK = re.compile(r"check (\w+) (dout|violations) (\S+) expected (\S+) verdict (right|wrong)")
SAMPLE = re.compile(r"sample (\w+) start_low (\d+) start_unknown (\d+)")
VIOLATION = "timing violation:"


def bench_lines(text, marker, keyword):
    """The lines starting with keyword, and the summary numbers, of a run that reached its end marker."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if marker not in lines:
        raise BenchError(f"the simulation ended before '{marker}'")
    lines = lines[:lines.index(marker)]
    summaries = [line for line in lines if line.startswith("summary ")]
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines before '{marker}'")
    numbers = [int(word) for word in summaries[0].split()[2::2] if word.isdigit()]
    return [line for line in lines if line.startswith(keyword + " ")], summaries[0], numbers


def count_wrong_verdicts(text):
    """Wrong verdicts of the March bench: a fault not reported, the clean memory failed, a time-out, or a
    verdict that changed after done or came before the last read was sampled."""
    lines, summary, numbers = bench_lines(text, "end of bench", "case")
    if not re.fullmatch(r"summary cases \d+ wrong \d+", summary):
        raise BenchError(f"unreadable summary '{summary}'")
    names, wrong, expectations = set(), 0, set()
    for line in lines:
        match = CASE.fullmatch(line)
        if not match:
            raise BenchError(f"unreadable case line '{line}'")
        name, expect, done, fail, final, csb, _, _, margin, verdict = match.groups()
        if name in names:
            raise BenchError(f"case {name} is reported twice")
        names.add(name)
        expectations.add(expect)
        right = done == "1" and csb == "1" and final == fail and fail == ("1" if expect == "fail" else "0") \
            and int(margin) > 0
        if right != (verdict == "right"):
            raise BenchError(f"case {name} says {verdict}, but its fields say otherwise")
        wrong += not right
    if [len(lines), wrong] != numbers:
        raise BenchError(f"'{summary}' disagrees with the {len(lines)} cases and {wrong} wrong verdicts read")
    if expectations != {"pass", "fail"}:
        raise BenchError("the bench needs both a clean memory and planted faults")
    return wrong


def count_timing_violations(text):
    """Setup and hold violations that the model reported."""
    return sum(VIOLATION in line for line in text.splitlines())


def count_model_errors(text):
    """Wrong checks of the model's own bench. The model's count of violations must match the reports it
    printed, so that a check that counts without reporting is caught."""
    lines, summary, numbers = bench_lines(text, "end of model test", "check")
    if not re.fullmatch(r"summary checks \d+ wrong \d+", summary):
        raise BenchError(f"unreadable summary '{summary}'")
    wrong, counted = 0, 0
    for line in lines:
        match = CHECK.fullmatch(line)
        if not match:
            raise BenchError(f"unreadable check line '{line}'")
        wrong += match.group(5) == "wrong"
        if match.group(2) == "violations":
            counted = max(counted, int(match.group(3)))
    if not lines or [len(lines), wrong] != numbers:
        raise BenchError(f"'{summary}' disagrees with the {len(lines)} checks read")
    reported = count_timing_violations(text.split("end of model test")[0])
    if reported != counted:
        raise BenchError(f"the model counted {counted} timing violations and reported {reported}")
    return wrong


def count_reset_unknowns(text):
    lines, summary, numbers = bench_lines(text, "end of reset test", "sample")
    if not re.fullmatch(r"summary samples \d+", summary):
        raise BenchError(f"unreadable summary '{summary}'")
    unknowns = 0
    for line in lines:
        match = SAMPLE.fullmatch(line)
        if not match:
            raise BenchError(f"unreadable sample line '{line}'")
        unknowns += int(match.group(2)) + int(match.group(3))
    if not lines or [len(lines)] != numbers:
        raise BenchError(f"'{summary}' disagrees with the {len(lines)} samples read")
    return unknowns


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return Path(value)


def main():
    try:
        work = environment("SIGNOFF_DIR")
        netlist = environment("SIGNOFF_NETLIST")
        if not netlist.is_file() or not MACRO.is_file():
            raise BenchError(f"{netlist if not netlist.is_file() else MACRO} is missing")

        macro = port_directions(MACRO.read_text(), netlist.read_text())
        problems = compare_ports(macro, model_directions(MODEL, work))
        for problem in problems:
            print(f"march: {problem}", file=sys.stderr)
        if problems:
            return 1
        print(f"ports: the model's {len(macro)} pins and directions agree with the transistor macro")

        # The controller launches on CLK rising, so the March runs must raise no timing violation.
        march_text = simulate(work, "march_tb", [CONTROLLER, MODEL, BENCH / "march_tb.sv"])
        reset_text = simulate(work, "march_reset_tb", [CONTROLLER, MODEL, BENCH / "march_reset_tb.sv"])
        violations = count_timing_violations(march_text) + count_timing_violations(reset_text)
        print(f"timing violations in the March and reset runs: {violations}")
        errors = count_wrong_verdicts(march_text) + violations
        errors += count_model_errors(simulate(work, "luzel_tb", [MODEL, BENCH / "luzel_tb.sv"]))
        unknowns = count_reset_unknowns(reset_text)
    except BenchError as error:
        print(f"march: {error}", file=sys.stderr)
        return 1
    print(f"bench_errors = {errors}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
