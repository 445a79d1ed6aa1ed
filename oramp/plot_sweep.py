#!/usr/bin/env python3
"""Plot of the supply edge sweep: shift of the mean output against the edge position."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from oramp.sweep import SweepError, read_table

MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}


def main(table, image):
    rows = read_table(table)
    swept = [row for row in rows if row[0] == "tt" and row[3] == "ran"]
    if not swept:
        raise SweepError(f"{table}: no run at tt gave a shift")
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    axes.plot([row[1] for row in swept], [row[2] for row in swept], marker="o", linewidth=0.8, label="tt")
    for corner in ("ss_cold", "ff_hot"):
        for row in rows:
            if row[0] == corner and row[3] == "ran":
                axes.plot(row[1], row[2], linestyle="none", marker=MARKERS[corner], label=corner)
    failed = [row for row in rows if row[3] != "ran"]
    for row in failed:
        axes.axvline(row[1], color="tab:red", linewidth=0.6, linestyle=":")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(-2, 50)
    axes.set_xlabel("supply edge after the CLK rise (ns)")
    axes.set_ylabel("shift of the mean output (mV)")
    title = "100 mV 10 MHz supply square, 40 uA, 20 MHz (extracted pump)"
    axes.set_title(title + (f", {len(failed)} runs failed (dotted)" if failed else ""), fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sweep.py TABLE IMAGE")
    try:
        main(sys.argv[1], sys.argv[2])
    except SweepError as error:
        sys.exit(f"plot_sweep: {error}")
