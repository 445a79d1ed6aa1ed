#!/usr/bin/env python3
"""Plot of the automatic mode through load steps: VOUT and MODE against time at each corner."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from oramp.records import read_record


def main(image, runs):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner, record in runs:
        data = read_record(record, ["vout", "mode"])
        time_us = data["time"] * 1e6
        upper.plot(time_us, data["vout"], linewidth=0.6, label=corner)
        lower.plot(time_us, data["mode"] / data["mode"].max(), linewidth=0.8, label=corner)
    upper.axhline(4.5, color="grey", linewidth=0.5)
    upper.set_ylabel("VOUT (V)")
    upper.set_title("AUTO = 1, load 40 uA, 4 uA from 10 us, 40 uA from 40 us (extracted pump)", fontsize=9)
    upper.legend(fontsize=8)
    lower.set_ylabel("MODE (fast = 1)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3 or not all("=" in argument for argument in sys.argv[2:]):
        sys.exit("usage: plot_load_step.py IMAGE CORNER=RECORD ...")
    main(sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]])
