# Corner and cell lists

import math
import re
import tomllib
from pathlib import Path

from .corner import Corner
from .errors import ConfigError
from .kits import adapter
from .cell import flip_flop
from .kits.liberty_header import read_cell

NAME = re.compile(r"[A-Za-z0-9_.]+")
CORNER_FIELDS = ("name", "kit", "process", "vdd", "temp", "extrapolated", "cells")
CELL_FIELDS = ("kit", "name")
TOLERANCE = 1e-9


def shown(value):
    """A value the way it is written in TOML."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:g}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n") + '"'
    return str(value).replace("\n", " ")


def read_list(path, key):
    """The [[key]] tables of a TOML file."""
    path = Path(path)
    file = path.name
    if not path.is_file():
        raise ConfigError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        reason = str(error).replace("\n", " ")
        raise ConfigError(f"{file}: not valid TOML, {reason}") from None

    for unknown in data:
        if unknown != key:
            raise ConfigError(f"{file}: {unknown} is not a known key; the file holds [[{key}]] tables only")
    tables = data.get(key, [])
    if not isinstance(tables, list):
        raise ConfigError(f"{file}: {key} = {shown(tables)} is not a list of [[{key}]] tables")
    if not tables:
        raise ConfigError(f"{file}: {key} is empty; give at least one [[{key}]] table")
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise ConfigError(f"{file}: {key}[{index}] = {shown(table)} is not a table")
    return tables


class Entry:
    """One [[corner]] or [[cell]] table, refused in the one-line form."""

    def __init__(self, file, label, table, known):
        self.file = file
        self.label = label
        self.table = table
        for key in table:
            if key not in known:
                self.fail(f"{label}.{key} is not a known field; the fields are {', '.join(known)}")

    def fail(self, text):
        raise ConfigError(f"{self.file}: {text}".replace("\n", " "))

    def value(self, key):
        if key not in self.table:
            self.fail(f"{self.label}.{key} is missing")
        return self.table[key]

    def text(self, key):
        value = self.value(key)
        if not isinstance(value, str):
            self.fail(f"{self.label}.{key} = {shown(value)} is not a string")
        return value

    def name(self, key):
        value = self.text(key)
        if not NAME.fullmatch(value):
            self.fail(f"{self.label}.{key} = {shown(value)} may hold only letters, digits, _ and .")
        return value

    def number(self, key):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{self.label}.{key} = {shown(value)} is not a number")
        if not math.isfinite(value):
            self.fail(f"{self.label}.{key} = {shown(value)} is not a finite number")
        return float(value)

    def flag(self, key):
        value = self.table.get(key, False)
        if not isinstance(value, bool):
            self.fail(f"{self.label}.{key} = {shown(value)} is not true or false")
        return value

    def names(self, key):
        """An optional list of distinct strings, as a tuple; () where the field is not given."""
        if key not in self.table:
            return ()
        value = self.table[key]
        if not isinstance(value, list):
            self.fail(f"{self.label}.{key} = {shown(value)} is not a list of cell names")
        if not value:
            self.fail(f"{self.label}.{key} is empty; name at least one cell, or leave the field out to take every cell of the kit")
        for index, name in enumerate(value, 1):
            if not isinstance(name, str):
                self.fail(f"{self.label}.{key}[{index}] = {shown(name)} is not a string")
            if name in value[:index - 1]:
                self.fail(f"{self.label}.{key}[{index}] = {shown(name)} repeats {self.label}.{key}[{value.index(name) + 1}]")
        return tuple(value)

    def kit(self, key):
        name = self.text(key)
        try:
            kit = adapter(name, f"{self.label}.{key}")
            kit.require_install(f"{self.label}.{key}")
        except ConfigError as error:
            self.fail(str(error))
        return kit


class Listed:
    """The file a list came from, and the table label of each entry."""

    def __init__(self, source):
        super().__init__()
        self.source = source
        self.labels = {}


class CornerList(Listed, list):
    """Corners in file order; labels holds the first table of each kit, and tables the table of each corner."""

    def __init__(self, source="corners.toml"):
        super().__init__(source)
        self.tables = {}


def load_corners(root, path=None):
    path = Path(path) if path else Path(root) / "config/corners.toml"
    corners, seen = CornerList(path.name), {}
    for index, table in enumerate(read_list(path, "corner"), 1):
        label = f"corner[{index}]"
        entry = Entry(path.name, label, table, CORNER_FIELDS)

        # Check fields and types
        name = entry.name("name")
        kit_name = entry.text("kit")
        process = entry.text("process")
        vdd = entry.number("vdd")
        temp = entry.number("temp")
        extrapolated = entry.flag("extrapolated")
        chosen = entry.names("cells")

        # Check kit and process
        kit = entry.kit("kit")
        if process not in kit.processes:
            entry.fail(f"{label}.process = {shown(process)} is not a process of {kit_name}; use {', '.join(kit.processes)}")
        if (kit_name, name) in seen:
            entry.fail(f"{label}.name = {shown(name)} repeats {seen[kit_name, name]} of kit {kit_name}")
        seen[kit_name, name] = label

        # Check the limits of extrapolation, then the shipped ranges
        if vdd <= 0:
            entry.fail(f"{label}.vdd = {vdd:g} is not positive")
        if not kit.shipped:
            entry.fail(f"{label}.kit = {shown(kit_name)} has no shipped Liberty files to take its supply range from")
        coldest, hottest = kit.extreme_temp_range
        if temp < coldest - TOLERANCE or temp > hottest + TOLERANCE:
            entry.fail(f"{label}.temp = {temp:g} is past {coldest:g} to {hottest:g} C, the limits of extrapolation for {kit_name}")
        lowest, highest = kit.extreme_vdd_range()
        if vdd < lowest - TOLERANCE or vdd > highest + TOLERANCE:
            entry.fail(f"{label}.vdd = {vdd:g} is past {lowest:g} to {highest:g} V, the limits of extrapolation for {kit_name}")
        coldest, hottest = kit.temp_range
        hot_or_cold = temp < coldest - TOLERANCE or temp > hottest + TOLERANCE
        if hot_or_cold and not extrapolated:
            entry.fail(f"{label}.temp = {temp:g} is outside {coldest:g} to {hottest:g} C; set extrapolated = true")
        lowest, highest = kit.vdd_range()
        off_supply = vdd < lowest - TOLERANCE or vdd > highest + TOLERANCE
        if off_supply and not extrapolated:
            entry.fail(f"{label}.vdd = {vdd:g} is outside the shipped {lowest:g} to {highest:g} V of {kit_name}; set extrapolated = true")
        if extrapolated and not (hot_or_cold or off_supply):
            entry.fail(
                f"{label}.extrapolated = true, but {temp:g} C and {vdd:g} V lie inside the ranges of {kit_name}; remove the flag"
            )

        # Refuse a shipped corner's name on other conditions
        corner = Corner(name=name, kit=kit_name, process=process, vdd=vdd, temp=temp, extrapolated=extrapolated, cells=chosen)
        same = next((found for found in kit.shipped if found.name == name), None)
        if same is not None and kit.shipped_match(corner) is not same:
            entry.fail(f"{label}.name = {shown(name)} is the shipped corner {same.process}, {same.vdd:g} V, {same.temp:g} C "
                       f"of {kit_name}, but this corner is {process}, {vdd:g} V, {temp:g} C; give it another name")

        corners.append(corner)
        corners.labels.setdefault(kit_name, label)
        corners.tables[corner.label] = label
    return corners


class CellList(Listed, dict):
    """Cell names by kit, in file order, with the table each one came from."""

    def __init__(self, source="cells.toml"):
        super().__init__(source)


def load_cells(root, path=None):
    path = Path(path) if path else Path(root) / "config/cells.toml"
    cells = CellList(path.name)
    for index, table in enumerate(read_list(path, "cell"), 1):
        label = f"cell[{index}]"
        entry = Entry(path.name, label, table, CELL_FIELDS)
        kit_name = entry.text("kit")
        name = entry.name("name")
        if (kit_name, name) in cells.labels:
            entry.fail(f"{label}.name = {shown(name)} repeats {cells.labels[kit_name, name]} of kit {kit_name}")
        cells.setdefault(kit_name, []).append(name)
        cells.labels[kit_name, name] = label
    return cells


def validate(corners, cells):
    source = getattr(cells, "source", "cells.toml")
    labels = getattr(cells, "labels", {})
    corner_source = getattr(corners, "source", "corners.toml")
    if not corners:
        raise ConfigError(f"{corner_source}: corner is empty; give at least one [[corner]] table")
    if not any(cells.values()):
        raise ConfigError(f"{source}: cell is empty; give at least one [[cell]] table")

    # Find every cell in its kit netlist
    for kit_name, names in cells.items():
        for name in names:
            label = labels.get((kit_name, name), f"cell {kit_name}/{name}")
            try:
                kit = adapter(kit_name, f"{label}.kit")
                kit.require_install(f"{label}.kit")
            except ConfigError as error:
                raise ConfigError(f"{source}: {error}") from None
            try:
                present = kit.has_cell(name)
            except OSError:
                raise ConfigError(f"{source}: {label}.kit = {shown(kit_name)} has no readable netlist at {kit.netlist_source()}") from None
            if not present:
                netlist = Path(kit.netlist_source()).name
                raise ConfigError(f"{source}: {label}.name = {shown(name)} is not in the {kit_name} netlist {netlist}")

            # Refuse a cell that is no flip-flop before any extraction
            try:
                flip_flop(read_cell(kit.reference_library(), name))
            except ConfigError as error:
                raise ConfigError(f"{source}: {label}.name = {shown(name)} is refused, because {error}") from None

    # Pair every cell with a corner of its kit, and every corner with a cell
    kits = {corner.kit for corner in corners}
    for kit_name, names in cells.items():
        if names and kit_name not in kits:
            label = labels.get((kit_name, names[0]), f"cell {kit_name}/{names[0]}")
            raise ConfigError(f"{source}: {label}.kit = {shown(kit_name)} has no corner in {corner_source}, so "
                              f"{names[0]} would not be characterised; add a {kit_name} corner or remove the cell")
    for corner in corners:
        if not cells.get(corner.kit):
            label = getattr(corners, "labels", {}).get(corner.kit, f"corner {corner.name}")
            raise ConfigError(f"{corner_source}: {label}.kit = {shown(corner.kit)} has no cell in {source}, so corner "
                              f"{corner.name} would be empty; add a {corner.kit} cell or remove the corner")

    # Find a corner's own cells in the cell list, and every cell at some corner
    for corner in corners:
        label = getattr(corners, "tables", {}).get(corner.label, f"corner {corner.label}")
        for index, name in enumerate(corner.cells, 1):
            if name not in cells.get(corner.kit, []):
                raise ConfigError(f"{corner_source}: {label}.cells[{index}] = {shown(name)} is not a {corner.kit} cell of {source}")
    for kit_name, names in cells.items():
        chosen = {name for corner in corners if corner.kit == kit_name for name in corner.cells or names}
        for name in names:
            if name not in chosen:
                label = labels.get((kit_name, name), f"cell {kit_name}/{name}")
                raise ConfigError(f"{source}: {label}.name = {shown(name)} is at no corner, because every {kit_name} corner "
                                  f"of {corner_source} lists its own cells; add it to the cells of one or remove the cell")


def load(root, corners_path=None, cells_path=None):
    corners = load_corners(root, corners_path)
    cells = load_cells(root, cells_path)
    validate(corners, cells)
    return corners, cells
