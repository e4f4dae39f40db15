#!/usr/bin/env python3
"""Runs a named set of benches outside CI through signoff sim and writes their tables to doc/NAME.md.

Usage: python3 benches/sweeps.py crossings|timestep|read_mismatch [--jobs N] [--sample-jobs N] [--only BENCH ...]

--jobs runs that many cases at once, and --sample-jobs gives each case that many cores for its mismatch samples.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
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
]

# READ MISMATCH
READ_MISMATCH = [
    ("bitline_split, 30 samples, at sf, -40 C", "bitline_split", "sf", ["--at", "temp=-40", "--samples", "30"]),
    ("bitline_split, 30 samples, at ss", "bitline_split", "ss", ["--samples", "30"]),
]

SETS = {
    "crossings": ("Crossings outside the corner table", CROSSINGS, False),
    "timestep": ("Time step of 20 ps and reltol 1e-4", TIMESTEP, True),
    "read_mismatch": ("Read bitline split over mismatch", READ_MISMATCH, False),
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
    config.write_text(finer)
    if (ROOT / "build" / "layout").is_dir():
        shutil.copytree(ROOT / "build" / "layout", folder / "build" / "layout")
    return folder


def run(root, out, case, sample_jobs=1):
    title, bench, corner, extra = case
    folder = out / re.sub(r"\W+", "_", title).strip("_")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(sample_jobs), "--out", str(folder)] + extra
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    table = folder / "spec" / "table.md"
    body = table.read_text().strip() if table.exists() else "No table was written."
    lines = [f"## {title}", "", f"`{' '.join(command[:-2 - len(extra)] + extra)}` exited with {result.returncode}.", "", body, ""]
    failed = [line for line in result.stdout.splitlines() if "failed" in line or "not measured" in line]
    if failed:
        lines += ["Runs that gave no figure:", ""] + [f"- {line}" for line in failed] + [""]
    (folder / "stdout.txt").write_text(result.stdout + result.stderr)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", choices=sorted(SETS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sample-jobs", type=int, default=1)
    parser.add_argument("--only", nargs="+", metavar="BENCH", help="run only these benches of the set")
    arguments = parser.parse_args()
    heading, cases, fine = SETS[arguments.name]
    if arguments.only:
        cases = [case for case in cases if case[1] in arguments.only]
        if not cases:
            parser.error("no case of the set runs those benches")

    out = ROOT / "build" / "sweeps" / arguments.name
    out.mkdir(parents=True, exist_ok=True)
    root = fine_copy(out / "project") if fine else ROOT
    with ThreadPoolExecutor(arguments.jobs) as pool:
        sections = list(pool.map(lambda case: run(root, out, case, arguments.sample_jobs), cases))

    left_out = sorted({case[1] for case in SETS[arguments.name][1]} - {case[1] for case in cases})
    note = [f"Only {', '.join(sorted({case[1] for case in cases}))} ran; {', '.join(left_out)} did not.", ""] if left_out else []
    text = "\n".join([f"# {heading}", "",
                      f"Written by `make {arguments.name.replace('_', '-')}` (benches/sweeps.py) from runs of signoff sim on "
                      f"{CONFIG}. Each section is the table that signoff printed for one run, and its status column "
                      "says whether the figure comes from the schematic or the extracted slice.", ""] + note + sections)
    (ROOT / "doc" / f"{arguments.name}.md").write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
