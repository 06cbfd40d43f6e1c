# ---------------------------------------------------------------------------------------------
# test_envelope.py: benches/envelope_post.py on records of known envelope
# ---------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "envelope_post.py"
CASES = ROOT / "tests" / "cases"
F = 5e6
STEP = 25e-6


def write(path, time, io1):
    with open(path, "w") as stream:
        stream.write(f"{'time':>20} {'i(vio1)':>20}\n")
        for t, value in zip(time, io1):
            stream.write(f"{t:20.12e} {value:20.12e}\n")
    return path


def record(path, envelope, end=50e-6):
    time = np.arange(0, end + 1e-12, 2e-9)
    return write(path, time, envelope(time) * np.sin(2 * np.pi * F * time))


def run(path, *args):
    done = subprocess.run([sys.executable, str(POST), str(path), *args], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def bump(time, at, height, width=0.5e-6):
    return height * np.exp(-((time - at) / width) ** 2)


# ---- reference step ----

def step_envelope(first, second):
    def envelope(time):
        after = time >= STEP
        base = np.where(after, 22e-6, 20e-6)
        return base + after * (bump(time, STEP + first[0], first[1]) + bump(time, STEP + second[0], second[1]))
    return envelope


def test_step_overshoot_known(tmp_path):
    path = record(tmp_path / "step.txt", step_envelope((1e-6, 0.5e-6), (3e-6, 0.0)))
    code, figures, error = run(path, "--end", "50e-6", "--step", f"{STEP}")
    assert code == 0, error
    assert abs(figures["a0_ua"] - 20) < 0.1
    assert abs(figures["a1_ua"] - 22) < 0.1
    assert abs(figures["overshoot_pct"] - 25) < 2


def test_step_takes_the_largest_in_either_order(tmp_path):
    early = record(tmp_path / "early.txt", step_envelope((1e-6, 0.6e-6), (3e-6, 0.3e-6)))
    late = record(tmp_path / "late.txt", step_envelope((1e-6, 0.3e-6), (3e-6, 0.6e-6)))
    for path in (early, late):
        code, figures, error = run(path, "--end", "50e-6", "--step", f"{STEP}")
        assert code == 0, error
        assert abs(figures["overshoot_pct"] - 30) < 2


def test_step_falling_envelope_fails(tmp_path):
    path = record(tmp_path / "fall.txt", lambda time: np.where(time >= STEP, 18e-6, 20e-6))
    code, figures, error = run(path, "--end", "50e-6", "--step", f"{STEP}")
    assert code != 0 and not figures and "did not rise" in error


def test_step_unsettled_before_fails(tmp_path):
    path = record(tmp_path / "grow.txt", lambda time: np.where(time >= STEP, 22e-6, 10e-6 + 0.4 * time))
    code, figures, error = run(path, "--end", "50e-6", "--step", f"{STEP}")
    assert code != 0 and not figures and "not settled before the step" in error


# ---- recovery from the large state ----

def test_recover_time_known(tmp_path):
    release = 13e-6
    path = record(tmp_path / "recover.txt",
                  lambda time: np.where(time < release, 40e-6, 20e-6 + 20e-6 * np.exp(-(time - release) / 2e-6)), end=40e-6)
    code, figures, error = run(path, "--end", "40e-6", "--release", f"{release}")
    assert code == 0, error
    assert abs(figures["recover_us"] - 2 * np.log(20)) < 0.3
    assert abs(figures["amp_ua"] - 20) < 0.1


def test_recover_outside_band_fails(tmp_path):
    path = record(tmp_path / "high.txt", lambda time: np.full_like(time, 23e-6), end=40e-6)
    code, figures, error = run(path, "--end", "40e-6", "--release", "13e-6")
    assert code != 0 and not figures and "outside" in error


# ---- bad input ----

def test_cut_short_fails(tmp_path):
    path = record(tmp_path / "short.txt", lambda time: np.full_like(time, 20e-6), end=30e-6)
    code, figures, error = run(path, "--end", "40e-6", "--release", "13e-6")
    assert code != 0 and not figures and "cut short" in error


def test_garbled_fails():
    code, figures, error = run(CASES / "envelope_garbled.txt", "--end", "1e-9", "--step", "0")
    assert code != 0 and not figures and "not numbers" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run(tmp_path / "absent.txt", "--end", "40e-6", "--step", "25e-6")
    assert code != 0 and not figures and "cannot read" in error
