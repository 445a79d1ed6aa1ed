import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import MeasureError, time_mean, worst_deviation
from oramp.post import run_post
from oramp.records import read_record

BLOCK = 1e-6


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


def figures(folder, settle, vdd):
    record = read_record(folder / "macro.txt", ["vout", "mode", "idd"])
    t, vout = record["time"], record["vout"]
    t0, t1 = t[0] + settle, t[-1]
    if not t0 < t1:
        raise MeasureError(f"the settle time of {settle:.6e} s leaves nothing of the {t1 - t[0]:.6e} s record")

    # the macro can't feed its supply on average, so a negative mean is a sign error in the record
    idd = time_mean(t, record["idd"], t0, t1)
    if idd <= 0:
        raise MeasureError(f"the mean supply current is {idd:.6g} A, so the macro would feed its supply")

    return {
        "vout_mean": time_mean(t, vout, t0, t1),
        "drift_mv": drift(t, vout, t0, t1) * 1e3,
        "mode_final": int(record["mode"][-1] >= vdd / 2),
        "idd_ua": idd * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="Mean output, drift of its 1 us means, final mode and supply current "
                                                 "of a whole-macro record.")
    parser.add_argument("--settle-us", type=float, required=True, help="start-up left out")
    arguments = parser.parse_args()
    run_post("macro", lambda folder, vdd: figures(folder, arguments.settle_us * 1e-6, vdd))


if __name__ == "__main__":
    main()
