#!/usr/bin/env python3
"""Plot of the enable transient: VOUT and MODE against time."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from oramp.records import read_record


def main(record, image):
    data = read_record(record, ["vout", "mode"])
    time_us = data["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time_us, data["vout"], linewidth=0.8)
    upper.axhline(4.5, color="grey", linewidth=0.5)
    upper.set_ylabel("VOUT (V)")
    upper.set_title("Enable at 1 us, 40 uA fast, then automatic mode and 4 uA at 21 us (tt)")
    lower.plot(time_us, data["mode"], linewidth=0.8, color="tab:orange")
    lower.set_ylabel("MODE (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py RECORD IMAGE")
    main(sys.argv[1], sys.argv[2])
