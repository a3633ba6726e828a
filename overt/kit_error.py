# Error against the kit's tables

import csv
import json
import math
import re
import statistics
from bisect import bisect_right
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .errors import OvertError
from .kits.liberty_header import capacitance_scale, cell_text, header_end, number, parse, plain, unit_scale

AXES = {
    "related_pin_transition": "related slew",
    "constrained_pin_transition": "constrained slew",
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
}
ORDER = ("related slew", "constrained slew", "slew", "load")
CONSTRAINTS = ("setup", "hold", "recovery", "removal")
SLEW_FIELDS = tuple(f"slew_{end}_threshold_pct_{edge}" for end in ("lower", "upper") for edge in ("rise", "fall")) + ("slew_derate_from_library",)
CSV_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CSV_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
             "rise_constraint": "constraint", "fall_constraint": "constraint"}
BINS = (-50.0, -20.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0, 50.0)

# Index ends are written to six or seven digits, and two tables of one kit cell may round the same end
# differently (sky130_fd_sc_hd__sdfxtp_1 ends its delay index at 0.162974 pF and its power index at
# 0.1629738 pF), so a point this close past an end counts as on it.
EDGE = 1e-5


class ComparisonError(OvertError):
    """A table, file or figure that the comparison with the kit cannot use."""


# Quantities

SHOWN = {"s": (1e-12, "ps"), "F": (1e-15, "fF"), "J": (1e-15, "fJ"), "W": (1e-12, "pW")}


def quantity(value, unit, digits=4):
    scale, name = SHOWN[unit]
    return f"{value / scale:.{digits}g} {name}"


def axis_unit(name):
    return "F" if name == "load" else "s"


# Tables

@dataclass(frozen=True)
class Table:
    """A lookup table in SI units, its axes in ORDER and its values flat, row by row."""

    place: str
    axes: tuple
    values: tuple
    written_order: tuple = ()

    def at(self, point):
        """The table at a point given as {axis name: value}. Axes the table lacks are ignored."""
        if not self.axes:
            return self.values[0]
        spans = [self.segment(name, index, point) for name, index in self.axes]
        total = 0.0
        for corner in product((0, 1), repeat=len(spans)):
            weight, flat = 1.0, 0
            for (low, fraction), pick, (name, index) in zip(spans, corner, self.axes):
                weight *= fraction if pick else 1.0 - fraction
                flat = flat * len(index) + min(low + pick, len(index) - 1)
            if weight:
                total += weight * self.values[flat]
        return total

    def segment(self, name, index, point):
        """The interval of an axis that holds the point, and how far along it the point lies."""
        if name not in point:
            raise ComparisonError(f"{self.place}: no {name} is given to look the table up at")
        value, low, high = point[name], index[0], index[-1]
        slack = EDGE * max(abs(low), abs(high))

        # Refuse a point past either end rather than extrapolate, because at a shipped corner own grid lies on the kit's or inside it
        if not low - slack <= value <= high + slack:
            unit = axis_unit(name)
            raise ComparisonError(f"{self.place}: {name} {quantity(value, unit, 7)} is outside the index, "
                                  f"{quantity(low, unit, 7)} to {quantity(high, unit, 7)}")
        if len(index) == 1:
            return 0, 0.0
        value = min(max(value, low), high)
        start = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
        return start, (value - index[start]) / (index[start + 1] - index[start])

    def points(self):
        """Every grid point as ({axis name: value}, value)."""
        ranges = [range(len(index)) for _, index in self.axes]
        for flat, at in enumerate(product(*ranges)):
            yield {name: index[k] for (name, index), k in zip(self.axes, at)}, self.values[flat]

    def index_point(self, positions):
        """The grid point at index positions given in the order the file wrote the axes."""
        if len(positions) != len(self.written_order):
            return None
        written = dict(zip(self.written_order, positions))
        lengths = dict(self.axes)
        if any(not 0 <= written[name] < len(lengths[name]) for name in written):
            return None
        return {name: lengths[name][written[name]] for name in written}


def grid_table(place, slews, loads, values):
    """A table over slew and load from SI values given row by row."""
    flat = tuple(value for row in values for value in row)
    return Table(place, (("slew", tuple(slews)), ("load", tuple(loads))), flat, ("slew", "load"))


def line_table(place, slews, values):
    """A table over slew alone from SI values."""
    return Table(place, (("slew", tuple(slews)),), tuple(values), ("slew",))


