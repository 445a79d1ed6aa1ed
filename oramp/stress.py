from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oramp.measure import MeasureError, _series

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIMS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
DIODES = ("sky130_fd_pr__model__parasitic__diode_ps2dn",)
GROUND = "VSS"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    model: str
    nodes: tuple


@dataclass
class Worst:
    value: float
    label: str
    time: float


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, target)])} of every .subckt in the files, continuation lines joined."""
    subcircuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: a continuation line opens the file")
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())

        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current}")
                current = words[1]
                ports = tuple(word for word in words[2:] if "=" not in word)
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                current = None
            elif current is not None and keyword.startswith("x"):
                fields = [word for word in words[1:] if "=" not in word]
                if len(fields) < 2:
                    raise NetlistError(f"{path}: instance {words[0]} has no nodes")
                subcircuits[current][1].append((words[0], tuple(fields[:-1]), fields[-1]))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} is not closed")
    return subcircuits


def flatten(subcircuits, top, prefix=""):
    """Kit devices under top as Elements, nodes named by their path from top; ports of top keep their names."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports = subcircuits[top][0]
    return _flatten(subcircuits, top, {port: port for port in ports}, prefix)


def _flatten(subcircuits, cell, binding, prefix):
    _, instances = subcircuits[cell]
    elements = []
    for instance, nodes, target in instances:
        nodes = tuple(binding.get(node, prefix + node) for node in nodes)
        if target in subcircuits:
            ports = subcircuits[target][0]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{instance}: {len(nodes)} nodes for the {len(ports)} ports of {target}")
            elements += _flatten(subcircuits, target, dict(zip(ports, nodes)), f"{prefix}{instance}.")
        else:
            elements.append(Element(prefix + instance, target, nodes))
    return elements


def terminal_pairs(elements):
    """Labelled (high, low) node pairs for |Vgs|, |Vgd|, |Vgb| and |Vds| of every g5v0d10v5 device."""
    pairs = {"vgs": [], "vgd": [], "vgb": [], "vds": []}
    for element in elements:
        if element.model not in (NFET, PFET):
            continue
        if len(element.nodes) != 4:
            raise NetlistError(f"{element.name} has {len(element.nodes)} nodes, not drain, gate, source and body")
        drain, gate, source, body = element.nodes
        pairs["vgs"].append((f"{element.name} gate {gate}, source {source}", gate, source))
        pairs["vgd"].append((f"{element.name} gate {gate}, drain {drain}", gate, drain))
        pairs["vgb"].append((f"{element.name} gate {gate}, body {body}", gate, body))
        pairs["vds"].append((f"{element.name} drain {drain}, source {source}", drain, source))
    if not pairs["vgs"]:
        raise NetlistError("the netlist holds no g5v0d10v5 device")
    return pairs


def junctions(elements):
    """Labelled (anode, cathode) pairs: MOS drain and source diodes, the PMOS n-well, the pocket diodes."""
    found = []
    for element in elements:
        if element.model == NFET:
            drain, _, source, body = element.nodes
            found.append((f"{element.name} body {body} to drain {drain}", body, drain))
            found.append((f"{element.name} body {body} to source {source}", body, source))
        elif element.model == PFET:
            drain, _, source, body = element.nodes
            found.append((f"{element.name} drain {drain} to n-well {body}", drain, body))
            found.append((f"{element.name} source {source} to n-well {body}", source, body))
            found.append((f"{element.name} substrate to n-well {body}", GROUND, body))
        elif element.model in DIODES:
            anode, cathode = element.nodes
            found.append((f"{element.name} {anode} to {cathode}", anode, cathode))
    return found


def capacitor_arrays(elements):
    """{(top, bottom): [instance names]} of the MIM capacitors, units on the same nodes grouped."""
    arrays = {}
    for element in elements:
        if element.model in MIMS:
            if len(element.nodes) != 2:
                raise NetlistError(f"{element.name} has {len(element.nodes)} nodes, not two")
            arrays.setdefault(element.nodes, []).append(element.name)
    return arrays


def array_figures(arrays, figures):
    """{figure: [(label, top, bottom)]} of the MIM arrays, each figure given by its nodes in either order."""
    grouped = {figure: [] for figure in figures.values()}
    unknown = []
    for nodes, units in arrays.items():
        figure = figures.get(nodes, figures.get(nodes[::-1]))
        if figure is None:
            unknown.append(f"{nodes[0]} to {nodes[1]}")
            continue
        label = f"{units[0]} and {len(units) - 1} more" if len(units) > 1 else units[0]
        grouped[figure].append((f"{label}, {nodes[0]} to {nodes[1]}", *nodes))
    if unknown:
        raise NetlistError(f"MIM capacitors on nodes with no figure: {', '.join(unknown)}")
    missing = [figure for figure, pairs in grouped.items() if not pairs]
    if missing:
        raise NetlistError(f"no MIM capacitor for {', '.join(missing)}")
    return grouped


def _node(signals, node, size):
    if node == GROUND:
        return np.zeros(size)
    if node not in signals:
        raise MeasureError(f"node {node} is not in the record")
    return signals[node]


def worst_difference(t, signals, pairs):
    """The largest |v(high) - v(low)| over the labelled pairs, with its label and time."""
    t = _series(t)[0]
    if not pairs:
        raise MeasureError("no node pairs to compare")
    worst = None
    for label, high, low in pairs:
        difference = np.abs(_node(signals, high, t.size) - _node(signals, low, t.size))
        _series(t, difference)
        index = int(np.argmax(difference))
        if worst is None or difference[index] > worst.value:
            worst = Worst(float(difference[index]), label, float(t[index]))
    return worst


def worst_forward(t, signals, pairs):
    """The largest v(anode) - v(cathode), sign kept, over the labelled junctions, with its label and time."""
    t = _series(t)[0]
    if not pairs:
        raise MeasureError("no junctions to compare")
    worst = None
    for label, anode, cathode in pairs:
        forward = _node(signals, anode, t.size) - _node(signals, cathode, t.size)
        _series(t, forward)
        index = int(np.argmax(forward))
        if worst is None or forward[index] > worst.value:
            worst = Worst(float(forward[index]), label, float(t[index]))
    return worst
