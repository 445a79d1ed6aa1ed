"""Load sweep and mode-switch records of the cycle model, from the parameters of model bench runs."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp import model
from oramp.measure import MeasureError
from oramp.records import RecordError, read_record

CORNERS = ("tt", "ss_cold", "ff_hot")
PERIOD = 50e-9
TARGET = 4.5

# load sweep: 0 to 80 uA, 60 us each, means after 20 us
SWEEP_UA = np.arange(0, 81, 4)
SWEEP_HALVES = 2400
SWEEP_SKIP = 20e-6

# mode switch: AUTO = 1, load steps between 40 and 4 uA
STEPS = ((0.0, 40e-6), (40e-6, 4e-6), (140e-6, 40e-6), (180e-6, 4e-6))
SWITCH_END = 280e-6
DENSITY_HALVES = 4000
DENSITY_SKIP = 20e-6

# mode against a fixed load, from fast, with the RTL's slow threshold and one lower
SCAN_UA = tuple(range(1, 49))
SCAN_HALVES = 16000
SCAN_SETTLE = 100e-6
SCAN_SLOW_MAX = (model.SLOW_MAX_FIRINGS, model.SLOW_MAX_FIRINGS - 1)


def parameters(path):
    """Pump and loop parameters written by a model bench run."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such parameter file (run the model bench at that corner)")
    try:
        saved = json.loads(path.read_text())
        pump = model.PumpParameters(**{key: tuple(value) if isinstance(value, list) else value
                                       for key, value in saved["pump"].items()}).check()
        loop = model.LoopParameters(**saved["loop"])
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: not a parameter file of the model bench ({error})") from None
    return pump, loop


def current_load(current):
    return lambda t: (lambda vout: current)


def held(pump, loop, load, slow, halves, skip):
    """Mean and ripple of VOUT at one load and speed, after skip."""
    record = model.regulate(pump, loop, load, halves, slow=lambda t: slow, nodes=(pump.vdd, 4.1, 4.1, 5.5))
    inside = record.time >= skip
    mean = float(np.mean(record.mean[inside]))
    values = np.concatenate((record.vout[inside], record.mean[inside]))
    return mean, float(values.max() - values.min()), record


def firings_per_window(pump, loop, current):
    """Firings in 64 cycles, fast mode, at a fixed load."""
    record = model.regulate(pump, loop, current_load(current), DENSITY_HALVES, nodes=(pump.vdd, 4.1, 4.1, 5.5))
    return model.firing_density(record, DENSITY_SKIP, PERIOD) * model.WINDOW_CYCLES


def transistor_point(folder, vdd):
    """Mean and ripple of a regulation bench run, by the benches' own measurement."""
    from benches.regulation import figures

    run = next(Path(folder).glob("spec/*/*/regulation.txt"), None)
    if run is None:
        raise RecordError(f"{folder}: no regulation record")
    skip = 2e-6 if Path(folder).name.startswith("regulation_fast") else 5e-6
    result = figures(run.parent, skip, PERIOD, vdd)
    return result["vout_mean"], result["ripple_mv"]


