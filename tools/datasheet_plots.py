#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  f(code) and mismatch plots of a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import fcode  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}


class PlotError(Exception):
    """A run folder or table that cannot give a plot's data."""


def values(run):
    """Row values of a sign-off run: {row: {where: value}}."""
    path = Path(run) / "spec/values.csv"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    table = {}
    for row in rows:
        try:
            table.setdefault(row["row"], {})[row["where"]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: unreadable row {row}") from None
    return table


def printed(log, name):
    """The last 'name = number' that a run's log prints."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if not found:
        raise PlotError(f"{log} prints no {name}")
    return float(found[-1])


def transistor_points(run, table, corner):
    """(code, MHz) points of the transistor runs at a corner: the end codes and the trimmed code."""
    spec = Path(run) / "spec"
    points = []
    for row, code in (("range_low", 0), ("range_high", 255)):
        if corner in table.get(row, {}):
            points.append((code, table[row][corner]))
    if corner in table.get("f_trim", {}):
        code = printed(spec / "trim" / corner / "command.log", "code")
        points.append((code, table["f_trim"][corner]))
    if not points:
        raise PlotError(f"the run has no transistor frequency at {corner}")
    return points


def plot_fcode(run, table, law, out, name):
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    for corner in CORNERS:
        axis.plot(range(fcode.CODES), law[corner], lw=1, color=COLOURS[corner], label=f"{corner}, model")
        codes, frequencies = zip(*transistor_points(run, table, corner))
        axis.plot(codes, frequencies, "o", ms=5, mfc="none", color=COLOURS[corner])
    for level in (4.0, 5.0, 6.5):
        axis.axhline(level, color="k", lw=0.5, ls="--")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"f(code): lines from the model (model/fcode.csv), circles from transistors ({name})", fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "fcode.png")


def sampled(run, bench, name):
    """(sample, value) of a figure that a bench's post printed in each mismatch sample at tt, in
    sample order, and the number of samples that printed none (a run that gave no value)."""
    folders = sorted(Path(run, "spec", bench).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"the run has no mismatch samples of bench {bench}")
    found, missing = [], 0
    for folder in folders:
        try:
            found.append((int(folder.name.rsplit("_", 1)[1]), printed(folder / "post.log", name)))
        except PlotError:
            missing += 1
    return found, missing


def plot_mismatch(run, out, name):
    phase, missing = sampled(run, "phase", "phase_err_deg")
    amplitude, _ = sampled(run, "phase", "amp_ua")
    if not phase:
        raise PlotError("no mismatch sample of the phase bench printed phase_err_deg")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    left.plot(*zip(*phase), "o", ms=4)
    left.axhline(3, color="k", lw=0.5, ls="--")
    left.set_ylim(0, 3.2)
    left.set_xlabel("mismatch sample")
    left.set_ylabel("quadrature error (deg)")
    right.plot(*zip(*amplitude), "o", ms=4, color="tab:orange")
    for level in (19, 21):
        right.axhline(level, color="k", lw=0.5, ls="--")
    right.set_xlabel("mismatch sample")
    right.set_ylabel("io1 amplitude (uA)")
    figure.suptitle(f"phase bench at tt, code 70: {len(phase)} samples with a figure, {missing} without ({name})",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "mismatch_tt.png")


def main():
    parser = argparse.ArgumentParser(description="f(code) and mismatch plots of a sign-off run")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/lahqo", help="the sign-off run's folder")
    parser.add_argument("--fcode", default=ROOT / "model/fcode.csv", help="the model's frequency table")
    parser.add_argument("--name", required=True, help="the run's name, given in the titles")
    parser.add_argument("--out", default=ROOT / "doc/plots", help="folder of the PNG files")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        table = values(args.run)
        plot_fcode(args.run, table, fcode.read(args.fcode), out, args.name)
        plot_mismatch(args.run, out, args.name)
    except (PlotError, fcode.FcodeError) as error:
        raise SystemExit(f"datasheet_plots.py: {error}")


if __name__ == "__main__":
    main()
