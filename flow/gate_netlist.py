#!/usr/bin/env python3
"""Generator of the speed controller's gate-level SPICE netlist from the flow's final Verilog."""

import argparse
import os
import re
import sys
from pathlib import Path

# Verilog port, SPICE port, in the order of cells/oramp_speed.spice
PORTS = {"clk": "CLK", "en": "EN", "slow": "SLOW", "auto_mode": "AUTO", "fire": "FIRE",
         "allow": "ALLOW", "mode": "MODE"}
RAILS = ("VDD", "VSS")
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_PREFIX = "sky130_fd_sc_hd__"

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+|[A-Za-z_][\w$]*|\d+'[bBdDhHoO][\w]+|\d+|[()\[\];,.:={}])",
                   re.DOTALL)


class NetlistError(Exception):
    pass


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        if match.group(1):
            found.append(match.group(1))
        position = match.end()
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None:
            raise NetlistError(f"the netlist ends where {expected or 'more'} was expected")
        if expected is not None and item != expected:
            raise NetlistError(f"{expected!r} expected, not {item!r}")
        self.index += 1
        return item

    def name(self):
        item = self.take()
        if item.startswith("\\"):
            return item[1:]
        if not re.fullmatch(r"[A-Za-z_][\w$]*", item):
            raise NetlistError(f"a name expected, not {item!r}")
        return item

    def number(self):
        item = self.take()
        if not item.isdigit():
            raise NetlistError(f"a number expected, not {item!r}")
        return int(item)

    def net(self):
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            name = f"{name}[{self.number()}]"
            self.take("]")
        return name

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low


def declare(declared, name, bits):
    if bits is None:
        declared.add(name)
    else:
        high, low = bits
        declared.update(f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1))


def read_verilog(text, module):
    """Ports, instances (cell, name, {pin: net or None}) and aliased nets of one structural module."""
    reader = Reader(text)
    reader.take("module")
    if reader.name() != module:
        raise NetlistError(f"the module is not {module}")

    ports = []
    reader.take("(")
    while reader.peek() != ")":
        ports.append(reader.name())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    declared, directions, instances, aliases = set(), {}, [], []
    while True:
        keyword = reader.peek()
        if keyword == "endmodule":
            reader.take()
            if reader.peek() is not None:
                raise NetlistError(f"{reader.peek()!r} follows the module")
            break
        if keyword in ("input", "output", "inout", "wire"):
            reader.take()
            bits = reader.range()
            while True:
                name = reader.name()
                declare(declared, name, bits)
                if keyword != "wire":
                    if bits is not None:
                        raise NetlistError(f"port {name} is a bus")
                    directions[name] = keyword
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif keyword == "assign":
            reader.take()
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            aliases.append((left, right))
        else:
            cell = reader.name()
            name = reader.name()
            pins = {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, pins))

    if sorted(ports) != sorted(directions):
        raise NetlistError("the port list and the port declarations differ")
    used = [net for _, _, pins in instances for net in pins.values() if net is not None]
    used += [net for pair in aliases for net in pair]
    for net in used:
        if net not in declared:
            raise NetlistError(f"net {net} is not declared")
    return ports, instances, aliases


def read_kit(text):
    """Pins of every subcircuit in a SPICE library, in their order."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return cells


def spice_name(name):
    return re.sub(r"[^\w\[\]]", "_", name)


def gate_netlist(verilog, kit, source, module="oramp_speed"):
    ports, instances, aliases = read_verilog(verilog, module)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{module} has ports {', '.join(ports)}, not {', '.join(PORTS)}")
    cells = read_kit(kit)

    # assigned nets become one, under the port's name where a port is among them
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left, right = root(left), root(right)
        if left in PORTS and right in PORTS and left != right:
            raise NetlistError(f"ports {left} and {right} are joined")
        if right in PORTS:
            left, right = right, left
        parent[right] = left

    names = {}
    taken = set(PORTS.values()) | set(RAILS)

    def net_name(net):
        net = root(net)
        if net in PORTS:
            return PORTS[net]
        if net not in names:
            name = spice_name(net)
            while name in taken:
                name += "_"
            taken.add(name)
            names[net] = name
        return names[net]

    lines = [f"* generated by flow/gate_netlist.py from {source}",
             f".subckt {module} {' '.join(PORTS.values())} {' '.join(RAILS)}"]
    instance_names = set()
    for cell, name, pins in instances:
        # a cell missing from the kit's SPICE has no devices that LVS or a simulation could see,
        # so it stops the script rather than leave a hole in the netlist
        if not cell.startswith(KIT_PREFIX) or cell not in cells:
            raise NetlistError(f"instance {name}: {cell} has no subcircuit in the kit's SPICE")
        order = cells[cell]
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(unknown)}")

        instance = "X" + re.sub(r"\W", "_", name)
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)

        nets = []
        for pin in order:
            if pin in POWER:
                if pins.get(pin) is not None:
                    raise NetlistError(f"instance {name}: power pin {pin} is wired in the Verilog")
                nets.append(POWER[pin])
            elif pins.get(pin) is not None:
                nets.append(net_name(pins[pin]))
            else:
                # an open pin gets a net of its own, as it has in the layout
                open_net = spice_name(f"{name}_{pin}_open")
                while open_net in taken:
                    open_net += "_"
                taken.add(open_net)
                nets.append(open_net)
        lines.append(f"{instance} {' '.join(nets)} {cell}")

    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--kit", type=Path, help="the cells' SPICE, by default the kit's sky130_fd_sc_hd")
    arguments = parser.parse_args()

    kit = arguments.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("gate_netlist: PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    try:
        text = gate_netlist(arguments.verilog.read_text(), kit.read_text(), arguments.verilog)
    except (OSError, NetlistError) as error:
        sys.exit(f"gate_netlist: {error}")
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
