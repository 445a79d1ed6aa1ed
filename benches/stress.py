import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oramp.measure import MeasureError, rising_edges
from oramp.post import run_post
from oramp.records import read_record
from oramp.stress import (NetlistError, array_figures, capacitor_arrays, flatten, junctions, read_subcircuits,
                          terminal_pairs, worst_difference, worst_forward)

CELLS = ["oramp", "oramp_pump", "oramp_stage", "oramp_pump_out", "oramp_divider", "oramp_cout"]

# record column of each net, named by its path from the top level
COLUMNS = {
    "VDD": "vdd", "VOUT": "vout", "FB": "fb",
    "PL1": "pl1", "PL2": "pl2", "PL3": "pl3", "PLB": "plb",
    "xpump.n1": "n1", "xpump.n2": "n2", "xpump.n3": "n3", "xpump.nb": "nb", "xpump.nbm": "nbm",
    "xpump.g1": "g1", "xpump.g2": "g2", "xpump.g3": "g3",
}

# the output capacitor's m3_2 units have their top plates on VSS, so a figure takes its nodes in either order
ARRAYS = {
    ("xpump.n1", "PL1"): "mim_c1_v",
    ("xpump.n2", "PL2"): "mim_c2_v",
    ("xpump.n3", "PL3"): "mim_c3_v",
    ("xpump.nb", "xpump.nbm"): "mim_boost_top_v",
    ("xpump.nbm", "PLB"): "mim_boost_bottom_v",
    ("VOUT", "VSS"): "mim_cout_v",
    ("FB", "VOUT"): "mim_feed_v",
    ("FB", "VSS"): "mim_tap_v",
}


def figures(folder, cells, start, vdd):
    subcircuits = read_subcircuits([cells / f"{cell}.spice" for cell in CELLS])
    elements = flatten(subcircuits, "oramp")

    record = read_record(folder / "stress.txt", sorted(set(COLUMNS.values())))
    t = record["time"]
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"the window starts at {start * 1e6:.4g} us, outside the record ({t[0] * 1e6:.4g} to "
                           f"{t[-1] * 1e6:.4g} us)")
    inside = t >= start
    t = t[inside]
    signals = {net: record[column][inside] for net, column in COLUMNS.items()}

    results, worst = {}, {}
    for kind, pairs in terminal_pairs(elements).items():
        worst[f"{kind}_max_v"] = worst_difference(t, signals, pairs)

    for name, pairs in array_figures(capacitor_arrays(elements), ARRAYS).items():
        worst[name] = worst_difference(t, signals, pairs)
    worst["mim_max_v"] = max((worst[name] for name in ARRAYS.values()), key=lambda item: item.value)
    worst["forward_max_v"] = worst_forward(t, signals, junctions(elements))

    for name, item in worst.items():
        results[name] = item.value
    for net in ["xpump.n3", "xpump.nb", "VOUT"]:
        results[f"{COLUMNS[net]}_max_v"] = float(signals[net].max())
    edges = rising_edges(t, signals["PL1"], vdd / 2)
    results["window_firings"] = int(edges.size)

    # the device or capacitor behind each figure goes to the log, on lines that carry no figure
    for name, item in worst.items():
        print(f"{name} from {item.label} at {item.time * 1e6:.4f} us")
    return results


def main():
    parser = argparse.ArgumentParser(description="Largest terminal voltages of the pump's g5v0d10v5 devices and MIMs.")
    parser.add_argument("--from-us", type=float, default=2.0, help="start of the window, after settling")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell netlists")
    arguments = parser.parse_args()

    def compute(folder, vdd):
        try:
            return figures(folder, Path(arguments.cells), arguments.from_us * 1e-6, vdd)
        except NetlistError as error:
            raise ValueError(str(error)) from None

    run_post("stress", compute)


if __name__ == "__main__":
    main()
