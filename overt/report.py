# Per-corner report

import functools
import hashlib
import json
import re
import subprocess
import tomllib
from pathlib import Path

from . import __version__
from .characterise import GROUPS, STEPS
from . import pool
from .errors import ConfigError, SpiceError, remove_file, write_file
from .kits import adapter
from .kits.liberty_header import read_header
from .liberty import FROM_KIT
from .measure import OPTIONS, options_of, settle
from . import startup
from .measure.constraints import option_error
from .measure.pins import LEAKAGE_OPTIONS
from .measure.reset import SIDES

ERRORS_HEADING = "## Error against the kit"
SUMMARY = re.compile(r"^Summary: (\d+) cells written, (\d+) left out, ([\d.]+) CPU s\.$", re.M)


def write(folder, corners, results, root=None, placed=None, run=None):
    """build/report/KIT/CORNER.md for every corner, and report.md that lists every corner report in the folder.

    placed holds, by corner label, the library.Placed of every cell that a library of the corner holds, those that
    earlier runs wrote among them. Each cell's part of the report is kept beside it as CORNER/CELL.json, so that a
    later run that carries the cell shows it again."""
    folder = Path(folder)
    for corner in corners:
        own = [result for result in results if result.corner == corner]
        parts = [cell_part(result, run) for result in own]
        where = (placed or {}).get(corner.label)
        if where is not None:
            parts = placed_parts(folder / corner.kit / corner.name, parts, where, root)
        write_file(folder / corner.kit / f"{corner.name}.md", corner_text(corner, own, root, parts))
    return write_index(folder)


def placed_parts(folder, parts, placed, root):
    """This run's parts with where each cell was written, then the kept parts of the cells that earlier runs wrote.
    The part of a cell that failed now is removed with its Liberty."""
    where = {entry.cell: entry for entry in placed}
    for part in parts:
        entry = where.get(part["cell"])
        path = folder / f"{part['cell']}.json"
        if entry is None:
            if path.exists():
                remove_file(path)
            continue
        part.update(run=entry.run, place=place_text(entry, root), kept_out=bool(entry.missing))
        write_file(path, json.dumps(part, indent=1) + "\n")
    for entry in placed:
        if not entry.carried:
            continue
        path = folder / f"{entry.cell}.json"
        try:
            part = json.loads(path.read_text())
            kinds = {"cell": str, "written": bool, "cpu": (int, float), "provenance": list, "cost": (str, type(None)),
                     "status": str, "details": list}
            if not isinstance(part, dict) or any(not isinstance(part.get(key, ...), kind) for key, kind in kinds.items()):
                raise ValueError("not a cell part of the report")
            if part["cell"] != entry.cell:
                raise ValueError(f"the part of {part['cell']}")
        except (OSError, ValueError) as error:
            part = {"cell": entry.cell, "written": True, "cpu": 0.0, "provenance": [], "cost": None, "details": [],
                    "status": f"its part of the report was not read ({path.name}: {getattr(error, 'strerror', None) or error})"}
        part.update(run=entry.run, carried=True, place=place_text(entry, root), kept_out=bool(entry.missing))
        parts.append(part)
    return parts


def place_text(entry, root):
    shown = entry.path.relative_to(root) if root else entry.path
    if entry.missing:
        return f"written to {shown}, outside build/lib, because signoff/pending lists it as missing ({entry.missing})"
    return f"written to {shown}"


def write_index(folder):
    """report.md from the summary line of each corner report, so that a run of some corners keeps the others listed."""
    index = ["# Characterisation report", "", "| kit | corner | cells written | cells left out | CPU s |", "|---|---|---|---|---|"]
    for path in sorted(Path(folder).glob("*/*.md")):
        found = SUMMARY.search(path.read_text())
        if not found:
            index.append(f"| {path.parent.name} | [{path.stem}]({path.parent.name}/{path.name}) | unread | unread | unread |")
            continue
        index.append(f"| {path.parent.name} | [{path.stem}]({path.parent.name}/{path.name}) | {found[1]} | {found[2]} | {found[3]} |")
    return write_file(Path(folder) / "report.md", "\n".join(index) + "\n")


@functools.cache
def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


@functools.cache
def ngspice_version():
    """The version line that the cache keys hold, or why it was not read."""
    try:
        return pool.simulator_version()
    except SpiceError as error:
        return f"not read ({error})"


