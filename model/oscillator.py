# ----------------------------------------------------------------------------
# oscillator.py  loop equations of lahqo over the codes
# ----------------------------------------------------------------------------
"""Node 1 (C1) joins z1 and z2, node 2 (C2) is z3, both taken from VZ. With every alpha, beta and
response complex at the frequency, and G_kx = beta_x gm_k h_x(f) the transconductance of output x
of CDTA k:

    Y1 v1 + Y12 v2 = ap1 G3a v2 + (ap2 G1a - an2 G2a) v1          (node 1)
    Y2 v2 + Y21 v1 = -ap3 G2c v1                                   (node 2)

CDTA2's inverting output xc feeds node 2 through CDU3's p input. Y1 and Y2 hold the capacitor
array, the wires, the CDU z outputs, the OTA inputs and the top's holds and servo inputs on each
node, so the node losses are their real parts and the excess phase is the angle of the alphas and
responses. Each node's DC servo senses the other node and feeds an n input, which adds an
Y12 = an S1 and Y21 = an S3 (S the servo's output current per volt). gm1 is whatever puts a
root of the determinant on the j-omega axis (the amplitude loop finds it), gm2 and gm3 are the
OTA's describing-function transconductances at the regulated amplitude (CDTA3's xb at 10 uA
peak). The outputs are io2 = G2e v1 and io1 = -G3f v2.

With alpha = beta = h = 1, no loss and C1 = C2 = C this is s^2 C^2 - s C (gm1 - gm2) + gm2 gm3 = 0:
gm1 = gm2, f = sqrt(gm2 gm3) / (2 pi C) and io1 / io2 = gm3 / (s C).
"""

import json
import math
from collections import namedtuple
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

AMPLITUDE = 10e-6            # regulated 1x output, A peak
SENSE = "xb"                 # the detector's copy of CDTA3
CODES = 256
RANGE_HZ = (4e6, 6.5e6)      # tuning range of the imbalance figure
SEARCH_HZ = (1e6, 20e6)      # where the loop is searched for its root
ANGLES = 256                 # points a cycle in the describing function
OUTPUTS = ("xa", "xb", "xc", "xe", "xf")
SIGNS   = {"xa": 1, "xb": 1, "xc": -1, "xe": 1, "xf": -1}
WEIGHTS = {"xa": 1, "xb": 1, "xc": 1, "xe": 2, "xf": 2}


class ModelError(Exception):
    """A parameter file or a solution that cannot give the figures; the message names the cause."""


# ----------------------------------------------------------------------------
# Loop at one frequency
# ----------------------------------------------------------------------------

# Admittances and the gains of each path at one frequency, gm left out:
#   k1 = ap2 b1a h1a, k2 = an2 b2a h2a, k12 = ap1 b3a h3a, k21 = ap3 b2c h2c,
#   o1 = b3f h3f, o2 = b2e h2e (beta of a 2x output is about 2)
Coefficients = namedtuple("Coefficients", "y1 y12 y21 y2 k1 k2 k12 k21 o1 o2")


def needed_gm1(gm2, gm3, c):
    """gm1 (complex) that makes the determinant vanish at the coefficients' frequency."""
    a11 = c.y1 + c.k2 * gm2
    a12 = c.y12 - c.k12 * gm3
    a21 = c.y21 + c.k21 * gm2
    return (a11 - a12 * a21 / c.y2) / c.k1


def node_ratio(gm2, c):
    """v2 / v1 from node 2's equation."""
    return -(c.y21 + c.k21 * gm2) / c.y2


def outputs(gm2, gm3, c):
    """io1 / io2 (complex)."""
    return -c.o1 * gm3 * node_ratio(gm2, c) / (c.o2 * gm2)


def oscillation(gm2, gm3, coefficients, low_hz=SEARCH_HZ[0], high_hz=SEARCH_HZ[1], points=40):
    """(f in Hz, gm1) where the needed gm1 is real and positive; coefficients(f) gives Coefficients."""
    grid = np.geomspace(low_hz, high_hz, points)
    imaginary = [needed_gm1(gm2, gm3, coefficients(f)).imag for f in grid]
    roots = []
    for k in range(points - 1):
        if imaginary[k] == 0 or imaginary[k] * imaginary[k + 1] < 0:
            f = brentq(lambda x: needed_gm1(gm2, gm3, coefficients(x)).imag, grid[k], grid[k + 1],
                       xtol=1e-3, rtol=1e-12)
            gm1 = needed_gm1(gm2, gm3, coefficients(f)).real
            if gm1 > 0:
                roots.append((f, gm1))
    if len(roots) != 1:
        raise ModelError(f"{len(roots)} oscillating roots between {low_hz:.3g} and {high_hz:.3g} Hz, one expected")
    return roots[0]


