#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import access, pattern, snm, split  # noqa: E402
from measure.waves import MeasureError, at, column, read_table  # noqa: E402

CONFIG = "signoff/luzel.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
MODEL_TABLE = DOC / "model_sweep.md"

SIZE_IN = (6.4, 4.0)       # 640 x 400 px at 100 dpi
DPI = 100
LARGEST_PNG = 100_000      # bytes
ACCESS_LIMIT_NS = 5.0
FAIL_RATE_LIMIT = 1e-6
ACCESS_SUPPLIES = (1.62, 1.8, 1.98)
ACCESS_TEMPERATURES = (-40, 27, 85)
FAIL_RATE_CORNERS = ("ss", "fs", "sf")
OFFSET_SAMPLES = 100
BIN_MV = 4
BUTTERFLY_SAMPLE = 1
AGREEMENT_MV = 0.01        # the bench's figure is printed to 0.01 mV
AGREEMENT_NS = 1e-4


class PlotError(Exception):
    """The runs or tables cannot give the curve, so no PNG is written for it."""


FAILURES = (PlotError, MeasureError, snm.CurveError)


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    options: tuple = ()


# RUNS
RUNS = {
    "read": Run("bitline_split", "fs"),
    # signoff sim takes --samples 0 or at least 2, and the deck's mismatch models refuse 0, so two samples
    # run and the first is drawn.
    "butterfly": Run("hold_snm", "sf", ("--samples", "2")),
    "offset": Run("sense_offset", "tt", ("--samples", str(OFFSET_SAMPLES))),
    "access": Run("read_access", "ss", ("--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in ACCESS_SUPPLIES),
                                        "--at", "temp=" + ",".join(str(temp) for temp in ACCESS_TEMPERATURES))),
}
CURVES = ("read", "butterfly", "offset", "access", "fail_rate")


def command_of(run, jobs):
    return ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "-j", str(jobs), *run.options]


