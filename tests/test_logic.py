# ----------------------------------------------------------------------------
# test_logic.py  tests of the logic bench and its summaries
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

sys.path.insert(0, str(ROOT / "tests"))
from test_fcode import write_table  # noqa: E402


# ---- Summary lines of recorded bench output ----

def test_passing_benches():
    assert logic.summary((CASES / "trim_search_tb.log").read_text(), "failures") == 0
    reset = (CASES / "logic_reset_tb.log").read_text()
    assert logic.summary(reset, "failures") == 0
    assert logic.summary(reset, "reset_unknown") == 0


def test_rising_edges_only_fails_nine_checks():
    assert logic.summary((CASES / "trim_search_tb_rising_only.log").read_text(), "failures") == 9


def test_search_busy_left_out_of_reset():
    text = (CASES / "logic_reset_tb_busy_unset.log").read_text()
    assert logic.summary(text, "reset_unknown") == 1
    assert logic.summary(text, "failures") == 92


def test_control_en_left_out_of_reset():
    text = (CASES / "logic_reset_tb_en_unset.log").read_text()
    assert logic.summary(text, "reset_unknown") == 1
    assert logic.summary(text, "failures") == 14


def test_cocotb_bench():
    assert logic.summary((CASES / "lahqo_ctrl_cocotb.log").read_text(), "failures") == 0
    assert logic.summary((CASES / "lahqo_ctrl_cocotb_wrong_side.log").read_text(), "failures") == 10


def test_names_are_not_confused():
    text = "reset_unknown = 4\nfailures = 2\n"
    assert logic.summary(text, "failures") == 2
    assert logic.summary(text, "reset_unknown") == 4


# ---- Output that must fail ----

def test_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="no 'failures"):
        logic.summary("typical: code 80\n", "failures")


def test_cut_log_fails():
    text = (CASES / "trim_search_tb.log").read_text()
    with pytest.raises(logic.LogicError):
        logic.summary(text[: text.index("failures")], "failures")


def test_garbled_count_fails():
    for line in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures = \n"):
        with pytest.raises(logic.LogicError, match="not a count"):
            logic.summary(line, "failures")


def test_two_summaries_fail():
    with pytest.raises(logic.LogicError, match="2 'failures"):
        logic.summary("failures = 0\nfailures = 3\n", "failures")


# ---- The bench itself ----

def run_bench(folder, benches=None, table=None):
    table = table or write_table(folder / "fcode.csv")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), LAHQO_FCODE=str(table))
    if benches is None:
        command = [sys.executable, str(ROOT / "benches/logic.py")]
    else:
        # The same main() over another bench list
        command = [sys.executable, "-c",
                   "import importlib.util, sys; "
                   f"spec = importlib.util.spec_from_file_location('logic', {str(ROOT / 'benches/logic.py')!r}); "
                   "logic = importlib.util.module_from_spec(spec); spec.loader.exec_module(logic); "
                   f"logic.BENCHES = {benches!r}; logic.main()"]
    done = subprocess.run(command, capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout, done.stderr


def test_bench_prints_both_figures(tmp_path):
    code, out, err = run_bench(tmp_path)
    assert code == 0, err
    assert out.splitlines() == ["failures = 0", "reset_unknown = 0"]


def test_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"failures = 0\") end endmodule\n")
    code, out, err = run_bench(tmp_path, [("broken_tb", str(broken), ("failures",))])
    assert code != 0 and not out and "does not compile" in err


def test_bench_without_summary_fails(tmp_path):
    quiet = tmp_path / "quiet_tb.sv"
    quiet.write_text("module quiet_tb; initial $display(\"nothing\"); endmodule\n")
    code, out, err = run_bench(tmp_path, [("quiet_tb", str(quiet), ("failures",))])
    assert code != 0 and not out and "no 'failures" in err


def test_bench_without_a_table_fails(tmp_path):
    code, out, err = run_bench(tmp_path, table=tmp_path / "none.csv")
    assert code != 0 and not out and "cannot read" in err


def test_bench_with_a_garbled_table_fails(tmp_path):
    code, out, err = run_bench(tmp_path, table=CASES / "fcode_garbled.csv")
    assert code != 0 and not out and "not a number" in err


def test_cocotb_bench_that_does_not_load_fails(tmp_path, monkeypatch):
    table = write_table(tmp_path / "fcode.csv")
    monkeypatch.setattr(logic, "COCOTB", ("no_such_bench", "lahqo_ctrl"))
    monkeypatch.setenv("LAHQO_FCODE", str(table))
    with pytest.raises(logic.LogicError, match="no_such_bench does not run"):
        logic.run_cocotb(tmp_path, table)


def test_cocotb_test_failed_without_a_count_fails(tmp_path, monkeypatch):
    (tmp_path / "silent_bench.py").write_text(
        "import cocotb\n\n"
        "@cocotb.test()\nasync def broken(dut):\n    assert False\n\n"
        "@cocotb.test()\nasync def summary(dut):\n    print('failures = 0', flush=True)\n")
    table = write_table(tmp_path / "fcode.csv")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setattr(logic, "COCOTB", ("silent_bench", "lahqo_ctrl"))
    monkeypatch.setenv("LAHQO_FCODE", str(table))
    # The runner exits on a failed test only under pytest; the bench runs without it.
    monkeypatch.delenv("PYTEST_CURRENT_TEST")
    with pytest.raises(logic.LogicError, match="1 of 2 tests failed, yet no failed check"):
        logic.run_cocotb(tmp_path, table)


def test_bench_in_a_relative_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR="out", LAHQO_FCODE=str(write_table(tmp_path / "fcode.csv")))
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "reset_unknown = 0"]
