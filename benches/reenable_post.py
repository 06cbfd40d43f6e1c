#!/usr/bin/env python3
"""Post of the re-enable bench (design review R5): t90 and overshoot of the power-up start
(enable at 1 us, record to 37 us) and of the re-enable start (enable at 40 us), each by
tools/wave.py, and their differences. Exits non-zero when either start cannot be measured."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
record = Path(os.environ["SIGNOFF_DIR"]) / "reenable.txt"


def start(*window):
    done = subprocess.run([sys.executable, str(ROOT / "tools/wave.py"), str(record), "--a", "i(vio1)", *window,
                           "--only", "t90_us,overshoot_pct,amp_ua"], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"reenable_post.py: {done.stderr.strip()}")
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in done.stdout.splitlines())}


first = start("--from", "1e-6", "--to", "37e-6")
second = start("--from", "40e-6", "--end", "76e-6")
print(f"t90_first_us = {first['t90_us']:.6g}")
print(f"overshoot_first_pct = {first['overshoot_pct']:.6g}")
print(f"t90_us = {second['t90_us']:.6g}")
print(f"overshoot_pct = {second['overshoot_pct']:.6g}")
print(f"amp_ua = {second['amp_ua']:.6g}")
print(f"dt90_us = {second['t90_us'] - first['t90_us']:.6g}")
print(f"dovershoot_pct = {second['overshoot_pct'] - first['overshoot_pct']:.6g}")
