import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import MeasureError
from oramp.post import run_post
from oramp.records import read_record
from supply_ripple import mean_output


def figures(folder, window, skip, vdd):
    record = read_record(folder / "supply_sweep.txt", ["vout", "pl1"])
    if record["time"][-1] < 2 * window:
        raise MeasureError(f"the record ends at {record['time'][-1] * 1e6:.3g} us, before its second window")
    clean, square = (mean_output(record, k * window + skip, (k + 1) * window, vdd) for k in range(2))
    return {
        "shift_mv": (square - clean) * 1e3,
        "vout_clean": clean,
        "vout_square": square,
    }


def main():
    parser = argparse.ArgumentParser(description="Shift of the mean output under supply ripple, at one edge position.")
    parser.add_argument("--window-us", type=float, default=12.0, help="length of each case: clean, then the square")
    parser.add_argument("--skip-us", type=float, default=2.0, help="settling time left out of each window")
    arguments = parser.parse_args()
    run_post("supply_sweep", lambda folder, vdd: figures(folder, arguments.window_us * 1e-6, arguments.skip_us * 1e-6, vdd))


if __name__ == "__main__":
    main()
