# Liberty writer

import re
from pathlib import Path

import numpy as np

from . import __version__
from .errors import ConfigError, write_file

GENERATED = "Written by overt/liberty.py (OVERT {version}) from the project's own ngspice runs. Do not edit; run make to rebuild."
FROM_KIT = (
    "units (time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit, capacitive_load_unit)",
    "thresholds (input_threshold_pct_*, output_threshold_pct_*, slew_lower_threshold_pct_*, slew_upper_threshold_pct_*) "
    "and slew_derate_from_library",
    "the supply names of voltage_map",
    "the normalized_driver_waveform groups",
    "cell area and cell_footprint",
    "pg_pin names, pg_type and voltage_name",
    "the ff group (its variables, clocked_on, next_state, clear, preset, clear_preset_var1, clear_preset_var2)",
    "pin direction, clock, function, driver_waveform_rise, driver_waveform_fall, related_power_pin and related_ground_pin",
)
GRIDS = ("The index grids come from the kit's Liberty {file}. The slews and loads are the kit's index of corner {corner} "
         "(those of its clock-to-output table, which every delay, slew and power table takes), and the constraint slews "
         "the first, middle and last of the setup index of corner {corner}. They set max_transition and max_capacitance.")
OWN_CONDITIONS = "The operating conditions, nom_voltage, nom_temperature and the voltage_map levels are the corner's."
DELAY_TEMPLATE = "overt_delay"
POWER_TEMPLATE = "overt_power"
WAVEFORM_TEMPLATE = "overt_driver_waveform"
INPUT_POWER_TEMPLATE = "overt_input_power"
CONSTRAINT_TEMPLATE = "overt_constraint"
RUN_LINE = "   Run: "
CELL_RUN_LINE = "   Cell: "
NOTE_LINE = "   Left out of build/lib: "
RUN_PATTERN = re.compile(rf"(?m)^{re.escape(RUN_LINE)}(.*)\n")


