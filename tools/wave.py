#!/usr/bin/env python3
"""lahqo waveform measurements: the one copy of the maths that every bench uses.

    python3 tools/wave.py FILE --a COLUMN [--b COLUMN] [--from SECONDS] [--end SECONDS]
                          [--to SECONDS] [--level AMPS] [--mean NAME=COLUMN*SCALE ...]
                          [--rename OLD=NEW ...] [--only NAME,...]

FILE is ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`: a header
line of vector names, then time and each vector on every row. COLUMN is a header name such as
i(vio1). Prints `name = value` lines, by the conventions of the specification's section
"Measurement conventions":

  f_mhz, amp_ua, thd_dbc       of a, from the settled window
  dphi_deg, phase_err_deg,      with b: b against a (dphi = angle b - angle a of the fundamentals,
  amp_ratio_db                  wrapped to (-180, 180]; error = dphi - 90 sign(dphi))
  t90_us, overshoot_pct         from --from (the enable edge) until |a| first reaches --level
                                (default 18 uA); overshoot = (largest cycle peak after that -
                                settled amplitude) / settled amplitude
  settle_us, cycles             where the settled window starts, and how many whole cycles it holds
  NAME (--mean)                 the mean of a column over the measured window, scaled

Settling (design review R7): steady figures come only from cycles after a point from which every
cycle peak to the end of the record stays within +-1 % of their median, for at least 5 us, with no
drift of more than 1 % across that span; the measured window starts 5 us after that point and holds
at least MIN_CYCLES whole cycles. A file cut short (a short or unreadable row, or a record ending
before --end), a NaN, too few cycles, no oscillation or no settling is an error: the script prints
the cause on stderr, prints no figure, and exits non-zero.
"""

import argparse
import math
import re
import sys

import numpy as np

SETTLE_S = 5e-6       # cycle peaks within the band for this long before figures are taken
BAND = 0.01           # +-1 %
MIN_CYCLES = 10       # whole cycles in the measured window
HARMONICS = range(2, 10)
POINTS_PER_CYCLE = 256
MIN_SWING = 0.1e-6    # amperes: a record that swings less in its second half does not oscillate
FIELD = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)[eE][-+]?\d+|[-+]?(nan|inf)", re.I)  # wrdata writes every value with an exponent


class MeasureError(Exception):
    """The record cannot give the asked figures; the message names the cause."""


def read(path, columns, end=None):
    """Time and the named columns of a wrdata file, checked row by row."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: file cut short: its last line has no end")
    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    for name in columns:
        if name not in names:
            raise MeasureError(f"{path}: no column {name!r} (header: {' '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: file cut short: line {number} has {len(words)} of {len(names)} fields")
        try:
            if not all(FIELD.fullmatch(word) for word in words):
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers: {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 2
        raise MeasureError(f"{path}: NaN or infinite value at line {bad}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase (was it written with wr_singlescale?)")
    if end is not None and time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path}: file cut short: it ends at {time[-1]:.6g} s, the run was to reach {end:.6g} s")
    return time, [data[:, names.index(name)] for name in columns]


def rising_crossings(time, signal, level):
    """Interpolated times where the signal rises through level."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycles(time, signal):
    """(start, stop, peak, samples) of each whole cycle, rising crossing to rising crossing of the mid-level."""
    tail = signal[time >= time[0] + 0.5 * (time[-1] - time[0])]
    middle = 0.5 * (tail.max() + tail.min())
    swing = tail.max() - tail.min()
    if swing < MIN_SWING or swing < 1e-3 * max(abs(tail.max()), abs(tail.min())):
        raise MeasureError(f"no oscillation: the second half of the record swings {swing:.3g} A peak to peak")
    edges = rising_crossings(time, signal, middle)
    # A crossing caused by noise near the mid-level would split a cycle: keep edges at least a
    # quarter of the median period apart.
    if len(edges) >= 3:
        period = np.median(np.diff(edges))
        kept = [edges[0]]
        for edge in edges[1:]:
            if edge - kept[-1] > 0.25 * period:
                kept.append(edge)
        edges = np.array(kept)
    found = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        part = signal[inside] if inside.any() else np.interp([start, stop], time, signal)
        found.append((start, stop, 0.5 * (part.max() - part.min()), int(inside.sum())))
    if len(found) < 2:
        raise MeasureError(f"too few cycles: {len(found)} whole cycles in the record")
    return found


def settled_from(periods):
    """Index of the first cycle of the settled run, which lasts to the end of the record."""
    peaks = np.array([period[2] for period in periods])
    stops = np.array([period[1] for period in periods])
    for first in range(len(periods)):
        tail = peaks[first:]
        median = np.median(tail)
        if median <= 0:
            continue
        if np.all(np.abs(tail / median - 1) <= BAND):
            # A slow drift can stay inside the band: its fitted change over the run must stay inside too.
            starts = np.array([period[0] for period in periods[first:]])
            if len(tail) >= 3:
                slope = np.polyfit(starts - starts[0], tail / median, 1)[0]
                if abs(slope) * (stops[-1] - starts[0]) > BAND:
                    continue
            return first
    return None


def spectrum(time, signals, start, stop, count):
    """Complex harmonics 1..9 of each signal over [start, stop], which holds count whole cycles."""
    grid = np.linspace(start, stop, count * POINTS_PER_CYCLE, endpoint=False)
    result = []
    for signal in signals:
        values = np.interp(grid, time, signal)
        transform = np.fft.rfft(values) / len(grid) * 2
        result.append({h: transform[h * count] for h in range(1, 10)})
    return result


