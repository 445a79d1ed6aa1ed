#!/usr/bin/env python3
"""Records of the whole macro at its corners and at light load, beside the five-block runs of the same decks."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
COLUMNS = ["vout_mean", "drift_mv", "mode_final", "idd_ua"]
HEADER = ("run", "view", "bench", "corner", "mean V", "drift mV", "MODE", "supply uA", "CPU s", "state")


class RecordError(Exception):
    pass


def read_run(folder, bench, corner):
    """The post script's figures of one run, or None and the reason that there are none."""
    post = Path(folder) / "spec" / bench / corner / "post.log"
    if not post.is_file():
        log = Path(f"{folder}.log")
        lines = log.read_text(errors="replace").strip().splitlines() if log.is_file() else []
        said = [line for line in lines if line.startswith((f"{bench} ", "SIGNOFF", "Error", "error"))] or lines[-1:]
        return None, f"failed: {said[0][:100]}" if said else "failed: no log"
    figures = {}
    for line in post.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    if "vout_mean" not in figures or "idd_ua" not in figures:
        return None, "failed: the post script printed no mean or supply current"
    return figures, "ran"


def cpu_seconds(folder):
    path = Path(f"{folder}.cpu")
    try:
        return float(path.read_text().split()[-1])
    except (OSError, ValueError, IndexError):
        return None


def table(folder, runs):
    lines = []
    results = {}
    for name, view, bench, corner in runs:
        figures, state = read_run(Path(folder) / name, bench, corner)
        results[name] = figures
        cpu = cpu_seconds(Path(folder) / name)
        cells = []
        for column in COLUMNS:
            value = figures.get(column) if figures else None
            cells.append("" if value is None else f"{value:.4f}" if column == "vout_mean" else f"{value:.2f}"
                         if column != "mode_final" else f"{value:.0f}")
        lines.append((name, view, bench, corner, *cells, "" if cpu is None else f"{cpu:.0f}", state))
    return lines, results


def layout_share(results, whole, five):
    """Whole macro less five blocks, mean output in mV and supply current in uA, or None where a run failed."""
    if results.get(whole) is None or results.get(five) is None:
        return None
    return ((results[whole]["vout_mean"] - results[five]["vout_mean"]) * 1e3,
            results[whole]["idd_ua"] - results[five]["idd_ua"])


def parse_runs(items):
    runs = []
    for item in items:
        fields = item.split(":")
        if len(fields) != 4 or not all(fields):
            raise RecordError(f"a run is name:view:bench:corner, not {item!r}")
        runs.append(tuple(fields))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--runs", nargs="+", required=True, help="name:view:bench:corner of each run")
    parser.add_argument("--share", nargs=2, action="append", default=[], metavar=("WHOLE", "FIVE"),
                        help="two runs of the same deck, the whole macro's first")
    arguments = parser.parse_args()
    try:
        runs = parse_runs(arguments.runs)
    except RecordError as error:
        sys.exit(f"macro_records: {error}")
    names = {run[0] for run in runs}
    for pair in arguments.share:
        if not set(pair) <= names:
            sys.exit(f"macro_records: {pair} are not both among the runs")

    lines, results = table(arguments.folder, runs)
    print("| " + " | ".join(HEADER) + " |")
    print("|" + "---|" * len(HEADER))
    for line in lines:
        print("| " + " | ".join(line) + " |")
    print()
    for whole, five in arguments.share:
        share = layout_share(results, whole, five)
        if share is None:
            print(f"{whole} less {five}: not available, a run failed")
        else:
            print(f"{whole} less {five}: mean {share[0]:+.2f} mV, supply current {share[1]:+.2f} uA")
    if any(line[-1] != "ran" for line in lines):
        sys.exit("macro_records: a run failed, see its log")


if __name__ == "__main__":
    main()
