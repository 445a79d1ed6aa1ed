"""Figures of the speed controller's run through the stock OpenROAD flow."""

import math
import re

FIGURE = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)

TIMING = ("setup_slack_ns", "hold_slack_ns", "timing_violations")
LAYOUT = ("drc_violations", "antenna_violations", "idd_fast_ua", "idd_slow_ua")
COUNTS = ("timing_violations", "drc_violations", "antenna_violations")


class FlowError(Exception):
    pass


def read_figures(text, names, source):
    """The named 'name = number' figures of a log; each must be printed exactly once, as a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FlowError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{source}: {name} is {value.strip()!r}, not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"{source}: {name} is {value.strip()}")
        if name in COUNTS and (number < 0 or number != int(number)):
            raise FlowError(f"{source}: {name} is {value.strip()}, not a count")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def combine(corners, typical):
    """Violations over the corners and the layout, worst slack over the corners, and the current estimate."""
    if not corners:
        raise FlowError("no corner was timed")
    violations = typical["drc_violations"] + typical["antenna_violations"]
    violations += sum(figures["timing_violations"] for figures in corners.values())
    return {
        "violations": int(violations),
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "idd_fast_ua": typical["idd_fast_ua"],
        "idd_slow_ua": typical["idd_slow_ua"],
    }
