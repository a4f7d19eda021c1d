"""Extracted netlist of the block."""

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELL = "track_hold"
TRANSISTORS = {f"sky130_fd_pr__{name}": polarity for name, polarity in (
    ("nfet_01v8", 1), ("nfet_01v8_lvt", 1),
    ("pfet_01v8", -1), ("pfet_01v8_lvt", -1), ("pfet_01v8_hvt", -1))}
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
TERMINALS = ("drain", "gate", "source", "bulk")
SOURCES = ("V", "I", "B", "E", "F", "G", "H")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SIZES = ("w", "l")


class ExtractionError(Exception):
    """An extracted netlist that can't be read, or a question it can't answer."""


def base(net):
    return net.split("__")[0].lower()


def logical_lines(text, path):
    """(line number, text) of each line with its + continuations joined, comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ExtractionError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def positional(words):
    return [word for word in words if "=" not in word]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict

    @property
    def is_transistor(self):
        return self.model in TRANSISTORS

    def terminal(self, name):
        return self.nodes[TERMINALS.index(name)]


@dataclass(frozen=True)
class Extracted:
    path: Path
    ports: tuple
    resistors: list
    capacitors: list
    devices: list
    sources: int = 0

    def nodes(self):
        found = set(self.ports)
        for _, node1, node2, _ in self.resistors + self.capacitors:
            found.update((node1, node2))
        for device in self.devices:
            found.update(device.nodes)
        return found

    def nets(self):
        return {base(node) for node in self.nodes()}


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def read_wire(words, where, kind):
    if len(words) != 4:
        raise ExtractionError(f"{where}: {words[0]} has {len(words)} fields where a wire {kind} has 4 "
                              f"(name, node, node, value)")
    name, node1, node2, text = words
    amount = value(text, where)
    if kind == "resistor" and amount <= 0:
        raise ExtractionError(f"{where}: {name} has a resistance of {text}, not above zero")
    if kind == "capacitor" and amount < 0:
        raise ExtractionError(f"{where}: {name} has a negative capacitance of {text}")
    return (name, node1.lower(), node2.lower(), amount)


def read_device(words, where):
    name = words[0]
    fields = positional(words[1:])
    if not fields:
        raise ExtractionError(f"{where}: {name} names no model")
    model, nodes = fields[-1].lower(), tuple(node.lower() for node in fields[:-1])
    if model in TRANSISTORS:
        wanted = 4
    elif model in CAPACITORS:
        wanted = 2
    else:
        raise ExtractionError(f"{where}: {name} is a {model}, not a kit transistor or MIM capacitor")
    if len(nodes) != wanted:
        raise ExtractionError(f"{where}: {name} has {len(nodes)} node{'s' if len(nodes) != 1 else ''} "
                              f"where a {model} has {wanted}")

    # Read the parameters, which must give both sizes
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = value(text, where)
    missing = [size for size in SIZES if size not in params]
    if missing:
        raise ExtractionError(f"{where}: {name} gives no {' or '.join(missing)}")
    return Device(name, model, nodes, params)


def read_extracted(path, cell=CELL):
    """Ports, wire resistors, wire capacitors and devices of one .subckt of a Magic netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: file not found")
    lines = logical_lines(path.read_text(errors="replace"), path)

    # Find the one definition of the cell
    starts = [(index, number) for index, (number, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == cell]
    if not starts:
        raise ExtractionError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise ExtractionError(f"{path}:{starts[1][1]}: a second .subckt {cell}, the first is on line {starts[0][1]}")
    start = starts[0][0]
    ports = tuple(port.lower() for port in positional(lines[start][1].split()[2:]))

    # Sort each line of the body by its element letter
    resistors, capacitors, devices, names, sources = [], [], [], {}, 0
    for number, line in lines[start + 1:]:
        words = line.split()
        where = f"{path}:{number}"
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("."):
            raise ExtractionError(f"{where}: {words[0]} inside .subckt {cell} is not read")
        if words[0].lower() in names:
            raise ExtractionError(f"{where}: {words[0]} is already on line {names[words[0].lower()]}")
        names[words[0].lower()] = number
        letter = words[0][0].upper()
        if letter == "R":
            resistors.append(read_wire(words, where, "resistor"))
        elif letter == "C":
            capacitors.append(read_wire(words, where, "capacitor"))
        elif letter == "X":
            devices.append(read_device(words, where))
        elif letter in SOURCES:
            sources += 1
        else:
            raise ExtractionError(f"{where}: {words[0]} is an element that the reader does not know")
    else:
        raise ExtractionError(f"{path}: .subckt {cell} has no .ends")
    return Extracted(path, ports, resistors, capacitors, devices, sources)


def known_net(extracted, net):
    net = base(net)
    if net not in extracted.nets():
        raise ExtractionError(f"{extracted.path}: no net {net} in the netlist")
    return net


def coupling(extracted, net):
    """Wire capacitance in farads from the pieces of net to each other net, by base name."""
    net = known_net(extracted, net)
    totals = {}
    for _, node1, node2, farads in extracted.capacitors:
        ends = (base(node1), base(node2))
        if ends.count(net) != 1:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        totals[other] = totals.get(other, 0.0) + farads
    return totals


def effective_resistance(extracted, node_a, node_b):
    """Ohms between two nodes through the wire resistors, by nodal analysis."""
    node_a, node_b = node_a.lower(), node_b.lower()
    for node in (node_a, node_b):
        if node not in extracted.nodes():
            raise ExtractionError(f"{extracted.path}: no node {node} in the netlist")
    if node_a == node_b:
        return 0.0

    # Collect the nodes that resistors join to node_a
    neighbours = {}
    for _, node1, node2, ohms in extracted.resistors:
        neighbours.setdefault(node1, []).append((node2, 1.0 / ohms))
        neighbours.setdefault(node2, []).append((node1, 1.0 / ohms))
    component, queue = {node_a: 0}, deque([node_a])
    while queue:
        for other, _ in neighbours.get(queue.popleft(), []):
            if other not in component:
                component[other] = len(component)
                queue.append(other)
    if node_b not in component:
        raise ExtractionError(f"{extracted.path}: no wire resistor path joins {node_a} and {node_b}")

    # Solve with node_b grounded and 1 A into node_a
    conductance = np.zeros((len(component), len(component)))
    for node, index in component.items():
        for other, siemens in neighbours[node]:
            conductance[index, index] += siemens
            conductance[index, component[other]] -= siemens
    keep = [index for index in range(len(component)) if index != component[node_b]]
    current = np.zeros(len(keep))
    current[keep.index(component[node_a])] = 1.0
    voltages = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
    return float(voltages[keep.index(component[node_a])])


def find_devices(extracted, model=None, **terminals):
    """Transistors whose terminals lie on the given nets (drain=, gate=, source=, bulk=), in netlist order."""
    unknown = sorted(set(terminals) - set(TERMINALS))
    if unknown:
        raise TypeError(f"find_devices: {', '.join(unknown)} is not one of {', '.join(TERMINALS)}")
    if model is not None and model.lower() not in TRANSISTORS:
        raise ExtractionError(f"{extracted.path}: {model} is not a kit transistor model")
    wanted = {terminal: known_net(extracted, net) for terminal, net in terminals.items()}
    return [device for device in extracted.devices
            if device.is_transistor
            and (model is None or device.model == model.lower())
            and all(base(device.terminal(terminal)) == net for terminal, net in wanted.items())]
