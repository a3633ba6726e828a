# Cell description for the benches

import itertools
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
    next_state: str = ""  # the ff group's next_state, with a leading ! taken off where it stores the inverse

    def quiet_level(self, pin):
        """Level of a pin that leaves the cell free to clock."""
        return 1 - self.clear_active if pin == self.clear else 0

    def output_after(self, output, stored):
        return 1 - stored if self.inverted[output] else stored

    def sides(self, pin):
        """[(levels of the other data pins, sense)] under which pin decides the value stored.

        One side state is kept for each sense: True where the pin's level is stored, False where its inverse is.
        A pin with both senses, such as the scan enable of a multiplexed flip-flop, has two."""
        others = [other for other in self.data if other != pin]
        if not self.next_state:
            return [({other: 0 for other in others}, True)]
        found = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = (evaluate(self.next_state, {**side, pin: level}) for level in (0, 1))
            if low != high:
                found.setdefault(bool(high), side)
        if not found:
            raise ConfigError(f"cell {self.name}: next_state {self.next_state!r} never depends on {pin}")
        return [(side, sense) for sense, side in sorted(found.items(), reverse=True)]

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
    data = list(dict.fromkeys(pin for pin in NAME.findall(next_state) if pin in inputs and pin != clock))
    if not data:
        raise ConfigError(f"cell {name}: next_state names no input")
    written = storage.get("next_state", "").strip().strip('"').strip()
    stored_function = written[1:] if negated else written
    try:
        evaluate(stored_function, dict.fromkeys(data, 0))
    except ValueError as error:
        raise ConfigError(f"cell {name}: next_state {next_state!r} cannot be read: {error}") from None

    return Cell(name, kit.name, ports, power, ground, inputs, outputs, clock, data, clear, clear_active,
                inverted, view, block, str(path), support, stored_function)


class _Probe:
    """A stand-in corner that tells supply ports apart by their volts."""

    vdd = 1.0


# Liberty functions

TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!'&*|+^()])")


def evaluate(function, levels):
    """0 or 1: a Liberty function of pin names, with ! and ' for not, & * or a space for and, | + for or, ^ for xor."""
    tokens, at = [], 0
    function = function.strip()
    while at < len(function):
        match = TOKEN.match(function, at)
        if not match:
            raise ValueError(f"unexpected {function[at:].strip()[:10]!r}")
        tokens.append(match[1])
        at = match.end()
    value, rest = _either(tokens, levels)
    if rest:
        raise ValueError(f"unexpected {rest[0]!r}")
    return value


def _either(tokens, levels):
    value, tokens = _both(tokens, levels)
    while tokens and tokens[0] in ("|", "+"):
        other, tokens = _both(tokens[1:], levels)
        value |= other
    return value, tokens


def _both(tokens, levels):
    value, tokens = _xor(tokens, levels)
    # a space between two terms is an and as well
    while tokens and (tokens[0] in ("&", "*", "(", "!", "0", "1") or NAME.fullmatch(tokens[0])):
        other, tokens = _xor(tokens[1:] if tokens[0] in ("&", "*") else tokens, levels)
        value &= other
    return value, tokens


def _xor(tokens, levels):
    # Liberty binds xor tighter than and, and and tighter than or
    value, tokens = _term(tokens, levels)
    while tokens and tokens[0] == "^":
        other, tokens = _term(tokens[1:], levels)
        value ^= other
    return value, tokens


def _term(tokens, levels):
    if not tokens:
        raise ValueError("it ends early")
    head, tokens = tokens[0], tokens[1:]
    if head == "!":
        value, tokens = _term(tokens, levels)
        value = 1 - value
    elif head == "(":
        value, tokens = _either(tokens, levels)
        if not tokens or tokens[0] != ")":
            raise ValueError("a ( is not closed")
        tokens = tokens[1:]
    elif head in ("0", "1"):
        value = int(head)
    elif NAME.fullmatch(head):
        if head not in levels:
            raise ValueError(f"{head} is no data input")
        value = levels[head]
    else:
        raise ValueError(f"unexpected {head!r}")
    while tokens and tokens[0] == "'":
        value, tokens = 1 - value, tokens[1:]
    return value, tokens
