"""Block runs of the model bench: decks, ngspice, and the parameters taken from their records."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from oramp.measure import MeasureError, firing_window, falling_edges, rising_edges, time_mean

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$')
SIM_ARGS = re.compile(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"')
NOISE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                     r"^Too (few|many) parameters for subcircuit|measure .* failed|no such vector")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.IGNORECASE)


class BlockError(Exception):
    pass


def expand(path, folder, seen=()):
    """A deck's text with its .include lines written out, and $ROOT sim_args linked into folder."""
    path = Path(path).resolve()
    if path in seen:
        raise BlockError(f"{path} includes itself")
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    text = path.read_text()

    def include(match):
        return expand(path.parent / match[1], folder, (*seen, path)).rstrip("\n")

    # ngspice lowers the case of a sim_args path, so the compiled logic is linked under a plain name
    def link(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise BlockError(f"{target}: no such file (run make rtl)")
        place = Path(folder) / f"cosim_{target.stem.lower()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'sim_args=["./{place.name}"'

    return SIM_ARGS.sub(link, INCLUDE.sub(include, text))


def compose(template, folder, header, netlist, parameters=()):
    """A runnable deck: the template's title, the corner's header and cells, then its body."""
    title, _, body = expand(template, folder).partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in parameters]
    return "\n".join(lines) + "\n" + body


def simulate(template, folder, header, netlist, name, parameters=(), minutes=30):
    """Run a deck in folder with ngspice; returns its output, and fails on any error or time-out."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(template, folder, header, netlist, parameters))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if failures:
        raise BlockError(f"{name}: {failures[0][:160]} (see {log})")
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    return text


def printed(text, names):
    """The last value printed as 'name = number' for each of names; a missing one fails."""
    found = {}
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BlockError(f"ngspice printed no {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BlockError(f"{', '.join(bad)} is not finite")
    return values


def spice_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE[match[2].lower()]


def read_subcircuits(path):
    """{name: (ports, [element lines as field lists])} of every subcircuit in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"{path}: a continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            subcircuits[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(fields)
    return subcircuits


def mim_units(path, top="oramp_pump"):
    """[(node, node, model, w, l)] of every kit MIM inside top, through the netlist's own subcircuits."""
    subcircuits = read_subcircuits(path)
    if top not in subcircuits:
        raise BlockError(f"{path}: no subcircuit {top}")
    units = []

    def walk(name, nets, depth):
        if depth > 10:
            raise BlockError(f"{path}: subcircuits nest deeper than ten levels")
        ports, elements = subcircuits[name]
        for fields in elements:
            if fields[0][0].lower() != "x":
                continue
            positional = [field for field in fields[1:] if "=" not in field]
            model = positional[-1].lower()
            nodes = [nets.get(node.lower(), f"{name}.{node.lower()}" if name != top else node.lower()) for node in positional[:-1]]
            settings = {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
            if MIM.match(model):
                try:
                    units.append((nodes[0], nodes[1], model, spice_value(settings["w"]), spice_value(settings["l"])))
                except KeyError:
                    raise BlockError(f"{path}: the MIM {fields[0]} has no w or l") from None
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nodes):
                    raise BlockError(f"{path}: {fields[0]} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)}")
                walk(model, dict(zip(inner_ports, nodes)), depth + 1)

    walk(top, {}, 0)
    if not units:
        raise BlockError(f"{path}: {top} holds no MIM capacitor")
    return units


def flying_units(units, unit=("sky130_fd_pr__cap_mim_m3_1", 30.0, 30.0)):
    """Number of MIM units between n1 and PL1, n2 and PL2, n3 and PL3, and of the boost pair."""
    counts = {}
    for a, b, model, w, l in units:
        pair = frozenset((a, b))
        if (model, w, l) != unit:
            raise BlockError(f"a MIM of {w:g} x {l:g} um ({model}) between {a} and {b}, where the model's unit is {unit[1]:g} x {unit[2]:g} um")
        counts[pair] = counts.get(pair, 0) + 1
    stages = [counts.get(frozenset((f"n{k}", f"pl{k}")), 0) for k in (1, 2, 3)]
    boost = [counts.get(frozenset(("nb", "nbm")), 0), counts.get(frozenset(("nbm", "plb")), 0)]
    if min(stages) == 0 or min(boost) == 0:
        raise BlockError(f"the pump's MIMs do not form three flying capacitors and a boost pair: {stages}, {boost}")
    return stages, boost


