# ----------------------------------------------------------------------------
# test_model.py  loop equations against closed forms, no simulator
# ----------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import oscillator                             # noqa: E402
from oscillator import Coefficients, ModelError   # noqa: E402

CASES = ROOT / "tests/cases/model"
C = 4.7e-12
UNIT = 0.25e-6                                # DAC unit of the synthetic blocks
G_PER_A = 4.0                                 # linear OTA: gm = 4 /V x tail


# ---- Synthetic blocks --------------------------------------------------------

def pairs(values):
    array = np.asarray(values, dtype=complex)
    return np.stack([array.real, array.imag], axis=-1).tolist()


def ideal_parameters(c1=C, c2=C, bit6_units=64):
    """A parameter file of ideal blocks: alpha = beta = 1, flat responses, lossless nodes, linear OTA."""
    tail = np.geomspace(10e-6, 130e-6, 8)
    vd = np.linspace(-0.3, 0.3, 241)
    frequency = np.geomspace(1e5, 3e7, 51)
    ota_frequency = np.geomspace(1e5, 3e7, 51)
    weights = {"xa": 1, "xb": 1, "xc": -1, "xe": 2, "xf": -2}
    transfer = {name: [(G_PER_A * one * weight * vd).tolist() for one in tail] for name, weight in weights.items()}
    flat = np.ones((tail.size, ota_frequency.size))
    omega = 2j * np.pi * frequency
    caps = np.array([[omega * c1, 0 * omega], [0 * omega, omega * c2]])
    units = [1, 2, 4, 8, 16, 32, bit6_units, 128]
    return {
        "corner": "ideal",
        "frequency_hz": frequency.tolist(),
        "ota": {"tail_a": tail.tolist(), "vd_v": vd.tolist(), "transfer_a": transfer,
                "beta": {name: 1.0 for name in weights}, "frequency_hz": ota_frequency.tolist(),
                "response": {name: pairs(flat) for name in weights},
                "input_admittance_s": pairs(0 * flat)},
        "cdu": {"alpha_p": pairs(np.ones(frequency.size)), "alpha_n": pairs(np.ones(frequency.size)),
                "z_admittance_s": pairs(np.zeros(frequency.size))},
        "caps": {"admittance_s": pairs(caps)},
        "loads": {"admittance_s": pairs(0 * caps), "servo_node2_to_sv1_s": pairs(np.zeros(frequency.size)),
                  "servo_node1_to_sv3_s": pairs(np.zeros(frequency.size))},
        "wires_f": {"node1": 0.0, "node2": 0.0},
        "dac": {"base_a": {"it2": 56 * UNIT, "it3": 56 * UNIT},
                "bit_a": {copy: [units[bit] * UNIT for bit in range(8)] for copy in ("it2", "it3")}},
    }