def simulate(name, jobs):
    """One signoff sim run into build/plots/NAME, with its output and exit record kept beside its results."""
    folder = OUT / name
    command = command_of(RUNS[name], jobs)
    result = subprocess.run(command + ["--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text(result.stdout + result.stderr)
    ended = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    (folder / "exit.txt").write_text(f"{result.returncode} {ended} {' '.join(command)}\n")


def finished(folder):
    """(end time, command) of a run that exited with 0."""
    record = Path(folder) / "exit.txt"
    if not record.is_file():
        raise PlotError(f"{folder} holds no run")
    match = re.fullmatch(r"(-?\d+) (\d{4}-\d\d-\d\d \d\d:\d\d UTC) (signoff sim .+)", record.read_text().strip())
    if not match:
        raise PlotError(f"{record} is not an exit record")
    if match.group(1) != "0":
        log = Path(folder) / "stdout.txt"
        tail = log.read_text().strip().splitlines()[-3:] if log.is_file() else []
        raise PlotError(f"{match.group(3)} exited with {match.group(1)}: " + " / ".join(tail))
    return match.group(2), match.group(3)


# RUN POINTS
# A run folder is named after its corner and point, as in ss_temp_-40.0_vdd_1.62 or sf_sample_1, and
# values.csv says the same as "ss temp=-40.0 vdd=1.62" or "sf sample 1".
KEYS = {"temp": float, "vdd": float, "sample": int}


def point(corner, pairs, text):
    found = {"corner": corner}
    for key, value in pairs:
        if key not in KEYS or key in found:
            raise PlotError(f"cannot read the run point '{text}'")
        try:
            found[key] = KEYS[key](value)
        except ValueError:
            raise PlotError(f"cannot read the run point '{text}'") from None
    return found


def folder_point(name):
    words = name.split("_")
    if len(words) % 2 == 0 or not words[0]:
        raise PlotError(f"cannot read the run point '{name}'")
    return point(words[0], zip(words[1::2], words[2::2]), name)


def where_point(text):
    words = text.split()
    if not words:
        raise PlotError("a values.csv row has no point")
    pairs = []
    rest = iter(words[1:])
    for word in rest:
        if "=" in word:
            pairs.append(tuple(word.split("=", 1)))
        else:
            pairs.append((word, next(rest, "")))
    return point(words[0], pairs, text)


def run_folders(out, bench):
    """[(point, folder)] of every run of the bench."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise PlotError(f"{base} is missing")
    return [(folder_point(folder.name), folder) for folder in sorted(base.iterdir()) if folder.is_dir()]


def pick(folders, **wanted):
    chosen = [folder for found, folder in folders if all(found.get(key) == value for key, value in wanted.items())
              and set(found) <= set(wanted) | {"corner"}]
    if len(chosen) != 1:
        raise PlotError(f"{len(chosen)} runs at {wanted}, not one")
    return chosen[0]


def raw_values(out, row):
    """[(where, value)] of one row in the run's spec/values.csv, the point as signoff wrote it."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise PlotError(f"{path} does not start with row,where,value")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise PlotError(f"{path}:{number}: too few fields")
        if fields[0] != row:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: '{fields[2]}' is not finite")
        found.append((fields[1], value))
    if not found:
        raise PlotError(f"{path} has no row {row}")
    return found


def values(out, row):
    """[(point, value)] of one row in the run's spec/values.csv."""
    return [(where_point(where), value) for where, value in raw_values(out, row)]


def figure_at(out, row, **wanted):
    chosen = [value for found, value in values(out, row) if found == wanted]
    if len(chosen) != 1:
        raise PlotError(f"{len(chosen)} values of {row} at {wanted}, not one")
    return chosen[0]


def agree(drawn, printed, tolerance, what):
    if abs(drawn - printed) > tolerance:
        raise PlotError(f"the waveforms give {drawn:.4f} for {what}, the run printed {printed:.4f}")


def conditions(corner):
    """(vdd, temp) of a corner of the configuration and the files it includes."""
    path, found = ROOT / CONFIG, {}
    while path:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for entry in config.get("corner", []):
            found[entry["name"]] = (float(entry["vdd"]), float(entry["temp"]))
        path = ROOT / config["include"] if "include" in config else None
    if corner not in found:
        raise PlotError(f"{CONFIG} has no corner {corner}")
    return found[corner]


# READ
def read_selection(table, vdd):
    """(cycle, bit, splits, strobe, window) of the opposite-background column with the least split at SAE."""
    cycles = split.read_cycles()
    if not cycles:
        raise PlotError("the split bench schedule holds no read")
    candidates = []
    for cycle in cycles:
        found = split.splits(table, vdd, cycle)
        for bit in pattern.OPPOSITE_COLUMNS:
            candidates.append((found[bit], cycle, bit, found))
    _, cycle, bit, found = min(candidates, key=lambda candidate: candidate[:3])
    strobe = split.strobe(table, vdd, cycle)
    start, stop = pattern.rise_ns(cycle) * 1e-9, strobe + 1.0e-9
    if not column(table, "time")[0] <= start or column(table, "time")[-1] < stop:
        raise PlotError("the run does not cover the read from CLK to 1 ns after SAE")
    return cycle, bit, found, strobe, (start, stop)


def draw_read(out, png):
    ended, _ = finished(out)
    folder = pick(run_folders(out, "bitline_split"), corner="fs")
    vdd, temp = conditions("fs")
    table = read_table(folder / "split.txt")
    _, bit, found, strobe, (start, stop) = read_selection(table, vdd)
    agree(found[bit] * 1e3, figure_at(out, "bitline_split", corner="fs"), AGREEMENT_MV, "the split in mV")

    time_ns = [moment * 1e9 for moment in column(table, "time")]
    shown = [index for index, moment in enumerate(time_ns) if start * 1e9 <= moment <= stop * 1e9]
    waves = {label: [column(table, name)[index] for index in shown] for label, name in
             (("RBL", f"rbl{bit}"), ("RBLB", f"rblb{bit}"), (f"RWLB (row {pattern.SPLIT_ROW})", "rwlb"), ("SAE", "sae"))}
    low_line = "RBLB" if pattern.split_state(pattern.SPLIT_ROW, bit) else "RBL"
    high_line = "RBL" if low_line == "RBLB" else "RBLB"
    high, low = (at(column(table, "time"), column(table, f"{name.lower()}{bit}"), strobe)
                 for name in (high_line, low_line))

    plt, axes = canvas()
    times = [time_ns[index] for index in shown]
    for label, wave in waves.items():
        axes.plot(times, wave, label=label, linewidth=1.2)
    axes.axvline(strobe * 1e9, color="grey", linestyle=":", linewidth=0.8)
    axes.annotate("", xy=(strobe * 1e9, low), xytext=(strobe * 1e9, high),
                  arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0})
    axes.plot([strobe * 1e9] * 2, [low, high], linestyle="none", marker="_", color="black", markersize=8,
              label=f"split at SAE {found[bit] * 1e3:.2f} mV")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(start * 1e9, stop * 1e9)
    axes.set_title(f"Read of column {bit}, opposite background, fs ({vdd:g} V, {temp:g} C), extracted slice",
                   fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    source(plt, f"bitline_split at fs, signoff sim ended {ended}")
    save(plt, png)
    return {"column": bit, "split_mv": round(found[bit] * 1e3, 2), "sae_ns": round(strobe * 1e9, 3)}


# BUTTERFLY
def square(forced_q, forced_qb):
    """(q, qb, side) of the lower left corner and side of the SNM square, in the smaller lobe.

    Along each line q - qb = c the two curves give w = q + qb, and the square with opposite corners on them
    has side |w1 - w2| / 2, as in the measurement's own SNM.
    """
    q_sweep, qb_response = forced_q
    qb_sweep, q_response = forced_qb
    c_first, w_first = q_sweep - qb_response, q_sweep + qb_response
    c_second, w_second = (q_response - qb_sweep)[::-1], (q_response + qb_sweep)[::-1]
    low, high = max(c_first[0], c_second[0]), min(c_first[-1], c_second[-1])
    c = numpy.union1d(c_first, c_second)
    c = c[(c >= low) & (c <= high)]
    difference = numpy.interp(c, c_first, w_first) - numpy.interp(c, c_second, w_second)
    sign = numpy.where(difference > snm.TOUCHING, 1, numpy.where(difference < -snm.TOUCHING, -1, 0))

    lobes = {}
    start = 0
    while start < len(sign):
        end = start
        while end + 1 < len(sign) and sign[end + 1] == sign[start]:
            end += 1
        if sign[start] != 0 and start > 0 and end < len(sign) - 1:
            index = start + int(numpy.abs(difference[start:end + 1]).argmax())
            if abs(difference[index]) / 2 > lobes.get(sign[start], (0, 0.0))[1]:
                lobes[sign[start]] = (index, abs(difference[index]) / 2)
        start = end + 1
    if len(lobes) != 2:
        raise PlotError("the curves do not form two lobes")
    index, side = min(lobes.values(), key=lambda lobe: lobe[1])
    lower = min(numpy.interp(c[index], c_first, w_first), numpy.interp(c[index], c_second, w_second))
    return (c[index] + lower) / 2, (lower - c[index]) / 2, side


def draw_butterfly(out, png):
    ended, _ = finished(out)
    folder = pick(run_folders(out, "hold_snm"), corner="sf", sample=BUTTERFLY_SAMPLE)
    vdd, temp = conditions("sf")
    forced_q = snm.read_curve(folder / snm.FORCED_Q_FILE)
    forced_qb = snm.read_curve(folder / snm.FORCED_QB_FILE)
    corner_q, corner_qb, side = square(forced_q, forced_qb)
    agree(side * 1e3, snm.hold_snm(forced_q, forced_qb) * 1e3, 1e-6, "the square's side in mV")
    agree(side * 1e3, figure_at(out, "hold_snm", corner="sf", sample=BUTTERFLY_SAMPLE), AGREEMENT_MV,
          "the hold SNM in mV")

    plt, axes = canvas()
    axes.plot(forced_q[0], forced_q[1], label="QB with Q forced", linewidth=1.2)
    axes.plot(forced_qb[1], forced_qb[0], label="Q with QB forced", linewidth=1.2)
    axes.add_patch(plt.Rectangle((corner_q, corner_qb), side, side, fill=False, edgecolor="black", linewidth=1.0,
                                 label=f"SNM {side * 1e3:.1f} mV"))
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_title(f"Hold butterfly, sf ({vdd:g} V, {temp:g} C), mismatch sample {BUTTERFLY_SAMPLE}, schematic cell",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.03, 1.0))
    source(plt, f"hold_snm at sf, sample {BUTTERFLY_SAMPLE} of 2, signoff sim ended {ended}")
    save(plt, png)
    return {"snm_mv": round(side * 1e3, 2)}


# OFFSET
# values.csv holds only the sigma that the row judges, so each sample's offset comes from its post.log.
def offsets(out):
    """Every sample's offset in mV, in sample order, for each of the samples 1 to 100 exactly once."""
    found = {}
    for where, folder in run_folders(out, "sense_offset"):
        if set(where) != {"corner", "sample"} or where["corner"] != "tt":
            raise PlotError(f"an offset run at {where}, not at a tt sample")
        log = folder / "post.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        printed = re.findall(r"^offset_mv = (\S+)$", log.read_text(), flags=re.M)
        if len(printed) != 1:
            raise PlotError(f"{log} prints offset_mv {len(printed)} times")
        try:
            found[where["sample"]] = float(printed[0])
        except ValueError:
            raise PlotError(f"{log}: '{printed[0]}' is not a number") from None
        if not math.isfinite(found[where["sample"]]):
            raise PlotError(f"{log}: '{printed[0]}' is not finite")
    if sorted(found) != list(range(1, OFFSET_SAMPLES + 1)):
        raise PlotError(f"{len(found)} samples, not samples 1 to {OFFSET_SAMPLES}")
    return [found[number] for number in sorted(found)]


def printed_sigma(out):
    rows = [(where, value) for where, value in raw_values(out, "sense_offset")
            if where == f"tt, sigma of {OFFSET_SAMPLES} samples"]
    if len(rows) != 1:
        raise PlotError(f"values.csv gives {len(rows)} offset sigmas over {OFFSET_SAMPLES} samples at tt, not one")
    return rows[0][1]


def draw_offset(out, png):
    ended, _ = finished(out)
    found = offsets(out)
    mean, sigma = statistics.mean(found), statistics.stdev(found)
    agree(sigma, printed_sigma(out), 1e-6, "the offset sigma in mV")
    vdd, temp = conditions("tt")

    plt, axes = canvas()
    edges = range(math.floor(min(found) / BIN_MV) * BIN_MV, math.ceil(max(found) / BIN_MV) * BIN_MV + 1, BIN_MV)
    axes.hist(found, bins=list(edges), color="tab:blue", edgecolor="white",
              label=f"{len(found)} samples, sigma {sigma:.2f} mV")
    axes.axvline(mean, color="black", linewidth=0.8, label=f"mean {mean:.2f} mV")
    axes.set_xlabel("Input offset (mV)")
    axes.set_ylabel(f"Samples per {BIN_MV} mV")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_title(f"Sense amplifier offset, tt ({vdd:g} V, {temp:g} C), {len(found)} mismatch samples, schematic",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    source(plt, f"sense_offset at tt, {len(found)} samples, signoff sim ended {ended}")
    save(plt, png)
    return {"mean_mv": round(mean, 2), "sigma_mv": round(sigma, 2), "least_mv": min(found), "greatest_mv": max(found)}


# ACCESS
def access_grid(out):
    """{(temp, vdd): ns} of the slowest DOUT edge at every point of the sweep, from each run's waveforms."""
    grid = {}
    for found, folder in run_folders(out, "read_access"):
        if set(found) != {"corner", "temp", "vdd"} or found["corner"] != "ss":
            raise PlotError(f"a read_access run at {found}, outside the sweep")
        key = (found["temp"], found["vdd"])
        table = read_table(folder / "access.txt")
        _, seconds = access.worst(access.access_times(table, found["vdd"]))
        grid[key] = seconds * 1e9
        agree(grid[key], figure_at(out, "read_access", **found), AGREEMENT_NS, f"the access in ns at {found}")
    wanted = {(float(temp), float(vdd)) for temp in ACCESS_TEMPERATURES for vdd in ACCESS_SUPPLIES}
    if set(grid) != wanted:
        raise PlotError(f"runs missing at {sorted(wanted - set(grid))}, extra at {sorted(set(grid) - wanted)}")
    return grid


def draw_access(out, png):
    ended, _ = finished(out)
    grid = access_grid(out)

    plt, axes = canvas()
    for temp in ACCESS_TEMPERATURES:
        axes.plot(ACCESS_SUPPLIES, [grid[(float(temp), vdd)] for vdd in ACCESS_SUPPLIES], marker="o",
                  linewidth=1.2, label=f"{temp} C")
    axes.axhline(ACCESS_LIMIT_NS, color="tab:red", linestyle="--", linewidth=1.0, label="limit 5 ns")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK to valid DOUT (ns)")
    axes.set_xticks(ACCESS_SUPPLIES)
    axes.set_ylim(0, 5.5)
    axes.set_title("Read access against VDD, far word, ss, extracted slice", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    source(plt, f"read_access at ss, 3 supplies x 3 temperatures, signoff sim ended {ended}")
    save(plt, png)
    return {f"{temp:g} C, {vdd:g} V": round(ns, 3) for (temp, vdd), ns in sorted(grid.items())}


# FAILURE RATE
def model_table(path):
    """{corner: [(vdd, failure rate per bit)]} in supply order, and the end times of the runs if given."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(rows) < 3:
        raise PlotError(f"{path} holds no table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    for name in ("corner", "vdd", "fail_rate_per_bit"):
        if name not in header:
            raise PlotError(f"{path} has no column {name}")
    found, ended = {}, []
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != len(header):
            raise PlotError(f"{path}: '{row}' has {len(cells)} cells under {len(header)} columns")
        entry = dict(zip(header, cells))
        try:
            vdd, rate = float(entry["vdd"]), float(entry["fail_rate_per_bit"])
        except ValueError:
            raise PlotError(f"{path}: no figure in '{row}'") from None
        if not rate > 0 or not math.isfinite(rate):
            raise PlotError(f"{path}: a failure rate of {entry['fail_rate_per_bit']} has no place on a log axis")
        found.setdefault(entry["corner"], []).append((vdd, rate))
        if entry.get("ended"):
            ended.append(entry["ended"])
    missing = [corner for corner in FAIL_RATE_CORNERS if len(found.get(corner, [])) < 2]
    if missing:
        raise PlotError(f"{path} has fewer than two supplies at {', '.join(missing)}")
    for corner, points in found.items():
        if len({vdd for vdd, _ in points}) != len(points):
            raise PlotError(f"{path} gives one supply twice at {corner}")
        points.sort()
    return found, sorted(ended)


def draw_fail_rate(path, png):
    found, ended = model_table(path)
    span = "run times not given"
    if ended:
        first, last = ended[0], ended[-1]
        if first[:10] == last[:10]:
            last = last[11:]
        span = f"ended {first.removesuffix(' UTC')} to {last}" if first != ended[-1] else f"ended {first}"

    plt, axes = canvas()
    for corner in FAIL_RATE_CORNERS:
        axes.semilogy([vdd for vdd, _ in found[corner]], [rate for _, rate in found[corner]], marker="o",
                      linewidth=1.2, label=f"{corner}, {conditions(corner)[1]:g} C")
    axes.axhline(FAIL_RATE_LIMIT, color="tab:red", linestyle="--", linewidth=1.0, label="stretch limit 1e-6")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Read failures per bit")
    rates = [rate for points in found.values() for _, rate in points]
    axes.set_ylim(min(rates) / 10, max(rates + [FAIL_RATE_LIMIT]) * 10)
    axes.set_xticks(sorted({vdd for points in found.values() for vdd, _ in points}))
    axes.set_title("Read failure rate, ss, fs and sf, model of schematic blocks and extracted slice", fontsize=9.5)
    axes.legend(fontsize=8, loc="lower left")
    source(plt, f"model bench at ss, fs and sf, {len(rates)} signoff sim runs {span}")
    save(plt, png)
    return {corner: [(vdd, f"{rate:.3g}") for vdd, rate in found[corner]] for corner in FAIL_RATE_CORNERS}


# DRAWING
def canvas():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcdefaults()
    _, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plt, axes


def source(plt, text):
    plt.gcf().text(0.01, 0.01, f"{text}; doc/plots.py (make plots)", fontsize=7, color="dimgrey")
    plt.tight_layout(rect=(0, 0.04, 1, 1))


def save(plt, png):
    """Written beside the PNG first and then moved over it, so a failure leaves no partial file."""
    png = Path(png)
    partial = png.with_name(png.name + ".partial")
    plt.savefig(partial, dpi=DPI, format="png", metadata={"Software": None})
    plt.close("all")
    if partial.stat().st_size > LARGEST_PNG:
        partial.unlink()
        raise PlotError(f"{png.name} would take more than {LARGEST_PNG} bytes")
    os.replace(partial, png)


DRAW = {
    "read": lambda: draw_read(OUT / "read", DOC / "curve_read.png"),
    "butterfly": lambda: draw_butterfly(OUT / "butterfly", DOC / "curve_butterfly.png"),
    "offset": lambda: draw_offset(OUT / "offset", DOC / "curve_offset.png"),
    "access": lambda: draw_access(OUT / "access", DOC / "curve_access.png"),
    "fail_rate": lambda: draw_fail_rate(MODEL_TABLE, DOC / "curve_fail_rate.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff sim runs, into doc/curve_*.png.")
    parser.add_argument("curves", nargs="*", metavar="CURVE", help=f"some of {', '.join(CURVES)}; all by default")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--collect", action="store_true", help="run nothing, draw from the runs kept in build/plots")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.curves if name not in CURVES]
    if unknown:
        parser.error(f"no curve {', '.join(unknown)}")

    failed = []
    for name in arguments.curves or CURVES:
        if name in RUNS and not arguments.collect:
            print(f"{name}: {' '.join(command_of(RUNS[name], arguments.jobs))}", flush=True)
            simulate(name, arguments.jobs)
        try:
            figures = DRAW[name]()
        except FAILURES as error:
            print(f"curve_{name}.png not drawn: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        print(f"curve_{name}.png: " + ", ".join(f"{key} {value}" for key, value in figures.items()), flush=True)
    if failed:
        print(f"not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
