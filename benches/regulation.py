import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import efficiency, firing_density, firing_steps, firing_window, rising_edges, ripple_pp, time_mean
from oramp.post import run_post
from oramp.records import read_record

STEP_SETTLE = 25e-9


def figures(folder, skip, period, vdd):
    record = read_record(folder / "regulation.txt", ["vout", "pl1", "idd", "iload", "vdd"])
    t, vout, pl1 = record["time"], record["vout"], record["pl1"]
    t0, t1 = firing_window(t, pl1, vdd / 2, start=t[0] + skip)

    # take vout at a tenth of the P1 rise, before the plate has moved any charge
    first = max(int(np.searchsorted(t, t0)) - 1, 0)
    steps = firing_steps(t[first:], vout[first:], pl1[first:], 0.1 * vdd, STEP_SETTLE)

    edges = rising_edges(t, pl1, vdd / 2)
    return {
        "vout_mean": time_mean(t, vout, t0, t1),
        "ripple_mv": ripple_pp(t, vout, t0, t1) * 1e3,
        "idd_ua": time_mean(t, record["idd"], t0, t1) * 1e6,
        "efficiency_pct": efficiency(t, vout, record["iload"], record["vdd"], record["idd"], t0, t1) * 100,
        "step_mv": float(np.median(steps)) * 1e3,
        "firings": int(np.count_nonzero((edges >= t0) & (edges <= t1))),
        "firing_density": firing_density(edges, t0, t1, period),
    }


def main():
    parser = argparse.ArgumentParser(description="Mean, ripple, supply current, efficiency and step of a regulation record.")
    parser.add_argument("--skip-us", type=float, default=2.0, help="settling time left out")
    parser.add_argument("--clock-ns", type=float, default=50.0, help="clock period")
    arguments = parser.parse_args()
    run_post("regulation", lambda folder, vdd: figures(folder, arguments.skip_us * 1e-6, arguments.clock_ns * 1e-9, vdd))


if __name__ == "__main__":
    main()