def load_sweep(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    rows = ["| corner | speed | load uA | mean V | ripple mV |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        pump, loop = parameters(Path(arguments.runs) / corner / "spec" / "model" / corner / "model_parameters.json")
        for slow, style in ((False, "-"), (True, "--")):
            means, ripples = [], []
            for current in SWEEP_UA:
                mean, ripple, _ = held(pump, loop, current_load(current * 1e-6), slow, SWEEP_HALVES, SWEEP_SKIP)
                means.append(mean)
                ripples.append(ripple * 1e3)
                rows.append(f"| {corner} | {'2.5' if slow else '20'} MHz | {current} | {mean:.4f} | {ripple * 1e3:.1f} |")
            label = f"{corner}, {'2.5 MHz' if slow else '20 MHz'}"
            top.plot(SWEEP_UA, means, style, color=colours[corner], label=label)
            bottom.plot(SWEEP_UA, ripples, style, color=colours[corner])

        # transistor points: regulation_fast at 40 uA, regulation_slow at 4 uA
        for bench, current, marker in (("regulation_fast", 40, "o"), ("regulation_slow", 4, "s")):
            mean, ripple = transistor_point(Path(arguments.transistors) / f"{bench}.{corner}", pump.vdd)
            top.plot([current], [mean], marker, color=colours[corner], markerfacecolor="none")
            bottom.plot([current], [ripple], marker, color=colours[corner], markerfacecolor="none")
            rows.append(f"| {corner} | transistors, {bench} | {current} | {mean:.4f} | {ripple:.1f} |")

    top.set_ylabel("mean VOUT (V)")
    top.set_ylim(4.4, 4.6)
    top.legend(fontsize=7, ncol=2)
    top.grid(alpha=0.3)
    bottom.set_ylabel("ripple (mV p-p)")
    bottom.set_ylim(0, 150)
    bottom.set_xlabel("load (uA), divider current in addition")
    bottom.grid(alpha=0.3)
    top.set_title("model (lines) and transistors (circles 20 MHz, squares 2.5 MHz)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    Path(arguments.table).write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def mode_changes(record, start, end):
    inside = (record.time >= start) & (record.time < end)
    modes = record.mode[inside].astype(int)
    return int(np.count_nonzero(np.diff(modes)))


def mode_switch(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def load(t):
        current = [value for start, value in STEPS if t >= start][-1]
        return lambda vout: current

    halves = int(round(SWITCH_END / (PERIOD / 2)))
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6, 6.5), sharex=True)
    rows = ["| corner | firings in 64 cycles at 4 uA | at 40 uA | mode changes per segment | mode at each segment end |",
            "|---|---|---|---|---|"]
    scan = ["| corner | slow after at most | highest steady slow load (uA) | lowest steady fast load (uA) | loads that change mode after 100 us (changes) |",
            "|---|---|---|---|---|"]
    for axis, corner in zip(axes, CORNERS):
        pump, loop = parameters(Path(arguments.runs) / corner / "spec" / "model" / corner / "model_parameters.json")
        light = firings_per_window(pump, loop, 4e-6)
        heavy = firings_per_window(pump, loop, 40e-6)
        record = model.regulate(pump, loop, load, halves, auto=lambda t: True, nodes=(pump.vdd, 4.1, 4.1, 5.5))
        edges = [start for start, _ in STEPS] + [SWITCH_END]
        changes = [mode_changes(record, edges[k], edges[k + 1]) for k in range(len(STEPS))]
        ends = ["fast" if record.mode[record.time < edges[k + 1]][-1] else "slow" for k in range(len(STEPS))]
        rows.append(f"| {corner} | {light:.1f} | {heavy:.1f} | {', '.join(map(str, changes))} | {', '.join(ends)} |")

        axis.plot(record.time * 1e6, record.vout, color="tab:blue", linewidth=0.6)
        axis.set_ylabel(f"{corner}\nVOUT (V)", fontsize=8)
        axis.set_ylim(4.3, 4.7)
        mode_axis = axis.twinx()
        mode_axis.step(record.time * 1e6, record.mode.astype(int), color="tab:orange", linewidth=0.8, where="post")
        mode_axis.set_ylim(-0.2, 3)
        mode_axis.set_yticks([0, 1])
        mode_axis.set_ylabel("MODE", fontsize=8)
        for start, current in STEPS:
            axis.text(start * 1e6 + 1, 4.65, f"{current * 1e6:g} uA", fontsize=7)

        for slow_max in SCAN_SLOW_MAX:
            thresholds = (model.WINDOW_CYCLES, slow_max, model.FAST_RUN)
            slow_loads, fast_loads, chatter = [], [], []
            for current in SCAN_UA:
                held_record = model.regulate(pump, loop, current_load(current * 1e-6), SCAN_HALVES, auto=lambda t: True,
                                             nodes=(pump.vdd, 4.1, 4.1, 5.5), thresholds=thresholds)
                changes = mode_changes(held_record, SCAN_SETTLE, np.inf)
                if changes:
                    chatter.append(f"{current} ({changes})")
                else:
                    (fast_loads if held_record.mode[-1] else slow_loads).append(current)
            scan.append(f"| {corner} | {slow_max} | {max(slow_loads, default='none')} | {min(fast_loads, default='none')} | "
                        f"{', '.join(chatter) or 'none'} |")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("model, AUTO = 1, load steps between 40 and 4 uA", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    text = "\n".join(rows) + f"\n\nfixed loads of 1 to 48 uA, 400 us from fast\n\n" + "\n".join(scan) + "\n"
    Path(arguments.table).write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description="Records of the cycle model.")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("load_sweep", help="mean and ripple against load, both speeds")
    sweep.add_argument("runs", help="folder with one model bench parameter folder for each corner")
    sweep.add_argument("transistors", help="folder with the regulation bench runs, BENCH.CORNER")
    sweep.add_argument("--png", required=True)
    sweep.add_argument("--table", required=True)
    switch = commands.add_parser("mode_switch", help="automatic mode under load steps")
    switch.add_argument("runs")
    switch.add_argument("--png", required=True)
    switch.add_argument("--table", required=True)
    arguments = parser.parse_args()
    try:
        (load_sweep if arguments.command == "load_sweep" else mode_switch)(arguments)
    except (model.ModelError, MeasureError, RecordError) as error:
        sys.exit(f"{arguments.command}: {error}")


if __name__ == "__main__":
    main()
