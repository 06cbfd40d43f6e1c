#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# envelope_post.py: io1 envelope after a reference step or a forced swing
# ---------------------------------------------------------------------------------------------
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# tools/wave.py by path: its module name would clash with the standard library's wave
spec = importlib.util.spec_from_file_location("lahqo_wave", ROOT / "tools" / "wave.py")
wave = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wave)
MeasureError = wave.MeasureError


def settled_peak(periods, what):
    """Median cycle peak of the settled run at the end of periods, which must hold for SETTLE_S."""
    if len(periods) < 2:
        raise MeasureError(f"too few cycles {what}: {len(periods)}")
    first = wave.settled_from(periods)
    if first is None or periods[-1][1] - periods[first][0] < wave.SETTLE_S:
        raise MeasureError(f"not settled {what}: the cycle peaks do not hold +-1 % for {wave.SETTLE_S * 1e6:g} us")
    return float(np.median([period[2] for period in periods[first:]])), periods[first][0]


def step(time, io1, t_step):
    """Envelope before and after a rising step of the reference at t_step; overshoot in % of the step."""
    periods = wave.cycles(time, io1)
    before = [period for period in periods if period[1] <= t_step]
    after = [period for period in periods if period[0] >= t_step]
    a0, _ = settled_peak(before, "before the step")
    a1, settle = settled_peak(after, "after the step")
    if a1 - a0 < 1e-3 * a0:
        raise MeasureError(f"the envelope did not rise with the reference ({a0 * 1e6:.4g} to {a1 * 1e6:.4g} uA)")
    largest = max(period[2] for period in after)
    overshoot = max(0.0, 100 * (largest - a1) / (a1 - a0))
    return {"a0_ua": a0 * 1e6, "a1_ua": a1 * 1e6, "overshoot_pct": overshoot, "settle_us": (settle - t_step) * 1e6}


def recover(time, io1, t_release, low, high):
    """Time from t_release until the cycle peaks enter low..high and stay there to the end."""
    periods = [period for period in wave.cycles(time, io1) if period[0] >= t_release]
    amplitude, _ = settled_peak(periods, "after the release")
    inside = [low <= period[2] <= high for period in periods]
    if not inside[-1]:
        raise MeasureError(f"the envelope ends at {periods[-1][2] * 1e6:.4g} uA, outside {low * 1e6:g} to {high * 1e6:g} uA")
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return {"recover_us": (periods[first][0] - t_release) * 1e6, "amp_ua": amplitude * 1e6,
            "peak_max_ua": max(period[2] for period in periods) * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--a", default="i(vio1)")
    parser.add_argument("--end", type=float, required=True, help="the time the run was to reach")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--step", type=float, help="time of the reference step")
    mode.add_argument("--release", type=float, help="time the forced swing is released")
    parser.add_argument("--band", type=float, nargs=2, default=(19e-6, 21e-6), metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    try:
        time, (io1,) = wave.read(args.file, [args.a], args.end)
        if args.step is not None:
            figures = step(time, io1, args.step)
        else:
            figures = recover(time, io1, args.release, *args.band)
    except MeasureError as error:
        print(f"envelope_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
