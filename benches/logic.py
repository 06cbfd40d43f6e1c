#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  logic bench: every bench of the logic in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import fcode  # noqa: E402

RTL = [ROOT / "rtl/trim_search.sv", ROOT / "rtl/lahqo_ctrl.sv"]
FCODE = ROOT / "model/fcode.csv"

# bench name (its top module), testbench file, figures it prints
BENCHES = [
    ("trim_search_tb", ROOT / "tb/trim_search_tb.sv", ("failures",)),
    ("logic_reset_tb", ROOT / "tb/logic_reset_tb.sv", ("failures", "reset_unknown")),
]

# cocotb bench around the model: test module in tb/, top module
COCOTB = ("lahqo_ctrl_cocotb", "lahqo_ctrl")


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


def run_cocotb(folder, table):
    """Build and run the cocotb bench on the frequency table; its failed checks."""
    module, top = COCOTB
    try:
        fcode.read(table)
    except fcode.FcodeError as error:
        raise LogicError(f"{module}: {error}") from None
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise LogicError("cocotb is not installed: pip install -r requirements.txt") from None

    # The runner lays the caller's environment over extra_env, so the table goes in os.environ.
    # It exits on a simulator that fails, so SystemExit is caught with the rest.
    os.environ["LAHQO_FCODE"] = str(table)
    work = folder / module
    log = work / f"{module}.log"
    try:
        runner = get_runner("icarus")
        runner.build(sources=RTL, hdl_toplevel=top, build_dir=work, always=True, log_file=work / "build.log")
        results = runner.test(test_module=module, hdl_toplevel=top, build_dir=work, seed=1, log_file=log)
        tests, failed = get_results(results)
        text = log.read_text()
    except (Exception, SystemExit) as error:
        raise LogicError(f"{module} does not run: {error}") from None

    count = summary(text, "failures")
    if failed and not count:
        raise LogicError(f"{module}: {failed} of {tests} tests failed, yet no failed check was counted")
    for line in text.splitlines():
        if line.startswith("MISS ") or "trim time" in line:
            print(f"{module}: {line}", file=sys.stderr)
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = Path(os.environ.get("LAHQO_FCODE") or FCODE).resolve()
    totals = {"failures": 0, "reset_unknown": 0}
    try:
        for name, testbench, figures in BENCHES:
            text = run(name, testbench, folder)
            for figure in figures:
                count = summary(text, figure)
                print(f"{name}.{figure} = {count}", file=sys.stderr)
                totals[figure] += count

        count = run_cocotb(folder, table)
        print(f"{COCOTB[0]}.failures = {count}", file=sys.stderr)
        totals["failures"] += count
    except LogicError as error:
        sys.exit(f"logic.py: {error}")
    for figure, count in totals.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    main()
