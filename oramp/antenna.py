"""Antenna violations in the log of layout/antenna.tcl."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

VIOLATION = re.compile(r"Antenna violation detected at plane (\w+)")
RATIO = re.compile(r"Effective antenna ratio \S+ > limit \S+")
CELL = re.compile(r"antenna_cell = (\S+)")
FEEDBACK = re.compile(r"antenna_feedback = (\d+)")

# magic's own lines and the script's, each needed exactly once. Magic and Tcl buffer their output
# apart, so a line can start in the middle of another and is searched for anywhere; a line cut in
# two fails the run
MARKERS = ("Running antenna checks.", "antennacheck finished.", "antenna_check = complete")


class AntennaError(Exception):
    pass


def read_log(path, cell=None):
    """(violations, {plane: violations}) of one run, or AntennaError when the run did not finish."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if "Error parsing" in text:
        raise AntennaError(f"{path}: the script stopped on an error")

    cells = CELL.findall(text)
    if len(cells) != 1:
        raise AntennaError(f"{path}: {len(cells)} cell names, where a run prints one")
    if cell is not None and cells[0] != cell:
        raise AntennaError(f"{path}: a run on {cells[0]}, not on {cell}")
    for marker in MARKERS:
        count = text.count(marker)
        if count != 1:
            raise AntennaError(f"{path}: {marker!r} found {count} times, so the check did not run to its end")
    feedback = FEEDBACK.findall(text)
    if len(feedback) != 1:
        raise AntennaError(f"{path}: no single feedback count")

    planes = Counter(VIOLATION.findall(text))
    violations = sum(planes.values())
    if len(RATIO.findall(text)) != violations:
        raise AntennaError(f"{path}: {violations} violations but {len(RATIO.findall(text))} ratios")
    if (violations > 0) != (int(feedback[0]) > 0):
        raise AntennaError(f"{path}: {violations} violations but {feedback[0]} feedback areas")
    return violations, dict(planes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="magic's output from layout/antenna.tcl")
    parser.add_argument("--cell", help="the cell that the run must have checked")
    args = parser.parse_args(argv)
    try:
        violations, planes = read_log(args.log, args.cell)
    except AntennaError as error:
        sys.exit(f"antenna: {error}")
    print(f"antenna_violations = {violations}")
    for plane, count in sorted(planes.items()):
        print(f"antenna_violations_{plane} = {count}")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
