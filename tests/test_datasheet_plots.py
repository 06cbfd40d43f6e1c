# ----------------------------------------------------------------------------
# test_datasheet_plots.py  tests of the datasheet plots' readers
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools/datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_run(folder, lines, trim_log="code = 63\nf_mhz = 4.98\n"):
    (folder / "spec/trim/tt").mkdir(parents=True)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    (folder / "spec/trim/tt/command.log").write_text(trim_log)
    return folder


# ---- A sound run ----

def test_points_in_code_order_of_their_rows(tmp_path):
    run = write_run(tmp_path, ["range_high,tt,8.2,MHz,extracted", "range_low,tt,3.2,MHz,extracted",
                               "f_trim,tt,4.98,MHz,extracted"])
    points = plots.transistor_points(run, plots.values(run), "tt")
    assert points == [(0, 3.2), (255, 8.2), (63, 4.98)]


def test_samples_sorted_by_number_and_missing_counted(tmp_path):
    for number, text in ((10, "phase_err_deg = 1.5\n"), (2, "phase_err_deg = 0.9\n"), (3, "wave.py: not settled\n")):
        folder = tmp_path / f"spec/phase/tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    assert plots.sampled(tmp_path, "phase", "phase_err_deg") == ([(2, 0.9), (10, 1.5)], 1)


def test_no_samples_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no mismatch samples"):
        plots.sampled(tmp_path, "phase", "phase_err_deg")


def test_last_printed_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 128\ncode = 63\n")
    assert plots.printed(log, "code") == 63


# ---- Inputs that must fail ----

def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.values(tmp_path)


def test_garbled_value_fails(tmp_path):
    run = write_run(tmp_path, ["f_trim,tt,fast,MHz,extracted"])
    with pytest.raises(plots.PlotError, match="unreadable row"):
        plots.values(run)


def test_corner_without_points_fails(tmp_path):
    run = write_run(tmp_path, ["f_trim,tt,4.98,MHz,extracted"])
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.transistor_points(run, plots.values(run), "ss_hot")


def test_trim_log_without_code_fails(tmp_path):
    run = write_run(tmp_path, ["f_trim,tt,4.98,MHz,extracted"], trim_log="f_mhz = 4.98\n")
    with pytest.raises(plots.PlotError, match="no code"):
        plots.transistor_points(run, plots.values(run), "tt")
