"""Frame shared by the benches' post scripts.

signoff runs a post script with the run folder in SIGNOFF_DIR and the corner's
supply in SIGNOFF_VDD. A missing setting, record or figure ends the script
with a one-line reason and a failing exit; figures print as 'name = value'.
"""

import os
import sys
from pathlib import Path

from oramp.measure import MeasureError
from oramp.records import RecordError


def corner_parameter(name):
    """The corner parameter that signoff passes as SIGNOFF_<NAME>, as a number."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if not text:
        raise ValueError(f"the environment variable '{variable}' is not set")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{variable} is {text!r}, not a number") from None


def run_post(name, compute):
    """Call compute(folder, vdd), print its figures, exit non-zero on any error."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"{name}: the environment variable {error} is not set")
    except ValueError as error:
        sys.exit(f"{name}: SIGNOFF_VDD is not a number ({error})")
    try:
        results = compute(folder, vdd)
    except (RecordError, MeasureError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
