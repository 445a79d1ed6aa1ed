import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import MeasureError, trip_offset
from oramp.post import corner_parameter, run_post
from oramp.records import read_record

TARGET = 4.5


def figures(folder, ramp_start, vref, vdd):
    record = read_record(folder / "trip.txt", ["vout", "fb", "fire"])
    t, vout, fb, fire = record["time"], record["vout"], record["fb"], record["fire"]

    # the first row is the operating point, where the feed-forward capacitors carry no current
    if t[0] != 0:
        raise MeasureError(f"the record starts at {t[0]:.6e} s, not at the operating point")
    if vout[0] <= 0:
        raise MeasureError(f"vout is {vout[0]:.6g} V at the operating point")
    tap = fb[0] / vout[0]

    # the latch can come out of the operating point half set, so the trips are taken on the ramp only
    ramp = t >= ramp_start
    if np.count_nonzero(ramp) < 2:
        raise MeasureError(f"the record ends at {t[-1] * 1e6:.4g} us, before the ramp at {ramp_start * 1e6:.4g} us")
    deviation = trip_offset(t[ramp], vout[ramp], fire[ramp], TARGET, vdd / 2)
    return {
        "trip_v": TARGET + deviation,
        "trip_mv": deviation * 1e3,
        "offset_mv": trip_offset(t[ramp], fb[ramp], fire[ramp], vref, vdd / 2) * 1e3,
        "tap_ratio": tap,
        "divider_mv": (vref / tap - TARGET) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description="Output trip point of the divider and comparator, and the comparator's offset at FB, on a vout ramp.")
    parser.add_argument("--ramp-us", type=float, default=0.5, help="time at which the ramp starts")
    arguments = parser.parse_args()
    run_post("trip_mismatch",
             lambda folder, vdd: figures(folder, arguments.ramp_us * 1e-6, corner_parameter("vref"), vdd))


if __name__ == "__main__":
    main()