def written(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def lossless(frequency, c1=C, c2=C, lag=0.0, g1=0.0, g2=0.0):
    omega = 2 * math.pi * frequency
    return Coefficients(y1=1j * omega * c1 + g1, y12=0, y21=0, y2=1j * omega * c2 + g2,
                        k1=1, k2=1, k12=np.exp(-1j * lag), k21=1, o1=2, o2=2)


# ---- Ideal oscillator --------------------------------------------------------

def test_ideal_root_is_the_closed_form():
    gm2, gm3 = 150e-6, 120e-6
    c1, c2 = 4.7e-12, 6.0e-12
    f, gm1 = oscillator.oscillation(gm2, gm3, lambda x: lossless(x, c1, c2))
    assert f == pytest.approx(math.sqrt(gm2 * gm3 / (c1 * c2)) / (2 * math.pi), rel=1e-8)
    assert gm1 == pytest.approx(gm2, rel=1e-8)


def test_ideal_outputs_are_in_quadrature_and_balanced_by_the_closed_form():
    gm2, gm3 = 150e-6, 120e-6
    c1, c2 = 4.7e-12, 6.0e-12
    f, _ = oscillator.oscillation(gm2, gm3, lambda x: lossless(x, c1, c2))
    ratio = oscillator.outputs(gm2, gm3, lossless(f, c1, c2))
    assert abs(ratio) == pytest.approx(math.sqrt(gm3 * c1 / (gm2 * c2)), rel=1e-8)
    # io1 lags io2
    assert math.degrees(np.angle(ratio)) == pytest.approx(-90, abs=1e-6)
    assert oscillator.phase_error_deg(ratio) == pytest.approx(0, abs=1e-6)


def test_node_losses_raise_gm1_exactly():
    gm2, gm3, g1, g2 = 150e-6, 150e-6, 2e-6, 3e-6
    c1, c2 = 4.7e-12, 6.0e-12
    f, gm1 = oscillator.oscillation(gm2, gm3, lambda x: lossless(x, c1, c2, g1=g1, g2=g2))
    assert gm1 == pytest.approx(gm2 + g1 + g2 * c1 / c2, rel=1e-8)
    assert (2 * math.pi * f) ** 2 == pytest.approx((gm2 * gm3 - g2 ** 2 * c1 / c2) / (c1 * c2), rel=1e-8)


def test_excess_phase_lowers_gm1():
    gm2, gm3, lag = 150e-6, 150e-6, math.radians(3)
    f, gm1 = oscillator.oscillation(gm2, gm3, lambda x: lossless(x, lag=lag))
    omega = 2 * math.pi * f
    assert omega ** 2 == pytest.approx(gm2 * gm3 * math.cos(lag) / C ** 2, rel=1e-8)
    assert gm1 == pytest.approx(gm2 - gm2 * gm3 * math.sin(lag) / (omega * C), rel=1e-8)
    assert gm1 / gm2 == pytest.approx(0.948, abs=0.002)


# ---- Whole model on ideal blocks ---------------------------------------------

def test_ideal_blocks_give_the_closed_form_at_every_checked_code(tmp_path):
    blocks = oscillator.load(written(tmp_path, ideal_parameters()))
    for code in (0, 70, 255):
        tail = (56 + code) * UNIT
        solution = oscillator.solve(blocks, code)
        assert solution.f_hz == pytest.approx(G_PER_A * tail / (2 * math.pi * C), rel=1e-6)
        assert solution.gm1 == pytest.approx(solution.gm2, rel=1e-6)
        assert solution.delta == pytest.approx(0, abs=1e-6)


def test_two_x_outputs_carry_twice_the_regulated_amplitude(tmp_path):
    # The detector holds CDTA3's 1x copy at 10 uA, so io1 and io2 must read 20 uA, not 10 or 40
    blocks = oscillator.load(written(tmp_path, ideal_parameters()))
    solution = oscillator.solve(blocks, 70)
    assert solution.io1_a == pytest.approx(2 * oscillator.AMPLITUDE, rel=1e-6)
    assert solution.io2_a == pytest.approx(2 * oscillator.AMPLITUDE, rel=1e-6)
    assert blocks.ota.path("xe", 30e-6, 5e6) == pytest.approx(2)
    assert blocks.ota.path("xc", 30e-6, 5e6) == pytest.approx(1)


def test_unequal_capacitors_unbalance_the_outputs(tmp_path):
    blocks = oscillator.load(written(tmp_path, ideal_parameters(c1=C, c2=1.21 * C)))
    solution = oscillator.solve(blocks, 70)
    assert 20 * math.log10(abs(solution.ratio)) == pytest.approx(20 * math.log10(math.sqrt(1 / 1.21)), abs=1e-6)


# ---- DAC law and the step figure ---------------------------------------------

def test_dac_law_adds_each_bit():
    blocks = oscillator.blocks(ideal_parameters())
    assert blocks.tail("it2", 0) == pytest.approx(56 * UNIT)
    assert blocks.tail("it2", 70) == pytest.approx(126 * UNIT)
    assert blocks.tail("it3", 255) == pytest.approx(311 * UNIT)
    with pytest.raises(ModelError):
        blocks.tail("it2", 256)


def test_step_figure_of_an_ideal_dac():
    # f follows the tail, so the largest step is the first, one unit on 56
    frequencies = [(56 + code) * 1e4 for code in range(256)]
    largest, where = oscillator.step_max(frequencies)
    assert largest == pytest.approx(100 / 56)
    assert where == 0


def test_half_bit_six_breaks_the_step_row(tmp_path):
    blocks = oscillator.load(written(tmp_path, ideal_parameters(bit6_units=32)))
    low, high = oscillator.solve(blocks, 63), oscillator.solve(blocks, 64)
    largest, where = oscillator.step_max([low.f_hz, high.f_hz])
    assert largest == pytest.approx(100 * 31 / 119, rel=1e-4)
    assert largest > 2


# ---- Parameter files that cannot be used -------------------------------------

def test_garbled_file_fails_with_the_model_error():
    with pytest.raises(ModelError, match="not a parameter file"):
        oscillator.load(CASES / "garbled.json")


def test_missing_file_fails_with_the_model_error(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        oscillator.load(tmp_path / "none.json")


@pytest.mark.parametrize("cut", [("cdu",), ("ota", "beta"), ("dac", "bit_a", "it3"), ("loads", "servo_node2_to_sv1_s")])
def test_missing_entry_fails_with_the_model_error(tmp_path, cut):
    data = ideal_parameters()
    parent = data
    for key in cut[:-1]:
        parent = parent[key]
    del parent[cut[-1]]
    with pytest.raises(ModelError, match="missing or malformed"):
        oscillator.load(written(tmp_path, data))


def test_a_nan_fails_with_the_model_error(tmp_path):
    text = json.dumps(ideal_parameters()).replace('"node1": 0.0', '"node1": NaN')
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ModelError, match="not a finite number"):
        oscillator.load(path)


def test_a_one_x_beta_on_a_two_x_output_is_refused(tmp_path):
    data = ideal_parameters()
    data["ota"]["beta"]["xe"] = 2.0
    with pytest.raises(ModelError, match="beta"):
        oscillator.load(written(tmp_path, data))
