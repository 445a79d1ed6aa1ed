"""Coupling from the switching nets onto FB and VREF in a flat extracted netlist, and the trip-point shift it causes."""

import argparse
import ast
import math
import operator
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from oramp.node_cap import NetlistError, read_lines, spice_value

VICTIMS = ("FB", "VREF")
AGGRESSORS = ("PL1", "PL2", "PL3", "PLB", "STROBE", "FIRE", "CLK")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
KIT = "sky130A"
BUDGET_FF = 0.5

# a shift at FB or VREF moves the regulated output by the divider's ratio, FB = VOUT * 12/45
OUTPUT_GAIN = 45 / 12

ELEMENT_NODES = {"r": 2, "d": 2, "m": 4}


class CouplingError(Exception):
    pass


class Netlist:
    def __init__(self, capacitors, mims, nets):
        self.capacitors = capacitors
        self.mims = mims
        self.nets = nets


def read_netlist(path):
    """Capacitors (a, b, farads), MIMs (a, b, model, w, l) and every net of one flat subcircuit, names in lower case."""
    capacitors, mims, nets = [], [], set()
    subcircuits = 0
    try:
        lines = read_lines(path)
    except NetlistError as error:
        raise CouplingError(str(error)) from None
    for number, line in lines:
        where = f"{path}, line {number}"
        fields = line.split()
        kind = fields[0].lower()
        positional = [field for field in fields[1:] if "=" not in field]

        if kind == ".subckt":
            subcircuits += 1
            nets.update(name.lower() for name in positional[1:])
        elif kind in (".ends", ".end"):
            continue
        elif kind.startswith("c"):
            if len(fields) != 4:
                raise CouplingError(f"{where}: a capacitor needs two nodes and a value: {line[:60]!r}")
            try:
                value = spice_value(fields[3])
            except NetlistError as error:
                raise CouplingError(f"{where}: {error}") from None
            if not (math.isfinite(value) and value >= 0):
                raise CouplingError(f"{where}: {fields[3]!r} is not a capacitance")
            a, b = fields[1].lower(), fields[2].lower()
            capacitors.append((a, b, value))
            nets.update((a, b))
        elif kind.startswith("x"):
            if len(positional) < 2:
                raise CouplingError(f"{where}: an instance needs nodes and a subcircuit: {line[:60]!r}")
            model, nodes = positional[-1].lower(), [name.lower() for name in positional[:-1]]
            nets.update(nodes)
            if model in MIM_MODELS:
                mims.append(read_mim(fields, model, nodes, where))
        elif kind[0] in ELEMENT_NODES and len(positional) > ELEMENT_NODES[kind[0]]:
            nets.update(name.lower() for name in positional[:ELEMENT_NODES[kind[0]]])
        else:
            raise CouplingError(f"{where}: not a line of an extracted netlist: {line[:60]!r}")

    if subcircuits != 1:
        raise CouplingError(f"{path}: {subcircuits} subcircuits, where a flat extraction holds one")
    if not capacitors:
        raise CouplingError(f"{path}: no capacitors, so it holds no parasitics")
    return Netlist(capacitors, mims, nets)


def read_mim(fields, model, nodes, where):
    if len(nodes) != 2:
        raise CouplingError(f"{where}: a MIM needs two nodes")
    sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    try:
        w, l = spice_value(sizes["w"]), spice_value(sizes["l"])
    except (KeyError, NetlistError):
        raise CouplingError(f"{where}: a MIM needs a w and an l") from None
    if not (w > 0 and l > 0):
        raise CouplingError(f"{where}: a MIM needs a positive w and l")
    return nodes[0], nodes[1], model, w, l


# kit models

NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?!\w)", re.IGNORECASE)
SUFFIX = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12",
          "f": "e-15", "a": "e-18"}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s=]+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}

# the mismatch draw is taken at its mean, the nominal value of the device
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "ln": math.log, "log": math.log,
             "min": min, "max": max, "agauss": lambda mean, *spread: mean, "gauss": lambda mean, *spread: mean}


def python_expression(text):
    text = text.strip().strip("'\"{}").strip()
    text = NUMBER.sub(lambda match: match.group(1) + SUFFIX.get((match.group(2) or "").lower(), ""), text)
    return text.lower()