def step_max(frequencies):
    """Largest |f(c+1) - f(c)| / f(c) over neighbouring codes in %, and the lower code of that step."""
    f = np.asarray(frequencies, dtype=float)
    if f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("the step figure needs two or more positive frequencies")
    steps = np.abs(np.diff(f)) / f[:-1] * 100
    return float(np.max(steps)), int(np.argmax(steps))


def phase_error_deg(ratio):
    """Quadrature error of io1 / io2 by the specification's convention (io1 lags io2 by design)."""
    dphi = -math.degrees(np.angle(ratio))
    dphi = (dphi + 180) % 360 - 180
    if dphi == -180:
        dphi = 180.0
    return dphi - 90 * math.copysign(1, dphi)


# ----------------------------------------------------------------------------
# Blocks from the parameter file
# ----------------------------------------------------------------------------

def complex_array(value, name):
    array = np.asarray(value, dtype=float)
    if array.ndim == 0 or array.shape[-1] != 2:
        raise ModelError(f"{name}: complex values are written as [real, imaginary] pairs")
    return array[..., 0] + 1j * array[..., 1]


def at_frequency(frequency, grid, values):
    """values (last axis on grid) at a frequency, linear in f, so a capacitor's j omega C is exact."""
    if not grid[0] <= frequency <= grid[-1]:
        raise ModelError(f"{frequency:.4g} Hz lies outside the block runs' {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    k = min(max(int(np.searchsorted(grid, frequency)) - 1, 0), len(grid) - 2)
    share = (frequency - grid[k]) / (grid[k + 1] - grid[k])
    return values[..., k] * (1 - share) + values[..., k + 1] * share


def in_tail(tail, grid, values):
    """values (first axis on grid) at a tail current, linear between grid points."""
    if not grid[0] <= tail <= grid[-1]:
        raise ModelError(f"tail current {tail * 1e6:.4g} uA lies outside the OTA runs' "
                         f"{grid[0] * 1e6:.3g} to {grid[-1] * 1e6:.3g} uA")
    k = min(max(int(np.searchsorted(grid, tail)) - 1, 0), len(grid) - 2)
    share = (tail - grid[k]) / (grid[k + 1] - grid[k])
    return values[k] * (1 - share) + values[k + 1] * share


@dataclass
class Ota:
    tail: np.ndarray          # A, rising
    vd: np.ndarray            # V, v(in) - v(ref), rising
    transfer: dict            # output name: A, DC transfer, one row a tail
    beta: dict                # output name: mirror gain over its nominal weight
    frequency: np.ndarray     # Hz
    response: dict            # output name: complex (tail, frequency), 1 at low frequency
    input_admittance: np.ndarray   # S, complex (tail, frequency)

    def fundamental(self, amplitude, output="xa"):
        """Fundamental of an output, A peak, at each grid tail for a sine of this amplitude at the input."""
        if not 0 < amplitude <= min(-self.vd[0], self.vd[-1]):
            raise ModelError(f"input amplitude {amplitude * 1e3:.4g} mV lies outside the OTA's DC sweep")
        angle = np.linspace(0, 2 * np.pi, ANGLES, endpoint=False)
        drive = amplitude * np.sin(angle)
        current = np.array([np.interp(drive, self.vd, row) for row in self.transfer[output]])
        return 2 * np.mean(current * np.sin(angle), axis=1) * SIGNS[output]

    def gm_curve(self, amplitude):
        """Describing-function Gm of the pair (xa over its beta) against the tail, at an input amplitude."""
        values = self.fundamental(amplitude) / amplitude / (self.beta["xa"] * WEIGHTS["xa"])
        curve = PchipInterpolator(self.tail, values, extrapolate=False)

        def at(tail):
            if not self.tail[0] <= tail <= self.tail[-1]:
                raise ModelError(f"tail current {tail * 1e6:.4g} uA lies outside the OTA runs' "
                                 f"{self.tail[0] * 1e6:.3g} to {self.tail[-1] * 1e6:.3g} uA")
            return float(curve(tail))
        return at

    def gm(self, tail, amplitude):
        return self.gm_curve(amplitude)(tail)

    def amplitude_for(self, tail, current, output=SENSE):
        """Input amplitude, V peak, whose fundamental at the output is the current."""
        top = min(-self.vd[0], self.vd[-1])

        def excess(amplitude):
            return float(PchipInterpolator(self.tail, self.fundamental(amplitude, output))(tail)) - current
        if excess(top) < 0:
            raise ModelError(f"{output} cannot reach {current * 1e6:.3g} uA at a {tail * 1e6:.4g} uA tail "
                             "inside the DC sweep")
        return brentq(excess, 1e-4, top, xtol=1e-9)

    def tail_for(self, gm, amplitude):
        """Tail current whose describing-function Gm at the amplitude is gm."""
        curve = self.gm_curve(amplitude)
        low, high = self.tail[0], self.tail[-1]
        if not curve(low) <= gm <= curve(high):
            raise ModelError(f"Gm {gm * 1e6:.4g} uS at {amplitude * 1e3:.3g} mV needs a tail outside the "
                             f"OTA runs' {low * 1e6:.3g} to {high * 1e6:.3g} uA")
        return brentq(lambda tail: curve(tail) - gm, low, high, xtol=1e-12)

    def h(self, output, tail, frequency):
        return complex(at_frequency(frequency, self.frequency, in_tail(tail, self.tail, self.response[output])))

    def y_in(self, tail, frequency):
        return complex(at_frequency(frequency, self.frequency, in_tail(tail, self.tail, self.input_admittance)))

    def path(self, output, tail, frequency):
        """beta h of an output: its transconductance over the pair's gm, with the sign left out."""
        return self.beta[output] * WEIGHTS[output] * self.h(output, tail, frequency)


@dataclass
class Blocks:
    corner: str
    ota: Ota
    frequency: np.ndarray     # Hz, grid of the CDU and capacitor runs
    alpha_p: np.ndarray       # iz / ip, complex
    alpha_n: np.ndarray       # -iz / in, complex
    z_admittance: np.ndarray  # S, complex: CDU z output
    caps: np.ndarray          # S, complex (2, 2, frequency): capacitor array
    loads: np.ndarray         # S, complex (2, 2, frequency): holds and servo inputs
    servo1: np.ndarray        # S, complex: node 2 to CDU1's n input
    servo3: np.ndarray        # S, complex: node 1 to CDU3's n input
    wires: tuple              # F on node 1 and node 2
    base: dict                # copy name: A at code 0
    bits: dict                # copy name: A added by each bit, d0 first

    def tail(self, copy, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} outside 0 to {CODES - 1}")
        return self.base[copy] + sum(step for bit, step in enumerate(self.bits[copy]) if code >> bit & 1)

    def alpha(self, side, frequency):
        values = self.alpha_p if side == "p" else self.alpha_n
        return complex(at_frequency(frequency, self.frequency, values))

    def coefficients(self, frequency, tails):
        """Coefficients at a frequency for the tails (I1, I2, I3) of CDTA1..3."""
        one, two, three = tails
        ota = self.ota
        ap = self.alpha("p", frequency)
        an = self.alpha("n", frequency)
        yz = complex(at_frequency(frequency, self.frequency, self.z_admittance))
        nodes = at_frequency(frequency, self.frequency, self.caps + self.loads)
        servo1 = complex(at_frequency(frequency, self.frequency, self.servo1))
        servo3 = complex(at_frequency(frequency, self.frequency, self.servo3))
        omega = 2 * np.pi * frequency
        y1 = nodes[0, 0] + 1j * omega * self.wires[0] + 2 * yz + ota.y_in(one, frequency) + ota.y_in(two, frequency)
        y2 = nodes[1, 1] + 1j * omega * self.wires[1] + yz + ota.y_in(three, frequency)
        return Coefficients(
            y1=complex(y1), y12=complex(nodes[0, 1] + an * servo1), y21=complex(nodes[1, 0] + an * servo3),
            y2=complex(y2),
            k1=ap * ota.path("xa", one, frequency),
            k2=an * ota.path("xa", two, frequency),
            k12=ap * ota.path("xa", three, frequency),
            k21=ap * ota.path("xc", two, frequency),
            o1=ota.path("xf", three, frequency),
            o2=ota.path("xe", two, frequency))


def load(path):
    """Blocks from a parameter file written by benches/model.py."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error.msg} at line {error.lineno})") from None
    try:
        return blocks(data)
    except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise ModelError(f"{path}: missing or malformed entry ({type(error).__name__}: {error})") from None


def rising(array, name, least=2):
    if array.ndim != 1 or array.size < least or not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} must hold {least} or more rising values")


def blocks(data):
    ota = data["ota"]
    tail = np.asarray(ota["tail_a"], dtype=float)
    vd = np.asarray(ota["vd_v"], dtype=float)
    frequency = np.asarray(data["frequency_hz"], dtype=float)
    ota_frequency = np.asarray(ota["frequency_hz"], dtype=float)
    rising(tail, "ota.tail_a")
    rising(vd, "ota.vd_v", 3)
    rising(frequency, "frequency_hz")
    rising(ota_frequency, "ota.frequency_hz")

    transfer = {name: np.asarray(ota["transfer_a"][name], dtype=float) for name in OUTPUTS}
    for name, array in transfer.items():
        if array.shape != (tail.size, vd.size):
            raise ValueError(f"ota.transfer_a.{name} must hold one row of vd_v's length a tail")
    response = {name: complex_array(ota["response"][name], f"ota.response.{name}") for name in OUTPUTS}
    admittance = complex_array(ota["input_admittance_s"], "ota.input_admittance_s")
    for name, array in [*response.items(), ("input_admittance_s", admittance)]:
        if array.shape != (tail.size, ota_frequency.size):
            raise ValueError(f"ota.{name} must hold one row of ota.frequency_hz's length a tail")
    beta = {name: float(ota["beta"][name]) for name in OUTPUTS}
    if not all(0.5 < value < 1.5 for value in beta.values()):
        raise ValueError(f"ota.beta {beta} lies outside 0.5 to 1.5 of the nominal weights")

    cdu = data["cdu"]
    alpha_p = complex_array(cdu["alpha_p"], "cdu.alpha_p")
    alpha_n = complex_array(cdu["alpha_n"], "cdu.alpha_n")
    z_admittance = complex_array(cdu["z_admittance_s"], "cdu.z_admittance_s")
    caps = complex_array(data["caps"]["admittance_s"], "caps.admittance_s")
    loads = complex_array(data["loads"]["admittance_s"], "loads.admittance_s")
    servo1 = complex_array(data["loads"]["servo_node2_to_sv1_s"], "loads.servo_node2_to_sv1_s")
    servo3 = complex_array(data["loads"]["servo_node1_to_sv3_s"], "loads.servo_node1_to_sv3_s")
    for name, array, shape in (("cdu.alpha_p", alpha_p, frequency.shape), ("cdu.alpha_n", alpha_n, frequency.shape),
                               ("cdu.z_admittance_s", z_admittance, frequency.shape),
                               ("caps.admittance_s", caps, (2, 2, frequency.size)),
                               ("loads.admittance_s", loads, (2, 2, frequency.size)),
                               ("loads.servo_node2_to_sv1_s", servo1, frequency.shape),
                               ("loads.servo_node1_to_sv3_s", servo3, frequency.shape)):
        if array.shape != shape:
            raise ValueError(f"{name} has shape {array.shape}, {shape} expected")

    dac = data["dac"]
    base = {copy: float(dac["base_a"][copy]) for copy in ("it2", "it3")}
    bits = {copy: [float(step) for step in dac["bit_a"][copy]] for copy in ("it2", "it3")}
    if any(len(steps) != 8 for steps in bits.values()):
        raise ValueError("dac.bit_a needs eight steps for it2 and it3")
    if min(*base.values(), *bits["it2"], *bits["it3"]) <= 0:
        raise ValueError("a DAC base or bit current is not positive")

    wires = (float(data["wires_f"]["node1"]), float(data["wires_f"]["node2"]))
    values = [*tail, *vd, *beta.values(), *base.values(), *bits["it2"], *bits["it3"], *wires]
    arrays = [*transfer.values(), *response.values(), admittance, alpha_p, alpha_n, z_admittance, caps, loads,
              servo1, servo3]
    if not np.all(np.isfinite(values)) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a parameter is not a finite number")
    return Blocks(corner=str(data["corner"]),
                  ota=Ota(tail, vd, transfer, beta, ota_frequency, response, admittance),
                  frequency=frequency, alpha_p=alpha_p, alpha_n=alpha_n, z_admittance=z_admittance,
                  caps=caps, loads=loads, servo1=servo1, servo3=servo3, wires=wires, base=base, bits=bits)


# ----------------------------------------------------------------------------
# Solution at one code
# ----------------------------------------------------------------------------

Solution = namedtuple("Solution", "code f_hz gm1 gm2 gm3 tails delta ratio amplitudes io1_a io2_a")


def solve(blocks, code, iterations=30):
    """The oscillation at a code: frequency, the gm1 it needs, io1 / io2 and the node amplitudes.

    The amplitude loop holds CDTA3's sense copy at AMPLITUDE, which sets v2. v1 follows from node
    2's equation, and gm2 and CDTA1's tail are taken at it."""
    ota = blocks.ota
    two = blocks.tail("it2", code)
    three = blocks.tail("it3", code)

    v2 = ota.amplitude_for(three, AMPLITUDE)
    gm3 = ota.gm(three, v2)
    v1, one, previous = v2, two, None
    for _ in range(iterations):
        gm2 = ota.gm(two, v1)
        tails = (one, two, three)
        f, gm1 = oscillation(gm2, gm3, lambda x: blocks.coefficients(x, tails))
        c = blocks.coefficients(f, tails)
        v1 = v2 / abs(node_ratio(gm2, c))
        one = ota.tail_for(gm1, v1)
        if previous is not None and abs(f / previous - 1) < 1e-9:
            break
        previous = f
    else:
        raise ModelError(f"code {code}: the amplitudes did not converge in {iterations} passes")
    tails = (one, two, three)
    c = blocks.coefficients(f, tails)
    io1 = abs(c.o1) * gm3 * v2
    io2 = abs(c.o2) * gm2 * v1
    return Solution(code, f, gm1, gm2, gm3, tails, one / two - 1, outputs(gm2, gm3, c), (v1, v2), io1, io2)


def sweep(blocks):
    return [solve(blocks, code) for code in range(CODES)]


def figures(solutions, nominal):
    """The bench's figures from the solutions of every code, with the nominal code's own."""
    by_code = {one.code: one for one in solutions}
    if sorted(by_code) != list(range(CODES)):
        raise ModelError(f"{len(by_code)} codes solved, {CODES} needed")
    frequency = [by_code[code].f_hz for code in range(CODES)]
    inside = [one for one in solutions if RANGE_HZ[0] <= one.f_hz <= RANGE_HZ[1]]
    if not inside:
        raise ModelError("no code lies inside the tuning range of 4 to 6.5 MHz")
    at = by_code[nominal]
    largest, where = step_max(frequency)
    return {
        "step_max_pct": largest,
        "step_max_code": where,
        "imbalance_db": max(abs(20 * math.log10(abs(one.ratio))) for one in inside),
        "f_model_mhz": at.f_hz / 1e6,
        "delta_pct": at.delta * 100,
        "phase_err_deg": phase_error_deg(at.ratio),
        "ratio_db": 20 * math.log10(abs(at.ratio)),
        "io1_ua": at.io1_a * 1e6,
        "io2_ua": at.io2_a * 1e6,
        "f_code0_mhz": frequency[0] / 1e6,
        "f_code255_mhz": frequency[-1] / 1e6,
        "range_codes": len(inside),
    }


def parameters_at(blocks, solution):
    """Block parameters at a solution's tails and frequency, for the bench's log."""
    f = solution.f_hz
    one, two, three = solution.tails
    ota = blocks.ota
    omega = 2 * math.pi * f
    caps = at_frequency(f, blocks.frequency, blocks.caps)
    loads = at_frequency(f, blocks.frequency, blocks.loads)
    yz = complex(at_frequency(f, blocks.frequency, blocks.z_admittance))
    lag = -(np.angle(blocks.alpha("p", f)) * 2 + np.angle(ota.h("xc", two, f)) + np.angle(ota.h("xa", three, f)))
    return {
        "alpha_p": abs(blocks.alpha_p[0]),
        "alpha_n": abs(blocks.alpha_n[0]),
        "alpha_p_phase_deg": math.degrees(np.angle(blocks.alpha("p", f))),
        "alpha_n_phase_deg": math.degrees(np.angle(blocks.alpha("n", f))),
        **{f"beta_{name}": ota.beta[name] for name in OUTPUTS},
        "ota_xa_phase_deg": math.degrees(np.angle(ota.h("xa", two, f))),
        "ota_xc_phase_deg": math.degrees(np.angle(ota.h("xc", two, f))),
        "excess_phase_deg": math.degrees(lag),
        "gm1_us": solution.gm1 * 1e6,
        "gm2_us": solution.gm2 * 1e6,
        "gm3_us": solution.gm3 * 1e6,
        "it1_ua": one * 1e6,
        "it2_ua": two * 1e6,
        "it3_ua": three * 1e6,
        "v1_mv": solution.amplitudes[0] * 1e3,
        "v2_mv": solution.amplitudes[1] * 1e3,
        "gz_us": yz.real * 1e6,
        "c1_pf": caps[0, 0].imag / omega * 1e12,
        "c2_pf": caps[1, 1].imag / omega * 1e12,
        "cin_ota_ff": ota.y_in(two, f).imag / omega * 1e15,
        "c_loads1_ff": loads[0, 0].imag / omega * 1e15,
        "c_loads2_ff": loads[1, 1].imag / omega * 1e15,
        "servo1_us": abs(complex(at_frequency(f, blocks.frequency, blocks.servo1))) * 1e6,
        "gin_ota_us": ota.y_in(two, f).real * 1e6,
    }
