"""Runs a measurement's post step as signoff does: python3 -m measure.NAME in the project root, with the run
folder in SIGNOFF_DIR and, where given, the corner's supply in SIGNOFF_VDD."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(name, folder, vdd=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "-m", f"measure.{name}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