# Conditions

def condition(when, complements=None):
    """A hashable key of a when string: its set of literals, or its bare text if it is not a plain conjunction."""
    complements = complements or {}
    text = (when or "").strip()
    while text.startswith("(") and text.endswith(")") and balanced(text[1:-1]):
        text = text[1:-1].strip()
    if text in ("", "1"):
        return frozenset()
    literals = set()
    for word in re.split(r"[&*\s]+", text):
        match = re.fullmatch(r"(!*)([A-Za-z_][\w.\[\]]*)('*)", word)
        if not match:
            return ("text", re.sub(r"\s+", "", when))
        name, level = match[2], (len(match[1]) + len(match[3])) % 2 == 0
        if name in complements:
            name, level = complements[name], not level
        literals.add((name, level))
    return frozenset(literals)


def balanced(text):
    depth = 0
    for letter in text:
        depth += {"(": 1, ")": -1}.get(letter, 0)
        if depth < 0:
            return False
    return depth == 0


def shown_condition(key):
    if isinstance(key, tuple):
        return key[1]
    if not key:
        return "always"
    return "&".join(("" if level else "!") + name for name, level in sorted(key))


def complement_outputs(cell, directions):
    """{output: the output it is the complement of}, from the pins' functions and the storage names."""
    storage = next((group for kind in ("ff", "latch") for group in cell.get_groups(kind)), None)
    if storage is None or len(storage.args) < 2:
        return {}
    state, inverse = (plain(arg).strip() for arg in storage.args[:2])
    functions = {}
    for group in cell.get_groups("pin"):
        text = group.get_attribute("function")
        for pin in map(plain, group.args):
            if directions.get(pin) == "output" and text is not None:
                functions[pin] = re.sub(r"\s+", "", plain(text))
    true = sorted(pin for pin, text in functions.items() if text == state)
    if not true:
        return {}
    inverted = {inverse, f"!{state}", f"{state}'", f"!({state})"}
    return {pin: true[0] for pin, text in functions.items() if text in inverted}


# Library reading

@dataclass
class CellTables:
    """One cell's capacitances, leakage, internal power and constraint tables in SI units."""

    file: str
    cell: str
    directions: dict
    slew_fields: dict
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    cell_leakage: float | None = None
    nom_voltage: float | None = None
    power: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)
    twice: dict = field(default_factory=dict)
    grounded: list = field(default_factory=list)   # names of internal_power groups drawn on a ground pin


