#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oramp.flow import LAYOUT, TIMING, FlowError, combine, read_figures

WORK = ROOT / "build" / "flow"


def make(log, *arguments, corner=""):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=2", *arguments]
    with open(WORK / log, "w") as output:
        status = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, FIGURES_CORNER=corner)).returncode
    if status:
        raise FlowError(f"make {' '.join(arguments)} failed, see {WORK / log}")
    return (WORK / log).read_text()


def figures(corner, names):
    log = make(f"figures_{corner}.log", "run", f"RUN_SCRIPT={ROOT / 'flow' / 'figures.tcl'}",
               f"RUN_LOG_NAME_STEM=figures_{corner}", corner=corner)
    return read_figures(log, names, f"figures at {corner}")


def main():
    if "FLOW_HOME" not in os.environ:
        sys.exit("flow: FLOW_HOME is not set")

    # the flow writes into its working folder, so it runs from a fresh one under build/
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    try:
        start = time.monotonic()
        make("flow.log")
        print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)
        corners = {corner: figures(corner, TIMING) for corner in ("slow", "fast")}

        # violations adds the router's drc count, the antenna violations and, at each corner, the
        # endpoints that miss setup or hold and the slew, capacitance and fanout violations; the
        # current at 1.8 V is an estimate from the flow's activity model
        results = combine(corners, figures("typical", LAYOUT))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
