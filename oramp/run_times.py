#!/usr/bin/env python3
"""Minutes of each run in a sign-off folder, from the times of its logs.

signoff writes NAME.log.cmd as it starts a tool and NAME.log until the tool ends,
so the difference of their modification times is the run's wall time. Each
simulation runs on one thread and CI starts no more runs than there are cores,
so a run's wall time is close to its CPU time.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
CORNERS = ("tt", "ss_cold", "ff_hot")


class RunTimesError(Exception):
    pass


def log_seconds(folder):
    """{log path relative to folder: seconds} for every NAME.log.cmd beside its NAME.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunTimesError(f"{folder}: no such sign-off folder")
    found = {}
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise RunTimesError(f"{log}: the run started ({command.name}) but left no log")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunTimesError(f"{log}: the log is older than its command")
        found[log.relative_to(folder)] = seconds
    if not found:
        raise RunTimesError(f"{folder}: no run logs")
    return found


def point_column(point):
    """The table column of a run folder: its corner, or its corner's samples."""
    match = SAMPLE.match(point)
    return f"{match[1]} samples" if match else point


def table(folder):
    """({bench: {column: seconds}}, {column: samples}, {other item: seconds}) of one sign-off folder.

    A bench's runs are its simulation and post script (or its command) in spec/BENCH/POINT; a
    planted fault is its patch, its build and every run nested in its rerun, whose own log is
    written only as the rerun starts; every other log counts under its top folder (drc, cells).
    """
    benches = defaultdict(lambda: defaultdict(float))
    samples = defaultdict(set)
    others = defaultdict(float)
    for path, seconds in log_seconds(folder).items():
        parts = path.parts
        if parts[0] == "spec" and len(parts) == 4:
            column = point_column(parts[2])
            benches[parts[1]][column] += seconds
            if column.endswith("samples"):
                samples[column].add((parts[1], parts[2]))
        elif parts[0] == "faults" and parts[2:] == ("run.log",):
            continue
        elif parts[0] == "faults":
            others[f"fault {parts[1]}"] += seconds
        else:
            others[parts[0]] += seconds
    counts = {column: len({point for _, point in points}) for column, points in samples.items()}
    return benches, counts, others


def render(name, benches, counts, others):
    columns = sorted({column for row in benches.values() for column in row},
                     key=lambda column: (column.endswith("samples"), CORNERS.index(column.split()[0])
                                         if column.split()[0] in CORNERS else len(CORNERS), column))
    heads = [f"{column.replace(' samples', '')}, {counts[column]} samples" if column in counts else column
             for column in columns]
    lines = [f"{name}", "", "| run | " + " | ".join(heads) + " | total |", "|---" * (len(columns) + 2) + "|"]
    total = 0.0
    for bench in sorted(benches):
        row = benches[bench]
        cells = [f"{row[column] / 60:.2f}" if column in row else "" for column in columns]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(row.values()) / 60:.2f} |")
        total += sum(row.values())
    for item in sorted(others):
        lines.append(f"| {item} |" + " |" * len(columns) + f" {others[item] / 60:.2f} |")
        total += others[item]
    lines.append(f"| all |" + " |" * len(columns) + f" {total / 60:.2f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Minutes of each run of one or more sign-off folders.")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME folders")
    arguments = parser.parse_args()
    try:
        for folder in arguments.folders:
            print(render(Path(folder).name, *table(folder)))
            print()
    except RunTimesError as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
