#!/usr/bin/env python3
"""Table of the supply edge sweep, and the position of its worst shift."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from oramp.measure import MeasureError, worst_deviation

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
COLUMNS = ["shift_mv", "vout_clean", "vout_square"]
HEADER = ("corner", "edge ns", "shift mV", "clean V", "square V", "run")


class SweepError(Exception):
    pass


def run_figures(folder):
    """The post script's figures of the one run in folder, or the reason that there are none."""
    posts = sorted(Path(folder).glob("spec/supply_sweep/*/post.log"))
    if len(posts) != 1:
        log = Path(f"{folder}.log")
        if not log.is_file():
            return None, "failed: no log"
        lines = log.read_text(errors="replace").strip().splitlines() or ["empty log"]
        said = [line for line in lines if line.startswith(("supply_sweep ", "SIGNOFF"))] or lines[-1:]
        return None, f"failed: {said[0][:100]}"
    figures = {}
    for line in posts[0].read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    missing = [name for name in COLUMNS if name not in figures]
    if missing:
        return None, f"failed: the post script printed no {', '.join(missing)}"
    return figures, "ran"


def rows(folder, corners_positions):
    lines = []
    for corner, position in corners_positions:
        figures, state = run_figures(Path(folder) / f"{corner}.{position}")
        values = [f"{figures[name]:.4f}" if name == "shift_mv" else f"{figures[name]:.5f}" for name in COLUMNS] if figures else ["", "", ""]
        lines.append((corner, position, *values, state))
    return lines


def worst_position(lines):
    """The edge position of the largest shift, sign kept, over the runs that gave one."""
    ran = [line for line in lines if line[5] == "ran"]
    if not ran:
        raise SweepError("no run of the sweep gave a shift")
    try:
        _, index = worst_deviation([float(line[2]) for line in ran], 0.0)
    except MeasureError as error:
        raise SweepError(str(error)) from None
    return ran[index][1]


def read_table(path):
    """The rows of a table written by this script."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("=")]
    if not lines or tuple(re.split(r"\s{2,}", lines[0].strip())) != HEADER:
        raise SweepError(f"{path}: the header is not {'  '.join(HEADER)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        corner, position, rest = (re.split(r"\s{2,}", line.strip(), maxsplit=2) + ["", ""])[:3]
        fields = re.split(r"\s{2,}", rest)
        try:
            if rest.startswith("failed"):
                table.append((corner, float(position), None, rest))
            elif len(fields) == 4 and fields[3] == "ran":
                table.append((corner, float(position), float(fields[0]), "ran"))
            else:
                raise SweepError(f"{path}, row {number}: {line.strip()[:60]!r} is neither a run nor a failure")
        except ValueError:
            raise SweepError(f"{path}, row {number}: {line.strip()[:60]!r} holds a field that is not a number") from None
    return table


def rst(lines):
    lines = [HEADER, *lines]
    widths = [max(len(str(line[column])) for line in lines) for column in range(len(HEADER))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines[1:]]
    return "\n".join(text + [rule]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Table and worst position of the supply edge sweep.")
    parser.add_argument("action", choices=["worst", "table"])
    parser.add_argument("folder", help="folder holding CORNER.POSITION for each run")
    parser.add_argument("--positions", nargs="+", required=True, help="edge positions in ns, swept at tt")
    parser.add_argument("--corners", nargs="*", default=[], help="corners at which the worst position was run")
    parser.add_argument("--table", help="file that the table is written to")
    arguments = parser.parse_args()
    try:
        swept = rows(arguments.folder, [("tt", position) for position in arguments.positions])
        worst = worst_position(swept)
        if arguments.action == "worst":
            print(worst)
            return
        text = rst(swept + rows(arguments.folder, [(corner, worst) for corner in arguments.corners]))
    except SweepError as error:
        sys.exit(f"sweep: {error}")
    if arguments.table:
        Path(arguments.table).write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
