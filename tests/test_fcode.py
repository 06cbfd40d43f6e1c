# ----------------------------------------------------------------------------
# test_fcode.py  tests of the model frequency table reader
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"

spec = importlib.util.spec_from_file_location("fcode", ROOT / "tb/fcode.py")
fcode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fcode)

# Codes at exactly 5 MHz of the power law below, by corner
C5 = {"tt": 63, "ss_cold": 62, "ss_hot": 99, "ff_cold": 35}


def write_table(path, c5=C5):
    """A table from f = 5 MHz x ((56 + code) / (56 + c5)) ** 0.95."""
    lines = ["# power law, 5 MHz at each corner's c5", "code," + ",".join(c5)]
    for code in range(256):
        lines.append(f"{code}," + ",".join(f"{5.0 * ((56 + code) / (56 + c)) ** 0.95:.6f}" for c in c5.values()))
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- A sound table ----

def test_power_law_table(tmp_path):
    table = fcode.read(write_table(tmp_path / "fcode.csv"))
    assert set(table) == set(C5)
    assert all(len(values) == 256 for values in table.values())
    assert table["tt"][63] == pytest.approx(5.0)
    assert table["ff_cold"][0] == pytest.approx(5.0 * (56 / 91) ** 0.95, rel=1e-6)
    assert {corner: fcode.nearest(values) for corner, values in table.items()} == C5


def test_extra_corner_is_kept(tmp_path):
    table = fcode.read(write_table(tmp_path / "fcode.csv", dict(C5, ff_hot=20)))
    assert fcode.nearest(table["ff_hot"]) == 20


def test_nearest_in_both_orders():
    assert fcode.nearest([4.90, 5.05, 5.20]) == 1
    assert fcode.nearest([5.20, 5.05, 4.90]) == 1
    assert fcode.nearest([4.96, 5.05]) == 0
    assert fcode.nearest([5.05, 4.96]) == 1
    assert fcode.nearest([4.9, 5.1]) == 0          # a tie takes the lower code
    assert fcode.nearest([2.5, 5.0, 10.0]) == 1


# ---- Tables that must fail ----

@pytest.mark.parametrize("case, message", [
    ("fcode_no_comment.csv",   "first line is not a comment"),
    ("fcode_short.csv",        "3 codes, 256 expected"),
    ("fcode_nan.csv",          "not a positive number"),
    ("fcode_garbled.csv",      "not a number"),
    ("fcode_no_ss_hot.csv",    "no column for ss_hot"),
    ("fcode_code_skipped.csv", "code 2 where 1 is expected"),
    ("fcode_cut_row.csv",      "4 fields, 5 expected"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(fcode.FcodeError, match=message):
        fcode.read(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fcode.FcodeError, match="cannot read"):
        fcode.read(tmp_path / "fcode.csv")


def test_empty_table_fails(tmp_path):
    (tmp_path / "fcode.csv").write_text("")
    with pytest.raises(fcode.FcodeError, match="first line is not a comment"):
        fcode.read(tmp_path / "fcode.csv")


def test_table_cut_short_fails(tmp_path):
    text = write_table(tmp_path / "whole.csv").read_text()
    (tmp_path / "fcode.csv").write_text(text[: len(text) // 2])
    with pytest.raises(fcode.FcodeError):
        fcode.read(tmp_path / "fcode.csv")


def test_negative_frequency_fails(tmp_path):
    text = write_table(tmp_path / "whole.csv").read_text().replace("\n10,", "\n10,-", 1)
    (tmp_path / "fcode.csv").write_text(text)
    with pytest.raises(fcode.FcodeError, match="not a positive number"):
        fcode.read(tmp_path / "fcode.csv")
