import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import MeasureError, time_mean, worst_deviation
from oramp.post import run_post
from oramp.records import read_record

BLOCK = 1e-6

# a firing cycle's supply current peaks at least this many times above the quietest cycle's
STANDS_OUT = 4


def block_means(t, v, t0, t1, block=BLOCK):
    """Means of v over the whole blocks of `block` seconds from t0; a shorter tail before t1 is left out."""
    count = int(np.floor((t1 - t0) / block * (1 + 1e-9)))
    if count < 2:
        raise MeasureError(f"the window {t0:.6e} to {t1:.6e} s holds {count} whole blocks of {block:.3e} s, "
                           "at least two are needed")

    # a window of whole blocks ends a rounding error past t1, so its last edge is held to t1
    edges = np.minimum(t0 + block * np.arange(count + 1), t1)
    return np.array([time_mean(t, v, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


def drift(t, v, t0, t1, block=BLOCK):
    """Departure of largest magnitude, sign kept, of the block means after the first from the first."""
    means = block_means(t, v, t0, t1, block)
    departure, _ = worst_deviation(means[1:], means[0])
    return departure


def firing_window(t, idd, t0, t1, period):
    """Starts of the first and the last firing cycle in [t0, t1], found from the supply current's peak in each
    clock cycle; the whole clock cycles in [t0, t1] when no cycle stands out."""
    if period <= 0:
        raise MeasureError("the clock period must be positive")

    # cycles begin a quarter period before each clock rise, so that the current drawn at both of a
    # firing's plate edges falls in its own cycle
    first = int(np.ceil((t0 + period / 4) / period * (1 - 1e-9)))
    last = int(np.floor((t1 + period / 4) / period * (1 + 1e-9)))
    bounds = np.arange(first, last + 1) * period - period / 4
    if bounds.size < 3:
        raise MeasureError(f"the window {t0:.6e} to {t1:.6e} s holds {max(bounds.size - 1, 0)} whole clock cycles")
    peaks = np.array([np.concatenate((np.interp([start, stop], t, idd), idd[(t > start) & (t < stop)])).max()
                      for start, stop in zip(bounds[:-1], bounds[1:])])

    low, high = peaks.min(), peaks.max()
    if high < STANDS_OUT * low:
        return float(bounds[0]), float(bounds[-1])
    starts = bounds[:-1][peaks >= (low + high) / 2]
    if starts.size < 2:
        raise MeasureError(f"{starts.size} firing between {t0:.6e} and {t1:.6e} s, at least two are needed")
    return float(starts[0]), float(starts[-1])


def figures(folder, settle, vdd, period=50e-9, with_drift=True):
    record = read_record(folder / "macro.txt", ["vout", "mode", "idd"])
    t, vout = record["time"], record["vout"]
    t0, t1 = t[0] + settle, t[-1]
    if not t0 < t1:
        raise MeasureError(f"the settle time of {settle:.6e} s leaves nothing of the {t1 - t[0]:.6e} s record")

    # means over whole firing periods: at light load one firing carries several percent of the supply charge
    start, stop = firing_window(t, record["idd"], t0, t1, period)

    # the macro can't feed its supply on average, so a negative mean is a sign error in the record
    idd = time_mean(t, record["idd"], start, stop)
    if idd <= 0:
        raise MeasureError(f"the mean supply current is {idd:.6g} A, so the macro would feed its supply")

    results = {"vout_mean": time_mean(t, vout, start, stop)}
    if with_drift:
        results["drift_mv"] = drift(t, vout, t0, t1) * 1e3
    results["mode_final"] = int(record["mode"][-1] >= vdd / 2)
    results["idd_ua"] = idd * 1e6
    return results


def main():
    parser = argparse.ArgumentParser(description="Mean output, drift of its 1 us means, final mode and supply current "
                                                 "of a whole-macro record.")
    parser.add_argument("--settle-us", type=float, required=True, help="start-up left out")
    parser.add_argument("--clock-ns", type=float, default=50.0, help="clock period")
    parser.add_argument("--no-drift", action="store_true",
                        help="leave out the drift, whose 1 us means follow single firings at light load")
    arguments = parser.parse_args()
    run_post("macro", lambda folder, vdd: figures(folder, arguments.settle_us * 1e-6, vdd,
                                                  arguments.clock_ns * 1e-9, not arguments.no_drift))


if __name__ == "__main__":
    main()
