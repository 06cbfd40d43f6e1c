#!/usr/bin/env python3
"""Generator of the README's plots (doc/plots/*.png) from a trim bench run at tt.

    python3 tools/plots.py [RUN_FOLDER [RUN_NAME]]

RUN_FOLDER is the trim bench's folder of a run at tt (default: the one that `make sim` leaves,
build/signoff/lahqo.sim.trim/spec/trim/tt); RUN_NAME names that run in the titles (default: the
command of `make sim`). It reads the record of the run from enable at the
chosen code (codeN.txt, N from command.log) and writes:
  doc/plots/start_tt.png     io1 and io2 from enable, with the 18 uA t90 level
  doc/plots/spectrum_tt.png  io1's harmonics over the settled window (tools/wave.py's window)
Each plot's title names the run. The PNGs are committed with this generator.
"""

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


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/lahqo.sim.trim/spec/trim/tt"
    log = (folder / "command.log").read_text()
    code = int(re.search(r"(?m)^code = (\d+)", log)[1])
    time, (io1, io2) = wave.read(folder / f"code{code}.txt", ["i(vio1)", "i(vio2)"])
    run = sys.argv[2] if len(sys.argv) > 2 else "signoff sim signoff/lahqo.toml trim --corner tt"
    title = f"trim bench at tt, code {code} ({run})"
    out = ROOT / "doc/plots"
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

    figures = wave.measure(time, io1, start_time=1e-6)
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
