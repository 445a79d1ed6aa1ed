#!/usr/bin/env python3
"""Histogram of the comparator's input offset over the mismatch samples of one run."""
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^offset_mv = (\S+)$")


def read_offsets(run):
    offsets = []
    for log in sorted(Path(run).glob("tt_sample_*/post.log")):
        values = [FIGURE.match(line) for line in log.read_text().splitlines()]
        try:
            values = [float(match.group(1)) for match in values if match]
        except ValueError:
            values = []
        if len(values) != 1 or not np.isfinite(values[0]):
            raise ValueError(f"{log} holds no single finite offset_mv")
        offsets.append(values[0])
    if len(offsets) < 2:
        raise ValueError(f"{run} holds {len(offsets)} samples, at least two are needed")
    return np.array(offsets)


def main(run, image):
    offsets = read_offsets(run)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.hist(offsets, bins=np.arange(-4.0, 4.01, 0.5), edgecolor="black", linewidth=0.5)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Comparator offset, {offsets.size} mismatch samples at tt (schematic), "
                   f"sigma {offsets.std(ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    print(f"samples = {offsets.size}")
    print(f"mean_mv = {offsets.mean():.4f}")
    print(f"sigma_mv = {offsets.std(ddof=1):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_offset.py RUN_FOLDER IMAGE")
    try:
        main(sys.argv[1], sys.argv[2])
    except ValueError as error:
        sys.exit(f"plot_offset: {error}")
