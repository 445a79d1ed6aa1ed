import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp.measure import trip_offset
from oramp.post import corner_parameter, run_post
from oramp.records import read_record


def figures(folder, vref, vdd):
    record = read_record(folder / "offset.txt", ["fb", "fire"])
    return {"offset_mv": trip_offset(record["time"], record["fb"], record["fire"], vref, vdd / 2) * 1e3}


def main():
    run_post("comparator_offset", lambda folder, vdd: figures(folder, corner_parameter("vref"), vdd))


if __name__ == "__main__":
    main()
