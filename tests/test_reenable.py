# ----------------------------------------------------------------------------
# test_reenable.py  tests of the re-enable bench's post
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches/reenable_post.py"
F = 5e6


def envelope(t, enable, rise, overshoot):
    """Linear rise to 20 uA in rise seconds, then an overshoot that decays in 2 us."""
    since = t - enable
    grow = np.clip(since / rise, 0, 1)
    after = np.clip(since - rise, 0, None)
    return 20e-6 * grow * (1 + overshoot * np.exp(-after / 2e-6) * (since > rise))


def record(path, first_rise, first_overshoot, second_rise, second_overshoot):
    """A reenable.txt: enable at 1 us, off at 37 us, enable again at 40 us, to 76 us."""
    t = np.arange(0, 76e-6 + 0.5e-9, 1e-9)
    level = np.where(t < 37e-6, envelope(t, 1e-6, first_rise, first_overshoot),
                     np.where(t < 40e-6, 0.0, envelope(t, 40e-6, second_rise, second_overshoot)))
    io1 = level * np.sin(2 * np.pi * F * t)
    with open(path, "w") as stream:
        stream.write(f"{'time':>20} {'i(vio1)':>20}\n")
        for row in zip(t, io1):
            stream.write(f"{row[0]:20.12e} {row[1]:20.12e}\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return done.returncode, figures, done.stderr


def test_slower_second_start(tmp_path):
    # t90 = 0.9 of the rise: 9 us and 7.2 us
    record(tmp_path / "reenable.txt", 8e-6, 0.02, 10e-6, 0.05)
    code, got, err = run(tmp_path)
    assert code == 0, err
    assert got["t90_first_us"] == pytest.approx(7.2, abs=0.1)
    assert got["t90_us"] == pytest.approx(9.0, abs=0.1)
    assert got["dt90_us"] == pytest.approx(1.8, abs=0.15)
    assert got["dovershoot_pct"] == pytest.approx(3.0, abs=0.4)


def test_faster_second_start(tmp_path):
    record(tmp_path / "reenable.txt", 10e-6, 0.05, 8e-6, 0.02)
    code, got, err = run(tmp_path)
    assert code == 0, err
    assert got["dt90_us"] == pytest.approx(-1.8, abs=0.15)
    assert got["dovershoot_pct"] == pytest.approx(-3.0, abs=0.4)
    assert got["amp_ua"] == pytest.approx(20.0, rel=5e-3)


def test_missing_record_fails(tmp_path):
    code, got, err = run(tmp_path)
    assert code != 0 and not got and "reenable.txt" in err


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "reenable.txt"
    record(path, 8e-6, 0.02, 10e-6, 0.05)
    text = path.read_text()
    path.write_text(text[: int(len(text) * 0.8)])
    code, got, err = run(tmp_path)
    assert code != 0 and not got and "cut short" in err


def test_second_start_that_never_starts_fails(tmp_path):
    record(tmp_path / "reenable.txt", 8e-6, 0.02, 1.0, 0.0)
    code, got, err = run(tmp_path)
    assert code != 0 and not got


def test_without_signoff_dir_fails():
    clean = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=clean)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr and not done.stdout
