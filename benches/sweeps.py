#!/usr/bin/env python3
"""Runs a named set of benches outside CI through signoff sim and writes their tables to doc/NAME.md.

Usage: python3 benches/sweeps.py crossings|timestep|read_mismatch [--jobs N] [--sample-jobs N] [--only BENCH ...] [--title TEXT] [--collect]

--jobs runs that many cases at once, and --sample-jobs gives each case that many cores for its mismatch samples.
--only and --title run some cases of the set, and --collect runs nothing; either way the table covers every case of the
set, from the runs kept in build/sweeps/NAME, and says which have not run.
"""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/luzel.toml"

# CROSSINGS
# Slow and cold, fast and hot at low supply, and the skewed corners at the other temperature.
CROSSING_POINTS = [
    ("ss, 85 C", "ss", ["--at", "temp=85"]),
    ("ff, -40 C", "ff", ["--at", "temp=-40"]),
    ("fs, 85 C", "fs", ["--at", "temp=85"]),
    ("sf, -40 C", "sf", ["--at", "temp=-40"]),
    ("ss, 1.98 V", "ss", ["--at", "vdd=1.98"]),
    ("ff, 1.62 V", "ff", ["--at", "vdd=1.62"]),
]
# The two checkerboards take longest, so they start first.
CROSSINGS = (
    [("checkerboard at sf, -40 C", "checkerboard", "sf", ["--at", "temp=-40"]),
     ("checkerboard at ff, -40 C", "checkerboard", "ff", ["--at", "temp=-40"])]
    + [(f"bitline_split at {title}", "bitline_split", corner, at) for title, corner, at in CROSSING_POINTS]
    + [(f"write, 20 samples, at {title}", "write", corner, at + ["--samples", "20"]) for title, corner, at in CROSSING_POINTS]
    + [(f"hold_snm, 100 samples, at {title}", "hold_snm", corner, at + ["--samples", "100"]) for title, corner, at in CROSSING_POINTS]
)

# TIME STEP
# Runs in a copy of the project whose transients are capped at 20 ps, with reltol 1e-4.
TIMESTEP = [
    ("checkerboard at ss", "checkerboard", "ss", []),
    ("bitline_split at sf, -40 C", "bitline_split", "sf", ["--at", "temp=-40"]),
    ("read_access at ss, -40 C", "read_access", "ss", ["--at", "temp=-40"]),
]

# READ MISMATCH
READ_MISMATCH = [
    ("bitline_split, 30 samples, at sf, -40 C", "bitline_split", "sf", ["--at", "temp=-40", "--samples", "30"]),
    ("bitline_split, 30 samples, at ss", "bitline_split", "ss", ["--samples", "30"]),
]

# heading, cases, whether the runs use the fine copy, whether each sample's figures are listed
SETS = {
    "crossings": ("Crossings outside the corner table", CROSSINGS, False, False),
    "timestep": ("Time step of 20 ps and reltol 1e-4", TIMESTEP, True, False),
    "read_mismatch": ("Read bitline split over mismatch", READ_MISMATCH, False, True),
}


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FINE_STEP = 20e-12


