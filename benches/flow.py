#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  flow bench: the stock OpenROAD flow on the logic
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"

# Flow folders under the work folder, as ORFS names them for this design
DESIGN_PATH = Path("sky130hd/logic/base")
FLOW_FOLDERS = ("results", "logs", "reports", "objects")

# Liberty process of each corner, to catch a swapped pair in the configuration
CORNERS = {"slow": "ss", "fast": "ff"}

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CELL_METRIC = "finish__design__instance__count__stdcell"


class FlowError(Exception):
    """A flow step that fails, or a report that cannot be read; the message names the cause."""


# ---- Reports ----

def metrics(text, names, source):
    """Non-negative integer metrics of one of the flow's JSON metric files."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{source} holds no metrics")
    values = {}
    for name in names:
        if name not in data:
            raise FlowError(f"{source} has no {name}")
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{source}: {name} = {value!r} is not a count")
        values[name] = value
    return values


def slacks(text, corner):
    """Worst setup and hold slack in ns of one corner's slack report."""
    named = re.findall(r"(?m)^corner (\S+)$", text)
    if named != [corner]:
        raise FlowError(f"the {corner} slack report names corners {named}")
    libraries = re.findall(r"(?m)^liberty (\S+)$", text)
    if not libraries:
        raise FlowError(f"the {corner} slack report names no Liberty")
    for library in libraries:
        if f"__{CORNERS[corner]}_" not in library:
            raise FlowError(f"the {corner} corner was timed with {library}")

    worst = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"(?m)^worst slack {kind} (.*)$", text)
        if len(found) != 1:
            raise FlowError(f"the {corner} slack report has {len(found)} 'worst slack {kind}' lines")
        try:
            value = float(found[0])
        except ValueError:
            value = float("nan")
        if not abs(value) < 1e6:
            raise FlowError(f"the {corner} {check} slack reads '{found[0].strip()}'")
        worst[check] = value
    return worst


# ---- Flow ----

def make(folder, targets, log, **variables):
    """One call of the stock flow's Makefile in folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", *targets,
               *(f"{name}={value}" for name, value in variables.items())]
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(['make', *targets])} failed with exit code {done.returncode} (see {folder / log})")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    try:
        make(folder, [], "flow.log")
        for corner in CORNERS:
            make(folder, ["run"], f"slack_{corner}.log", RUN_SCRIPT=SLACK_SCRIPT,
                 RUN_LOG_NAME_STEM=f"7_slack_{corner}", SLACK_CORNER=corner)

        logs = folder / "logs" / DESIGN_PATH
        reports = folder / "reports" / DESIGN_PATH
        route = metrics(read(logs / "5_2_route.json"), ROUTE_METRICS, "5_2_route.json")
        cells = metrics(read(logs / "6_report.json"), [CELL_METRIC], "6_report.json")[CELL_METRIC]
        worst = {corner: slacks(read(reports / f"7_slack_{corner}.rpt"), corner) for corner in CORNERS}
    except FlowError as error:
        sys.exit(f"flow.py: {error}")

    drc, antenna = (route[name] for name in ROUTE_METRICS)
    print(f"flow.py: {drc} routing DRC errors, {antenna} nets with antenna violations", file=sys.stderr)
    print(f"violations = {drc + antenna}")
    for corner, values in worst.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    main()
