import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "luzel_march"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

# Controller output and the macro input it drives
MACRO_PINS = {"csb": "CSB", "web": "WEB"}
MACRO_PINS.update({f"addr[{bit}]": f"ADDR{bit}" for bit in range(4)})
MACRO_PINS.update({f"din[{bit}]": f"DIN{bit}" for bit in range(16)})
MACRO_CLOCK = "CLK"

MOSFETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
GATE_RANGE = (2e-15, 20e-15)   # F/um2, a plausible gate capacitance for the kit's 1.8 V devices
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FlowError(Exception):
    pass


# NETLIST

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FlowError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subcircuits(text):
    """{name: (ports, elements)} in lower case; an element is (name, nodes, model, parameters)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FlowError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if current is not None:
                raise FlowError(f".subckt {words[1]} begins inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise FlowError(".ends outside a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = None
            if words[0][0] in "xm" and nodes:
                model = nodes.pop()
            elif words[0][0] == "c" and len(nodes) == 3:
                parameters["c"] = nodes.pop()
            found[current][1].append((words[0], nodes, model, parameters))
    if current is not None:
        raise FlowError(f"{current} has no .ends")
    return found


def gate_load(subcircuits, cell, port, path=""):
    """{"nfet": um2, "pfet": um2, "farad": F} of the gates and capacitors that a port of a subcircuit reaches."""
    ports, elements = subcircuits[cell]
    if port not in ports:
        raise FlowError(f"{cell} has no port {port}")
    load = {"nfet": 0.0, "pfet": 0.0, "farad": 0.0}
    for name, nodes, model, parameters in elements:
        where = f"{path}{name}"
        for index, node in enumerate(nodes):
            if node != port:
                continue
            if name[0] == "c":
                load["farad"] += spice_number(parameters.get("c", "none"))
            elif model in MOSFETS:
                if index != 1:
                    raise FlowError(f"{port} of {cell} reaches a drain, source or body ({where}), not only gates")
                try:
                    area = float(parameters["w"]) * float(parameters["l"]) * float(parameters.get("m", "1"))
                except (KeyError, ValueError):
                    raise FlowError(f"{where} has no plain W and L in um") from None
                load[MOSFETS[model]] += area
            elif model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(nodes):
                    raise FlowError(f"{where} has {len(nodes)} nodes and {model} has {len(inner)} ports")
                child = gate_load(subcircuits, model, inner[index], f"{where}.")
                for key in load:
                    load[key] += child[key]
            else:
                raise FlowError(f"{port} of {cell} reaches {where} ({model or name[0]}), which the count does not follow")
    return load


def top_cell(text):
    subcircuits = read_subcircuits(text)
    if "luzel" not in subcircuits:
        raise FlowError("the top-level netlist has no .subckt luzel")
    return subcircuits["luzel"]


def macro_loads(top_text, cells_text, per_um2):
    """{macro pin: (nfet um2, pfet um2, F)} for CLK and every pin that the controller drives."""
    subcircuits = read_subcircuits(cells_text)
    subcircuits["luzel"] = top_cell(top_text)
    found = {}
    for pin in [MACRO_CLOCK, *MACRO_PINS.values()]:
        load = gate_load(subcircuits, "luzel", pin.lower())
        if load["nfet"] + load["pfet"] <= 0:
            raise FlowError(f"macro pin {pin} reaches no MOSFET gate")
        farad = load["nfet"] * per_um2["nfet"] + load["pfet"] * per_um2["pfet"] + load["farad"]
        found[pin] = (load["nfet"], load["pfet"], farad)
    return found


# GATE CAPACITANCE
# The charge that one 1 x 1 um device takes over a full swing of its gate, with drain, source and body held
# where the swing starts it off. Divided by VDD, that is the capacitance a driver sees on average.
GATE_DECK = """* gate charge of one 1 x 1 um nfet_01v8 and pfet_01v8
.include {header}
vsupply supply 0 {{vdd}}
vnfet ngate 0 pwl(0 0 1n 0 2n {{vdd}})
vpfet pgate 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0)
xnfet 0 ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfet supply pgate supply supply sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
tran 1p 3n
meas tran nfet_charge integ i(vnfet) from=0 to=3n
meas tran pfet_charge integ i(vpfet) from=0 to=3n
let nfet_per_um2 = -nfet_charge / {vdd}
let pfet_per_um2 = pfet_charge / {vdd}
print nfet_per_um2 pfet_per_um2
.endc
.end
"""


def parse_gate_capacitance(text):
    found = {}
    for kind, value in re.findall(r"^([np]fet)_per_um2 = (\S+)\s*$", text, re.M):
        if kind in found:
            raise FlowError(f"ngspice printed {kind}_per_um2 twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"ngspice printed {kind}_per_um2 = {value}") from None
    for kind in ("nfet", "pfet"):
        if kind not in found:
            raise FlowError(f"ngspice printed no {kind}_per_um2")
        if not GATE_RANGE[0] <= found[kind] <= GATE_RANGE[1]:
            raise FlowError(f"{kind} gate capacitance {found[kind]:.3e} F/um2 is outside {GATE_RANGE}")
    return found


def header_supply(text):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise FlowError("the SPICE header sets no vdd")
    return spice_number(match.group(1))


def gate_capacitance(header, folder):
    vdd = header_supply(header.read_text())
    deck = folder / "gate_charge.sp"
    deck.write_text(GATE_DECK.format(header=header, vdd=vdd))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "gate_charge.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"ngspice failed on {deck} (exit {run.returncode})")
    return parse_gate_capacitance(run.stdout)


def write_loads(loads, folder):
    table = ["pin          nfet um2  pfet um2  load fF"]
    table += [f"{pin:<12} {n:8.3f}  {p:8.3f}  {farad * 1e15:7.3f}" for pin, (n, p, farad) in loads.items()]
    (folder / "loads.txt").write_text("\n".join(table) + "\n")
    commands = [f"set_load {loads[pin][2] * 1e12:.6f} [get_ports {{{port}}}]" for port, pin in MACRO_PINS.items()]
    path = folder / "loads.tcl"
    path.write_text("\n".join(commands) + "\n")
    return path


# FLOW

def make_command(work, rtl):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    return command + ([f"VERILOG_FILES={rtl}"] if rtl else [])


def flow_settings(work, rtl, environment):
    names = [f"{corner.upper()}_{kind}" for corner in CORNERS for kind in ("LIB_FILES", "RC_RULES")]
    run = subprocess.run(make_command(work, rtl) + [f"print-{name}" for name in names], cwd=work,
                         env=environment, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+): (.*)$", run.stdout, re.M))
    settings = {}
    for name in names:
        files = found.get(name, "").split()
        if run.returncode != 0 or not files:
            raise FlowError(f"the flow's configuration gives no {name}")
        for file in files:
            if not Path(file).is_file():
                raise FlowError(f"{name} names {file}, which does not exist")
        settings[name] = " ".join(files)
    return settings


def run_flow(work, rtl, environment):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(make_command(work, rtl), cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage = {"wall_s": time.monotonic() - start,
             "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
             "peak_mib": after.ru_maxrss / 1024}
    if status != 0:
        raise FlowError(f"the flow failed (exit {status}), see {work / 'flow.log'}")
    return usage


# TIMING

def parse_worst_slack(text):
    """{"setup": ns, "hold": ns} from one corner's report_worst_slack lines."""
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (.*)$", text, re.M):
        name = "setup" if side == "max" else "hold"
        if name in found:
            raise FlowError(f"the timing log gives the {name} slack twice")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise FlowError(f"the {name} slack reads '{value.strip()}'")
    for name in ("setup", "hold"):
        if name not in found:
            raise FlowError(f"the timing log gives no {name} slack")
    return found


