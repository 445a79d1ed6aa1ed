import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import MeasureError, falling_edges, rising_edges
from oramp.post import run_post
from oramp.records import read_record


def first_after(edges, start, what):
    later = edges[edges > start]
    if later.size == 0:
        raise MeasureError(f"no {what} after {start:.6e} s")
    return float(later[0])


def extremes(t, v, t0, t1):
    inside = (t >= t0) & (t <= t1)
    if not inside.any():
        raise MeasureError(f"no samples between {t0:.6e} and {t1:.6e} s")
    return float(v[inside].min()), float(v[inside].max())


def figures(folder, down, up, vdd):
    record = read_record(folder / "load_step.txt", ["vout", "mode", "pl1"])
    t, vout, mode = record["time"], record["vout"], record["mode"]
    if not t[0] < down < up < t[-1]:
        raise MeasureError(f"steps at {down:.6e} and {up:.6e} s do not lie inside the record")

    slow_at = first_after(falling_edges(t, mode, vdd / 2), down, "change to slow")
    fast_at = first_after(rising_edges(t, mode, vdd / 2), up, "return to fast")
    low_down, high_down = extremes(t, vout, down, up)
    low_up, high_up = extremes(t, vout, up, t[-1])
    return {
        "slow_after_us": (slow_at - down) * 1e6,
        "fast_after_us": (fast_at - up) * 1e6,
        "vout_min_down": low_down,
        "vout_max_down": high_down,
        "vout_min_up": low_up,
        "vout_max_up": high_up,
    }


def main():
    parser = argparse.ArgumentParser(description="Mode change times and output extremes around two load steps.")
    parser.add_argument("--down-us", type=float, required=True, help="time of the step from 40 to 4 uA")
    parser.add_argument("--up-us", type=float, required=True, help="time of the step from 4 to 40 uA")
    arguments = parser.parse_args()
    run_post("load_step", lambda folder, vdd: figures(folder, arguments.down_us * 1e-6, arguments.up_us * 1e-6, vdd))


if __name__ == "__main__":
    main()
