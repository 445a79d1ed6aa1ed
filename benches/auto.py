import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import high_share, level_changes, rising_edges, time_mean
from oramp.post import run_post
from oramp.records import read_record

WINDOW_CYCLES = 64


def figures(folder, settle, period, vdd):
    record = read_record(folder / "auto.txt", ["vout", "mode", "pl1"])
    t, mode = record["time"], record["mode"]
    t0, t1 = t[0] + settle, t[-1]
    firings = rising_edges(t, record["pl1"], vdd / 2)
    firings = firings[(firings >= t0) & (firings < t1)]
    return {
        "mode_final": int(mode[-1] >= vdd / 2),
        "mode_changes": level_changes(t, mode, vdd / 2, t0),
        "fast_share": high_share(t, mode, vdd / 2, t0, t1),
        "vout_mean": time_mean(t, record["vout"], t0, t1),
        "firings_per_window": firings.size / ((t1 - t0) / period) * WINDOW_CYCLES,
    }


def main():
    parser = argparse.ArgumentParser(description="Final mode, mode changes and mean output of an automatic-mode record.")
    parser.add_argument("--settle-us", type=float, required=True, help="start-up left out")
    parser.add_argument("--clock-ns", type=float, default=50.0, help="clock period")
    arguments = parser.parse_args()
    run_post("auto", lambda folder, vdd: figures(folder, arguments.settle_us * 1e-6, arguments.clock_ns * 1e-9, vdd))


if __name__ == "__main__":
    main()