def measure(time, a, b=None, start_time=None, level=18e-6, means=(), stop_time=None):
    """The figures, as an ordered dict. Raises MeasureError with the cause.

    means holds (name, column values, scale): each is printed as its mean over the measured window
    times scale (supply current, tail currents)."""
    if stop_time is not None:
        keep = time <= stop_time
        time, a, b = time[keep], a[keep], (b[keep] if b is not None else None)
        means = [(name, values[keep], scale) for name, values, scale in means]
    if start_time is not None:
        keep = time >= start_time
        if keep.sum() < 8:
            raise MeasureError(f"the record holds nothing after --from {start_time:g} s")
        time, a, b = time[keep], a[keep], (b[keep] if b is not None else None)
        means = [(name, values[keep], scale) for name, values, scale in means]
    periods = cycles(time, a)
    first = settled_from(periods)
    if first is None:
        raise MeasureError("not settled: the cycle peaks never stay within +-1 % to the end of the record")
    settle = periods[first][0]
    window = [period for period in periods[first:] if period[0] >= settle + SETTLE_S - 1e-15]
    if len(window) < MIN_CYCLES:
        held = periods[-1][1] - settle
        raise MeasureError(f"not settled long enough: the peaks hold +-1 % for {held * 1e6:.3g} us from "
                           f"{settle * 1e6:.4g} us, which leaves {len(window)} whole cycles after {SETTLE_S * 1e6:g} us "
                           f"(at least {MIN_CYCLES} needed)")
    sparse = [period for period in window if period[3] < 16]
    if sparse:
        raise MeasureError(f"too few samples in the cycle at {sparse[0][0]:.6g} s: {sparse[0][3]} (limit the time step)")
    begin, end, count = window[0][0], window[-1][1], len(window)
    harmonics = spectrum(time, [a] + ([b] if b is not None else []), begin, end, count)
    fundamental = abs(harmonics[0][1])
    if fundamental <= 0:
        raise MeasureError("no oscillation: the fundamental is zero")
    out = {}
    out["f_mhz"] = count / (end - begin) / 1e6
    out["amp_ua"] = fundamental * 1e6
    distortion = math.sqrt(sum(abs(harmonics[0][h]) ** 2 for h in HARMONICS))
    out["thd_dbc"] = 20 * math.log10(max(distortion, 1e-30) / fundamental)
    if b is not None:
        dphi = math.degrees(np.angle(harmonics[1][1]) - np.angle(harmonics[0][1]))
        dphi = (dphi + 180) % 360 - 180
        if dphi == -180:
            dphi = 180.0
        out["dphi_deg"] = dphi
        out["phase_err_deg"] = dphi - 90 * math.copysign(1, dphi)
        out["amp_ratio_db"] = 20 * math.log10(abs(harmonics[1][1]) / fundamental)
    if start_time is not None:
        reached = np.nonzero(np.abs(a) >= level)[0]
        if len(reached):
            index = reached[0]
            if index > 0:
                low, high = abs(a[index - 1]), abs(a[index])
                when = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
            else:
                when = time[0]
            out["t90_us"] = (when - start_time) * 1e6
            later = [period[2] for period in periods if period[0] >= when - (periods[0][1] - periods[0][0])]
            settled = fundamental
            out["overshoot_pct"] = (max(later) - settled) / settled * 100 if later else 0.0
        else:
            print(f"note: |a| never reached {level:g} A, so t90_us and overshoot_pct are not given", file=sys.stderr)
    grid = np.linspace(begin, end, count * POINTS_PER_CYCLE, endpoint=False)
    for name, values, scale in means:
        out[name] = float(np.mean(np.interp(grid, time, values))) * scale
    out["settle_us"] = settle * 1e6
    out["cycles"] = count
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file")
    parser.add_argument("--a", required=True, help="column of the reference signal (io1)")
    parser.add_argument("--b", help="column of the second signal (io2)")
    parser.add_argument("--from", dest="start", type=float, help="enable time in seconds: t90 counts from it, and earlier rows are ignored")
    parser.add_argument("--to", dest="stop", type=float, help="ignore rows after this time (one start of several in a record)")
    parser.add_argument("--end", type=float, help="the time the run was to reach; a record ending earlier is cut short")
    parser.add_argument("--level", type=float, default=18e-6, help="t90 level in amperes (default 18e-6)")
    parser.add_argument("--rename", action="append", default=[], metavar="OLD=NEW", help="print figure OLD as NEW")
    parser.add_argument("--only", help="comma-separated figures to print")
    parser.add_argument("--mean", action="append", default=[], metavar="NAME=COLUMN*SCALE",
                        help="print NAME, the mean of COLUMN over the measured window times SCALE")
    args = parser.parse_args(argv)
    try:
        wanted = []
        for text in args.mean:
            name, _, rest = text.partition("=")
            column, _, scale = rest.rpartition("*")
            if not name or not column:
                raise MeasureError(f"--mean {text!r}: write NAME=COLUMN*SCALE")
            wanted.append((name, column, float(scale)))
        columns = [args.a] + ([args.b] if args.b else []) + [column for _, column, _ in wanted]
        time, signals = read(args.file, columns, args.end)
        means = [(name, signals[1 + bool(args.b) + n], scale) for n, (name, _, scale) in enumerate(wanted)]
        figures = measure(time, signals[0], signals[1] if args.b else None, args.start, args.level, means, args.stop)
    except MeasureError as error:
        print(f"wave.py: {error}", file=sys.stderr)
        return 1
    names = dict(pair.split("=", 1) for pair in args.rename)
    wanted = args.only.split(",") if args.only else list(figures)
    missing = [name for name in wanted if name not in figures]
    if missing:
        print(f"wave.py: could not measure {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in wanted:
        print(f"{names.get(name, name)} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
