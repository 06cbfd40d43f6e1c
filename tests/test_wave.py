"""Tests of tools/wave.py on synthetic records whose figures are known in closed form."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

WAVE = Path(__file__).resolve().parent.parent / "tools" / "wave.py"
F = 5e6


def write(path, time, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:>20}" for name in names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:20.12e}" for value in row) + "\n")
    return path


def run(path, *args):
    done = subprocess.run([sys.executable, str(WAVE), str(path), *args], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def timebase(stop=30e-6, step=1e-9):
    return np.arange(0, stop, step)


def test_third_harmonic_thd(tmp_path):
    t = timebase()
    a = 20e-6 * (np.sin(2 * np.pi * F * t) + 0.03 * np.sin(3 * 2 * np.pi * F * t))
    code, got, err = run(write(tmp_path / "h3.txt", t, {"i(vio1)": a}), "--a", "i(vio1)")
    assert code == 0, err
    assert got["thd_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.05)  # -30.46 dBc
    assert got["f_mhz"] == pytest.approx(5.0, rel=1e-4)
    assert got["amp_ua"] == pytest.approx(20.0, rel=1e-3)


def test_quadrature_error_flips_sign(tmp_path):
    t = timebase()
    io1 = 20e-6 * np.sin(2 * np.pi * F * t)
    io2 = 20e-6 * np.sin(2 * np.pi * F * t + np.radians(95))  # io2 leads by 95: 5 deg error
    path = write(tmp_path / "q.txt", t, {"i(vio1)": io1, "i(vio2)": io2})
    code, ab, err = run(path, "--a", "i(vio1)", "--b", "i(vio2)")
    assert code == 0, err
    assert ab["dphi_deg"] == pytest.approx(95, abs=0.05)
    assert ab["phase_err_deg"] == pytest.approx(5, abs=0.05)
    code, ba, err = run(path, "--a", "i(vio2)", "--b", "i(vio1)")
    assert code == 0, err
    assert ba["phase_err_deg"] == pytest.approx(-5, abs=0.05)
    assert ab["amp_ratio_db"] == pytest.approx(0, abs=0.01)


def test_truncated_file_fails(tmp_path):
    t = timebase()
    path = write(tmp_path / "cut.txt", t, {"i(vio1)": 20e-6 * np.sin(2 * np.pi * F * t)})
    text = path.read_text()
    path.write_text(text[: int(len(text) * 0.7)])  # ends in the middle of a row
    code, got, err = run(path, "--a", "i(vio1)")
    assert code != 0 and not got and "cut short" in err


def test_record_ending_early_fails(tmp_path):
    t = timebase(stop=20e-6)
    path = write(tmp_path / "early.txt", t, {"i(vio1)": 20e-6 * np.sin(2 * np.pi * F * t)})
    code, got, err = run(path, "--a", "i(vio1)", "--end", "30e-6")
    assert code != 0 and not got and "cut short" in err


def test_decaying_envelope_fails(tmp_path):
    t = timebase(stop=40e-6)
    a = 20e-6 * np.exp(-t / 20e-6) * np.sin(2 * np.pi * F * t)  # 5 %/us at first, the R7 case
    code, got, err = run(write(tmp_path / "decay.txt", t, {"i(vio1)": a}), "--a", "i(vio1)")
    assert code != 0 and not got and "not settled" in err


def test_slow_drift_inside_band_fails(tmp_path):
    t = timebase(stop=40e-6)
    a = 20e-6 * (1 - 0.0015e6 * t) * np.sin(2 * np.pi * F * t)  # 0.15 %/us: every 5 us inside +-1 %
    code, got, err = run(write(tmp_path / "drift.txt", t, {"i(vio1)": a}), "--a", "i(vio1)")
    assert code != 0 and not got and "not settled" in err


def test_nan_fails(tmp_path):
    t = timebase()
    a = 20e-6 * np.sin(2 * np.pi * F * t)
    a[5000] = np.nan
    code, got, err = run(write(tmp_path / "nan.txt", t, {"i(vio1)": a}), "--a", "i(vio1)")
    assert code != 0 and not got and "NaN" in err


def test_no_oscillation_fails(tmp_path):
    t = timebase()
    code, got, err = run(write(tmp_path / "flat.txt", t, {"i(vio1)": np.full_like(t, 1e-9)}), "--a", "i(vio1)")
    assert code != 0 and not got and "no oscillation" in err


def test_too_few_cycles_fails(tmp_path):
    t = timebase(stop=6e-6)
    code, got, err = run(write(tmp_path / "short.txt", t, {"i(vio1)": 20e-6 * np.sin(2 * np.pi * F * t)}), "--a", "i(vio1)")
    assert code != 0 and not got


def test_start_figures(tmp_path):
    """A start whose envelope is known: t90 in closed form, a 4 % overshoot that decays."""
    t = timebase(stop=50e-6)
    start = 2e-6
    grow = np.clip((t - start) / 10e-6, 0, None)
    envelope = 20e-6 * np.minimum(grow, 1) * (1 + 0.04 * np.exp(-np.clip(t - start - 10e-6, 0, None) / 2e-6) * (t > start + 10e-6))
    a = envelope * np.sin(2 * np.pi * F * t)
    code, got, err = run(write(tmp_path / "start.txt", t, {"i(vio1)": a}), "--a", "i(vio1)", "--from", str(start))
    assert code == 0, err
    assert got["t90_us"] == pytest.approx(9.0, abs=0.1)  # envelope reaches 18 uA 9 us after the edge
    assert got["overshoot_pct"] == pytest.approx(4.0, abs=0.3)
    assert got["amp_ua"] == pytest.approx(20.0, rel=2e-3)


def test_dc_offset_and_odd_time_steps(tmp_path):
    """ngspice writes uneven time steps; a small DC offset must not move the figures."""
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5e-9, 1.5e-9, 30000))
    a = 0.5e-6 + 20e-6 * np.sin(2 * np.pi * 5.1e6 * t)
    code, got, err = run(write(tmp_path / "odd.txt", t, {"i(vio1)": a}), "--a", "i(vio1)")
    assert code == 0, err
    assert got["f_mhz"] == pytest.approx(5.1, rel=1e-4)
    assert got["amp_ua"] == pytest.approx(20.0, rel=2e-3)
    assert got["thd_dbc"] < -60


def test_rename_and_only(tmp_path):
    t = timebase()
    path = write(tmp_path / "r.txt", t, {"i(vio1)": 20e-6 * np.sin(2 * np.pi * F * t)})
    code, got, err = run(path, "--a", "i(vio1)", "--only", "f_mhz", "--rename", "f_mhz=f_code0_mhz")
    assert code == 0 and list(got) == ["f_code0_mhz"]


def test_mean_over_window(tmp_path):
    """Supply current: the mean over whole cycles of the settled window, scaled and signed."""
    t = timebase()
    a = 20e-6 * np.sin(2 * np.pi * F * t)
    supply = -1.0e-3 + 0.2e-3 * np.sin(2 * np.pi * 2 * F * t)  # ngspice: negative out of the source
    path = write(tmp_path / "m.txt", t, {"i(vio1)": a, "i(vdd)": supply})
    code, got, err = run(path, "--a", "i(vio1)", "--mean", "idd_ma=i(vdd)*-1e3")
    assert code == 0, err
    assert got["idd_ma"] == pytest.approx(1.0, abs=1e-3)


def test_dead_record_with_noise_fails(tmp_path):
    """A stopped oscillator leaves picoamperes of numerical noise: no oscillation, not a cycle count."""
    rng = np.random.default_rng(3)
    t = timebase()
    code, got, err = run(write(tmp_path / "dead.txt", t, {"i(vio1)": 1e-11 * rng.standard_normal(len(t))}), "--a", "i(vio1)")
    assert code != 0 and not got and "no oscillation" in err