class Reader:
    """Units, templates and number parsing of one Liberty file."""

    def __init__(self, path, library):
        self.file = Path(path).name
        self.library = library
        self.scales = {}
        for key, base in (("time_unit", "s"), ("voltage_unit", "V"), ("leakage_power_unit", "W")):
            value = library.get_attribute(key)
            if value is not None:
                self.scales[key] = unit_scale(plain(value), base)
                if self.scales[key] is None:
                    self.fail(f'{key} = "{plain(value)}" is not a number with a known prefix and unit {base}')
        pair = library.get_attribute("capacitive_load_unit")
        if pair is not None:
            pair = pair if isinstance(pair, list) else [pair]
            self.scales["capacitive_load_unit"] = capacitance_scale(pair)
            if self.scales["capacitive_load_unit"] is None:
                self.fail(f"capacitive_load_unit = ({plain(pair)}) is not a number with a known prefix and unit f")

        # Read the templates, kept apart by family because a power and a timing template may share a name
        self.templates = {}
        for group in library.groups:
            if group.group_name.endswith("_template") and group.args:
                family = "power" if group.group_name.startswith("power") else "timing"
                variables = [variable for at in (1, 2, 3) if (variable := text_of(group, f"variable_{at}"))]
                indices = {key: group.get_attribute(key) for key in ("index_1", "index_2", "index_3")}
                self.templates[(family, plain(group.args[0]))] = (variables, indices)

    def fail(self, text):
        raise ComparisonError(f"{self.file}: {text}".replace("\n", " "))

    def scale(self, key):
        if key == "energy":
            return self.scale("capacitive_load_unit") * self.scale("voltage_unit") ** 2
        if key not in self.scales:
            self.fail(f"{key} is missing")
        return self.scales[key]

    def number(self, group, key, place):
        value = group.get_attribute(key)
        if value is None:
            self.fail(f"{place}: {key} is missing")
        found = number(value)
        if found is None:
            self.fail(f'{place}: {key} = "{plain(value)}" is not a number')
        return found

    def numbers(self, value, key, place):
        items = value if isinstance(value, list) else [value]
        text = ", ".join(plain(item) for item in items)
        words = [word for word in re.split(r"[,\s]+", text) if word]
        try:
            found = [float(word) for word in words]
        except ValueError:
            self.fail(f'{place}: {key} = "{text[:60]}" is not a list of numbers')
        if not found or not all(map(math.isfinite, found)):
            self.fail(f'{place}: {key} = "{text[:60]}" is not a list of finite numbers')
        return found

    def table(self, group, family, quantity_key, place):
        """A table group held in ORDER and in SI units."""
        place = f"{place} {group.group_name}"
        template = plain(group.args[0]) if group.args else ""
        values = group.get_attribute("values")
        if values is None:
            self.fail(f"{place}: values is missing")
        scale = self.scale(quantity_key)
        if template == "scalar":
            found = self.numbers(values, "values", place)
            if len(found) != 1:
                self.fail(f"{place}: a scalar table holds {len(found)} values")
            return Table(place, (), (found[0] * scale,))
        other = "timing" if family == "power" else "power"
        known = self.templates.get((family, template)) or self.templates.get((other, template))
        if known is None:
            self.fail(f"{place}: template {template} is not in the header")
        variables, indices = known
        if len(variables) > 2:
            self.fail(f"{place}: template {template} has {len(variables)} variables, and only two are read")

        # Read each axis in the template's order
        axes = []
        for at, variable in enumerate(variables, 1):
            if variable not in AXES:
                self.fail(f"{place}: variable_{at} = {variable} of template {template} is not a slew or a load")
            raw = group.get_attribute(f"index_{at}")
            raw = indices.get(f"index_{at}") if raw is None else raw
            if raw is None:
                self.fail(f"{place}: index_{at} is neither in the table nor in template {template}")
            index = [value * self.scale("capacitive_load_unit" if AXES[variable] == "load" else "time_unit")
                     for value in self.numbers(raw, f"index_{at}", place)]
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                self.fail(f"{place}: index_{at} does not rise")
            axes.append((AXES[variable], tuple(index)))
        names = [name for name, _ in axes]
        if len(set(names)) != len(names):
            self.fail(f"{place}: template {template} names the {names[0]} twice")

        # Hold the values in ORDER, so a constrained-first table comes out transposed
        found = self.numbers(values, "values", place)
        shape = [len(index) for _, index in axes]
        if len(found) != math.prod(shape):
            self.fail(f"{place}: {len(found)} values for a table of {' by '.join(map(str, shape)) or 1}")
        held = sorted(range(len(axes)), key=lambda at: ORDER.index(axes[at][0]))
        flat = []
        for at in product(*(range(shape[k]) for k in held)):
            written = [0] * len(axes)
            for k, position in zip(held, at):
                written[k] = position
            offset = 0
            for k, position in enumerate(written):
                offset = offset * shape[k] + position
            flat.append(found[offset] * scale)
        return Table(place, tuple(axes[k] for k in held), tuple(flat), tuple(names))


def text_of(group, key):
    value = group.get_attribute(key)
    return "" if value is None else plain(value).strip()


