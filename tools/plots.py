#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  start-up and spectrum plots of a run from enable
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wave  # noqa: E402


def record_of(path):
    """The wrdata record and a label: a trim bench folder gives its chosen code's run."""
    path = Path(path)
    if path.is_dir():
        log = (path / "command.log").read_text()
        found = re.search(r"(?m)^code = (\d+)", log)
        if not found:
            raise SystemExit(f"plots.py: {path}/command.log names no chosen code")
        return path / f"code{found[1]}.txt", f"trim bench at tt, code {found[1]}"
    return path, "from enable at tt"


def main():
    parser = argparse.ArgumentParser(description="start-up and spectrum plots of a run from enable")
    parser.add_argument("record", nargs="?", default=ROOT / "build/trim/spec/trim/tt",
                        help="a wrdata record with i(vio1) and i(vio2), or a trim bench folder")
    parser.add_argument("--out", default=ROOT / "doc/plots", help="folder of the PNG files")
    parser.add_argument("--run", default="make trim", help="the run, named in the titles")
    args = parser.parse_args()

    record, what = record_of(args.record)
    try:
        time, (io1, io2) = wave.read(record, ["i(vio1)", "i(vio2)"])
    except wave.MeasureError as error:
        raise SystemExit(f"plots.py: {error}")
    title = f"{what} ({args.run})"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=90)
    axis.plot(time * 1e6, io1 * 1e6, lw=0.6, label="io1")
    axis.plot(time * 1e6, io2 * 1e6, lw=0.6, label="io2", alpha=0.7)
    for level in (18, -18):
        axis.axhline(level, color="k", lw=0.5, ls="--")
    axis.set_xlabel("time (us), enable at 1 us")
    axis.set_ylabel("current (uA)")
    axis.set_title(title, fontsize=8)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "start_tt.png")

    try:
        figures = wave.measure(time, io1, start_time=1e-6)
    except wave.MeasureError as error:
        raise SystemExit(f"plots.py: {error}")
    periods = wave.cycles(time[time >= 1e-6], io1[time >= 1e-6])
    settle = figures["settle_us"] * 1e-6
    window = [period for period in periods if period[0] >= settle + wave.SETTLE_S]
    harmonics = wave.spectrum(time, [io1], window[0][0], window[-1][1], len(window))[0]
    levels = [20 * np.log10(abs(harmonics[h]) / abs(harmonics[1])) for h in range(1, 10)]
    figure, axis = plt.subplots(figsize=(5, 3), dpi=90)
    axis.bar(range(1, 10), [level + 100 for level in levels], bottom=-100, width=0.6)
    axis.set_xlabel("harmonic of io1")
    axis.set_ylabel("dBc")
    axis.set_ylim(-100, 5)
    axis.set_title(f"{title}\nTHD {figures['thd_dbc']:.1f} dBc", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "spectrum_tt.png")


if __name__ == "__main__":
    main()
