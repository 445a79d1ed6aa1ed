import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import trip_offset
from oramp.post import run_post
from oramp.records import read_record


def figures(folder, vref, vdd):
    record = read_record(folder / "offset.txt", ["fb", "fire"])
    return {"offset_mv": trip_offset(record["time"], record["fb"], record["fire"], vref, vdd / 2) * 1e3}


def main():
    def compute(folder, vdd):
        text = os.environ.get("SIGNOFF_VREF")
        if not text:
            raise ValueError("the environment variable 'SIGNOFF_VREF' is not set")
        try:
            vref = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_VREF is {text!r}, not a number") from None
        return figures(folder, vref, vdd)

    run_post("comparator_offset", compute)


if __name__ == "__main__":
    main()
