#!/usr/bin/env python3
"""Table of the crossing runs, from the rows that signoff judged in each run's log."""
import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w[\w.+-]*), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")

# bench: block and the rows shown, each with its label in the table
BLOCKS = {
    "pump_loaded": ("pump", [
        ("pump_loaded_crossing", "vout_loaded"),
    ]),
    "clkgen": ("clock generator", [
        ("plate_overlap_min", "overlap_min"),
        ("plate_overlap_max", "overlap_max"),
        ("plates_both_low", "both_low"),
        ("clkgen_wrong_fires", "wrong_fires"),
        ("clkgen_missed_fires", "missed_fires"),
        ("clkgen_strobe_delay", "strobe"),
    ]),
    "comparator_tran": ("comparator", [
        ("comparator_decisions", "errors"),
        ("comparator_delay_fall", "delay_fall"),
        ("comparator_delay_rise", "delay_rise"),
        ("comparator_gain", "gain"),
    ]),
    "speed": ("speed controller", [
        ("speed_allow_fast", "allow_fast"),
        ("speed_allow_slow", "allow_slow"),
        ("speed_mode_slow", "mode_slow"),
        ("speed_allow_off", "allow_off"),
    ]),
    "divider": ("divider", [
        ("divider_trip", "trip"),
        ("divider_follow", "follow"),
    ]),
}


class TableError(Exception):
    pass


def judged_rows(text):
    """{row: (status, value or None, unit)} from the 'row NAME, STATUS: ...' lines of a signoff sim log."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        name, status, rest = match.groups()
        if name in rows:
            raise TableError(f"row {name} is judged twice in one log")
        if status == "not measured":
            rows[name] = (status, None, "")
            continue
        words = rest.split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            raise TableError(f"row {name}: {rest[:40]!r} does not start with a number") from None
        unit = words[1] if len(words) > 1 and not words[1].startswith("(") else ""
        rows[name] = (status, value, unit)
    return rows


def outcome(log, shown):
    """(figures, result) of one run: its shown rows as text, and pass, miss or failed."""
    if not log.is_file():
        return "none", "failed: no log"
    text = log.read_text(errors="replace")
    rows = judged_rows(text)
    missing = [name for name, _ in shown if name not in rows]
    if missing:
        last = text.strip().splitlines()[-1] if text.strip() else "empty log"
        return "none", f"failed: no row {', '.join(missing)} ({last[:80]})"

    figures = []
    for name, label in shown:
        status, value, unit = rows[name]
        figures.append(f"{label} none" if value is None else f"{label} {value:.4g}{' ' + unit if unit else ''}")
    unmeasured = [name for name, _ in shown if rows[name][0] == "not measured"]
    missed = [name for name, _ in shown if rows[name][0] == "missed"]
    if unmeasured:
        return ", ".join(figures), f"failed: {', '.join(unmeasured)} not measured"
    if missed:
        return ", ".join(figures), f"miss: {', '.join(missed)}"
    return ", ".join(figures), "pass"


def table(folder, benches, corners):
    unknown = [bench for bench in benches if bench not in BLOCKS]
    if unknown:
        raise TableError(f"no rows are listed for bench {', '.join(unknown)}")
    lines = [("block", "bench", "crossing", "figures", "result")]
    for bench in benches:
        block, shown = BLOCKS[bench]
        for corner in corners:
            figures, result = outcome(Path(folder) / f"{bench}.{corner}.log", shown)
            lines.append((block, bench, corner, figures, result))
    return lines


def rst(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines[1:]]
    return "\n".join(text + [rule]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Table of the crossing runs from their signoff sim logs.")
    parser.add_argument("folder", help="folder holding BENCH.CORNER.log for each run")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--table", required=True, help="file that the table is written to")
    arguments = parser.parse_args()
    try:
        lines = table(arguments.folder, arguments.benches, arguments.corners)
    except TableError as error:
        sys.exit(f"crossings: {error}")
    text = rst(lines)
    Path(arguments.table).write_text(text)
    sys.stdout.write(text)

    # a miss is a result and stays in the table; a run that failed fails the target
    failed = [f"{line[1]} at {line[2]}" for line in lines[1:] if line[4].startswith("failed")]
    if failed:
        sys.exit(f"crossings: {len(failed)} runs failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
