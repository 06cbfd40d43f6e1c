# ----------------------------------------------------------------------------
# test_trim.py  tests of the trim bench's choice and parsing
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/trim"

spec = importlib.util.spec_from_file_location("trim", ROOT / "benches/trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


# ---- Choice of the code nearest 5 MHz ----

def test_nearest_takes_the_chosen_code():
    assert trim.nearest({69: 4.95, 70: 5.02, 71: 5.09}) == 70


def test_nearest_takes_either_neighbour():
    assert trim.nearest({69: 4.99, 70: 5.05, 71: 5.12}) == 69
    assert trim.nearest({69: 4.90, 70: 4.96, 71: 5.005}) == 71
    assert trim.nearest({71: 5.005, 70: 4.96, 69: 4.90}) == 71


def test_nearest_weighs_both_sides_alike():
    # A signed error would take the lower code here: 0.07 below against 0.06 above.
    assert trim.nearest({69: 4.93, 70: 5.06}) == 70
    assert trim.nearest({70: 5.06, 69: 4.93}) == 70
    assert trim.nearest({69: 4.94, 70: 5.07}) == 69
    assert trim.nearest({70: 5.07, 69: 4.94}) == 69


def test_nearest_tie_takes_the_lower_code():
    assert trim.nearest({71: 5.05, 70: 4.95}) == 70


def test_nearest_without_frequencies_fails():
    with pytest.raises(trim.TrimError):
        trim.nearest({})


def test_neighbours_stay_in_range():
    assert trim.neighbours(70) == [69, 70, 71]
    assert trim.neighbours(0) == [0, 1]
    assert trim.neighbours(255) == [254, 255]


# ---- Code pins ----

def test_code_of_reads_d0_as_lsb():
    levels = [0.0, 1.8, 1.8, 0.0, 1.8, 0.0, 0.0, 1.8]   # d0..d7 = 0b10010110
    assert trim.code_of(levels, 1.8) == 150


def test_code_of_uses_half_supply():
    assert trim.code_of([0.95, 0.85, 0, 0, 0, 0, 0, 0], 1.8) == 1


def test_code_of_short_bus_fails():
    with pytest.raises(trim.TrimError):
        trim.code_of([1.8] * 7, 1.8)


# ---- ngspice and wave.py output ----

def test_code_and_time_from_a_search_log():
    # The search at tt chose code 70 (d1, d2, d6 high) and was done at 111.29 us.
    text = (CASES / "search.log").read_text()
    levels = [trim.value(text, f"b{bit}") for bit in range(8)]
    assert trim.code_of(levels, 1.8) == 70
    assert trim.value(text, "t_done") == pytest.approx(111.289e-6, rel=1e-4)


def test_value_of_a_failed_measure_fails():
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.value("t_done = failed\n", "t_done")
    with pytest.raises(trim.TrimError, match="printed no"):
        trim.value("b0 = 0.0\n", "t_done")


def test_figures_of_a_wave_log():
    figures = trim.figures_of((CASES / "code.wave.log").read_text())
    assert figures["f_mhz"] == pytest.approx(4.98644)
    assert figures["amp_ua"] == pytest.approx(19.495)
    assert figures["io1dc_ua"] == pytest.approx(-0.842672)
    assert figures["v2dc_mv"] == pytest.approx(1.96162)


def test_figures_of_garbled_output_fails():
    with pytest.raises(trim.TrimError):
        trim.figures_of("f_mhz = 5.01\namp_ua = nan-ish\n")
    with pytest.raises(trim.TrimError):
        trim.figures_of("wave.py: not settled\n")
    with pytest.raises(trim.TrimError, match="f_mhz"):
        trim.figures_of("amp_ua = 20\n")


def test_bench_outside_signoff_fails():
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/trim.py")], capture_output=True, text=True, env=clean)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr and not done.stdout