def kit_lines(text):
    """Statements of kit text, continuation lines joined and comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


class Kit:
    """The kit's MIM models at one corner of its ngspice library."""

    def __init__(self, pdk_root, corner="tt"):
        if not pdk_root:
            raise CouplingError("no kit: give --pdk-root or set PDK_ROOT")
        self.models = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
        library = self.models / "sky130.lib.spice"
        if not library.is_file():
            raise CouplingError(f"{library}: no such model library")
        section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\b", library.read_text(errors="replace"),
                            re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not section:
            raise CouplingError(f"{library}: no corner {corner}")
        self.parameters = {}
        self.subcircuits = {}
        self.seen = set()
        self.scan(kit_lines(section.group(1)), library.parent)
        for model in MIM_MODELS:
            if model not in self.subcircuits:
                raise CouplingError(f"{library}: corner {corner} defines no {model}")
        self.cache = {}

    def scan(self, statements, folder):
        current = None
        for line in statements:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".include":
                path = (folder / line.split(None, 1)[1].strip().strip("'\"")).resolve()
                if path not in self.seen:
                    self.seen.add(path)
                    if not path.is_file():
                        raise CouplingError(f"{path}: included by the kit, but missing")
                    self.scan(kit_lines(path.read_text(errors="replace")), path.parent)
            elif keyword == ".subckt":
                name = fields[1].lower()
                current = {"defaults": dict(ASSIGNMENT.findall(" ".join(fields[2:]).lower())),
                           "parameters": {}, "capacitors": []}
                if name in MIM_MODELS:
                    self.subcircuits[name] = current
            elif keyword == ".ends":
                current = None
            elif keyword == ".param":
                target = current["parameters"] if current is not None else self.parameters
                for name, value in ASSIGNMENT.findall(line.split(None, 1)[1] if len(fields) > 1 else ""):
                    target[name.lower()] = value
            elif current is not None and keyword.startswith("c") and len(fields) >= 4:
                current["capacitors"].append(fields[3])

    def capacitance(self, model, w, l):
        """The model's capacitance in farads for a w by l um instance."""
        key = (model, w, l)
        if key not in self.cache:
            subcircuit = self.subcircuits[model]
            if len(subcircuit["capacitors"]) != 1:
                raise CouplingError(f"{model}: {len(subcircuit['capacitors'])} capacitors in its model, not one")
            scope = dict(subcircuit["defaults"], w=repr(w), l=repr(l))
            scope.update(subcircuit["parameters"])
            value = self.evaluate(subcircuit["capacitors"][0], scope, set())
            if not value > 0:
                raise CouplingError(f"{model}: {w:g} x {l:g} um gives {value:g} F")
            self.cache[key] = value
        return self.cache[key]

    def evaluate(self, text, scope, pending):
        try:
            tree = ast.parse(python_expression(text), mode="eval")
        except SyntaxError:
            raise CouplingError(f"the kit's expression {text!r} is not understood") from None
        return self.node(tree.body, scope, pending, text)

    def node(self, tree, scope, pending, text):
        if isinstance(tree, ast.Constant) and isinstance(tree.value, (int, float)):
            return float(tree.value)
        if isinstance(tree, ast.BinOp) and type(tree.op) in OPERATORS:
            return OPERATORS[type(tree.op)](self.node(tree.left, scope, pending, text),
                                            self.node(tree.right, scope, pending, text))
        if isinstance(tree, ast.UnaryOp) and type(tree.op) in OPERATORS:
            return OPERATORS[type(tree.op)](self.node(tree.operand, scope, pending, text))
        if isinstance(tree, ast.Call) and isinstance(tree.func, ast.Name) and tree.func.id in FUNCTIONS:
            return FUNCTIONS[tree.func.id](*(self.node(argument, scope, pending, text) for argument in tree.args))
        if isinstance(tree, ast.Name):
            return self.lookup(tree.id, scope, pending)
        raise CouplingError(f"the kit's expression {text!r} is not understood")

    def lookup(self, name, scope, pending):
        if name in pending:
            raise CouplingError(f"the kit's parameter {name} depends on itself")
        if name in scope:
            return self.evaluate(scope[name], scope, pending | {name})
        if name in self.parameters:
            return self.evaluate(self.parameters[name], {}, pending | {name})
        raise CouplingError(f"the kit defines no parameter {name}")


# figures

