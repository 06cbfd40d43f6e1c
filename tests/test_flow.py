# ----------------------------------------------------------------------------
# test_flow.py  tests of the flow bench's report reading
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ---- Slack reports ----

def test_slow_corner():
    assert flow.slacks(case("slack_slow.rpt"), "slow") == {"setup": 16.6834, "hold": 0.6869}


def test_fast_corner():
    assert flow.slacks(case("slack_fast.rpt"), "fast") == {"setup": 18.9437, "hold": 0.2108}


def test_negative_slack_reads_negative():
    # The same routed database timed against a 4 ns clock, with -1.5 ns of minimum input delay on start
    assert flow.slacks(case("slack_slow_4ns.rpt"), "slow") == {"setup": -3.0431, "hold": -1.0278}


def test_setup_and_hold_are_not_swapped():
    text = "corner fast\nliberty sky130_fd_sc_hd__ff_n40C_1v95.lib\nworst slack min 0.3\nworst slack max 12.5\n"
    assert flow.slacks(text, "fast") == {"setup": 12.5, "hold": 0.3}


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="names corners \\['fast'\\]"):
        flow.slacks(case("slack_fast.rpt"), "slow")
    with pytest.raises(flow.FlowError, match="names corners \\['slow'\\]"):
        flow.slacks(case("slack_slow.rpt"), "fast")


def test_liberty_of_the_other_corner_fails():
    text = case("slack_slow.rpt").replace("corner slow", "corner fast")
    with pytest.raises(flow.FlowError, match="fast corner was timed with sky130_fd_sc_hd__ss_100C_1v60.lib"):
        flow.slacks(text, "fast")


# ---- Slack reports that must fail ----

def test_missing_hold_line_fails():
    text = case("slack_slow.rpt").replace("worst slack min", "worst slack")
    with pytest.raises(flow.FlowError, match="0 'worst slack min' lines"):
        flow.slacks(text, "slow")


def test_cut_report_fails():
    text = case("slack_fast.rpt")
    with pytest.raises(flow.FlowError, match="'worst slack max'"):
        flow.slacks(text[: text.index("worst slack max")], "fast")


def test_garbled_slack_fails():
    for value in ("INF", "-INF", "nan", "abc", "", "1e9"):
        text = case("slack_fast.rpt").replace("worst slack max 18.9437", f"worst slack max {value}")
        with pytest.raises(flow.FlowError, match="fast setup slack reads"):
            flow.slacks(text, "fast")


def test_two_worst_lines_fail():
    text = case("slack_slow.rpt") + "worst slack min -0.5\n"
    with pytest.raises(flow.FlowError, match="2 'worst slack min' lines"):
        flow.slacks(text, "slow")


def test_report_without_liberty_fails():
    text = "\n".join(line for line in case("slack_slow.rpt").splitlines() if not line.startswith("liberty"))
    with pytest.raises(flow.FlowError, match="names no Liberty"):
        flow.slacks(text, "slow")


# ---- Route and cell metrics ----

def test_clean_route():
    assert flow.metrics(case("route.json"), flow.ROUTE_METRICS, "route.json") == {
        "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def test_route_with_violations():
    data = json.loads(case("route.json"))
    data["detailedroute__route__drc_errors"] = 3
    data["detailedroute__antenna__violating__nets"] = 2
    values = flow.metrics(json.dumps(data), flow.ROUTE_METRICS, "route.json")
    assert [values[name] for name in flow.ROUTE_METRICS] == [3, 2]


def test_cell_count():
    assert flow.metrics(case("report.json"), [flow.CELL_METRIC], "report.json") == {flow.CELL_METRIC: 314}


def test_missing_metric_fails():
    data = json.loads(case("route.json"))
    del data["detailedroute__antenna__violating__nets"]
    with pytest.raises(flow.FlowError, match="no detailedroute__antenna__violating__nets"):
        flow.metrics(json.dumps(data), flow.ROUTE_METRICS, "route.json")


def test_garbled_metric_fails():
    for value in (-1, 2.5, "0", None, True):
        data = json.loads(case("route.json"))
        data["detailedroute__route__drc_errors"] = value
        with pytest.raises(flow.FlowError, match="is not a count"):
            flow.metrics(json.dumps(data), flow.ROUTE_METRICS, "route.json")


def test_cut_metrics_fail():
    text = case("route.json")
    with pytest.raises(flow.FlowError, match="is not JSON"):
        flow.metrics(text[: len(text) // 2], flow.ROUTE_METRICS, "route.json")
    with pytest.raises(flow.FlowError, match="holds no metrics"):
        flow.metrics("[]", flow.ROUTE_METRICS, "route.json")


# ---- The bench with a flow that cannot run ----

# Each case: the stand-in flow's Makefile (None for no flow at all), and the cause named
BROKEN_FLOWS = [
    (None, "FLOW_HOME does not name"),
    ("all:\n\texit 3\n", "make failed with exit code 2"),
    ("all:\n\ttrue\nrun:\n\ttrue\n", "5_2_route.json is missing"),
]


@pytest.mark.parametrize("makefile, cause", BROKEN_FLOWS)
def test_broken_flow_fails_without_figures(tmp_path, makefile, cause):
    if makefile is not None:
        (tmp_path / "Makefile").write_text(makefile)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches/flow.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert cause in done.stderr
    assert done.stdout == ""
