#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reenable_post.py  re-enable start against the power-up start
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Windows of the two starts in reenable.txt (enable at 1 us, disable at 37 us, enable at 40 us)
FIRST  = ("--from", "1e-6", "--to", "37e-6")
SECOND = ("--from", "40e-6", "--end", "76e-6")
WANTED = ("t90_us", "overshoot_pct", "amp_ua")


class PostError(Exception):
    """A start that cannot be measured; the message names the cause."""


def start(record, window):
    """t90, overshoot and amplitude of one start, by tools/wave.py."""
    done = subprocess.run([sys.executable, str(ROOT / "tools/wave.py"), str(record), "--a", "i(vio1)", *window,
                           "--only", ",".join(WANTED)], capture_output=True, text=True)
    if done.returncode != 0:
        raise PostError(done.stderr.strip() or f"wave.py exited with {done.returncode}")
    figures = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    missing = [name for name in WANTED if name not in figures]
    if missing:
        raise PostError(f"wave.py gave no {', '.join(missing)}")
    return figures


def compare(first, second):
    """The second start's figures and its differences from the first."""
    return {
        "t90_first_us":        first["t90_us"],
        "overshoot_first_pct": first["overshoot_pct"],
        "t90_us":              second["t90_us"],
        "overshoot_pct":       second["overshoot_pct"],
        "amp_ua":              second["amp_ua"],
        "dt90_us":             second["t90_us"] - first["t90_us"],
        "dovershoot_pct":      second["overshoot_pct"] - first["overshoot_pct"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("reenable_post.py: $SIGNOFF_DIR is not set: run it through 'signoff sim' or 'signoff run'")
    record = Path(folder) / "reenable.txt"
    try:
        figures = compare(start(record, FIRST), start(record, SECOND))
    except PostError as error:
        sys.exit(f"reenable_post.py: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