def project_version(root):
    """The package version and, in a git checkout, its commit."""
    if root is None:
        return f"OVERT {__version__}"
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty=, with local changes"], cwd=root,
                              capture_output=True, text=True)
    except OSError as error:
        return f"OVERT {__version__}, commit not read ({error})"
    if done.returncode:
        return f"OVERT {__version__}, commit not read (git describe exited with {done.returncode}{first_line(done.stderr)})"
    if not done.stdout.strip():
        return f"OVERT {__version__}, commit not read (git describe printed nothing)"
    return f"OVERT {__version__}, commit {done.stdout.strip()}"


def first_line(text):
    """The first non-blank line of a program's error output, after a colon, or nothing."""
    line = next((line.strip() for line in text.splitlines() if line.strip()), "")
    return f": {line}".replace("|", "/") if line else ""


def shown(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def start_up(kit, cell):
    """How the benches of a cell start, and why."""
    if kit.start == "op":
        return "operating point from zero; the first clock edge of each bench stores its value before any measured edge"
    nodes = ", ".join(node for node, _ in startup.latch(cell, cell.observed()))
    outputs = ", ".join(cell.outputs)
    return (f".ic on the slave latch nodes {nodes}, set to the value the bench stores first, and the deck stops unless "
            f"{outputs} holds that value before the first clock edge; {kit.start_reason}")


def provenance(corner, results, root, parts=None):
    """What made the corner's tables: project, simulator, models, netlists, kit Liberty, grids and options."""
    kit = adapter(corner.kit)
    parts = [cell_part(result) for result in results] if parts is None else parts
    lines = ["## Provenance", "", "| item | source |", "|---|---|",
             f"| project | {project_version(root)} |",
             f"| simulator | {ngspice_version()}, one thread a run |",
             f"| device models | {kit.model_summary(corner)} |"]
    for path in kit.model_files(corner):
        lines.append(f"| model file | {path} (sha256 {file_hash(path)}) |")
    for part in parts:
        if part.get("carried"):
            lines.append(f"| {part['cell']} run | {part['run']}, an earlier run, whose rows of the cell follow |")
        lines += part["provenance"]
    if parts:
        thresholds = read_header(kit.reference_library()).thresholds
        lines.append("| thresholds | " + ", ".join(f"{key} {value:g} %" for key, value in thresholds.items()) + " |")
    leakage = LEAKAGE_OPTIONS if kit.leakage_bench else "not built on this kit, so no leakage is written (signoff/pending)"
    lines += [f"| timing bench options | {options_of(kit)} (settling, clock-to-Q, clear and pin benches); {OPTIONS} (searches) |",
              f"| leakage bench options | {leakage} |", ""]
    return lines


def cell_rows(result):
    """The provenance rows of one cell."""
    kit = adapter(result.corner.kit)
    header = result.header
    time, cap = header.time_scale, header.capacitance_scale
    time_unit, cap_unit = header.time_unit, f"{header.capacitive_load_unit[0]:g} {header.capacitive_load_unit[1]}"
    name = result.cell.name
    lines = [f"| {name} netlist | {kit.netlist_kind}, {result.cell.netlist_path} (sha256 {file_hash(result.cell.netlist_path)}) |",
             f"| {name} kit Liberty | {header.path} (sha256 {file_hash(header.path)}), the source of: " + "; ".join(FROM_KIT) + " |",
             f"| {name} index grids | {grid_source(result.corner, result.grid)} |",
             f"| {name} slews | {shown(result.slews, time)} (unit {time_unit}) |",
             f"| {name} loads | {shown(result.loads, cap)} (unit {cap_unit}) |",
             f"| {name} constraint slews | {shown(result.constraint_slews, time)} (unit {time_unit}) |",
             f"| {name} bench start | {start_up(kit, result.cell)} |"]
    if result.settle == result.settle:
        lines.append(f"| {name} settling time | {result.settle * 1e9:.3g} ns from the clock's threshold until every "
                     f"output is within {settle.TOLERANCE * 100:g} % of its rail, at the last slew into the last load, so the "
                     f"benches' fixed times are scaled by {result.pace:g} |")
    return lines


def grid_source(corner, grid):
    """Where a cell's index grids at a corner came from, for the provenance table."""
    kit = adapter(corner.kit)
    relation = "the corner itself" if kit.shipped_match(corner) == grid else "the shipped neighbour of this absent corner"
    return (f"the kit's corner {grid.name}, {relation}, in {grid.path} (sha256 {file_hash(grid.path)}): the slews and loads "
            "of its clock-to-output table, the first, middle and last slews of its setup index, and the max_transition "
            "and max_capacitance they set")


def replace_section(text, heading, lines):
    """The report text with the section under heading replaced by lines, up to the next section of its level."""
    start = text.find(heading + "\n")
    if start < 0:
        raise ConfigError(f"the report has no section {heading!r}; run overt run again")
    end = text.find("\n## ", start + len(heading))
    end = len(text) if end < 0 else end + 1
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def signoff_run(root, corner):
    """The output folder of the signoff run that judged the corner's written library as it stands now.

    Every folder under build/signoff whose report.json lists the library among its inputs is a candidate, and the
    one whose recorded sha256 is the file's own is taken. None, or two such, is refused."""
    from .kit_error import ComparisonError

    root = Path(root)
    library = root / "build/lib" / corner.kit / f"{corner.name}.lib"
    shown_library = library.relative_to(root)
    if not library.is_file():
        raise ComparisonError(f"corner {corner.label}: {shown_library} is not written; run overt run first")
    digest = hashlib.sha256(library.read_bytes()).hexdigest()
    outputs = root / "build/signoff"
    current, older = [], []
    for folder in sorted(outputs.iterdir()) if outputs.is_dir() else []:
        if not folder.is_dir():
            continue
        recorded = judged_inputs(folder, root)
        if recorded is None:
            continue
        for path, found in recorded.items():
            if path == library.resolve():
                (current if found == digest else older).append(folder.relative_to(root))

    # pick the run of the present file
    if len(current) == 1:
        return root / current[0]
    if current:
        raise ComparisonError(f"corner {corner.label}: the signoff runs in {' and '.join(map(str, current))} each judged "
                              f"{shown_library} as it stands, so which one to report is not decided; remove the folder "
                              "whose configuration does not apply")
    if older:
        raise ComparisonError(f"corner {corner.label}: the signoff run in {', '.join(map(str, older))} judged an older "
                              f"{shown_library}, whose sha256 differs; run signoff again")
    raise ComparisonError(f"corner {corner.label}: no signoff run under build/signoff judged {shown_library}; "
                          "run signoff on a configuration that lists it")


def missing_row(root, corner):
    """(configuration, reason) of the signoff/pending row that lists the corner as a missing corner of a configuration
    of its kit (NAME:liberty:CORNER/present), or None."""
    from .kit_error import ComparisonError
    from .library import missing

    try:
        whole, _ = missing(root, corner)
    except ConfigError as error:
        raise ComparisonError(str(error)) from None
    return (whole[0].split(":")[0], whole[1]) if whole else None


def judged_inputs(folder, root):
    """{resolved path: sha256} of the inputs that a signoff output folder's report.json records.

    None for a folder that judges no library, such as one that signoff extract wrote (no models folder)."""
    from .kit_error import ComparisonError, read_json

    report = folder / "report.json"
    shown_report = report.relative_to(root)
    if not report.is_file():
        if (folder / "models").is_dir():
            raise ComparisonError(f"{shown_report}: no such signoff report, so the libraries that the run in "
                                  f"{folder.relative_to(root)} judged cannot be read; run signoff again")
        return None
    content = read_json(report, shown_report)
    inputs = content.get("inputs") if isinstance(content, dict) else None
    if not isinstance(inputs, dict):
        raise ComparisonError(f"{shown_report}: inputs is missing or not a table of files and their sha256")
    found = {}
    for path, digest in inputs.items():
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise ComparisonError(f"{shown_report}: inputs.{path} = {digest!r} is not a sha256")
        found[(root / path).resolve()] = digest
    return found


def errors_section(corner, names, root):
    """The error section of one corner: at a shipped corner the kit comparison of every cell its library holds."""
    from .kit_error import kit_errors, markdown
    from .library import folders

    kit = adapter(corner.kit)
    match = kit.shipped_match(corner)
    if match is None:
        return errors_placeholder(corner)
    root = Path(root)
    lines = [ERRORS_HEADING, ""]
    missing = missing_row(root, corner)
    if missing is not None:
        configuration, reason = missing
        return lines + [f"The kit ships this corner as {match.name}, but its library is left out of the signoff "
                        f"configuration {configuration}, so signoff judged nothing at it. signoff/pending lists the "
                        f"corner as missing: {reason}", ""]

    # Every cell of the library, the listed ones first, and those that earlier runs wrote
    own_folder, missed_folder = folders(root, corner)
    names = list(dict.fromkeys([*names, *(path.stem for path in sorted(own_folder.glob("*.lib")))]))
    written = [name for name in names if (own_folder / f"{name}.lib").exists()]
    if written:
        folder = signoff_run(root, corner)
        library = Path("build/lib") / corner.kit / f"{corner.name}.lib"
        lines += [f"The kit ships this corner as {match.name}. Each written cell is set against the kit's tables in "
                  f"{match.path}. Delay and slew errors are signoff's, because signoff judges them. They are read from "
                  f"{folder.relative_to(root)}, the output of the signoff run that judged {library} as it stands now "
                  "(the sha256 it records is the file's). Setup, hold, capacitance, energy and leakage are read from both "
                  "Liberty files by the project's own reader.", ""]
    else:
        lines += [f"The kit ships this corner as {match.name}, but no cell was written at it.", ""]
    for name in names:
        if name in written:
            lines += markdown(kit_errors(own_folder / f"{name}.lib", match.path, name, corner.name, folder))
        elif (missed_folder / f"{name}.lib").exists():
            lines += [f"{name} is written to {(missed_folder / f'{name}.lib').relative_to(root)}, outside build/lib, "
                      "because signoff/pending lists it as missing at this corner, so it is not compared here.", ""]
        else:
            lines += [f"{name} was left out of the library at this corner, so it is not compared.", ""]
    return lines


def write_errors(folder, corners, cells, root):
    """Fill the error section of every listed corner's report; the reports must exist."""
    for corner in corners:
        path = Path(folder) / corner.kit / f"{corner.name}.md"
        if not path.exists():
            raise ConfigError(f"{path}: no such report; run overt run for corner {corner.label} first")
        write_file(path, replace_section(path.read_text(), ERRORS_HEADING, errors_section(corner, corner.cells or cells.get(corner.kit, []), root)))


def errors_placeholder(corner):
    kit = adapter(corner.kit)
    match = kit.shipped_match(corner)
    if match is None:
        return [ERRORS_HEADING, "", f"{corner.name} is absent from the kit, so no table of the kit judges it.", ""]
    return [ERRORS_HEADING, "",
            f"Not read yet. The kit ships this corner as {match.name}, and `overt report` writes this section from "
            "signoff's report and the written and shipped Liberty once `signoff run` has judged the corner "
            "(`make test` runs both).", ""]


def cost_table(results):
    """CPU seconds and transients of each step of each cell, as Markdown lines."""
    lines = ["| cell | corner | " + " | ".join(STEPS) + " | total |", "|---|---|" + "---|" * (len(STEPS) + 1)]
    for result in results:
        cells = [step_cost(result, step) for step in STEPS]
        lines.append(f"| {result.cell.name} | {result.corner.name} | " + " | ".join(cells) + f" | {total_cost(result)} |")
    return lines


def group_state(result, group):
    """done, failed, not run or none. A result made without states has a group with a cost done, and others not run."""
    if group in result.status:
        return result.status[group]
    if group in result.cpu:
        return "done"
    return "none" if group == "clear-inner" else "not run"


def step_cost(result, step):
    """One cell of the cost table: the cost of the decks that ran, and the word for a step without a full figure."""
    groups = ("clear", "clear-inner") if step == "clear" else (step,)
    states = [group_state(result, group) for group in groups]
    ran = [group for group, state in zip(groups, states) if state in ("done", "failed")]
    seconds = sum(result.cpu.get(group, 0.0) for group in ran)
    transients = sum(result.transients.get(group, 0) for group in ran)
    known = [state for state in states if state != "none"]
    if not known:
        return "none"
    if all(state == "not run" for state in known):
        return "not run"
    if "failed" in states:
        text = f"failed ({seconds:.1f} s, {transients})" if seconds or transients else "failed"
    else:
        text = f"{seconds:.1f} s, {transients}"
    if step == "clear" and states[1] == "not run":
        text += ", inner arcs not run"
    return text


def total_cost(result):
    """The cost of every deck of a cell that ran, marked when a step failed or did not run."""
    text = f"{sum(result.cpu.values()):.1f} s, {sum(result.transients.values())}"
    states = [group_state(result, group) for group in GROUPS]
    if "failed" in states:
        return text + " (part failed)"
    if "not run" in states:
        return text + " (part not run)"
    return text


def cell_part(result, run=None):
    """The lines of one cell in the corner report, as a table that a later report can show again."""
    if result.error:
        status = f"left out of the library. {result.error}"
    else:
        status = (f"written on a {len(result.slews)} by {len(result.loads)} grid of slew and load, constraints on "
                  f"{len(result.constraint_slews)} by {len(result.constraint_slews)} slews, from the kit's index of corner "
                  f"{result.grid.name}.")
    details = []
    if result.clear_sides:
        names = ", ".join(f"clock {SIDES[side][0]} and data {SIDES[side][1]}" for side in result.clear_sides)
        details += [f"The clear arcs of {result.cell.name} were simulated in all four clock and data levels at the four "
                    f"corners of the grid, and inside it only in the levels that were slowest at a corner ({names}).", ""]
    details += searches_section(result)
    return {"cell": result.cell.name, "run": run, "written": not result.error, "cpu": sum(result.cpu.values()),
            "provenance": cell_rows(result), "cost": cost_table([result])[2], "status": status, "details": details}


def searches_section(result):
    if not result.searches:
        return []
    widest = max(record["bracket"] for record in result.searches)
    error = option_error(result.corner.kit)
    steps = [record["steps"] for record in result.searches]
    lines = [f"## Setup and hold of {result.cell.name}", "",
             f"{len(steps)} searches for a 10 % push-out of clock-to-Q over its value with the data held, each but "
             f"the first of its kind seeded from the search before it, and closed by regula falsi to a bracket of at "
             f"most 1 ps. They took "
             f"{sum(steps)} transients, {min(steps)} to {max(steps)} a search, {sum(steps) / len(steps):.1f} on average. "
             f"The widest final bracket is {widest * 1e12:.3g} ps, and the simulator options move a value by up to "
             f"{error * 1e12:.3g} ps against a run at reltol 1e-5, so the resolution is {max(widest, error) * 1e12:.3g} ps. "
             "The value written is the passing end of each bracket. The other data pins are held at the side "
             "levels given, and where a pin is searched at two of them the later value is written.", "",
             "| pin | side levels | kind | data edge | clock slew | data slew | value | bracket | transients | written |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for record in result.searches:
        lines.append(f"| {record['pin']} | {record['side'] or 'none'} | {record['kind']} | {record['edge']} "
                     f"| {record['clock_slew'] * 1e12:.4g} ps | {record['data_slew'] * 1e12:.4g} ps "
                     f"| {record['value'] * 1e12:.2f} ps | {record['bracket'] * 1e12:.2f} ps | {record['steps']} "
                     f"| {'yes' if record['written'] else 'no'} |")
    return lines + [""]


def corner_text(corner, results, root=None, parts=None):
    parts = [cell_part(result) for result in results] if parts is None else parts
    written = sum(1 for part in parts if part["written"] and not part.get("kept_out"))
    carried = [part["cell"] for part in parts if part.get("carried")]
    total = sum(part["cpu"] for part in parts)
    lines = [f"# {corner.kit} {corner.name}", "",
             f"Process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
             + (", extrapolated beyond the kit's shipped range." if corner.extrapolated else "."), "",
             f"Summary: {written} cells written, {len(parts) - written} left out, {total:.1f} CPU s.", ""]
    if carried:
        one = len(carried) == 1
        lines += [f"Of these, {', '.join(carried)} {'was' if one else 'were'} written by an earlier run and not "
                  f"characterised in this one. The library holds {'it' if one else 'them'} as written then, and "
                  f"{'its' if one else 'their'} rows below are that run's.", ""]
    lines += provenance(corner, results, root, parts)
    lines += errors_placeholder(corner)

    # benchmark
    lines += ["## CPU time", "",
              "CPU seconds and transient analyses of the ngspice runs that made each cell's tables "
              "(a cached run counts what it took when it ran). A step whose deck failed reads failed, with the cost of "
              "its decks that finished in parentheses, because the job pool keeps no cost of a failed run. Not run "
              "marks decks that wait for ones that failed (inner arcs are the clear arcs inside the grid), and none a "
              "step the cell does not have. A total counts only the decks that finished.", ""]
    lines += cost_table([])[:2] + [part["cost"] for part in parts if part.get("cost")]
    lines.append("")

    # status
    lines += ["## Cells", ""]
    for part in parts:
        run = f" Run {part['run']}" + (", an earlier run." if part.get("carried") else ".") if part.get("run") else ""
        place = f" It is {part['place']}." if part.get("place") else ""
        lines.append(f"- {part['cell']}: {part['status']}{place}{run}")
    lines.append("")
    for part in parts:
        lines += part["details"]
    return "\n".join(lines)
