# ============================================================================
# test_measure_wrdata.py    reading good and garbled wrdata tables
# ============================================================================

from pathlib import Path

import pytest

from measure import MeasureError
from measure.wrdata import read

CASES = Path(__file__).parent / "cases" / "measure"


def test_good_table():
    vectors = read(CASES / "good.txt")
    assert list(vectors) == ["time", "v(if_p)", "v(if_n)"]
    assert vectors["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert vectors["v(if_p)"].tolist() == [1.5, 1.501, 1.502, 1.503]
    assert vectors["v(if_n)"].tolist() == [1.4, 1.399, 1.398, -1.397]


@pytest.mark.parametrize("name, match", [
    ("wrong_columns.txt", "line 3 has 2 columns, not 3"),
    ("word.txt", "line 3 holds 'volts'"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("repeated_time.txt", "not strictly increasing at data row 3"),
    ("falling_time.txt", "not strictly increasing at data row 3"),
    ("not_finite.txt", "not finite in data row 2"),
    ("repeated_name.txt", "v\\(out\\) appears twice"),
    ("no_header.txt", "no header"),
    ("absent.txt", "No such file"),
])
def test_garbled_table(name, match):
    with pytest.raises(MeasureError, match=match):
        read(CASES / name)


def test_not_ascii(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b" time v(a)\n 0.0 \xff\xfe\n")
    with pytest.raises(MeasureError, match="ASCII"):
        read(path)