def read_tables(path, name):
    """Capacitance, leakage, internal power and constraint tables of one cell of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: no such Liberty file")
    text = path.read_text(errors="replace")

    # Parse the header alone, then the cell cut out inside a stand-in library
    end = header_end(text)
    if end is None or not re.search(r"(?<![\w.])library\s*\(", text[: end[0]]):
        raise ComparisonError(f"{path.name}: holds no library group")
    reader = Reader(path, parse(text[: end[0]] + end[1], path))
    cut, first_line = cell_text(text, name)
    if cut is None:
        reader.fail(f"cell {name} is not in the library")
    if not cut:
        reader.fail(f"cell {name} at line {first_line} has no closing brace")
    cell = parse("library (cut) {\n" + cut + "\n}\n", path, first_line - 1).get_group("cell")

    directions = {}
    for group in cell.get_groups("pin"):
        for pin in map(plain, group.args):
            directions[pin] = text_of(group, "direction")
    slew_fields = {key: reader.number(reader.library, key, "library") if reader.library.get_attribute(key) is not None else None
                   for key in SLEW_FIELDS}
    found = CellTables(file=path.name, cell=name, directions=directions, slew_fields=slew_fields)
    if reader.library.get_attribute("nom_voltage") is not None:
        found.nom_voltage = reader.number(reader.library, "nom_voltage", "library") * reader.scale("voltage_unit")
    complements = complement_outputs(cell, directions)
    grounds = {plain(group.args[0]) for group in cell.get_groups("pg_pin") if group.args
               and text_of(group, "pg_type") in ("primary_ground", "backup_ground")}

    # A group given twice under one key cannot be matched, so the key is kept aside and named later
    def keep(store, key, value):
        if key in getattr(found, store):
            found.twice.setdefault(store, set()).add(key)
        else:
            getattr(found, store)[key] = value

    # Collect leakage
    for group in cell.get_groups("leakage_power"):
        when = text_of(group, "when")
        key = (condition(when, complements), text_of(group, "related_pg_pin"))
        value = reader.number(group, "value", f"cell {name}: leakage_power when {when or 'always'}") * reader.scale("leakage_power_unit")
        keep("leakage", key, (when, value))
    if cell.get_attribute("cell_leakage_power") is not None:
        found.cell_leakage = reader.number(cell, "cell_leakage_power", f"cell {name}") * reader.scale("leakage_power_unit")

    for group in cell.get_groups("pin"):
        for pin in map(plain, group.args):
            where = f"cell {name}: pin {pin}"

            # Read input capacitance
            if directions[pin] in ("input", "inout"):
                for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    if group.get_attribute(key) is not None:
                        found.capacitance[(pin, key)] = reader.number(group, key, where) * reader.scale("capacitive_load_unit")

            # Read internal power
            for power in group.get_groups("internal_power"):
                related, when = text_of(power, "related_pin"), text_of(power, "when")
                for table in power.groups:
                    if table.group_name not in ("rise_power", "fall_power", "power"):
                        continue
                    edge = table.group_name.removesuffix("_power")
                    place = f"{where} internal_power" + (f" from {related}" if related else "") + (f" when {when}" if when else "")

                    # Keep a ground pin's share aside, because own energy is what the supply delivers
                    ground = text_of(power, "related_pg_pin")
                    if ground in grounds:
                        found.grounded.append((pin, f"{pin} {edge}_power" + (f" from {related}" if related else "")
                                               + (f" when {when}" if when else "") + f" on ground pin {ground}"))
                        continue
                    key = (pin, related, condition(when, complements), edge)
                    keep("power", key, (when, reader.table(table, "power", "energy", place)))

            # Read constraint and timing tables
            for timing in group.get_groups("timing"):
                related, when = text_of(timing, "related_pin"), text_of(timing, "when")
                kind = text_of(timing, "timing_type") or "combinational"
                place = f"{where} {kind} from {related}" + (f" when {when}" if when else "")
                for table in timing.groups:
                    if kind.split("_")[0] in CONSTRAINTS and table.group_name in ("rise_constraint", "fall_constraint"):
                        key = (pin, related, kind, condition(when, complements), table.group_name.removesuffix("_constraint"))
                        keep("constraints", key, reader.table(table, "timing", "time_unit", place))
                    elif table.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        key = (pin, related, kind, table.group_name)
                        keep("timing", key, reader.table(table, "timing", "time_unit", place))
    return found


# Comparison

@dataclass(frozen=True)
class Entry:
    place: str
    own: float
    kit: float
    error: float
    unit: str


@dataclass(frozen=True)
class Summary:
    """Errors of one table kind. left_out names what has no partner on the other side."""

    kind: str
    source: str
    error_unit: str
    entries: tuple
    left_out: tuple = ()

    @property
    def median(self):
        return statistics.median(entry.error for entry in self.entries) if self.entries else None

    @property
    def worst(self):
        return worst(self.entries)


def worst(entries):
    """The entry of largest error magnitude, the first of equals."""
    found = None
    for entry in entries:
        if found is None or abs(entry.error) > abs(found.error):
            found = entry
    return found


def percent(own, kit):
    """Own minus kit over the kit's magnitude, so a positive error always means own is higher."""
    return 100.0 * (own - kit) / abs(kit)


