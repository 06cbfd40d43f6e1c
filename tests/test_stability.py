# ---------------------------------------------------------------------------
# test_stability.py   loop-gain maths of benches/stability.py
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("stability", HERE.parent / "benches" / "stability.py")
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)

FREQ = np.logspace(3, 10, 701)


# ---------------------------------------------------------------------------
# A loaded loop in closed form
# ---------------------------------------------------------------------------
# Driver: Thevenin source -A(s) vb behind zo; load: zi to ground. The true loop gain is
# A zi / (zi + zo). The probe runs that ngspice would give are written out from it.

def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQ
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def probe_runs(forward, zo, zi):
    vb = 1 / (1 + forward + zo / zi)
    ib = 1 / (1 + (1 + forward) * zi / zo)
    return vb, ib


def analytic_margin(a0, p1, p2):
    """Unity-gain frequency and margin of a0 / ((1 + s/p1)(1 + s/p2)) by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = np.sqrt(low * high)
        magnitude = a0 / np.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2))
        low, high = (mid, high) if magnitude > 1 else (low, mid)
    return 180 - np.degrees(np.arctan(low / p1) + np.arctan(low / p2)), low


def test_loaded_loop_recovered():
    forward = two_pole(1000, 1e5, 1e8)
    s = 2j * np.pi * FREQ
    zo = 5e3 + 0 * s
    zi = 1 / (s * 1e-12) + 2e3
    vb, ib = probe_runs(forward, zo, zi)
    assert np.allclose(stability.loop_gain(vb, ib), forward * zi / (zi + zo), rtol=1e-9)


def test_margin_of_two_pole_loop():
    forward = two_pole(1000, 1e5, 1e8)
    expected, unity = analytic_margin(1000, 1e5, 1e8)
    margin, found = stability.phase_margin(FREQ, forward)
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(unity, rel=0.02)
    assert 45 < margin < 60


def test_margin_through_the_probe():
    forward = two_pole(300, 1e5, 2e7)
    vb, ib = probe_runs(forward, 1e3 + 0 * FREQ, 1e9 + 0 * FREQ)
    expected, _ = analytic_margin(300 * 1e9 / (1e9 + 1e3), 1e5, 2e7)
    margin, _ = stability.phase_margin(FREQ, stability.loop_gain(vb, ib))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 40 < margin < 48


def test_positive_feedback_fails():
    margin, _ = stability.phase_margin(FREQ, -two_pole(100, 1e5, 1e9))
    assert margin < -90


def test_no_crossing_never_passes():
    margin, unity = stability.phase_margin(FREQ, two_pole(0.5, 1e5, 1e9))
    assert unity is None
    assert margin <= 0


def test_least_of_several_crossings():
    s = 2j * np.pi * FREQ
    # a resonance above the first crossing lifts the gain through one twice more
    def shaped(freq):
        s = 2j * np.pi * freq
        wr = 2 * np.pi * 5e7
        return 100 / (1 + s / (2 * np.pi * 1e5)) * wr ** 2 / (s ** 2 + s * wr / 10 + wr ** 2)

    margin, _ = stability.phase_margin(FREQ, shaped(FREQ))
    fine = np.logspace(3, 10, 200001)
    gain = shaped(fine)
    crossings = np.nonzero(np.diff(np.sign(np.log(np.abs(gain)))))[0]
    assert len(crossings) == 3
    each = [180 - abs(np.degrees(np.angle(gain[k]))) for k in crossings]
    assert max(each) > 60
    assert margin == pytest.approx(min(each), abs=3)


def test_worst_loop_either_order(tmp_path):
    good = two_pole(1000, 1e5, 1e9)
    poor = two_pole(1000, 1e5, 2e7)
    first = stability.phase_margin(FREQ, good)[0]
    second = stability.phase_margin(FREQ, poor)[0]
    assert first > 80 and second < 30
    assert min([first, second]) == min([second, first]) == second


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def write(path, values):
    with open(path, "w") as stream:
        stream.write(" frequency v v\n")
        for f, value in zip(FREQ, values):
            stream.write(f" {f:.8e} {value.real:.12e} {value.imag:.12e}\n")
    return path


def test_files_round_trip(tmp_path):
    forward = two_pole(1000, 1e5, 1e8)
    vb, ib = probe_runs(forward, 3e3 + 0 * FREQ, 1e12 + 0 * FREQ)
    margin, _ = stability.margin_from_files(write(tmp_path / "v.txt", vb), write(tmp_path / "i.txt", ib))
    assert margin == pytest.approx(analytic_margin(1000, 1e5, 1e8)[0], abs=0.3)


def test_truncated_file_fails(tmp_path):
    vb, ib = probe_runs(two_pole(1000, 1e5, 1e8), 3e3 + 0 * FREQ, 1e12 + 0 * FREQ)
    good = write(tmp_path / "i.txt", ib)
    cut = write(tmp_path / "v.txt", vb)
    cut.write_text("\n".join(cut.read_text().splitlines()[:40]) + "\n 1.0e9 0.5\n")
    with pytest.raises(ValueError):
        stability.margin_from_files(cut, good)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        stability.margin_from_files(tmp_path / "none_v.txt", tmp_path / "none_i.txt")


def test_probe_inserted_and_missing_device_fails():
    netlist = (HERE / "cases" / "stability_cell.sp").read_text()
    loop = stability.Loop("amp", "run", "amp", "xin", "g", "xdut")
    text = stability.insert_probes(netlist, [loop])
    assert "xin out stb_xin_g tail vss" in text
    assert "vstb_xin_g stb_xin_g fb dc 0 ac 0" in text
    assert "istb_xin_g 0 fb dc 0 ac 0" in text
    assert text.index("vstb_xin_g") < text.index(".ends amp")
    with pytest.raises(ValueError):
        stability.insert_probes(netlist, [loop._replace(device="xnone")])


def test_probe_found_by_nets_in_an_extraction():
    schematic = (HERE / "cases" / "stability_cell.sp").read_text()
    extracted = (HERE / "cases" / "stability_extracted.sp").read_text()
    loop = stability.Loop("amp", "run", "amp", "xin", "g", "xdut")
    text = stability.insert_probes(extracted, [loop], lambda cell: schematic)
    assert "X1 tail stb_xin_g out vss" in text
    assert "X2 out fb tail vss" in text
    assert "X0 tail in dref vss" in text
    assert text.count("vstb_xin_g stb_xin_g fb dc 0 ac 0") == 1
    with pytest.raises(ValueError):
        stability.insert_probes(extracted, [loop._replace(device="xnone")], lambda cell: schematic)
    with pytest.raises(ValueError):
        stability.insert_probes(extracted, [loop._replace(terminal="d")], lambda cell: schematic)
