# Stored state at the start of a bench

import functools
import re

from .errors import ConfigError
from .kits.base import ports_of, subcircuit

# Check level and time: the output must lie within a tenth of the supply of its stored level
TOLERANCE = 0.1

CONTINUATION = re.compile(r"\n\+")
P_MODEL = re.compile(r"^p(?:mos|fet|ch)|pmos|pfet", re.I)
N_MODEL = re.compile(r"^n(?:mos|fet|ch)|nmos|nfet", re.I)


class Joined:
    """Nodes joined into nets."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


class Nets(Joined):
    """Nets of a .subckt block: nodes joined by resistors, also those inside the resistor networks it calls."""

    def __init__(self, text, cell):
        super().__init__()
        block = subcircuit(text, cell)
        if block is None:
            raise ConfigError(f"cell {cell}: its netlist holds no .subckt {cell}")
        self.devices = []     # (kind, drain, gate, source) with nets as node names
        self.order = []       # nodes in the order the block names them
        for line in CONTINUATION.sub(" ", block).splitlines()[1:]:
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0][0] in "*.":
                continue
            letter = words[0][0].lower()
            if letter == "r" and len(words) >= 3:
                self.join(words[1].lower(), words[2].lower())
            elif letter == "x":
                self.join_network(text, words[1:-1], words[-1])
            elif letter in "mn" and len(words) >= 6:
                kind = "p" if P_MODEL.search(words[5]) else "n" if N_MODEL.search(words[5]) else None
                if kind is None:
                    raise ConfigError(f"cell {cell}: device {words[0]} has model {words[5]}, neither n nor p")
                self.devices.append((kind, *(word.lower() for word in words[1:4])))
            self.order += words[1:]

    def join_network(self, text, nodes, name):
        """Join the outer nodes of a called block that its resistors connect."""
        inner = subcircuit(text, name)
        if inner is None:
            return
        lines = CONTINUATION.sub(" ", inner).splitlines()
        if any(line.split()[0][0].lower() not in "rc*" for line in lines[1:-1] if line.split()):
            return
        local = Joined()
        for line in lines[1:-1]:
            words = line.split()
            if words and words[0][0].lower() == "r":
                local.join(words[1].lower(), words[2].lower())
        groups = {}
        for port, node in zip(ports_of(inner), nodes):
            groups.setdefault(local.find(port.lower()), []).append(node.lower())
        for members in groups.values():
            for node in members[1:]:
                self.join(members[0], node)

    def net(self, node):
        return self.find(node.lower())

    def node(self, net):
        """The first node of the block that lies on net."""
        return next(node for node in self.order if self.find(node.lower()) == net)


@functools.cache
def _latch(text, cell, output, power, ground):
    nets = Nets(text, cell)
    supplies = {nets.net(port) for port in power + ground}
    rails = {"n": {nets.net(port) for port in ground}, "p": {nets.net(port) for port in power}}

    def drives(net):
        """Nets that an inverter with input net drives."""
        found = {}
        for kind, drain, gate, source in nets.devices:
            if nets.find(gate) != net:
                continue
            ends = {nets.find(drain), nets.find(source)}
            for end in ends - rails[kind]:
                if ends & rails[kind]:
                    found.setdefault(end, set()).add(kind)
        return {end for end, kinds in found.items() if kinds == {"n", "p"}}

    def region(net):
        """Nets joined to net through transistor channels, supplies excluded."""
        seen, todo = {net}, [net]
        while todo:
            current = todo.pop()
            for _, drain, _, source in nets.devices:
                ends = [nets.find(drain), nets.find(source)]
                if current in ends:
                    for end in ends:
                        if end not in seen and end not in supplies:
                            seen.add(end)
                            todo.append(end)
        return seen

    # Find the latch node whose inverter drives the output, and the inverter that feeds it back
    target = nets.net(output)
    for net in sorted({nets.find(gate) for _, _, gate, _ in nets.devices}):
        if target not in drives(net):
            continue
        inside = region(net)
        for back in sorted(drives(net) - {target}):
            if any(nets.find(gate) == back and {nets.find(drain), nets.find(source)} & inside
                   for _, drain, gate, source in nets.devices):
                return ((nets.node(net), True), (nets.node(back), False))
    raise ConfigError(f"cell {cell}: no latch drives output {output} through one inverter, so its start-up nodes are not found")


def latch(cell, output):
    """((node, inverted), (node, inverted)) of the loop that holds the output's value; inverted is against the output."""
    return _latch(cell.support + cell.netlist, cell.name, output, tuple(sorted(cell.power)), tuple(sorted(cell.ground)))


def initial(context, index, stored):
    """.ic lines that set the latch of bench index to the stored value, on a kit that starts that way."""
    if context.kit.start != "ic":
        return []
    cell = context.cell
    output = cell.observed()
    level = cell.output_after(output, stored)
    return [f".ic v(x{index}.{node})={(1 - level if inverted else level) * context.vdd:.6g}" for node, inverted in latch(cell, output)]


def checks(context, index, stored, at, node):
    """Control lines that stop the deck when an output of bench index is not at its stored level at time at."""
    if context.kit.start != "ic":
        return []
    cell, lines = context.cell, []
    for pin in cell.outputs:
        name = f"start_{pin.lower()}_{index}"
        level = cell.output_after(pin, stored) * context.vdd
        lines += [f"meas tran {name} find v({node(pin, index)}) at={at:.6g}",
                  f"if abs({name} - {level:.6g}) gt {TOLERANCE * context.vdd:.6g}",
                  f'echo "error: bench {index} did not start with {pin} at {level:.6g} V, so it is not measured"',
                  "quit 1",
                  "end"]
    return lines
