#!/usr/bin/env python3
"""Watches the processes that run in build/ during CI and prints their CPU time by bench, with peak memory:
the machine's memory in use, and the resident memory of the watched processes alone, which other work on
the machine does not change.

    usage.py watch FILE   samples until it is stopped, writing FILE as it goes
    usage.py report FILE  prints the table
"""

import json
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = str(ROOT / "build") + "/"
TICK = os.sysconf("SC_CLK_TCK")
PERIOD_S = 0.25


def memory_used_mb():
    fields = dict(line.split(":", 1) for line in Path("/proc/meminfo").read_text().splitlines())
    return (int(fields["MemTotal"].split()[0]) - int(fields["MemAvailable"].split()[0])) / 1024


PAGE_KB = os.sysconf("SC_PAGE_SIZE") / 1024


def sample(processes):
    """Adds each watched process's CPU seconds to processes and returns their resident memory in MB."""
    resident_kb = 0.0
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            if not folder.startswith(BUILD):
                continue
            stat = Path(f"/proc/{entry.name}/stat").read_text()
            start = int(stat.rsplit(")", 1)[1].split()[19])
            fields = stat.rsplit(")", 1)[1].split()
            seconds = (int(fields[11]) + int(fields[12])) / TICK
            resident_kb += int(Path(f"/proc/{entry.name}/statm").read_text().split()[1]) * PAGE_KB
        except (OSError, IndexError, ValueError):
            continue
        key = f"{entry.name}:{start}"
        processes[key] = [folder[len(BUILD):], max(seconds, processes.get(key, ["", 0])[1])]
    return resident_kb / 1024


def watch(path):
    state = {"baseline_mb": memory_used_mb(), "peak_mb": 0.0, "peak_resident_mb": 0.0, "processes": {}, "started": time.time()}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    last_write = 0
    while not stop:
        resident = sample(state["processes"])
        state["peak_resident_mb"] = max(state["peak_resident_mb"], resident)
        state["peak_mb"] = max(state["peak_mb"], memory_used_mb())
        if time.time() - last_write > 10:
            Path(path).write_text(json.dumps(state))
            last_write = time.time()
        time.sleep(PERIOD_S)
    state["ended"] = time.time()
    Path(path).write_text(json.dumps(state))


def bench_of(folder):
    """The bench (or check) that a run folder belongs to, from signoff's layout of build/."""
    parts = folder.split("/")
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        owner = "faults: " if "faults" in parts else ""
        return owner + parts[parts.index("spec") + 1]
    if "faults" in parts and parts.index("faults") + 1 < len(parts):
        return "faults: " + parts[parts.index("faults") + 1]
    return "/".join(parts[:3])


def report(path):
    state = json.loads(Path(path).read_text())
    totals, counts = defaultdict(float), defaultdict(int)
    for folder, seconds in state["processes"].values():
        totals[bench_of(folder)] += seconds
        counts[bench_of(folder)] += 1
    print(f"{'where':<48} {'processes':>9} {'CPU min':>8}")
    for name in sorted(totals, key=totals.get, reverse=True):
        print(f"{name:<48} {counts[name]:>9} {totals[name] / 60:>8.1f}")
    print(f"{'sampled in all':<48} {sum(counts.values()):>9} {sum(totals.values()) / 60:>8.1f}")
    print(f"peak memory in use above the start: {(state['peak_mb'] - state['baseline_mb']) / 1024:.1f} GiB "
          f"(peak {state['peak_mb'] / 1024:.1f} GiB)")
    print(f"peak resident memory of the watched processes together: {state['peak_resident_mb'] / 1024:.1f} GiB")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("watch", "report"):
        sys.exit(__doc__)
    (watch if sys.argv[1] == "watch" else report)(sys.argv[2])
