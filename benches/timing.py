#!/usr/bin/env python3
"""Runs the setup, hold and clock-to-DOUT benches at every corner through signoff sim and writes doc/timing.md.

Usage: python3 benches/timing.py [--jobs N] [--only capture|clock_to_dout] [--point TITLE ...] [--collect]

The two benches live in a configuration of their own, build/timing/timing.toml, which includes
signoff/luzel.toml, so that CI never runs them. --collect runs nothing and writes the document from the runs
kept in build/timing.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "timing"
CONFIG = OUT / "timing.toml"
DOCUMENT = ROOT / "doc" / "timing.md"

BENCHES = """include = "signoff/luzel.toml"

# Outside CI: written by benches/timing.py.
[[bench]]
name = "capture"
command = "python3 -m measure.timing capture"
cell = ["luzel_control", "luzel_sae_delay", "luzel_data_io", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfxtp_1"]
minutes = 30

[[bench]]
name = "clock_to_dout"
deck = "benches/read_access.sp"
post = "python3 -m measure.timing dout"
minutes = 30
"""

# title, corner, extra arguments; ff at -40 C is outside the corner table, but it gives the least negative hold
POINTS = [
    ("tt", "tt", ()),
    ("ss, -40 C", "ss", ()),
    ("ss, 85 C", "ss", ("--at", "temp=85")),
    ("ff", "ff", ()),
    ("ff, -40 C", "ff", ("--at", "temp=-40")),
    ("fs", "fs", ()),
    ("sf", "sf", ()),
]
# The macro runs take longest, so they start first.
CASES = [(bench, point) for bench in ("clock_to_dout", "capture") for point in POINTS]
LOGS = {"capture": "command.log", "clock_to_dout": "post.log"}
INPUTS = [("csb", "CSB"), ("web", "WEB"), ("addr", "ADDR"), ("din", "DIN")]


def folder_of(case):
    bench, (title, _, _) = case
    return OUT / f"{bench}_{re.sub(r'[^a-z0-9]+', '_', title.lower()).strip('_')}"


def command_of(case):
    bench, (_, corner, extra) = case
    return ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "-j", "1", *extra]


def run(case):
    """One case; its exit status, end time, CPU seconds (its own and its children's) and output stay in its folder."""
    folder = folder_of(case)
    command = command_of(case)
    with open(OUT / f"{folder.name}.out", "w") as output:
        process = subprocess.Popen(command + ["--out", str(folder.relative_to(ROOT))], cwd=ROOT,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text((OUT / f"{folder.name}.out").read_text())
    ended = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "exit.txt").write_text(f"{process.returncode} {cpu:.1f} {ended} {' '.join(command)}\n")


def read_figures(folder, bench):
    """{name: value} from the one run log that the bench's measurement wrote under a signoff sim folder;
    ValueError where that log is missing, doubled, or holds a line that is not 'name = number'."""
    logs = list((folder / "spec" / bench).glob(f"*/{LOGS[bench]}"))
    if len(logs) != 1:
        raise ValueError(f"{folder.name}: {len(logs)} {LOGS[bench]} files, not one")
    found = {}
    for line in logs[0].read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if not match:
            raise ValueError(f"{logs[0]}: cannot read '{line.strip()}'")
        found[match.group(1)] = float(match.group(2))
    return found


def status_of(case):
    """(exit code, CPU minutes, day and time, command) or None where the case has not run."""
    path = folder_of(case) / "exit.txt"
    if not path.exists():
        return None
    code, cpu, day, hour, zone, *command = path.read_text().split()
    return int(code), float(cpu) / 60, f"{day} {hour} {zone}", " ".join(command)


def gather():
    """{case: figures or None} and the list of problems, one line each."""
    results, problems = {}, []
    for case in CASES:
        status = status_of(case)
        results[case] = None
        if status is None:
            problems.append(f"{folder_of(case).name} has not run")
            continue
        if status[0] != 0:
            problems.append(f"{folder_of(case).name} exited with {status[0]}")
            continue
        try:
            results[case] = read_figures(folder_of(case), case[0])
        except ValueError as error:
            problems.append(str(error))
    return results, problems


def cell(figures, name, digits=3):
    if figures is None or name not in figures:
        return "none"
    return f"{figures[name]:.{digits}f}"


def worst(figures, name, kind):
    """The larger of the two edges' figure, as the datasheet states it, with the edge in parentheses."""
    if figures is None or any(f"{name}_{kind}_{edge}_ns" not in figures for edge in ("rise", "fall")):
        return "none"
    rise, fall = figures[f"{name}_{kind}_rise_ns"], figures[f"{name}_{kind}_fall_ns"]
    return f"{rise:.3f} (rising)" if rise >= fall else f"{fall:.3f} (falling)"


def overall(capture, dout):
    """The worst of each datasheet column over the corners: the largest setup and hold, the fastest
    flip-flop, the earliest and the last DOUT edge. A corner without figures leaves its column at none."""
    row = []
    for name, _ in INPUTS:
        for kind in ("setup", "hold"):
            values = [max(figures[f"{name}_{kind}_{edge}_ns"] for edge in ("rise", "fall"))
                      if figures and all(f"{name}_{kind}_{edge}_ns" in figures for edge in ("rise", "fall")) else None
                      for figures in capture.values()]
            row.append("none" if None in values or not values else f"{max(values):.3f}")
    for source, name, pick in ((capture, "flop_clock_to_q_ns", min), (dout, "t_dout_min_ns", min),
                               (dout, "t_access_ns", max)):
        values = [figures.get(name) if figures else None for figures in source.values()]
        row.append("none" if None in values or not values else f"{pick(values):.3f}")
    return row


def document(results, problems):
    capture = {case[1][0]: figures for case, figures in results.items() if case[0] == "capture"}
    dout = {case[1][0]: figures for case, figures in results.items() if case[0] == "clock_to_dout"}
    lines = [
        "# Input timing and clock to DOUT", "",
        "Written by `make timing` (benches/timing.py) from runs of signoff sim on build/timing/timing.toml, which "
        "includes signoff/luzel.toml and adds the two benches below. Each run's day is in the last table.", "",
        "Every input is captured by a latch that closes on CLK rising, behind a weak long-channel inverter, so the "
        "hold time is negative and the setup time is set mostly by that inverter. The capture bench simulates the "
        "schematics of the control block, the sense-enable delay and the sixteen data I/O blocks, with the "
        "decoder and the columns as load capacitors, which carry the drawn slice's extracted wire on SAE, WEN, "
        "PCHB and D.", "",
        "- CLK and each input come through sky130_fd_sc_hd__buf_1 into a 10 fF pin, and the CLK pin also carries "
        "the clock pins of the macro benches' 38 flip-flops, so its edge is theirs (table of pin edges below).",
        "- For each input and edge, the launch is bisected in nine steps from 4 ns before to 1.12 ns after CLK, "
        "down to a 10 ps bracket. Each step reads what the input latch holds 4 ns after CLK rises.",
        "- A latch within 10 % of neither rail by then counts against both setup and hold, and from that launch "
        "on the two are bisected apart.",
        "- ADDR is ADDR0 rising and ADDR1 falling, and DIN is DIN0 rising and DIN1 falling, all in a write with "
        "CSB and WEB low. CSB and WEB are tested together, in a cycle that turns a read into a deselect and in one "
        "that turns a deselect into a read.", "",
        "Times are taken at 50 % of VDD on the pins. Setup is counted before CLK and is the latest launch that "
        "still captured the new value. Hold is counted after CLK and is the earliest launch that kept the old "
        "value, so a negative hold lets the input change before CLK. Setup and hold of one edge therefore add up "
        "to 10 ps, or more where some launches left the latch undecided.", "",
        "Clock to DOUT comes from the read access bench (extracted slice in all sixteen columns) at the far word, "
        "as the first and the last of its 32 DOUT edges at 50 %, each DOUT loaded by a dfxtp_1.", "",
        "## Datasheet figures", "",
        "Each figure is the larger of the rising and the falling input's, in ns. The flip-flop column is the "
        "faster edge of a dfxtp_1 on the same CLK pin, which every hold time must stay under. The last line takes "
        "the worst of each column over the corners above it.", "",
        "| corner | " + " | ".join(f"{label} setup | {label} hold" for _, label in INPUTS) +
        " | dfxtp_1 clock to Q | earliest DOUT | last DOUT |",
        "|---|" + "---|---|" * len(INPUTS) + "---|---|---|",
    ]
    for title, _, _ in POINTS:
        figures = capture.get(title)
        row = [worst(figures, name, kind) for name, _ in INPUTS for kind in ("setup", "hold")]
        row += [cell(figures, "flop_clock_to_q_ns"), cell(dout.get(title), "t_dout_min_ns"),
                cell(dout.get(title), "t_access_ns")]
        lines.append(f"| {title} | " + " | ".join(row) + " |")
    lines.append("| every corner | " + " | ".join(overall(capture, dout)) + " |")
    lines += ["", "## Each edge", "",
              "| corner | input | setup, rising | setup, falling | hold, rising | hold, falling |",
              "|---|---|---|---|---|---|"]
    for title, _, _ in POINTS:
        figures = capture.get(title)
        for name, label in INPUTS:
            row = [cell(figures, f"{name}_{kind}_{edge}_ns") for kind in ("setup", "hold") for edge in ("rise", "fall")]
            lines.append(f"| {title} | {label} | " + " | ".join(row) + " |")
    lines += ["", "## Pin edges", "", "10 to 90 % rise times at the pins in the capture bench, in ns.", "",
              "| corner | CLK | ADDR0 |", "|---|---|---|"]
    for title, _, _ in POINTS:
        figures = capture.get(title)
        lines.append(f"| {title} | {cell(figures, 'clk_transition_ns')} | {cell(figures, 'input_transition_ns')} |")
    lines += ["", "## Runs", "", "| run | command | exit | ended | CPU min |", "|---|---|---|---|---|"]
    total = 0.0
    for case in CASES:
        status = status_of(case)
        if status is None:
            lines.append(f"| {folder_of(case).name} | | not run | | |")
            continue
        code, minutes, ended, command = status
        total += minutes
        lines.append(f"| {folder_of(case).name} | `{command}` | {code} | {ended} | {minutes:.1f} |")
    lines += [f"| in all | | | | {total:.1f} |", ""]
    if problems:
        lines += ["Runs that gave no figures:", ""] + [f"- {problem}" for problem in problems] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", choices=sorted(LOGS), help="run only this bench")
    parser.add_argument("--point", nargs="+", choices=[title for title, _, _ in POINTS], help="run only these corners")
    parser.add_argument("--collect", action="store_true", help="run nothing, only write the document")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(BENCHES)
    if not arguments.collect:
        chosen = [case for case in CASES if arguments.only in (None, case[0])
                  and (not arguments.point or case[1][0] in arguments.point)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            list(pool.map(run, chosen))
    results, problems = gather()
    text = document(results, problems)
    DOCUMENT.write_text(text)
    print(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
