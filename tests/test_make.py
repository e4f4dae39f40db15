import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAW = "layout/luzel_column.py"

# Each target that runs a macro bench, and the recipe line that starts its runs.
SIMULATING = {
    "sim": "signoff sim",
    "bench": "signoff sim",
    "test": "signoff run",
    "signoff": "signoff run",
    "crossings": "benches/sweeps.py",
    "timestep": "benches/sweeps.py",
    "read-mismatch": "benches/sweeps.py",
    "model-sweep": "model.sweep",
    "timing": "benches/timing.py",
    "plots": "doc/plots.py",
    "margin": "signoff sim",
    "supply-split": "signoff sim",
    "supply-split-extracted": "signoff sim",
    "supply-split-drivers": "signoff sim",
    "edge-coupling": "signoff sim",
}


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    """The tracked files alone, as a fresh clone has them, with no build folder."""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert listing.returncode == 0, f"git ls-files failed: {listing.stderr}"
    copy = tmp_path_factory.mktemp("clone")
    for name in filter(None, listing.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    assert not (copy / "build").exists()
    return copy


def planned(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first_line(lines, text):
    return next((number for number, line in enumerate(lines) if text in line), None)


@pytest.mark.parametrize("target", sorted(SIMULATING))
def test_target_draws_slice_before_simulating(clean_copy, target):
    lines = planned(clean_copy, target)
    start = first_line(lines, SIMULATING[target])
    draw = first_line(lines, DRAW)
    assert start is not None, f"make {target} no longer runs {SIMULATING[target]}"
    assert draw is not None and draw < start, f"make {target} simulates before it draws the slice"


@pytest.mark.parametrize("target", ["sim", "bench", "crossings", "timestep", "read-mismatch"])
def test_target_checks_generated_files_before_simulating(clean_copy, target):
    lines = planned(clean_copy, target)
    assert first_line(lines, "cells/make_array.py") < first_line(lines, SIMULATING[target])


def test_every_signoff_recipe_is_listed():
    # A new target that calls signoff sim must be added above.
    targets, current = set(), None
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line and not line[0].isspace() and not line.startswith("#") and ":" in line \
                and "=" not in line.split(":")[0]:
            current = line.split(":")[0].split()
        elif line.startswith("\t") and current and "signoff sim" in line:
            targets.update(current)
    assert targets and targets <= set(SIMULATING)