def number(value):
    return f"{value:.7g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0
        self.templates = set()

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, key, value, quoted=False):
        self.line(f'{key} : "{value}";' if quoted else f"{key} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, values, index_1, index_2=None):
        self.open(f"{kind} ({template})")
        self.line(f'index_1 ("{numbers(index_1)}");')
        if index_2 is not None:
            self.line(f'index_2 ("{numbers(index_2)}");')
        rows = np.atleast_2d(values)
        if index_2 is None:
            self.line(f'values ("{numbers(rows.ravel())}");')
        else:
            text = ", \\\n".join("  " * (self.depth + 1) + f'"{numbers(row)}"' for row in rows)
            self.line("values ( \\")
            self.lines.append(text + ");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def library_name(corner):
    return re.sub(r"\W", "_", f"overt_{corner.kit}_{corner.name}")


def corner_attributes(corner, scale, grid):
    """{attribute: value as written} of the library group that tell which corner a file was written for."""
    return {"nom_voltage": number(corner.vdd / scale.voltage_scale), "nom_temperature": number(corner.temp),
            "default_operating_conditions": corner.name, "overt_process": corner.process,
            "overt_extrapolated": "true" if corner.extrapolated else "false", "overt_grid_corner": grid.name}


def header(writer, corner, scale, grids, cell_views, grid, run=None, note=None):
    """The library group's opening: the kit's units and thresholds, this corner's conditions.

    grid is the shipped corner whose index grids the tables take, run names the run that wrote the file, and note
    says why a library stands outside build/lib."""
    writer.line("/* " + GENERATED.format(version=__version__))
    if run:
        writer.line(f"{RUN_LINE}{run}")
    if note:
        writer.line(f"{NOTE_LINE}{note}")
    writer.line(f"   Taken from the kit's Liberty {scale.path.name} and not measured:")
    for item in FROM_KIT:
        writer.line(f"     {item}")
    writer.line("   " + GRIDS.format(file=grid.path.name, corner=grid.name))
    writer.line(f"   {OWN_CONDITIONS} */")
    attributes = corner_attributes(corner, scale, grid)
    writer.open(f"library ({library_name(corner)})")
    writer.attribute("delay_model", "table_lookup")
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        writer.attribute(key, getattr(scale, key), quoted=True)
    amount, unit = scale.capacitive_load_unit
    writer.line(f"capacitive_load_unit ({number(amount)}, {unit});")
    for key, percent in scale.thresholds.items():
        writer.attribute(key, number(percent))
    writer.attribute("slew_derate_from_library", number(scale.slew_derate_from_library))
    writer.attribute("nom_process", number(1.0))
    writer.attribute("nom_voltage", attributes["nom_voltage"])
    writer.attribute("nom_temperature", attributes["nom_temperature"])
    writer.open(f"operating_conditions ({corner.name})")
    writer.attribute("process", number(1.0))
    writer.attribute("voltage", attributes["nom_voltage"])
    writer.attribute("temperature", attributes["nom_temperature"])
    writer.close()
    writer.attribute("default_operating_conditions", corner.name)
    for name in ("overt_process", "overt_extrapolated", "overt_grid_corner"):
        writer.line(f"define ({name}, library, string);")
        writer.attribute(name, attributes[name], quoted=True)
    names = sorted({pg["voltage_name"] for view in cell_views for pg in view.pg_pins.values() if pg.get("voltage_name")})
    for name in names:
        volts = corner.vdd if re.search(r"PWR|VDD|VPB", name, re.I) else 0.0
        writer.line(f"voltage_map ({name}, {number(volts / scale.voltage_scale)});")
    driver_waveforms(writer, scale, cell_views)
    for slews, loads, constraint in sorted(set(grids)):
        sizes = f"{slews}x{loads}"
        template(writer, "lu_table_template", f"{DELAY_TEMPLATE}_{sizes}", ("input_net_transition", slews), ("total_output_net_capacitance", loads))
        template(writer, "power_lut_template", f"{POWER_TEMPLATE}_{sizes}", ("input_transition_time", slews), ("total_output_net_capacitance", loads))
        template(writer, "power_lut_template", f"{INPUT_POWER_TEMPLATE}_{slews}", ("input_transition_time", slews))
        template(writer, "lu_table_template", f"{CONSTRAINT_TEMPLATE}_{constraint}x{constraint}",
                 ("related_pin_transition", constraint), ("constrained_pin_transition", constraint))


def driver_waveforms(writer, scale, cell_views):
    """The kit's normalized driver waveforms that the input pins name, as the benches were driven with them."""
    named = {name for view in cell_views for entry in view.pins.values() if entry.direction == "input"
             for name in (entry.driver_waveform_rise, entry.driver_waveform_fall)}
    for name in sorted(named, key=lambda name: (name is not None, name or "")):
        waveform = scale.driver_waveforms.get(name)
        if waveform is None:
            continue
        size = f"{len(waveform.slews)}x{len(waveform.voltages)}"
        template(writer, "lu_table_template", f"{WAVEFORM_TEMPLATE}_{size}", ("input_net_transition", len(waveform.slews)),
                 ("normalized_voltage", len(waveform.voltages)))
        writer.open(f"normalized_driver_waveform ({WAVEFORM_TEMPLATE}_{size})")
        if name is not None:
            writer.attribute("driver_waveform_name", name, quoted=True)
        writer.line(f'index_1 ("{numbers(slew / scale.time_scale for slew in waveform.slews)}");')
        writer.line(f'index_2 ("{numbers(waveform.voltages)}");')
        rows = [[time / scale.time_scale for time in row] for row in waveform.rows]
        text = ", \\\n".join("  " * (writer.depth + 1) + f'"{numbers(row)}"' for row in rows)
        writer.line("values ( \\")
        writer.lines.append(text + ");")
        writer.close()


def template(writer, kind, name, *variables):
    """A table template whose indices are placeholders; every table states its own."""
    if name in writer.templates:
        return
    writer.templates.add(name)
    writer.open(f"{kind} ({name})")
    for number, (variable, _) in enumerate(variables, 1):
        writer.attribute(f"variable_{number}", variable)
    for number, (_, size) in enumerate(variables, 1):
        writer.line(f'index_{number} ("{numbers(range(1, size + 1))}");')
    writer.close()


def cell_group(writer, result):
    """One cell from its measured tables; result is overt.characterise.CellResult."""
    cell, units = result.cell, result.header
    time, cap, energy = units.time_scale, units.capacitance_scale, units.capacitance_scale * units.voltage_scale ** 2
    slews = [slew / time for slew in result.slews]
    loads = [load / cap for load in result.loads]
    constraint = [slew / time for slew in result.constraint_slews]
    view = cell.view
    delay_template = f"{DELAY_TEMPLATE}_{len(slews)}x{len(loads)}"
    power_template = f"{POWER_TEMPLATE}_{len(slews)}x{len(loads)}"
    input_template = f"{INPUT_POWER_TEMPLATE}_{len(slews)}"
    constraint_template = f"{CONSTRAINT_TEMPLATE}_{len(constraint)}x{len(constraint)}"
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", number(view.area))
    if view.footprint:
        writer.attribute("cell_footprint", view.footprint, quoted=True)

    # leakage, where the kit's bench is built
    watts = [power for _, power in result.leakage]
    if watts:
        writer.attribute("cell_leakage_power", number(np.mean(watts) / units.leakage_scale))
    for condition, power in result.leakage:
        writer.open("leakage_power ()")
        writer.attribute("when", condition, quoted=True)
        writer.attribute("value", number(power / units.leakage_scale))
        writer.close()

    # supplies
    for name, pg in view.pg_pins.items():
        writer.open(f"pg_pin ({name})")
        writer.attribute("pg_type", pg["pg_type"])
        if pg.get("voltage_name"):
            writer.attribute("voltage_name", pg["voltage_name"])
        writer.close()

    # storage
    storage = view.storage
    writer.open(f"ff ({', '.join(storage['names'])})")
    for key in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if storage.get(key):
            writer.attribute(key, storage[key].strip('"'), quoted=True)
    writer.close()

    # inputs
    for pin in cell.inputs:
        entry = view.pins[pin]
        pins = result.pins[pin]
        writer.open(f"pin ({pin})")
        writer.attribute("direction", "input")
        if pin == cell.clock:
            writer.attribute("clock", "true")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            writer.attribute(key, number(pins[key] / cap))
        writer.attribute("max_transition", number(max(slews)))
        for edge in ("rise", "fall"):
            name = getattr(entry, f"driver_waveform_{edge}")
            if name is not None and name in units.driver_waveforms:
                writer.attribute(f"driver_waveform_{edge}", name, quoted=True)
        for key in ("related_power_pin", "related_ground_pin"):
            if getattr(entry, key):
                writer.attribute(key, getattr(entry, key), quoted=True)
        for kind in ("setup", "hold"):
            tables = {edge: table for (data, found_kind, edge), table in result.constraints.items() if data == pin and found_kind == kind}
            if tables:
                writer.open("timing ()")
                writer.attribute("related_pin", cell.clock, quoted=True)
                writer.attribute("timing_type", f"{kind}_rising")
                for edge, word in ((1, "rise"), (0, "fall")):
                    writer.table(f"{word}_constraint", constraint_template, tables[edge] / time, constraint, constraint)
                writer.close()
        for condition, rises, falls in pins["energy"]:
            writer.open("internal_power ()")
            if condition:
                writer.attribute("when", condition, quoted=True)
            writer.table("rise_power", input_template, rises / energy, slews)
            writer.table("fall_power", input_template, falls / energy, slews)
            writer.close()
        writer.close()

    # outputs
    for pin in cell.outputs:
        entry = view.pins[pin]
        writer.open(f"pin ({pin})")
        writer.attribute("direction", "output")
        writer.attribute("function", entry.function.strip('"'), quoted=True)
        writer.attribute("max_capacitance", number(max(loads)))
        for key in ("related_power_pin", "related_ground_pin"):
            if getattr(entry, key):
                writer.attribute(key, getattr(entry, key), quoted=True)
        tables = result.clock_to_q[pin]
        writer.open("timing ()")
        writer.attribute("related_pin", cell.clock, quoted=True)
        writer.attribute("timing_type", "rising_edge")
        writer.attribute("timing_sense", "non_unate")
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            writer.table(kind, delay_template, tables[kind] / time, slews, loads)
        writer.close()
        if cell.clear:
            tables = result.clear[pin]
            rises = "cell_rise" in tables
            clear_edge_rises = cell.clear_active == 1
            writer.open("timing ()")
            writer.attribute("related_pin", cell.clear, quoted=True)
            writer.attribute("timing_type", "preset" if rises else "clear")
            writer.attribute("timing_sense", "positive_unate" if rises == clear_edge_rises else "negative_unate")
            edge = "rise" if rises else "fall"
            writer.table(f"cell_{edge}", delay_template, tables[f"cell_{edge}"] / time, slews, loads)
            writer.table(f"{edge}_transition", delay_template, tables[f"{edge}_transition"] / time, slews, loads)
            writer.close()
        writer.open("internal_power ()")
        writer.attribute("related_pin", cell.clock, quoted=True)
        writer.table("rise_power", power_template, result.clock_to_q[pin]["rise_power"] / energy, slews, loads)
        writer.table("fall_power", power_template, result.clock_to_q[pin]["fall_power"] / energy, slews, loads)
        writer.close()
        if cell.clear:
            tables = result.clear[pin]
            edge = "rise" if "cell_rise" in tables else "fall"
            writer.open("internal_power ()")
            writer.attribute("related_pin", cell.clear, quoted=True)
            writer.table(f"{edge}_power", power_template, tables[f"{edge}_power"] / energy, slews, loads)
            writer.close()
        writer.close()
    writer.close()


def render(corner, results, run=None, note=None):
    """The text of one library holding the given cell results of one corner."""
    writer = Writer()
    first = results[0]
    sizes = [(len(result.slews), len(result.loads), len(result.constraint_slews)) for result in results]
    header(writer, corner, first.header, sizes, [result.cell.view for result in results], first.grid, run, note)
    for result in results:
        cell_group(writer, result)
    writer.close()
    return writer.text()


def write(path, corner, results, run=None, note=None):
    """One library file holding the given cell results of one corner."""
    return write_file(path, render(corner, results, run, note))


def same_but_run(text, other):
    """Whether two library texts differ in their run line alone."""
    return RUN_PATTERN.sub("", text) == RUN_PATTERN.sub("", other)


# Merge

def groups(text):
    """(header text before the first cell, [cell group texts]) of one library file."""
    starts = [match.start() for match in re.finditer(r"(?m)^\s*cell\s*\(", text)]
    if not starts:
        raise ValueError("no cell group")
    found = []
    for start in starts:
        depth, at = 0, text.find("{", start)
        if at < 0:
            raise ValueError("a cell group has no opening brace")
        for at in range(at, len(text)):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            if depth == 0:
                break
        if depth:
            raise ValueError("a cell group has no closing brace")
        found.append(text[start:at + 1])
    return text[:starts[0]], found


def written_for(text):
    """{attribute: value} of corner_attributes as a written file states them, and the run line's text."""
    first = re.search(r"(?m)^\s*cell\s*\(", text)
    head = text[:first.start()] if first else text
    found = {}
    for name in ("nom_voltage", "nom_temperature", "default_operating_conditions", "overt_process", "overt_extrapolated",
                 "overt_grid_corner"):
        match = re.search(rf'(?m)^\s*{name}\s*:\s*"?([^";]*?)"?\s*;', head)
        if match:
            found[name] = match[1]
    match = RUN_PATTERN.search(head)
    return found, match[1].strip() or None if match else None


def check_corner(path, text, expected, corner_name):
    """Refuse a per-cell file written for another definition of the corner, in one line that names it."""
    found, _ = written_for(text)
    for name, value in expected.items():
        if name not in found:
            raise ConfigError(f"{path}: has no {name}, so the corner it was written for is not known; it is not merged "
                              f"into {corner_name}, so run the cell again or remove the file")
        if found[name] != value:
            raise ConfigError(f"{path}: {name} is {found[name]}, where corner {corner_name} being merged has {value}, so "
                              "the file was written for another definition of the corner; run the cell again or remove the file")


def with_note(text, note):
    """A library text whose header comment carries note as its reason for standing outside build/lib, or none."""
    text = re.sub(rf"(?m)^{re.escape(NOTE_LINE)}.*\n", "", text)
    if not note:
        return text
    end = text.index("\n") + 1
    run = RUN_PATTERN.match(text, end)
    end = run.end() if run else end
    return text[:end] + f"{NOTE_LINE}{note}\n" + text[end:]


def merge(paths, target, expected=None, corner_name=None, note=None):
    """One library of a corner from its per-cell files, with the header of the first; the cells and the runs
    that wrote them are listed in its comment. expected holds the corner_attributes every file must state."""
    paths = sorted(Path(path) for path in paths)
    if not paths:
        raise ConfigError(f"no per-cell Liberty files for {target}")
    head, cells, runs = None, [], []
    for path in paths:
        text = path.read_text()
        if expected is not None:
            check_corner(path, text, expected, corner_name)
        try:
            top, found = groups(text)
        except (ValueError, UnicodeDecodeError):
            raise ConfigError(f"{path}: holds no complete cell group, so it cannot be merged") from None
        run = written_for(text)[1] or "not named"
        runs += [(re.match(r"\s*cell\s*\(\s*\"?([^\s\")]+)", group)[1], run) for group in found]
        if head is None:
            head = top
        else:
            # add the templates of other grid sizes
            for match in re.finditer(r"(?ms)^\s*(?:lu_table|power_lut)_template \((\w+)\) \{.*?^\s*\}\n", top):
                if f"({match[1]})" not in head:
                    head += match[0]
        cells += found

    # List every cell with its run in place of the first file's run line
    head = RUN_PATTERN.sub("", head)
    listed = "".join(f"{CELL_RUN_LINE}{name}, run {run}\n" for name, run in runs)
    end = head.index("\n") + 1 if head.startswith("/*") else 0
    head = with_note(head[:end] + listed + head[end:], note)
    text = head + "\n".join(cells) + "\n}\n"

    # Leave an unchanged library alone, so that its sha256, which signoff records, still holds
    target = Path(target)
    if target.is_file() and target.read_text() == text:
        return target
    return write_file(target, text)