def seconds(text):
    """A SPICE time such as 0.5n or 12n in seconds."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.lower())
    if not match:
        raise ValueError(f"cannot read the time {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def fine_tran(line):
    """A tran statement whose maximum step is at most 20 ps; ngspice's own cap is the smaller of the print
    step and a fiftieth of the span, so a bench already finer than 20 ps keeps its step."""
    indent, words = re.match(r"(\s*)", line).group(1), line.split()
    uic = [word for word in words[1:] if word.lower() == "uic"]
    times = [word for word in words[1:] if word.lower() != "uic"]
    step, stop = seconds(times[0]), seconds(times[1])
    start = times[2] if len(times) > 2 else "0"
    cap = seconds(times[3]) if len(times) > 3 else min(step, (stop - seconds(start)) / 50)
    if cap <= FINE_STEP:
        return line
    return indent + " ".join(["tran", times[0], times[1], start, "20p"] + uic)


def fine_copy(folder):
    """A copy of the project whose transient statements carry at most a 20 ps step, with reltol 1e-4."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git"))
    for deck in (folder / "benches").glob("*.sp"):
        lines = [fine_tran(line) if re.match(r"\s*tran\s", line) else line for line in deck.read_text().splitlines()]
        deck.write_text("\n".join(lines) + "\n")
    config = folder / CONFIG
    text = config.read_text()
    finer = re.sub(r'^options = "klu"$', 'options = "klu reltol=1e-4"', text, flags=re.M)
    if finer == text:
        raise SystemExit(f"{CONFIG} has no options line to add reltol to")
    # Up to 25 times as many time points, so every bench gets ten times its time-out.
    finer = re.sub(r"^minutes = (\d+)$", lambda match: f"minutes = {int(match.group(1)) * 10}", finer, flags=re.M)
    config.write_text(finer)
    if (ROOT / "build" / "layout").is_dir():
        shutil.copytree(ROOT / "build" / "layout", folder / "build" / "layout")
    return folder


def folder_of(out, case):
    return out / re.sub(r"\W+", "_", case[0]).strip("_")


def command_of(case, sample_jobs):
    title, bench, corner, extra = case
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(sample_jobs)] + extra


def run(root, out, case, sample_jobs=1):
    """One case through signoff sim; its exit status, end time and output stay in its folder."""
    folder = folder_of(out, case)
    command = command_of(case, sample_jobs)
    result = subprocess.run(command + ["--out", str(folder)], cwd=root, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text(result.stdout + result.stderr)
    ended = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    (folder / "exit.txt").write_text(f"{result.returncode} {ended} {' '.join(command)}\n")


def sample_figures(folder, bench):
    """{sample number: {figure: value}} from each mismatch sample's post.log, in which the measurement
    prints one 'name = value' line a figure; None for a sample whose log holds anything else or nothing."""
    found = {}
    for log in (folder / "spec" / bench).glob("*_sample_*/post.log"):
        number = int(re.search(r"_sample_(\d+)$", log.parent.name).group(1))
        if number in found:
            raise ValueError(f"{folder}: two runs of sample {number}, at more than one point")
        matches = [re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip()) for line in log.read_text().splitlines()]
        if matches and all(matches):
            found[number] = {match.group(1): float(match.group(2)) for match in matches}
        else:
            found[number] = None
    return found


