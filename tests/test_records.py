from pathlib import Path

import numpy as np
import pytest

from oramp.records import RecordError, read_record

CASES = Path(__file__).parent / "cases"


def test_good_record():
    record = read_record(CASES / "good.txt")
    assert list(record) == ["time", "vout", "pl1", "idd"]
    assert np.allclose(record["time"], [0, 1e-12, 2e-12, 4e-12], rtol=0, atol=1e-20)
    assert np.allclose(record["vout"], [4.5, 4.50001, 4.50003, 4.49998], rtol=0, atol=1e-9)
    assert record["idd"][3] == pytest.approx(3.6e-4)


def test_requested_columns():
    record = read_record(CASES / "good.txt", ["idd", "vout"])
    assert list(record) == ["time", "idd", "vout"]
    assert record["idd"][1] == pytest.approx(1.2e-4)


def test_missing_column():
    with pytest.raises(RecordError, match="no column iload"):
        read_record(CASES / "good.txt", ["vout", "iload"])


@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.txt", "no such record"),
        ("empty.txt", "empty"),
        ("header_only.txt", "at least two"),
        ("one_row.txt", "at least two"),
        ("truncated.txt", "cut short"),
        ("garbled.txt", "not a number"),
        ("nan.txt", "not a number"),
        ("inf.txt", "not a number"),
        ("short_row.txt", "3 fields where the header has 4"),
        ("long_row.txt", "5 fields where the header has 4"),
        ("no_time.txt", "must start with 'time'"),
        ("repeated_time.txt", "does not follow"),
        ("backwards_time.txt", "does not follow"),
    ],
)
def test_bad_record(case, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / case)


def test_cut_row_with_line_end(tmp_path):
    lines = (CASES / "good.txt").read_text().splitlines()
    path = tmp_path / "cut.txt"
    path.write_text("\n".join([*lines[:-1], lines[-1][:30]]) + "\n")
    with pytest.raises(RecordError, match="fields where the header has"):
        read_record(path)


@pytest.mark.parametrize("field", ["1_0", "1e999", "--1", "1.2.3", "4.5e"])
def test_field_that_float_would_take_or_misread(tmp_path, field):
    path = tmp_path / "odd.txt"
    path.write_text(f" time vout\n 0 4.5\n 1e-9 {field}\n 2e-9 4.5\n")
    with pytest.raises(RecordError):
        read_record(path)