def pair(own, kit, store, describe):
    """Keys found once on both sides, and the others as (key, name)."""
    twice = {side.file: side.twice.get(store, set()) for side in (own, kit)}
    mine, theirs = getattr(own, store), getattr(kit, store)
    both = [key for key in mine if key in theirs and all(key not in keys for keys in twice.values())]
    left = [(key, f"{describe(key)} (own only)") for key in mine if key not in theirs]
    left += [(key, f"{describe(key)} (kit only)") for key in theirs if key not in mine]
    left += [(key, f"{describe(key)} (given twice in {file})") for file, keys in twice.items() for key in keys]
    return both, left


def covers(kit_key, own_key):
    """Whether a kit internal_power group applies in every state of an own one, its literals a subset of own's."""
    conditions = kit_key[2], own_key[2]
    same = (kit_key[0], kit_key[1], kit_key[3]) == (own_key[0], own_key[1], own_key[3])
    return same and all(isinstance(when, frozenset) for when in conditions) and conditions[0] <= conditions[1]


def kit_condition(key):
    return "without when" if not key[2] else f"when {shown_condition(key[2])}"


def power_pairs(own, kit, describe):
    """(own key, kit key) of internal power, exact or else the covering kit group of most literals, and the others as (key, name)."""
    twice = {side.file: side.twice.get("power", set()) for side in (own, kit)}
    doubled = set().union(*twice.values())
    pairs, left, used = [], [], set()
    for key in own.power:
        if key in doubled:
            continue
        if key in kit.power:
            pairs.append((key, key))
            used.add(key)
            continue

        # Find the closest covering kit group, and name a tie rather than pick one
        found = [other for other in kit.power if covers(other, key)]
        most = max((len(other[2]) for other in found), default=None)
        closest = [other for other in found if len(other[2]) == most]
        if not closest:
            left.append((key, f"{describe(key)} (own only)"))
        elif len(closest) > 1:
            shown = " and ".join(sorted(kit_condition(other) for other in closest))
            left.append((key, f"{describe(key)} (ambiguous, the kit's groups {shown} cover it alike)"))
        elif closest[0] in doubled:
            left.append((key, f"{describe(key)} (its closest kit group, {kit_condition(closest[0])}, is given twice)"))
        else:
            pairs.append((key, closest[0]))
            used.add(closest[0])

    # Name the kit groups left unused
    for key in kit.power:
        if key in used or key in doubled:
            continue
        if any(covers(key, other) for other in own.power):
            left.append((key, f"{describe(key)} (kit only, the closest cover of no own group)"))
        else:
            left.append((key, f"{describe(key)} (kit only)"))
    left += [(key, f"{describe(key)} (given twice in {file})") for file, keys in twice.items() for key in keys]
    return pairs, left


