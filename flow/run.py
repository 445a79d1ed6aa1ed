#!/usr/bin/env python3
import argparse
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

# the layout's own run: the flow bench empties build/flow during sign-off, so nothing that the
# layout reads may live there
LAYOUT_WORK = ROOT / "build" / "layout_flow"
RESULTS = Path("results") / "sky130hd" / "oramp_speed" / "base"


def make(work, log, *arguments, corner=""):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2", *arguments]
    with open(work / log, "w") as output:
        status = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, FIGURES_CORNER=corner)).returncode
    if status:
        raise FlowError(f"make {' '.join(arguments)} failed, see {work / log}")
    return (work / log).read_text()


def route(work):
    # the flow writes into its working folder, so it runs from a fresh one under build/
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()
    make(work, "flow.log")
    print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)


def figures(corner, names):
    log = make(WORK, f"figures_{corner}.log", "run", f"RUN_SCRIPT={ROOT / 'flow' / 'figures.tcl'}",
               f"RUN_LOG_NAME_STEM=figures_{corner}", corner=corner)
    return read_figures(log, names, f"figures at {corner}")


def bench():
    route(WORK)
    corners = {corner: figures(corner, TIMING) for corner in ("slow", "fast")}

    # violations adds the router's drc count, the antenna violations and, at each corner, the
    # endpoints that miss setup or hold and the slew, capacitance and fanout violations; the
    # current at 1.8 V is an estimate from the flow's activity model
    return combine(corners, figures("typical", LAYOUT))


IMPLANTS = {"hvtp": (78, 44), "nsdm": (93, 44), "psdm": (94, 20)}
OPPOSITE = {"nsdm": ("psdm",), "psdm": ("nsdm",)}
IMPLANT_SPACING = 0.38


def layout(gds, verilog):
    # old results go first, so that a failed run leaves nothing that make could take as built
    for target in (gds, verilog):
        target.unlink(missing_ok=True)
    route(LAYOUT_WORK)

    for source, target in ((LAYOUT_WORK / RESULTS / "6_final.v", verilog),
                           (LAYOUT_WORK / RESULTS / "6_final.gds", gds)):
        if not source.is_file() or source.stat().st_size == 0:
            raise FlowError(f"the flow wrote no {source}")
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(target.name + ".partial")
        shutil.copyfile(source, partial)
        if target == gds:
            close_implant_gaps(partial)
        partial.replace(target)


def close_implant_gaps(gds):
    # cells in facing rows leave implant slots of 0.375 um, under the kit's 0.38 um spacing (hvtp.2,
    # psdm.1, nsdm.1); a closing by half the spacing fills those, less where the other implant lies
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    drawn = {}
    for name, layer in IMPLANTS.items():
        index = layout.find_layer(*layer)
        if index is None:
            raise FlowError(f"{gds} has no {name} layer")
        drawn[name] = (index, db.Region(top.begin_shapes_rec(index)).merged())
    half = round(IMPLANT_SPACING / 2 / layout.dbu)
    for name, (index, region) in drawn.items():
        fill = region.sized(half).sized(-half) - region
        for other in OPPOSITE.get(name, ()):
            fill -= drawn[other][1]
        top.shapes(index).insert(fill)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(gds), options)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, help="route only, and copy the final GDS here")
    parser.add_argument("--verilog", type=Path, help="and the final Verilog here")
    arguments = parser.parse_args()
    if (arguments.gds is None) != (arguments.verilog is None):
        parser.error("--gds and --verilog go together")

    if "FLOW_HOME" not in os.environ:
        sys.exit("flow: FLOW_HOME is not set")

    try:
        if arguments.gds:
            layout(arguments.gds.resolve(), arguments.verilog.resolve())
            return
        results = bench()
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