def worst_over_corners(slacks):
    if set(slacks) != set(CORNERS):
        raise FlowError(f"slack at {sorted(slacks)}, expected {list(CORNERS)}")
    return {name: min(slacks[corner][name] for corner in CORNERS) for name in ("setup", "hold")}


def time_corner(corner, odb, settings, loads, folder):
    environment = dict(os.environ, MARCH_ODB=str(odb), MARCH_SDC=str(FLOW / f"{DESIGN}.sdc"),
                       MARCH_LOADS=str(loads), MARCH_LIBERTY=settings[f"{corner.upper()}_LIB_FILES"],
                       MARCH_RC_RULES=settings[f"{corner.upper()}_RC_RULES"],
                       MARCH_SPEF=str(folder / f"{corner}.spef"), MARCH_PATHS=str(folder / f"{corner}_paths.rpt"),
                       MARCH_CHECKS=str(folder / f"{corner}_checks.rpt"))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                         cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{corner}_timing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit {run.returncode})")
    if not (folder / f"{corner}_checks.rpt").is_file():
        raise FlowError(f"timing at the {corner} corner wrote no check_setup report")
    checks = (folder / f"{corner}_checks.rpt").read_text().strip()
    if checks:
        raise FlowError(f"check_setup at the {corner} corner: {checks.splitlines()[0]}")
    return parse_worst_slack(run.stdout)