def couplings(netlist, kit, victim, aggressors):
    """Capacitance in farads from victim to each aggressor, and every capacitance on victim by kind."""
    joined = dict.fromkeys(aggressors, 0.0)
    node = {"parasitic": 0.0, "mim": 0.0}
    elements = [(a, b, value, "parasitic") for a, b, value in netlist.capacitors]
    elements += [(a, b, kit.capacitance(model, w, l), "mim") for a, b, model, w, l in netlist.mims]
    for a, b, value, kind in elements:
        if victim not in (a, b) or a == b:
            continue
        node[kind] += value
        other = b if a == victim else a
        # a mim between the two is coupling as much as a wire is
        if other in joined:
            joined[other] += value
    return joined, node


def figures(netlist, kit, victims, aggressors, vdd, loads, budget):
    """[(name, value)] of every figure, capacitances in fF and shifts in mV."""
    missing = [name for name in (*victims, *aggressors) if name not in netlist.nets]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in the netlist")
    rows = [("vdd_v", vdd), ("budget_ff", budget * 1e15)]
    output_shifts = []
    for victim in victims:
        joined, node = couplings(netlist, kit, victim, aggressors)
        load = loads.get(victim, 0.0)
        total = node["parasitic"] + node["mim"] + load
        if not total > 0:
            raise CouplingError(f"no capacitance on {victim}")

        # a full-swing edge of vdd on the aggressor moves the victim by vdd * cc / cnode
        shifts = {name: vdd * cc / total for name, cc in joined.items()}
        for name in aggressors:
            rows.append((f"{victim}_{name}_ff", joined[name] * 1e15))
            rows.append((f"{victim}_{name}_shift_mv", shifts[name] * 1e3))

        rows += [(f"{victim}_parasitic_ff", node["parasitic"] * 1e15), (f"{victim}_mim_ff", node["mim"] * 1e15),
                 (f"{victim}_load_ff", load * 1e15), (f"{victim}_node_ff", total * 1e15)]
        rows.append((f"{victim}_max_coupling_ff", max(joined.values()) * 1e15))
        rows.append((f"{victim}_over_budget", sum(cc > budget for cc in joined.values())))
        worst = max(shifts.values())
        rows.append((f"{victim}_max_shift_mv", worst * 1e3))
        rows.append((f"{victim}_output_shift_mv", worst * OUTPUT_GAIN * 1e3))
        output_shifts.append(worst * OUTPUT_GAIN)
    rows.append(("output_shift_mv", max(output_shifts) * 1e3))
    names = [name for name, _ in rows]
    if len(set(names)) != len(names):
        raise CouplingError("two figures share a name, so rename the nets")
    return rows


def parse_loads(texts, victims):
    loads = {}
    for text in texts:
        name, separator, value = text.partition("=")
        name = name.strip().lower()
        if not separator or not name:
            raise CouplingError(f"a load is given as NET=VALUE, not {text!r}")
        if name not in victims:
            raise CouplingError(f"a load on {name}, which is not a victim")
        if name in loads:
            raise CouplingError(f"two loads on {name}")
        try:
            loads[name] = spice_value(value)
        except NetlistError as error:
            raise CouplingError(f"the load on {name}: {error}") from None
        if not loads[name] >= 0:
            raise CouplingError(f"the load on {name} is negative")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("--victims", nargs="+", default=list(VICTIMS))
    parser.add_argument("--aggressors", nargs="+", default=list(AGGRESSORS))
    parser.add_argument("--vdd", type=float, default=1.8, help="aggressor swing in V")
    parser.add_argument("--load", action="append", default=[], metavar="NET=VALUE",
                        help="external capacitance on a victim, for example VREF=1p")
    parser.add_argument("--budget-ff", type=float, default=BUDGET_FF, help="coupling budget per aggressor in fF")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--corner", default="tt", help="section of the kit's model library")
    args = parser.parse_args(argv)
    victims = [name.lower() for name in args.victims]
    aggressors = [name.lower() for name in args.aggressors]
    try:
        if len(set(victims + aggressors)) != len(victims + aggressors):
            raise CouplingError("a net is named twice among the victims and aggressors")
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            raise CouplingError("the swing must be positive")
        loads = parse_loads(args.load, victims)
        netlist = read_netlist(args.netlist)
        kit = Kit(args.pdk_root, args.corner)
        rows = figures(netlist, kit, victims, aggressors, args.vdd, loads, args.budget_ff * 1e-15)
    except (CouplingError, NetlistError) as error:
        sys.exit(f"coupling: {error}")
    for name, value in rows:
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
