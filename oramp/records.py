import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NUMERIC_TEXT = re.compile(r"[0-9eE+\-.\s]*")


class RecordError(Exception):
    pass


def read_record(path, columns=None):
    """Return {column name: array} of a record, time first, or every column when columns is None."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RecordError(f"{path}: the record is empty")
    if not text.endswith("\n"):
        raise RecordError(f"{path}: the last line is cut short (no line end), so the run did not finish writing")

    lines = text.rstrip("\n").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise RecordError(f"{path}: the header must start with 'time', not {lines[0].strip()[:40]!r}")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: the header repeats a column name")

    rows = lines[1:]
    for number, line in enumerate(rows, start=2):
        if len(line.split()) != len(names):
            raise RecordError(f"{path}, line {number}: {len(line.split())} fields where the header has {len(names)}")
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows, at least two are needed")

    # float() takes nan, inf and 1_0, which ngspice never writes
    body = "\n".join(rows)
    if not NUMERIC_TEXT.fullmatch(body):
        _reject_field(path, rows)
    try:
        table = np.array(body.split(), dtype=float).reshape(len(rows), len(names))
    except ValueError:
        _reject_field(path, rows)
    if not np.isfinite(table).all():
        row = int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0])
        raise RecordError(f"{path}, line {row + 2}: a value is out of range")

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise RecordError(f"{path}, line {row + 2}: time {time[row]:.7e} does not follow {time[row - 1]:.7e}")

    record = {name: table[:, index].copy() for index, name in enumerate(names)}
    if columns is None:
        return record
    missing = [name for name in columns if name not in record]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (the record has {', '.join(names)})")
    return {name: record[name] for name in ["time", *[name for name in columns if name != "time"]]}


def _reject_field(path, rows):
    for number, line in enumerate(rows, start=2):
        for field in line.split():
            if not NUMBER.fullmatch(field):
                raise RecordError(f"{path}, line {number}: {field[:30]!r} is not a number")
    raise RecordError(f"{path}: a field is not a number")