def compare(own, kit):
    """Summaries of own's constraints, capacitances, internal power and leakage against the kit's."""
    for key in SLEW_FIELDS:
        if own.slew_fields[key] != kit.slew_fields[key]:
            raise ComparisonError(f"{own.file} and {kit.file}: {key} is {own.slew_fields[key]} and {kit.slew_fields[key]}, "
                                  "so the slew axes of the two cannot be compared")
    summaries = []

    # Compare constraints at own grid points
    def constraint_name(key):
        pin, related, kind, when, edge = key
        return f"{pin} {edge}_constraint {kind} from {related}" + ("" if not when else f" when {shown_condition(when)}")

    both, left = pair(own, kit, "constraints", constraint_name)
    for kind in CONSTRAINTS:
        entries = []
        for key in (key for key in both if key[2].startswith(kind)):
            pin, related = key[0], key[1]
            for point, value in own.constraints[key].points():
                where = ", ".join(f"{related if name == 'related slew' else pin} {quantity(at, 's')}" for name, at in point.items())
                expected = kit.constraints[key].at(point)
                entries.append(Entry(f"{constraint_name(key)}, slews {where}", value, expected, (value - expected) * 1e12, "s"))
        named = tuple(text for key, text in left if key[2].startswith(kind))
        if entries or named:
            summaries.append(Summary(kind, "own reader", "ps", tuple(entries), named))

    # Compare pin capacitance
    both, left = pair(own, kit, "capacitance", lambda key: f"{key[0]} {key[1]}")
    entries, zero = [], []
    for key in both:
        mine, theirs = own.capacitance[key], kit.capacitance[key]
        if theirs == 0:
            zero.append(f"{key[0]} {key[1]} (kit value is zero)")
        else:
            entries.append(Entry(f"{key[0]} {key[1]}", mine, theirs, percent(mine, theirs), "F"))
    summaries.append(Summary("capacitance", "own reader", "%", tuple(entries), tuple(text for _, text in left) + tuple(zero)))

    # Compare internal power at own grid points
    def power_name(key):
        pin, related, when, edge = key
        return f"{pin} {edge}_power" + (f" from {related}" if related else "") + ("" if not when else f" when {shown_condition(when)}")

    def output(key):
        return (own.directions.get(key[0]) or kit.directions.get(key[0])) == "output"

    if own.nom_voltage is None:
        raise ComparisonError(f"{own.file}: nom_voltage is missing, so the load's half C V^2 cannot be added to output energy")
    pairs, left = power_pairs(own, kit, power_name)
    inputs, outputs, loaded, unloaded = [], [], [], []
    for mine, theirs in pairs:
        name = power_name(mine) + ("" if mine == theirs else f" (kit {kit_condition(theirs)})")
        table = own.power[mine][1]
        for point, value in table.points():
            where = ", ".join(f"{axis} {quantity(at, axis_unit(axis))}" for axis, at in point.items())
            place = name + (f", {where}" if where else "")
            expected = kit.power[theirs][1].at(point)
            if not output(mine):
                inputs.append(Entry(place, value, expected, (value - expected) / 1e-15, "J"))
                continue
            outputs.append(Entry(place, value, expected, (value - expected) / 1e-15, "J"))

            # Add half the load's C V^2, which the kit's output figures may hold and own's are meant to leave out
            if "load" in point:
                added = value + 0.5 * point["load"] * own.nom_voltage ** 2
                loaded.append(Entry(place, added, expected, (added - expected) / 1e-15, "J"))
        if output(mine) and "load" not in dict(table.axes):
            unloaded.append(f"{name} (own table has no load index)")
    named = {side: tuple(text for key, text in left if output(key) == side)
             + tuple(f"{text} ({side_file.file}, not compared)" for side_file in (own, kit) for pin, text in side_file.grounded
                     if ((own.directions.get(pin) or kit.directions.get(pin)) == "output") == side)
             for side in (False, True)}
    summaries.append(Summary("energy, input pins", "own reader", "fJ", tuple(inputs), named[False]))
    summaries.append(Summary("energy, output pins", "own reader", "fJ", tuple(outputs), named[True]))
    summaries.append(Summary("energy, output pins, with the load's half CV^2 added to own", "own reader", "fJ",
                             tuple(loaded), named[True] + tuple(unloaded)))

    # Compare leakage by state
    def state_name(key):
        return f"when {shown_condition(key[0])}" + (f" on {key[1]}" if key[1] else "")

    both, left = pair(own, kit, "leakage", state_name)
    entries, zero = [], []
    for key in both:
        mine, theirs = own.leakage[key][1], kit.leakage[key][1]
        if theirs == 0:
            zero.append(f"{state_name(key)} (kit value is zero)")
        else:
            entries.append(Entry(state_name(key), mine, theirs, percent(mine, theirs), "W"))
    summaries.append(Summary("leakage, states", "own reader", "%", tuple(entries), tuple(text for _, text in left) + tuple(zero)))

    # Compare the cell's leakage figure
    if own.cell_leakage is None or kit.cell_leakage is None:
        side = "own" if own.cell_leakage is None else "kit"
        summaries.append(Summary("leakage, cell", "own reader", "%", (), (f"cell_leakage_power ({side} has none)",)))
    elif kit.cell_leakage == 0:
        summaries.append(Summary("leakage, cell", "own reader", "%", (), ("cell_leakage_power (kit value is zero)",)))
    else:
        entry = Entry("cell_leakage_power", own.cell_leakage, kit.cell_leakage, percent(own.cell_leakage, kit.cell_leakage), "W")
        summaries.append(Summary("leakage, cell", "own reader", "%", (entry,)))
    return summaries


# Signoff figures

