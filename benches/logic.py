#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  logic bench: the trim search's benches in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl/trim_search.sv", ROOT / "rtl/lahqo_ctrl.sv"]

# bench name (its top module), testbench file, figures it prints
BENCHES = [
    ("trim_search_tb", ROOT / "tb/trim_search_tb.sv", ("failures",)),
    ("logic_reset_tb", ROOT / "tb/logic_reset_tb.sv", ("failures", "reset_unknown")),
]


class LogicError(Exception):
    """A bench that cannot run or prints no summary."""


def summary(text, name):
    """The integer on the one line 'name = N' of a bench's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if not found:
        raise LogicError(f"no '{name} = N' line in the output")
    if len(found) > 1:
        raise LogicError(f"{len(found)} '{name} = N' lines in the output")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"'{name} = {found[0].strip()}' is not a count")
    return int(found[0])


def run(name, testbench, folder):
    """Compile and run one bench; its output text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image),
                            *map(str, RTL), str(testbench)], capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicError(f"{name} does not compile: {built.stderr.strip()[:300]}")

    # $fatal ends vvp with a non-zero code after the summary, so the summary decides.
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "reset_unknown": 0}
    try:
        for name, testbench, figures in BENCHES:
            text = run(name, testbench, folder)
            for figure in figures:
                count = summary(text, figure)
                print(f"{name}.{figure} = {count}", file=sys.stderr)
                totals[figure] += count
    except LogicError as error:
        sys.exit(f"logic.py: {error}")
    for figure, count in totals.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    main()