def plate_capacitance(path, node, plate, top="oramp_pump"):
    """Sum of the C elements between node and plate at the top level of the pump (the extraction's MIM term)."""
    ports, elements = read_subcircuits(path).get(top, (None, None))
    if elements is None:
        raise BlockError(f"{path}: no subcircuit {top}")
    total = 0.0
    for fields in elements:
        if fields[0][0].lower() == "c" and len(fields) >= 4 and {fields[1].lower(), fields[2].lower()} == {node, plate}:
            total += spice_value(fields[3])
    return total


def half_settling(t, v_from, v_to, starts, early, late):
    """Median time constant of v_from - v_to decaying between early and late after each start."""
    taus = []
    for start in starts:
        if start + late > t[-1]:
            continue
        first = np.interp(start + early, t, v_from) - np.interp(start + early, t, v_to)
        second = np.interp(start + late, t, v_from) - np.interp(start + late, t, v_to)
        if first > second > 0:
            taus.append((late - early) / math.log(first / second))
    if len(taus) < 3:
        raise MeasureError(f"{len(taus)} half cycles settle as an exponential, at least three are needed")
    return float(np.median(taus))


def switch_time_constants(record, period, last, early=3e-9, late=15e-9):
    """Settling time constants of MS1, MS2 and MS3 over the last cycles of an every-cycle record.

    MS1 refills n1 from VDD and MS3 shares n2 with n3 after the P1 fall; MS2 shares n1 with n2
    after the P1 rise.
    """
    t, vdd = record["time"], record["vdd"]
    level = float(np.median(vdd)) / 2
    rises = rising_edges(t, record["pl1"], level)
    falls = falling_edges(t, record["pl1"], level)
    rises = rises[rises > t[-1] - last * period]
    falls = falls[falls > t[-1] - last * period]
    return (half_settling(t, vdd, record["n1"], falls, early, late),
            half_settling(t, record["n1"], record["n2"], rises, early, late),
            half_settling(t, record["n2"], record["n3"], falls, early, late))


def final_mean(record, period, last):
    """Mean VOUT over the last whole cycles, P1 rise to P1 rise."""
    t = record["time"]
    level = float(np.max(record["pl1"])) / 2
    t0, t1 = firing_window(t, record["pl1"], level, start=t[-1] - (last + 1) * period)
    return time_mean(t, record["vout"], t0, t1)


def output_drop(record, period, last, before=1e-9):
    """Median n3 - VOUT just before each P1 fall of the last cycles: the output device's drop."""
    t = record["time"]
    level = float(np.max(record["pl1"])) / 2
    falls = falling_edges(t, record["pl1"], level)
    falls = falls[falls > t[-1] - last * period]
    if falls.size < 3:
        raise MeasureError(f"{falls.size} P1 falls in the last {last} cycles, at least three are needed")
    drops = np.interp(falls - before, t, record["n3"]) - np.interp(falls - before, t, record["vout"])
    return float(np.median(drops))


def noise_share(text, prefix):
    """Root sum of squares of the integrated noise of every element whose name starts with prefix."""
    total, found = 0.0, 0
    for line in text.split("\n"):
        match = NOISE.match(line)
        if match and match[1].startswith(prefix) and not match[1].endswith(("_1overf", "_thermal")):
            total += float(match[2]) ** 2
            found += 1
    if not found:
        raise BlockError(f"ngspice printed no noise of an element under {prefix}")
    return math.sqrt(total)