def signoff_errors(path, cell, own=None):
    """Delay and slew errors of one cell from signoff's reference CSV, one summary per arc, timing_type and table."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: no such reference CSV (run signoff)")
    groups, constraints = {}, 0
    with open(path, newline="") as stream:
        rows = csv.reader(stream)
        header = next(rows, None)
        if header is None:
            raise ComparisonError(f"{path.name}: is empty, with no column names")
        header = [word.strip() for word in header]
        for column in CSV_COLUMNS:
            if column not in header:
                raise ComparisonError(f"{path.name}: column {column} is missing")
        columns = {column: header.index(column) for column in CSV_COLUMNS}
        for line, row in enumerate(rows, 2):
            if not row:
                continue
            if len(row) != len(header):
                raise ComparisonError(f"{path.name}: line {line} has {len(row)} fields, not {len(header)}")
            value = {column: row[at].strip() for column, at in columns.items()}
            numbers = {}
            for column in ("own_ps", "kit_ps"):
                try:
                    numbers[column] = float(value[column])
                except ValueError:
                    numbers[column] = math.nan
                if not math.isfinite(numbers[column]):
                    raise ComparisonError(f'{path.name}: line {line} {column} = "{value[column]}" is not a number')
            if not re.fullmatch(r"\d+( \d+)*", value["index"]):
                raise ComparisonError(f'{path.name}: line {line} index = "{value["index"]}" is not a list of table positions')
            if value["table"] not in CSV_KINDS:
                raise ComparisonError(f'{path.name}: line {line} table = "{value["table"]}" is not a delay, slew or constraint table')
            if value["cell"] != cell:
                continue
            if CSV_KINDS[value["table"]] == "constraint":
                constraints += 1
                continue
            if numbers["kit_ps"] == 0:
                raise ComparisonError(f"{path.name}: line {line} kit_ps is zero, so no percent error can be given")
            key = (value["arc"], value["timing_type"], value["table"])
            place = f"index {value['index']}" + located(own, key, value["index"])
            groups.setdefault(key, []).append(Entry(place, numbers["own_ps"] * 1e-12, numbers["kit_ps"] * 1e-12,
                                                    percent(numbers["own_ps"], numbers["kit_ps"]), "s"))
    if not groups:
        raise ComparisonError(f"{path.name}: no delay or slew row for cell {cell}")
    summaries = [Summary(f"{CSV_KINDS[key[2]]}, {' '.join(key)}", "signoff", "%", tuple(entries)) for key, entries in groups.items()]
    return summaries, constraints


def located(own, key, index):
    """The slew and load of a CSV row's table position, when own's tables are at hand."""
    if own is None:
        return ""
    related, _, pin = key[0].partition("-")
    table = own.timing.get((pin, related, key[1], key[2]))
    point = table.index_point([int(word) for word in index.split()]) if table else None
    if point is None:
        return ""
    return " (" + ", ".join(f"{name} {quantity(at, axis_unit(name))}" for name, at in point.items()) + ")"


@dataclass(frozen=True)
class Gate:
    corner: str
    kind: str
    median: float
    status: str
    text: str
    constraints: float


def read_json(path, shown):
    """The content of a JSON file, or a one-line error that names it as shown."""
    try:
        return json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ComparisonError(f"{shown}: cannot be read as JSON ({error})".replace("\n", " ")) from None


def signoff_gate(path, corner):
    """The corner's gated kit median of delay and slew, and the constraints median, from report.json."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: no such signoff report (run signoff)")
    report = read_json(path, path.name)
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ComparisonError(f"{path.name}: figures is missing")
    names = {kind: f"kit_median_error_{corner}_{kind}_pct" for kind in ("extracted", "plain")}
    kinds = [kind for kind, name in names.items() if name in figures]
    if len(kinds) != 1:
        raise ComparisonError(f"{path.name}: figures.{names['extracted']} or figures.{names['plain']} "
                              + ("is missing" if not kinds else "are both given"))
    kind = kinds[0]
    constraints = f"kit_median_error_{corner}_constraints_pct"
    for name in (names[kind], constraints):
        if not isinstance(figures.get(name), (int, float)) or isinstance(figures.get(name), bool) or not math.isfinite(figures[name]):
            raise ComparisonError(f"{path.name}: figures.{name} is missing or not a number")
    items = report.get("checks")
    for key in ("reference", "items"):
        items = items.get(key) if isinstance(items, dict) else None
    items = items if isinstance(items, list) else []
    item = next((item for item in items if isinstance(item, dict) and item.get("name") == f"{corner}/{kind}" and item.get("gate")), None)
    if item is None or "status" not in item:
        raise ComparisonError(f"{path.name}: checks.reference.items has no gated item {corner}/{kind}")
    return Gate(corner, kind, float(figures[names[kind]]), str(item["status"]), str(item.get("text", "")), float(figures[constraints]))


# Whole comparison

