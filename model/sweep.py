"""The model's failure rate against VDD at the slow-NMOS and skewed corners, written to doc/model_sweep.md.

Usage: python3 -m model.sweep [--jobs N] [--corner C ...] [--collect]
"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/luzel.toml"
OUT = ROOT / "build" / "model_sweep"
CORNERS = ("ss", "fs", "sf")
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
COLUMNS = ("fail_rate_per_bit", "margin_sigmas", "split_zero_mv", "split_one_mv", "offset_sigma_mv",
           "split_error_pct")


class SweepError(Exception):
    pass


def folder_of(corner, vdd):
    return OUT / f"{corner}_{vdd:.2f}".replace(".", "_")


def run(corner, vdd):
    folder = folder_of(corner, vdd)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"vdd={vdd:.2f}", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text(result.stdout + result.stderr)
    ended = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    (folder / "exit.txt").write_text(f"{result.returncode} {ended}\n")


def figures(text):
    """{name: value} from the bench's 'name = value' lines; every column of the table must be there."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise SweepError(f"the bench printed no {', '.join(missing)}")
    return found


def row(corner, vdd):
    folder = folder_of(corner, vdd)
    logs = sorted((folder / "spec" / "model").glob("*/command.log"))
    if not (folder / "exit.txt").exists():
        return f"| {corner} | {vdd:.2f} | " + " | ".join(["not run"] * len(COLUMNS)) + " | |"
    ended = " ".join((folder / "exit.txt").read_text().split()[1:])
    if len(logs) != 1:
        return f"| {corner} | {vdd:.2f} | " + " | ".join(["no figure"] * len(COLUMNS)) + f" | {ended} |"
    try:
        found = figures(logs[0].read_text())
    except SweepError as error:
        return f"| {corner} | {vdd:.2f} | " + " | ".join([f"no figure ({error})"] + [""] * (len(COLUMNS) - 1)) + f" | {ended} |"
    return f"| {corner} | {vdd:.2f} | " + " | ".join(f"{found[name]:.4g}" for name in COLUMNS) + f" | {ended} |"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", nargs="+", choices=CORNERS, help="run only these corners")
    parser.add_argument("--collect", action="store_true", help="run nothing, only write the table from the runs kept")
    arguments = parser.parse_args()
    points = [(corner, vdd) for corner in CORNERS for vdd in SUPPLIES]
    if not arguments.collect:
        chosen = [point for point in points if not arguments.corner or point[0] in arguments.corner]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            list(pool.map(lambda point: run(*point), chosen))
    lines = ["# Read failure rate against supply", "",
             "Written by `make model-sweep` (model/sweep.py) from runs of the model bench through signoff sim on "
             f"{CONFIG}, one a corner and supply at the corner's temperature, each with the time it ended. The split "
             "columns are the model's split at the sense amplifier's decision for a stored 0 and a stored 1, from block "
             "runs on the schematic cell and sense amplifier and the extracted slice. The failure rate is the model's, "
             "with the noise estimate from .noise included. split_error_pct compares the model with the extracted "
             "column at the same point.", "",
             "| corner | vdd | " + " | ".join(COLUMNS) + " | ended |",
             "|---|---|" + "---|" * len(COLUMNS) + "---|"]
    lines += [row(corner, vdd) for corner, vdd in points]
    (ROOT / "doc" / "model_sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