# ROUTING

def parse_route_report(text):
    """Number of violations in a detailed router's DRC report; an empty report has none."""
    count = 0
    placed = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not placed:
                raise FlowError(f"violation {count} in the DRC report has no bbox line")
            count += 1
            placed = False
        elif count and re.match(r"\s+srcs:", line):
            continue
        elif count and re.match(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$", line):
            placed = True
        else:
            raise FlowError(f"unread line in the DRC report: {line.strip()}")
    if not placed:
        raise FlowError(f"violation {count} in the DRC report has no bbox line")
    return count


def parse_route_metric(text):
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics give no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics give {value!r} violations")
    return value


def route_violations(report, metrics):
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    counted = parse_route_report(report.read_text())
    recorded = parse_route_metric(metrics.read_text())
    if counted != recorded:
        raise FlowError(f"the DRC report lists {counted} violations and the metrics give {recorded}")
    return counted


# MAIN

def cell_count(metrics):
    try:
        values = json.loads(metrics.read_text())
        return {"cells": values["finish__design__instance__count__stdcell"],
                "tap cells": values["finish__design__instance__count__class:tap_cell"],
                "flip-flops": values["finish__design__instance__count__class:sequential_cell"]}
    except (OSError, ValueError, KeyError):
        raise FlowError(f"{metrics} gives no cell count") from None


def path_from(value, variable):
    if value:
        return Path(value).resolve()
    if os.environ.get(variable):
        return Path(os.environ[variable]).resolve()
    raise FlowError(f"give the {variable.lower().replace('signoff_', '')} on the command line or in {variable}")


def run(arguments):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    out = path_from(arguments.out, "SIGNOFF_DIR")
    netlist = path_from(arguments.netlist, "SIGNOFF_NETLIST")
    header = path_from(arguments.header, "SIGNOFF_HEADER")
    rtl = Path(arguments.rtl).resolve() if arguments.rtl else None
    for path in (netlist, header, ROOT / "cells/luzel.sp", rtl or ROOT / f"rtl/{DESIGN}.sv"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    out.mkdir(parents=True, exist_ok=True)

    per_um2 = gate_capacitance(header, out)
    loads = write_loads(macro_loads((ROOT / "cells/luzel.sp").read_text(), netlist.read_text(), per_um2), out)

    # The flow owns this folder, so an earlier run never leaves steps up to date.
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    environment = dict(os.environ, TMPDIR="/tmp", MARCH_LOADS=str(loads))
    settings = flow_settings(work, rtl, environment)
    usage = run_flow(work, rtl, environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        raise FlowError("the flow left no 6_final.odb")
    slacks = {corner: time_corner(corner, results / "6_final.odb", settings, loads, out) for corner in CORNERS}
    worst = worst_over_corners(slacks)
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    summary = [f"{name}: {value}" for name, value in cell_count(logs / "6_report.json").items()]
    summary += [f"{corner} corner: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns"
                for corner, slack in slacks.items()]
    summary += [f"flow: {usage['wall_s']:.0f} s wall, {usage['cpu_s']:.0f} s CPU, "
                f"largest process {usage['peak_mib']:.0f} MiB"]
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")


def main():
    parser = argparse.ArgumentParser(description="luzel_march through the stock ORFS flow on sky130hd, then timed")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="SPICE file with luzel_control and luzel_data_io (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="SPICE file with the corner's models (default: $SIGNOFF_HEADER)")
    parser.add_argument("--rtl", help=f"RTL in place of rtl/{DESIGN}.sv")
    try:
        run(parser.parse_args())
    except FlowError as error:
        print(f"march_flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