def sample_table(folder, bench):
    """A markdown table of every sample's figures, in sample order."""
    found = sample_figures(folder, bench)
    if not found:
        return ["No sample's figures were kept.", ""]
    names = sorted({name for figures in found.values() if figures for name in figures})
    lines = ["| sample | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for number in sorted(found):
        figures = found[number]
        if figures is None:
            lines.append(f"| {number} | " + " | ".join(["no figure, see its post.log"] * max(len(names), 1)) + " |")
        else:
            lines.append(f"| {number} | " + " | ".join(f"{figures[name]:g}" if name in figures else "none"
                                                       for name in names) + " |")
    columns = {name: [figures[name] for figures in found.values() if figures and name in figures] for name in names}
    if all(len(values) >= 2 for values in columns.values()):
        for label, statistic in (("mean", statistics.mean), ("sigma", statistics.stdev), ("least", min), ("greatest", max)):
            lines.append(f"| {label} | " + " | ".join(f"{statistic(columns[name]):.4g}" for name in names) + " |")
    return lines + [""]


def section(out, case, samples=False):
    """The case's table as signoff printed it, or a plain line where it has not run, with each sample's
    figures if asked."""
    folder = folder_of(out, case)
    status = folder / "exit.txt"
    if not status.exists():
        return "\n".join([f"## {case[0]}", "", "Not run.", ""])
    code, day, hour, zone, *command = status.read_text().split()
    table = folder / "spec" / "table.md"
    body = table.read_text().strip() if table.exists() else "No table was written."
    lines = [f"## {case[0]}", "", f"`{' '.join(command)}` exited with {code} ({day} {hour} {zone}).", "", body, ""]
    stdout = (folder / "stdout.txt").read_text() if (folder / "stdout.txt").exists() else ""
    failed = [line for line in stdout.splitlines() if "failed" in line or "not measured" in line]
    if failed:
        lines += ["Runs that gave no figure:", ""] + [f"- {line}" for line in failed] + [""]
    if samples:
        lines += ["The bench's rows have no mismatch samples of their own, so signoff's table judges one value a row. "
                  "Each mismatch sample's figures follow, as its measurement printed them, with their mean, sigma "
                  "(n - 1), least and greatest:", ""] + sample_table(folder, case[1])
    return "\n".join(lines)


def problems(out, case, samples=False):
    """Why a case gave no trustworthy figure, or nothing. A run that exits non-zero only because a row is
    missed has given its figures, as the supply current row does at every checkerboard corner."""
    folder = folder_of(out, case)
    status = folder / "exit.txt"
    if not status.exists():
        return [f"{case[0]}: not run"]
    code = int(status.read_text().split()[0])
    stdout = (folder / "stdout.txt").read_text() if (folder / "stdout.txt").exists() else ""
    found = [f"{case[0]}: {line}" for line in stdout.splitlines()
             if "failed" in line or "not measured" in line or "ERROR" in line]
    if code != 0 and not found and not re.search(r"(?m)^row .*, missed", stdout):
        found.append(f"{case[0]}: exited with {code} and no missed row to explain it")
    if samples:
        figures = sample_figures(folder, case[1])
        if not figures:
            found.append(f"{case[0]}: no sample's figures were kept")
        found += [f"{case[0]}: sample {number} gave no figure" for number, values in sorted(figures.items())
                  if values is None]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", choices=sorted(SETS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sample-jobs", type=int, default=1)
    parser.add_argument("--only", nargs="+", metavar="BENCH", help="run only these benches of the set")
    parser.add_argument("--title", help="run only the cases whose title holds this text")
    parser.add_argument("--collect", action="store_true", help="run nothing, only write the table from the runs kept")
    arguments = parser.parse_args()
    heading, cases, fine, samples = SETS[arguments.name]
    chosen = cases
    if arguments.only:
        chosen = [case for case in cases if case[1] in arguments.only]
        if not chosen:
            parser.error("no case of the set runs those benches")
    if arguments.title:
        chosen = [case for case in chosen if arguments.title in case[0]]
        if not chosen:
            parser.error("no case of the set has that title")

    out = ROOT / "build" / "sweeps" / arguments.name
    out.mkdir(parents=True, exist_ok=True)
    if not arguments.collect:
        root = fine_copy(out / "project") if fine else ROOT
        with ThreadPoolExecutor(arguments.jobs) as pool:
            list(pool.map(lambda case: run(root, out, case, arguments.sample_jobs), chosen))

    text = "\n".join([f"# {heading}", "",
                      f"Written by `make {arguments.name.replace('_', '-')}` (benches/sweeps.py) from runs of signoff sim on "
                      f"{CONFIG}, each with the day it ended. Each section is the table that signoff printed for one run. "
                      "Every macro bench simulates the extracted column slice in all sixteen columns with the periphery's "
                      "schematics, which signoff labels 'on the schematic'; write and hold_snm simulate the schematic cell.",
                      ""] + [section(out, case, samples) for case in cases])
    (ROOT / "doc" / f"{arguments.name}.md").write_text(text)
    print(text)
    found = [line for case in chosen for line in problems(out, case, samples)]
    if found:
        print("CASES THAT GAVE NO FIGURE", *found, sep="\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
