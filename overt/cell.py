# Cell description for the benches

import re
from dataclasses import dataclass

from .errors import ConfigError
from .kits.base import called, ports_of, subcircuit

NAME = re.compile(r"[A-Za-z_]\w*")


@dataclass
class Cell:
    name: str
    kit: str
    ports: list           # netlist order
    power: set
    ground: set
    inputs: list
    outputs: list
    clock: str
    data: list            # pins constrained against the clock
    clear: str | None     # asynchronous clear pin
    clear_active: int     # level that clears
    inverted: dict        # output -> True where it carries the inverse of the stored value
    view: object          # CellView of the kit's Liberty
    netlist: str          # the .subckt block that is characterised
    netlist_path: str
    support: str = ""     # blocks that it calls, such as the parasitic networks of a kit's extracted netlist

    def quiet_level(self, pin):
        """Level of a pin that leaves the cell free to clock."""
        return 1 - self.clear_active if pin == self.clear else 0

    def output_after(self, output, stored):
        return 1 - stored if self.inverted[output] else stored

    def observed(self):
        """The first output that carries the stored value itself, or the first output where none does."""
        return next((pin for pin in self.outputs if not self.inverted[pin]), self.outputs[0])


def flip_flop(view):
    """(ff group, clock pin) of a cell's Liberty view, refused unless it is an edge-triggered flip-flop on one pin."""
    storage = view.storage
    if not storage or storage.get("kind") != "ff":
        raise ConfigError(f"cell {view.name}: its Liberty has no ff group, so it is no flip-flop")
    clock = storage.get("clocked_on", "").strip().strip('"')
    if not NAME.fullmatch(clock):
        raise ConfigError(f"cell {view.name}: clocked_on = {clock!r} is no single pin")
    return storage, clock


def describe(kit, name, root):
    """Pin roles of a flip-flop, from the kit's Liberty function and its characterised netlist."""
    from .kits.liberty_header import read_cell

    view = read_cell(kit.reference_library(), name)
    storage, clock = flip_flop(view)
    stored, inverse = storage["names"][0], storage["names"][1] if len(storage["names"]) > 1 else None

    # Read the netlist only now, because on sky130 it is a Magic extraction
    path, text = kit.cell_netlist(name, root)
    block = subcircuit(text, name)
    support = "".join(called(text, block))
    ports = ports_of(block)
    power = {port for port in ports if kit.supply(port, _Probe) == _Probe.vdd}
    ground = {port for port in ports if kit.supply(port, _Probe) == 0.0}
    signals = [port for port in ports if port not in power and port not in ground]

    # A next_state of "!D" stores the inverse of the data, which turns the sense of every output
    next_state = storage.get("next_state", "").replace(" ", "").strip('"')
    negated = next_state.startswith("!") and NAME.fullmatch(next_state[1:]) is not None

    outputs, inverted = [], {}
    for pin in signals:
        entry = view.pins.get(pin)
        if entry is None:
            raise ConfigError(f"cell {name}: netlist port {pin} is not a pin of its Liberty")
        if entry.direction == "output":
            function = (entry.function or "").replace(" ", "").strip('"')
            if function in (stored, f"!{inverse}"):
                inverted[pin] = negated
            elif function in (inverse, f"!{stored}"):
                inverted[pin] = not negated
            else:
                raise ConfigError(f"cell {name}: output {pin} has function {function!r}, not the stored value")
            outputs.append(pin)
    inputs = [pin for pin in signals if pin not in outputs]

    clear, clear_active = None, 0
    if storage.get("clear"):
        words = NAME.findall(storage["clear"])
        if len(words) != 1 or words[0] not in inputs:
            raise ConfigError(f"cell {name}: clear = {storage['clear']!r} is no single input")
        clear = words[0]
        clear_active = 0 if storage["clear"].replace(" ", "").strip('"').startswith("!") else 1
    if storage.get("preset"):
        raise ConfigError(f"cell {name}: preset flip-flops are not characterised yet")
    data = [pin for pin in NAME.findall(storage.get("next_state", "")) if pin in inputs and pin != clock]
    if not data:
        raise ConfigError(f"cell {name}: next_state names no input")

    return Cell(name, kit.name, ports, power, ground, inputs, outputs, clock, data, clear, clear_active,
                inverted, view, block, str(path), support)


class _Probe:
    """A stand-in corner that tells supply ports apart by their volts."""

    vdd = 1.0