@dataclass(frozen=True)
class KitErrors:
    cell: str
    corner: str
    own_file: str
    kit_file: str
    summaries: tuple
    signoff: tuple
    gate: Gate
    csv_constraints: int
    nom_voltage: float | None = None


def kit_errors(own_path, kit_path, cell, corner, signoff_folder):
    """Both sets for one cell at one shipped corner: own reader's tables and signoff's figures."""
    own, kit = read_tables(own_path, cell), read_tables(kit_path, cell)
    summaries = compare(own, kit)
    folder = Path(signoff_folder)
    signoff, constraints = signoff_errors(folder / "models" / f"reference.{corner}.csv", cell, own)
    gate = signoff_gate(folder / "report.json", corner)
    return KitErrors(cell, corner, Path(own_path).name, Path(kit_path).name, tuple(summaries), tuple(signoff), gate, constraints,
                     own.nom_voltage)


# Markdown

def signed(value, unit):
    digits = 2 if unit == "fJ" else 1
    return "none" if value is None else f"{value:+.{digits}f} {unit}"


def markdown(errors):
    """Lines for the corner report: one row per table kind, the names left out, and a histogram of delay and slew errors."""
    gate = errors.gate
    volts = "none" if errors.nom_voltage is None else f"{errors.nom_voltage:g} V"
    lines = [f"### {errors.cell} against the kit", "",
             f"Own tables of {errors.own_file} are set against the kit's {errors.kit_file}. "
             "An error is own minus kit, in ps for constraints, in fJ for energy and in percent of the kit's magnitude otherwise. "
             "The kit is interpolated at own grid points. "
             f"The second output energy row adds half the load's C V^2 at own nom_voltage ({volts}) to every own point, "
             "to show whether the kit's figures hold the load's energy. "
             f"Delay and slew come from signoff, whose gated figure for corner {gate.corner} is the median magnitude, "
             f"{gate.median:.2f} % ({gate.kind}, {gate.status}), with constraints at {gate.constraints:.2f} %.", "",
             "| kind | source | entries | median | worst | worst at | own | kit | not compared |",
             "|---|---|---|---|---|---|---|---|---|"]
    for summary in errors.signoff + errors.summaries:
        found = summary.worst
        cells = [summary.kind, summary.source, str(len(summary.entries)), signed(summary.median, summary.error_unit)]
        if found is None:
            cells += ["none", "", "", ""]
        else:
            cells += [signed(found.error, summary.error_unit), found.place, quantity(found.own, found.unit), quantity(found.kit, found.unit)]
        cells.append(str(len(summary.left_out)))
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    left = [(summary.kind, text) for summary in errors.summaries for text in summary.left_out]
    if left:
        lines += ["These were not compared, for want of a single partner on the other side, a kit value to divide by "
                  "or a load index:", ""]
        lines += [f"- {kind}: {text}" for kind, text in left]
        lines.append("")
    if errors.csv_constraints:
        lines += [f"Signoff's constraint rows ({errors.csv_constraints}) are left out above, because the own reader gives constraints in ps.", ""]

    # Histogram of delay and slew errors
    counts = {kind: histogram([entry.error for summary in errors.signoff if summary.kind.startswith(kind) for entry in summary.entries])
              for kind in ("delay", "slew")}
    widest = max(delay + slew for delay, slew in zip(counts["delay"], counts["slew"])) or 1
    lines += ["Delay and slew errors from signoff, counted in bins of percent:", "", "```",
              f"{'error, %':>14}  {'delay':>5}  {'slew':>5}"]
    for at, label in enumerate(bin_labels()):
        delay, slew = counts["delay"][at], counts["slew"][at]
        lines.append(f"{label:>14}  {delay:>5}  {slew:>5}  {'#' * math.ceil(40 * delay / widest)}{'+' * math.ceil(40 * slew / widest)}".rstrip())
    lines += ["```", "", "A # stands for delay entries and a + for slew entries, about 40 marks for the fullest bin.", ""]
    return lines


def histogram(errors):
    counts = [0] * (len(BINS) + 1)
    for error in errors:
        counts[bisect_right(BINS, error)] += 1
    return counts


def bin_labels():
    labels = [f"below {BINS[0]:g}"]
    labels += [f"{low:g} to {high:g}" for low, high in zip(BINS, BINS[1:])]
    return labels + [f"{BINS[-1]:g} and over"]
