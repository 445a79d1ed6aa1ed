import os
import sys
from pathlib import Path

# python puts benches/ on the path, not the project root, so the root is added for oramp
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from oramp.measure import MeasureError, trip_offset  # noqa: E402
from oramp.records import RecordError, read_record  # noqa: E402


def corner_value(name):
    text = os.environ.get(name)
    if not text:
        sys.exit(f"comparator_offset: {name} is not set")
    try:
        return float(text)
    except ValueError:
        sys.exit(f"comparator_offset: {name} is {text!r}, not a number")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("comparator_offset: SIGNOFF_DIR is not set")
    vref = corner_value("SIGNOFF_VREF")
    vdd = corner_value("SIGNOFF_VDD")

    try:
        record = read_record(Path(folder) / "offset.txt", ["fb", "fire"])
        offset = trip_offset(record["time"], record["fb"], record["fire"], vref, vdd / 2)
    except (RecordError, MeasureError) as error:
        sys.exit(f"comparator_offset: {error}")

    print(f"offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    main()
