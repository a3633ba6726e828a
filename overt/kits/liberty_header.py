# Shipped Liberty headers

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from ..errors import HeaderError

UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
}
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
THRESHOLDS = tuple(
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
)
NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")
PROCESSES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs", "typ": "tt", "slow": "ss", "fast": "ff"}

# Comments and strings are matched whole so that braces inside them are not counted.
# A lone "/*" or '"' is one cut off at the end of a chunk read so far.
HEADER_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|/\*|"|[{}]|(?<![\w.])cell\s*\(', re.S)
BODY_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)
CELL_OPENING = re.compile(r'(?<![\w.])cell\s*\(\s*"?$')
CELL_BRACE = re.compile(r'"?\s*\)\s*\{')
CHUNK = 1 << 16


def plain(value):
    """A parsed attribute value as text, quotes removed."""
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, list):
        return ", ".join(plain(item) for item in value)
    return str(value)


def shown(value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:g}"
    return f'"{plain(value)}"'


def number(value):
    """A finite float from a parsed value, or None."""
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        found = float(value)
    else:
        try:
            found = float(plain(value).strip())
        except ValueError:
            return None
    return found if math.isfinite(found) else None


def unit_scale(text, base):
    """SI value of a unit string such as 1ns or 10ps, or None."""
    match = re.fullmatch(r"\s*((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not match:
        return None
    letters = match[2]
    if not letters.lower().endswith(base.lower()):
        return None
    prefix = letters[: len(letters) - len(base)]
    if prefix not in PREFIXES or float(match[1]) <= 0:
        return None
    return float(match[1]) * PREFIXES[prefix]


def capacitance_scale(pair):
    """Farads of a capacitive_load_unit pair such as (1, pf), or None."""
    if len(pair) != 2:
        return None
    size = number(pair[0])
    unit = plain(pair[1]).strip().lower()
    if size is None or size <= 0 or len(unit) < 1 or not unit.endswith("f") or unit[:-1] not in PREFIXES:
        return None
    return size * PREFIXES[unit[:-1]]


# Text cutting

def header_text(path):
    """The file up to its first cell group, the library group closed again."""
    with open(path, errors="replace") as handle:
        text, size = "", CHUNK
        while True:
            chunk = handle.read(size)
            text += chunk
            size *= 2
            found = header_end(text)
            if found is not None:
                stop, closing = found
                return text[:stop] + closing
            if not chunk:
                return text


def header_end(text):
    """Where the header ends and what closes it: at the first cell, or just past a library group without one."""
    depth = 0
    for match in HEADER_TOKEN.finditer(text):
        token = match.group()
        if token in ("/*", '"'):
            return None
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end(), "\n"
        elif token.startswith("cell") and depth == 1:
            return match.start(), "}\n"
    return None


def cell_text(text, name):
    """The group of one cell cut out by brace matching, with its first line number."""
    # Look for the bare name with str.find first, because a regular expression search of a large file is slow.
    start, position = None, text.find(name)
    while start is None and position >= 0:
        after = CELL_BRACE.match(text, position + len(name))
        before = CELL_OPENING.search(text[max(0, position - 80): position])
        if after and before:
            start, opening = position - len(before.group()), after.end() - 1
        position = text.find(name, position + 1)
    if start is None:
        return None, 0
    first_line = text.count("\n", 0, start) + 1
    depth = 0
    for token in BODY_TOKEN.finditer(text, opening):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[start: token.end()], first_line
    return "", first_line


def parse(text, path, first_line=1):
    """The library group of a piece of Liberty text."""
    try:
        return parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        cause = getattr(error, "e", error)
        where = f"line {line + first_line}" if line is not None else "text"
        raise HeaderError(f"{Path(path).name}: {where} cannot be parsed ({type(cause).__name__} {cause})".replace("\n", " ")) from None


# Header

@dataclass(frozen=True)
class DriverWaveform:
    name: str | None     # None for the library's default waveform
    slews: tuple         # s
    voltages: tuple      # shares of the swing travelled, 0 to 1
    rows: tuple          # times of each slew's row, s


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    default_operating_conditions: str
    operating_conditions: dict
    voltage_map: dict
    driver_waveforms: dict = field(default_factory=dict)   # by driver_waveform_name, the default under None

    @property
    def time_scale(self):
        return unit_scale(self.time_unit, UNITS["time_unit"])

    @property
    def voltage_scale(self):
        return unit_scale(self.voltage_unit, UNITS["voltage_unit"])

    @property
    def current_scale(self):
        return unit_scale(self.current_unit, UNITS["current_unit"])

    @property
    def leakage_scale(self):
        return unit_scale(self.leakage_power_unit, UNITS["leakage_power_unit"])

    @property
    def resistance_scale(self):
        return unit_scale(self.pulling_resistance_unit, UNITS["pulling_resistance_unit"])

    @property
    def capacitance_scale(self):
        return capacitance_scale(self.capacitive_load_unit)


class Fields:
    """Attribute lookup on one group that refuses in the one-line form."""

    def __init__(self, group, file, prefix=""):
        self.group = group
        self.file = file
        self.prefix = prefix

    def fail(self, text):
        raise HeaderError(f"{self.file}: {self.prefix}{text}".replace("\n", " "))

    def raw(self, key):
        values = self.group.get_attributes(key)
        if not values:
            self.fail(f"{key} is missing")
        return values[-1]

    def text(self, key):
        value = plain(self.raw(key)).strip()
        if not value:
            self.fail(f"{key} is empty")
        return value

    def number(self, key):
        value = self.raw(key)
        found = number(value)
        if found is None:
            self.fail(f"{key} = {shown(value)} is not a number")
        return found


def read_header(path):
    path = Path(path)
    file = path.name
    if not path.is_file():
        raise HeaderError(f"{path}: no such Liberty file")
    text = header_text(path)
    if not re.search(r"(?<![\w.])library\s*\(", text):
        raise HeaderError(f"{file}: holds no library group")
    library = parse(text, path)
    if library.group_name != "library" or not library.args:
        raise HeaderError(f"{file}: holds no library group")
    fields = Fields(library, file)

    # Read the units
    units = {}
    for key, base in UNITS.items():
        units[key] = fields.text(key)
        if unit_scale(units[key], base) is None:
            fields.fail(f'{key} = "{units[key]}" is not a number with a known prefix and unit {base}')
    pair = fields.raw("capacitive_load_unit")
    pair = pair if isinstance(pair, list) else [pair]
    if capacitance_scale(pair) is None:
        fields.fail(f"capacitive_load_unit = ({plain(pair)}) is not a number with a known prefix and unit f")
    capacitive_load_unit = (number(pair[0]), plain(pair[1]))

    # Check the thresholds
    thresholds = {}
    for key in THRESHOLDS:
        thresholds[key] = fields.number(key)
        if not 0 < thresholds[key] < 100:
            fields.fail(f"{key} = {thresholds[key]:g} is not between 0 and 100")
    for edge in ("rise", "fall"):
        lower, upper = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if thresholds[lower] >= thresholds[upper]:
            fields.fail(f"{lower} = {thresholds[lower]:g} is not below {upper} = {thresholds[upper]:g}")
    derate = fields.number("slew_derate_from_library")
    if derate <= 0:
        fields.fail(f"slew_derate_from_library = {derate:g} is not positive")

    # Read nominal and operating conditions
    nominal = {key: fields.number(key) for key in NOMINALS}
    if nominal["nom_voltage"] <= 0:
        fields.fail(f"nom_voltage = {nominal['nom_voltage']:g} is not positive")
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = plain(group.args[0]) if group.args else ""
        inner = Fields(group, file, f"operating_conditions ({name}).")
        conditions[name] = {key: inner.number(key) for key in ("process", "voltage", "temperature")}
    default = fields.text("default_operating_conditions")
    if default not in conditions:
        fields.fail(f'default_operating_conditions = "{default}" names no operating_conditions group')

    # Map the supply names
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        entry = entry if isinstance(entry, list) else [entry]
        volts = number(entry[1]) if len(entry) == 2 else None
        if volts is None:
            fields.fail(f"voltage_map ({plain(entry)}) is not a name and a number")
        voltage_map[plain(entry[0])] = volts

    # Read the driver waveforms
    templates = {plain(group.args[0]): group for group in library.groups if group.group_name.endswith("_template") and group.args}
    time_scale = unit_scale(units["time_unit"], UNITS["time_unit"])
    waveforms = {}
    for group in library.get_groups("normalized_driver_waveform"):
        waveform = driver_waveform(group, templates, file, time_scale)
        if waveform.name in waveforms:
            label = f'driver_waveform_name "{waveform.name}"' if waveform.name is not None else "a normalized_driver_waveform without a name"
            fields.fail(f"{label} is given twice")
        waveforms[waveform.name] = waveform

    return Header(
        path=path,
        library=plain(library.args[0]),
        delay_model=fields.text("delay_model"),
        time_unit=units["time_unit"],
        voltage_unit=units["voltage_unit"],
        current_unit=units["current_unit"],
        leakage_power_unit=units["leakage_power_unit"],
        pulling_resistance_unit=units["pulling_resistance_unit"],
        capacitive_load_unit=capacitive_load_unit,
        thresholds=thresholds,
        slew_derate_from_library=derate,
        nom_process=nominal["nom_process"],
        nom_voltage=nominal["nom_voltage"],
        nom_temperature=nominal["nom_temperature"],
        default_operating_conditions=default,
        operating_conditions=conditions,
        voltage_map=voltage_map,
        driver_waveforms=waveforms,
    )


def rising(values):
    return all(low < high for low, high in zip(values, values[1:]))


def listed(values):
    return ", ".join(f"{value:g}" for value in values)


def driver_waveform(group, templates, file, time_scale):
    """One normalized_driver_waveform group, its indices taken from its template where the group has none."""
    name = optional(group, "driver_waveform_name")
    fields = Fields(group, file, f'normalized_driver_waveform "{name}": ' if name is not None else "normalized_driver_waveform default: ")
    template = templates.get(plain(group.args[0])) if group.args else None

    # Read both indices
    index = {}
    for key in ("index_1", "index_2"):
        value = group.get_attribute(key)
        if value is None and template is not None:
            value = template.get_attribute(key)
        if value is None:
            fields.fail(f"{key} is neither in the group nor in a template of that name")
        index[key] = index_values(value, fields, key)
    slews, voltages = index["index_1"], index["index_2"]
    if not slews or slews[0] <= 0 or not rising(slews):
        fields.fail(f'index_1 = "{listed(slews)}" is not a rising list of positive slews')
    if len(voltages) < 2 or voltages[0] != 0 or voltages[-1] != 1 or not rising(voltages):
        fields.fail(f'index_2 = "{listed(voltages)}" does not rise from 0 to 1')

    # Check one row of rising times for each slew
    rows = fields.raw("values")
    rows = rows if isinstance(rows, list) else [rows]
    if len(rows) != len(slews):
        fields.fail(f"values has {len(rows)} rows, not one for each of the {len(slews)} slews of index_1")
    times = []
    for number, row in enumerate(rows, 1):
        row = index_values(row, fields, f"values row {number}")
        if len(row) != len(voltages):
            fields.fail(f"values row {number} has {len(row)} times, not one for each of the {len(voltages)} voltages of index_2")
        if not rising(row):
            fields.fail(f'values row {number} = "{listed(row)}" does not rise')
        times.append(tuple(time * time_scale for time in row))
    return DriverWaveform(name, tuple(slew * time_scale for slew in slews), tuple(voltages), tuple(times))


# Shipped corners

@dataclass(frozen=True)
class ShippedCorner:
    name: str
    process: str
    vdd: float
    temp: float
    path: Path


def shipped_corners(paths):
    found = []
    for path in paths:
        header = read_header(path)
        words = header.library.split("_")
        start = next((index for index, word in enumerate(words) if word.lower() in PROCESSES), None)
        if start is None:
            spellings = ", ".join(PROCESSES)
            raise HeaderError(f'{header.path.name}: library = "{header.library}" names no process ({spellings})')
        found.append(ShippedCorner(
            name="_".join(words[start:]),
            process=PROCESSES[words[start].lower()],
            vdd=header.nom_voltage,
            temp=header.nom_temperature,
            path=header.path,
        ))
    return found


# Cells

@dataclass(frozen=True)
class PinView:
    name: str
    direction: str
    clock: bool
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    driver_waveform_rise: str | None = None   # None where neither the pin nor its cell names one
    driver_waveform_fall: str | None = None


@dataclass(frozen=True)
class CellView:
    name: str
    area: float
    footprint: str | None
    pins: dict
    pg_pins: dict
    storage: dict | None
    arcs: list
    leakage_when: list


def optional(group, key):
    value = group.get_attribute(key)
    return None if value is None else plain(value)


def waveform_names(group, inherited):
    """(rise, fall) driver waveform names of a group: its own for one edge, then its own for both, then inherited."""
    both = optional(group, "driver_waveform")
    found = []
    for edge, fallback in zip(("rise", "fall"), inherited):
        own = optional(group, f"driver_waveform_{edge}")
        found.append(own if own is not None else both if both is not None else fallback)
    return tuple(found)


def index_values(value, fields, key):
    text = plain(value)
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        fields.fail(f'{key} = "{text}" is not a list of numbers')


def read_cell(path, name):
    path = Path(path)
    file = path.name
    if not path.is_file():
        raise HeaderError(f"{path}: no such Liberty file")
    text = path.read_text(errors="replace")
    cut, first_line = cell_text(text, name)
    if cut is None:
        raise HeaderError(f"{file}: cell {name} is not in the library")
    if not cut:
        raise HeaderError(f"{file}: cell {name} at line {first_line} has no closing brace")

    # Parse the cut inside a stand-in library so that the parser accepts it
    wrapper = parse("library (cut) {\n" + cut + "\n}\n", path, first_line - 1)
    cell = wrapper.get_group("cell")
    fields = Fields(cell, file, f"cell {name}: ")

    # Collect signal and supply pins
    pins, pg_pins = {}, {}
    inherited = waveform_names(cell, (None, None))
    for group in cell.get_groups("pin"):
        rise, fall = waveform_names(group, inherited)
        for pin in map(plain, group.args):
            inner = Fields(group, file, f"cell {name}: pin {pin}: ")
            pins[pin] = PinView(
                name=pin,
                direction=inner.text("direction"),
                clock=(optional(group, "clock") or "").lower() == "true",
                function=optional(group, "function"),
                related_power_pin=optional(group, "related_power_pin"),
                related_ground_pin=optional(group, "related_ground_pin"),
                driver_waveform_rise=rise,
                driver_waveform_fall=fall,
            )
    for group in cell.get_groups("pg_pin"):
        for pin in map(plain, group.args):
            pg_pins[pin] = {"pg_type": optional(group, "pg_type"), "voltage_name": optional(group, "voltage_name")}

    # Read the storage element
    storage = None
    for kind in ("ff", "latch"):
        groups = cell.get_groups(kind)
        if groups:
            storage = {"kind": kind, "names": tuple(plain(arg) for arg in groups[0].args)}
            storage.update((attribute.name, plain(attribute.value)) for attribute in groups[0].attributes)
            break

    # Collect timing arcs, indices only
    templates = None
    arcs = []
    for group in cell.get_groups("pin"):
        for timing in group.get_groups("timing"):
            tables = {}
            for table in timing.groups:
                if not table.args:
                    continue
                template = plain(table.args[0])
                inner = Fields(table, file, f"cell {name}: {table.group_name} ({template}): ")
                index = {}
                for key in ("index_1", "index_2"):
                    value = table.get_attribute(key)
                    if value is None and template != "scalar":
                        templates = template_indices(path) if templates is None else templates
                        value = templates.get(template, {}).get(key)
                    index[key] = None if value is None else index_values(value, inner, key)
                if index["index_1"] is None and template != "scalar":
                    inner.fail("index_1 is neither in the table nor in a template of that name")
                tables[table.group_name] = (index["index_1"] or [], index["index_2"])
            arcs.append({
                "pin": plain(group.args[0]),
                "related_pin": optional(timing, "related_pin"),
                "timing_type": optional(timing, "timing_type"),
                "timing_sense": optional(timing, "timing_sense"),
                "when": optional(timing, "when"),
                "tables": tables,
            })

    return CellView(
        name=name,
        area=fields.number("area"),
        footprint=optional(cell, "cell_footprint"),
        pins=pins,
        pg_pins=pg_pins,
        storage=storage,
        arcs=arcs,
        leakage_when=[optional(group, "when") for group in cell.get_groups("leakage_power")],
    )


def template_indices(path):
    """index_1 and index_2 of every table template in the header, by template name."""
    library = parse(header_text(path), path)
    found = {}
    for group in library.groups:
        if group.group_name.endswith("_template") and group.args:
            found[plain(group.args[0])] = {
                key: group.get_attribute(key) for key in ("index_1", "index_2") if group.get_attribute(key) is not None
            }
    return found
