# ----------------------------------------------------------------------------
# fcode.py  model frequency against code, per corner
# ----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = 256


class FcodeError(Exception):
    """A frequency table that is missing or cannot be read."""


def read(path):
    """Frequencies in MHz by corner, each a tuple over codes 0..255."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FcodeError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise FcodeError(f"{path}: the first line is not a comment")

    rows = [(number, row) for number, row in enumerate(csv.reader(lines[1:]), start=2) if row]
    if not rows:
        raise FcodeError(f"{path}: no header")
    header = [name.strip() for name in rows[0][1]]
    if header[0] != "code":
        raise FcodeError(f"{path}: the header starts with {header[0]!r}, not 'code'")
    if len(set(header)) != len(header):
        raise FcodeError(f"{path}: a column is named twice")
    missing = [corner for corner in CORNERS if corner not in header]
    if missing:
        raise FcodeError(f"{path}: no column for {', '.join(missing)}")

    # ---- Rows ----
    table = {corner: [] for corner in header[1:]}
    for index, (number, row) in enumerate(rows[1:]):
        if len(row) != len(header):
            raise FcodeError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        try:
            code = int(row[0])
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise FcodeError(f"{path}:{number}: not a number in {','.join(row)!r}") from None
        if code != index:
            raise FcodeError(f"{path}:{number}: code {code} where {index} is expected")
        for corner, value in zip(header[1:], values):
            if not math.isfinite(value) or value <= 0:
                raise FcodeError(f"{path}:{number}: {corner} frequency {value} is not a positive number")
            table[corner].append(value)
    if len(rows) - 1 != CODES:
        raise FcodeError(f"{path}: {len(rows) - 1} codes, {CODES} expected")
    return {corner: tuple(values) for corner, values in table.items()}


def nearest(frequencies, target_mhz=5.0):
    """The code whose frequency lies nearest the target; the lower code on a tie."""
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - target_mhz))
