import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import (MeasureError, firing_window, level_changes, overshoot, rising_edges, settle_time, time_mean,
                           worst_deviation)
from oramp.post import run_post
from oramp.records import read_record

TARGET = 4.5
TOLERANCE = 0.02
FAST_SPAN = 10e-6
SLOW_SKIP = 10e-6
EN_SLACK = 0.1e-6
OVERSHOOT_SPAN = 1e-6


def figures(folder, en_time, slow_time, vdd):
    record = read_record(folder / "enable.txt", ["vout", "pl1", "en", "mode"])
    t, vout, pl1, mode = record["time"], record["vout"], record["pl1"], record["mode"]

    # the deck and this script must agree on the enable instant
    rises = rising_edges(t, record["en"], vdd / 2)
    if rises.size == 0:
        raise MeasureError("EN never rises")
    if abs(rises[0] - en_time) > EN_SLACK:
        raise MeasureError(f"EN rises at {rises[0] * 1e6:.4f} us, not near {en_time * 1e6:.4f} us")
    en_rise = rises[0]

    # fast phase
    if slow_time > t[-1]:
        raise MeasureError(f"the record ends at {t[-1] * 1e6:.4f} us, before the slow phase at {slow_time * 1e6:.4f} us")
    t0, t1 = firing_window(t, pl1, vdd / 2, start=slow_time - FAST_SPAN, stop=slow_time)
    vout_fast = time_mean(t, vout, t0, t1)
    fast = t <= slow_time
    settle = settle_time(t[fast], vout[fast], en_rise, vout_fast, TOLERANCE)

    # a fast mean held below the target by the comparator's offset starts the search at that mean instead
    above = overshoot(t, vout, min(TARGET, vout_fast), slow_time, OVERSHOOT_SPAN, vout_fast)

    # automatic phase at 4 uA, which the controller must take to slow and hold there
    t0, t1 = firing_window(t, pl1, vdd / 2, start=slow_time + SLOW_SKIP)
    vout_slow = time_mean(t, vout, t0, t1)
    mode_fast = int(np.interp(slow_time, t, mode) >= vdd / 2)
    mode_final = int(mode[-1] >= vdd / 2)
    mode_changes = level_changes(t, mode, vdd / 2, slow_time + SLOW_SKIP)

    worst, _ = worst_deviation([vout_fast, vout_slow], TARGET)
    return {
        "settle_us": settle * 1e6,
        "overshoot_mv": above * 1e3,
        "vout_fast": vout_fast,
        "vout_slow": vout_slow,
        "worst_error_mv": abs(worst) * 1e3,
        "mode_fast": mode_fast,
        "mode_final": mode_final,
        "mode_changes": mode_changes,
    }


def main():
    parser = argparse.ArgumentParser(description="Settling time, mean output in both speeds and the automatic mode of an enable record.")
    parser.add_argument("--en-us", type=float, default=1.0125, help="time at which EN rises")
    parser.add_argument("--slow-us", type=float, default=21.0125, help="time at which the fast phase ends")
    arguments = parser.parse_args()
    run_post("enable", lambda folder, vdd: figures(folder, arguments.en_us * 1e-6, arguments.slow_us * 1e-6, vdd))


if __name__ == "__main__":
    main()
