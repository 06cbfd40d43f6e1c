#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py  long io1 spectrum of the model's nonlinear loop
# ----------------------------------------------------------------------------
"""The loop equations of oscillator.py in the time domain, with each OTA output as its measured DC
transfer at its own tail:

    C1 dv1/dt = ap T3a(v2) + ap T1a(v1; I1) - an T2a(v1) - g1 v1
    C2 dv2/dt = ap T2c(v1) - g2 v2
    e = ((2 / pi) A - |T3b(v2)|) / A,   r = e low-passed,   delta = kp r + ki integral(r),
    I1 = I2 (1 + delta)

C and g are the node admittances of the block runs at the linear solution's frequency, alpha is
taken at low frequency, and the excess phase is left out, so the amplitude loop settles at a
slightly different delta than the linear model's. The integrator stands for the amplitude loop
(rectifier and OTA-C integrator with a zero). It is set here, not measured: a 20 kHz crossover
with its zero a quarter below and a 200 kHz pole on the rectified error, so its ripple at 2 f0
moves CDTA1's tail by about 1e-4 and the spectrum is that of the OTAs' transfers. io1 is CDTA3's
xf transfer at v2.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator                             # noqa: E402

CODE         = 70
CROSSOVER_HZ = 20e3           # amplitude loop
POLE_HZ      = 200e3
KICK_V       = 0.03           # node 1 released at VZ + 30 mV
STEPS        = 128            # RK4 steps a cycle
SETTLE       = 1500           # cycles before the record
CYCLES       = 4096           # cycles in the record
HARMONICS    = range(2, 10)
GUARD_BINS   = 6              # bins each side of a tone that belong to it


def transfer_at(ota, output, tail):
    """The DC transfer of an output at a tail, linear between the tails of the block runs."""
    return oscillator.in_tail(tail, ota.tail, ota.transfer[output])


def loop(blocks, code):
    """Right-hand side of the nonlinear loop and the io1 read-out, from the linear solution at a code."""
    solution = oscillator.solve(blocks, code)
    ota = blocks.ota
    one, two, three = solution.tails
    f0 = solution.f_hz
    omega = 2 * math.pi * f0
    c = blocks.coefficients(f0, solution.tails)
    c1, g1 = c.y1.imag / omega, c.y1.real
    c2, g2 = c.y2.imag / omega, c.y2.real
    ap = abs(blocks.alpha_p[0])
    an = abs(blocks.alpha_n[0])
    vd = ota.vd

    t3a = transfer_at(ota, "xa", three)
    t3b = transfer_at(ota, "xb", three)
    t3f = transfer_at(ota, "xf", three)
    t2a = transfer_at(ota, "xa", two)
    t2c = transfer_at(ota, "xc", two)
    rows = ota.transfer["xa"]

    def t1a(v, tail):
        if not ota.tail[0] <= tail <= ota.tail[-1]:
            raise oscillator.ModelError(f"CDTA1's tail {tail * 1e6:.3g} uA left the OTA runs")
        j = min(max(int(np.searchsorted(ota.tail, tail)) - 1, 0), len(ota.tail) - 2)
        share = (tail - ota.tail[j]) / (ota.tail[j + 1] - ota.tail[j])
        return np.interp(v, vd, rows[j]) * (1 - share) + np.interp(v, vd, rows[j + 1]) * share

    # PI gains: delta moves the amplitude's growth rate by about delta omega0 / 2, and the rectified
    # error is 2 / pi of the relative amplitude error
    target = 2 / math.pi * oscillator.AMPLITUDE
    crossover = 2 * math.pi * CROSSOVER_HZ
    kp = crossover / (omega / math.pi)
    ki = kp * crossover / 4
    pole = 2 * math.pi * POLE_HZ

    def rate(state):
        v1, v2, filtered, integral = state
        delta = kp * filtered + integral
        dv1 = (ap * np.interp(v2, vd, t3a) + ap * t1a(v1, two * (1 + delta))
               - an * np.interp(v1, vd, t2a) - g1 * v1) / c1
        dv2 = (ap * np.interp(v1, vd, t2c) - g2 * v2) / c2
        error = (target - abs(np.interp(v2, vd, t3b))) / oscillator.AMPLITUDE
        return np.array([dv1, dv2, pole * (error - filtered), ki * filtered])

    def delta_of(state):
        return kp * state[2] + state[3]

    return solution, rate, (lambda v2: np.interp(v2, vd, t3f)), delta_of


def integrate(rate, state, dt, steps, read=None):
    """Fixed-step RK4; the read-out at every step when asked."""
    record = np.empty(steps) if read else None
    for n in range(steps):
        k1 = rate(state)
        k2 = rate(state + dt / 2 * k1)
        k3 = rate(state + dt / 2 * k2)
        k4 = rate(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if not np.all(np.isfinite(state)):
            raise oscillator.ModelError(f"the loop's state is not finite after {n} steps")
        if read:
            record[n] = read(state)
    return state, record


def period_of(signal, dt):
    """Mean period from the rising zero crossings, interpolated."""
    crossing = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if len(crossing) < 3:
        raise oscillator.ModelError("io1 of the time-domain model does not oscillate")
    times = (crossing + signal[crossing] / (signal[crossing] - signal[crossing + 1])) * dt
    return (times[-1] - times[0]) / (len(times) - 1)


def spectrum(signal, dt, f0):
    """THD of harmonics 2 to 9 and the largest other line against the fundamental, dBc, Blackman-Harris window."""
    n = len(signal)
    window = np.blackman(n)
    amplitude = np.abs(np.fft.rfft((signal - signal.mean()) * window))
    power = amplitude ** 2
    frequency = np.fft.rfftfreq(n, dt)
    bin_of = lambda f: int(round(f / frequency[1]))

    def tone(f):
        centre = bin_of(f)
        return power[max(centre - GUARD_BINS, 0):centre + GUARD_BINS + 1].sum()

    fundamental = tone(f0)
    harmonics = [tone(h * f0) for h in HARMONICS if h * f0 < frequency[-1]]
    thd = 10 * math.log10(sum(harmonics) / fundamental)
    others = power.copy()
    centre = bin_of(f0)
    others[max(centre - GUARD_BINS, 0):centre + GUARD_BINS + 1] = 0
    others[:GUARD_BINS + 1] = 0
    spur = int(np.argmax(others))
    line = others[max(spur - GUARD_BINS, 0):spur + GUARD_BINS + 1].sum()
    relative = 10 * np.log10(np.maximum(power, 1e-300) / power[centre])
    return thd, 10 * math.log10(line / fundamental), frequency[spur], frequency, relative


def plot(path, frequency, relative, f0, thd, spur_dbc, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    shown = frequency < 10 * f0
    axes.plot(frequency[shown] / 1e6, relative[shown], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("io1 (dBc)")
    axes.set_ylim(-160, 5)
    axes.grid(alpha=0.3)
    axes.set_title(f"model, {corner}, code {CODE}: THD {thd:.1f} dBc, largest spur {spur_dbc:.1f} dBc", fontsize=9)
    figure.text(0.99, 0.01, "generated by make spectrum", ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="long io1 spectrum of the model")
    parser.add_argument("parameters", type=Path, help="parameters.json of a model bench run")
    parser.add_argument("--out", type=Path, required=True, help="PNG of the spectrum")
    args = parser.parse_args()
    try:
        blocks = oscillator.load(args.parameters)
        solution, rate, io1, delta_of = loop(blocks, CODE)

        # Settle from the kick at the linear model's period, then record at the settled one
        dt = 1 / solution.f_hz / STEPS
        state, record = integrate(rate, np.array([KICK_V, 0.0, 0.0, 0.0]), dt, SETTLE * STEPS,
                                  read=lambda s: io1(s[1]))
        period = period_of(record[-50 * STEPS:], dt)
        dt = period / STEPS
        state, record = integrate(rate, state, dt, CYCLES * STEPS, read=lambda s: io1(s[1]))
        f0 = 1 / period_of(record, dt)
        thd, spur_dbc, spur_hz, frequency, relative = spectrum(record, dt, f0)
    except oscillator.ModelError as error:
        sys.exit(f"spectrum.py: {error}")

    print(f"f_mhz = {f0 / 1e6:.6g}")
    print(f"f_linear_mhz = {solution.f_hz / 1e6:.6g}")
    print(f"amp_ua = {(record.max() - record.min()) / 2 * 1e6:.5g}")
    print(f"delta_pct = {delta_of(state) * 100:.4g}")
    print(f"cycles = {CYCLES}")
    print(f"thd_dbc = {thd:.4g}")
    print(f"spur_dbc = {spur_dbc:.4g}")
    print(f"spur_mhz = {spur_hz / 1e6:.5g}")
    plot(args.out, frequency, relative, f0, thd, spur_dbc, blocks.corner)


if __name__ == "__main__":
    main()
