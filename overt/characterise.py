# Characterisation of cells at corners

from dataclasses import dataclass, field
from pathlib import Path

from . import pool
from .bench import Thresholds
from .cell import describe
from .errors import ConfigError, HeaderError, OvertError, SpiceError
from .kits import adapter
from .kits.liberty_header import read_cell, read_header
from .measure import Context, constraints, nldm, pins, reset, settle, unfold

STEPS = ("settle", "clock-to-q", "clear", "pins", "leakage", "setup-hold")

# Deck groups whose cost is kept. The settling run comes first, because the times of every other bench follow it, and
# the clear arcs inside the grid run after the others and count under clear.
GROUPS = ("settle", "clock-to-q", "clear", "clear-inner", "pins", "leakage", "setup-hold")


@dataclass
class CellResult:
    cell: object
    corner: object
    header: object
    slews: list
    loads: list
    constraint_slews: list
    clock_to_q: dict = field(default_factory=dict)
    clear: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)
    searches: list = field(default_factory=list)
    cpu: dict = field(default_factory=dict)
    transients: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)
    decks: dict = field(default_factory=dict)
    clear_sides: list = field(default_factory=list)
    settle: float = float("nan")   # settling time of the outputs at the slowest point of the grid, s
    pace: float = 1.0              # stretch of the benches' fixed times
    error: str = ""
    grid: object = None   # the shipped corner whose index grids were taken

    def __post_init__(self):
        # A result made without a context, as in the reports of a failed run, finds its grid corner by the same rule
        if self.grid is None:
            self.grid = adapter(self.corner.kit).neighbour(self.corner)


def grids(cell, header, view=None):
    """(slews, loads, constraint slews) in seconds and farads, on the kit's own index grid of this cell.

    view is the cell's group in the Liberty file of header, by default the cell's own view."""
    view = cell.view if view is None else view
    time, cap = header.time_scale, header.capacitance_scale
    file = Path(header.path).name if getattr(header, "path", None) else "the kit's Liberty"
    timed = [arc for arc in view.arcs if arc["related_pin"] == cell.clock and arc["timing_type"] == "rising_edge"
             and "cell_rise" in arc["tables"]]
    if not timed:
        raise ConfigError(f"cell {cell.name}: {file} has no clock-to-output table to take the index grid from")
    index_1, index_2 = timed[0]["tables"]["cell_rise"]
    constrained = [arc for arc in view.arcs if arc["timing_type"] == "setup_rising" and arc["related_pin"] == cell.clock]
    if not constrained:
        raise ConfigError(f"cell {cell.name}: {file} has no setup table to take the constraint slews from")
    kind = next(iter(constrained[0]["tables"]))
    for name, index in (("cell_rise index_1", index_1), ("cell_rise index_2", index_2),
                        (f"{kind} index_1", constrained[0]["tables"][kind][0])):
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])) or index[0] <= 0:
            raise ConfigError(f"cell {cell.name}: the {name} of {file} is not a rising list of positive values ({index}), "
                              "so no bench can take its grid")
    shipped = sorted(set(constrained[0]["tables"][kind][0]))
    # three slews: the first, the middle and the last of the kit's index
    chosen = [shipped[0], shipped[len(shipped) // 2], shipped[-1]] if len(shipped) > 3 else shipped
    return [value * time for value in index_1], [value * cap for value in index_2], [value * time for value in chosen]


def context_of(corner, name, root):
    kit = adapter(corner.kit)
    header = read_header(kit.reference_library())
    cell = describe(kit, name, root)

    # Take the grids from the shipped corner itself, or from its shipped neighbour, in that file's own units
    source = kit.neighbour(corner)
    try:
        view = read_cell(source.path, name)
    except HeaderError as error:
        raise ConfigError(f"cell {name} at {corner.label}: its index grids come from the kit's corner {source.name} in "
                          f"{source.path}, and {error}") from None
    slews, loads, constraint_slews = grids(cell, read_header(source.path), view)
    return Context(cell, corner, kit, header, Thresholds.from_header(header, cell.view), slews, loads, constraint_slews, str(root),
                   grid=source)


def decks_of(context):
    return {
        "clock-to-q": nldm.decks(context),
        "clear": reset.decks(context),
        "pins": pins.decks(context),
        "leakage": [pins.leakage_deck(context)] if context.kit.leakage_bench else [],
        "setup-hold": constraints.decks(context),
    }


def characterise(corners, cells, root, jobs=1, progress=print, build=None, scheduler=None):
    """[CellResult] for every cell of every corner's kit. A cell whose run or measure fails keeps its error and no tables.

    build holds the cache and the run folders (default: build/ of root). scheduler is the address of a dask.distributed
    scheduler whose workers run the decks in place of this machine's cores."""
    contexts = []
    for corner in corners:
        for name in corner.cells or cells.get(corner.kit, []):
            contexts.append(context_of(corner, name, root))
    build = Path(build) if build else Path(root) / "build"
    options = dict(jobs=jobs, progress=progress, scheduler=scheduler, keep_going=True)

    # Time the corner first, because every other bench's windows follow its settling time
    probes = [settle.deck(context) for context in contexts]
    work, found = [], []
    for context, probe, result in zip(contexts, probes, pool.run(probes, build, **options)):
        try:
            if isinstance(result, Exception):
                raise result
            context.settle, context.pace = settle.parse(context, result)
        except OvertError as error:
            found.append(unsettled(context, probe, result, error))
            continue
        progress(f"overt: rendering the decks of {context.corner.label}/{context.cell.name} "
                 f"(settling time {context.settle * 1e9:.3g} ns, pace {context.pace:g})")
        work.append((context, {"settle": [probe], **decks_of(context)}, result))

    # Start the long search decks first, so that the short ones fill the cores at the end
    every = [deck for step in ("setup-hold", "clear", "clock-to-q", "pins", "leakage") for _, steps, _ in work for deck in steps[step]]
    results = dict(zip((deck.name for deck in every), pool.run(every, build, **options)))
    results.update((steps["settle"][0].name, probe) for _, steps, probe in work)

    # The clear arcs inside the grid need the side states that were slowest at its corners
    inner, sides = [], {}
    for context, steps, _ in work:
        corner_results = [results[deck.name] for deck in steps["clear"]]
        if not corner_results or any(isinstance(result, Exception) for result in corner_results):
            continue
        try:
            sides[context.label] = reset.slowest_sides(context, unfold(corner_results, steps["clear"]))
        except OvertError as error:
            sides[context.label] = error
            continue
        steps["clear-inner"] = reset.inner_decks(context, sides[context.label])
        inner += steps["clear-inner"]
    results.update(zip((deck.name for deck in inner), pool.run(inner, build, **options)))

    for context, steps, _ in work:
        entry = CellResult(context.cell, context.corner, context.header, context.slews, context.loads, context.constraint_slews,
                           settle=context.settle, pace=context.pace, grid=context.grid)
        entry.decks = {step: [deck.name for deck in decks] for step, decks in steps.items()}
        outcome = {step: [results[deck.name] for deck in decks] for step, decks in steps.items()}
        failures = count(entry, steps, outcome)
        if isinstance(sides.get(context.label), Exception):
            failures.append(str(sides[context.label]))
        if failures:
            entry.error = "; ".join(failures) if len(failures) == 1 else f"{len(failures)} failures: " + "; ".join(failures)
            found.append(entry)
            continue
        try:
            entry.clock_to_q = nldm.parse(context, unfold(outcome["clock-to-q"], steps["clock-to-q"]))
            if context.cell.clear:
                entry.clear = reset.parse(context, unfold(outcome["clear"], steps["clear"]),
                                          unfold(outcome["clear-inner"], steps["clear-inner"]), sides[context.label])
                entry.clear_sides = sides[context.label]
            entry.pins = pins.parse(context, unfold(outcome["pins"], steps["pins"]))
            if outcome["leakage"]:
                entry.leakage = pins.leakage_parse(context, outcome["leakage"][0])
            entry.constraints, entry.searches = constraints.parse(context, outcome["setup-hold"])
        except OvertError as error:
            entry.error = str(error)
        found.append(entry)
    order = {context.label: number for number, context in enumerate(contexts)}
    return sorted(found, key=lambda entry: order[f"{entry.corner.kit}/{entry.corner.name}/{entry.cell.name}"])


def unsettled(context, probe, result, error):
    """The entry of a cell whose settling run failed: its cost, and every other step not run."""
    entry = CellResult(context.cell, context.corner, context.header, context.slews, context.loads, context.constraint_slews,
                       grid=context.grid)
    entry.decks = {"settle": [probe.name]}
    runs = [result] if not isinstance(result, Exception) or isinstance(result, SpiceError) else []
    entry.cpu["settle"] = sum(run.cpu_seconds for run in runs)
    entry.transients["settle"] = sum(run.transients for run in runs)
    entry.status = {group: "not run" for group in GROUPS}
    entry.status["settle"] = "failed"
    entry.error = str(error)
    return entry


def count(entry, steps, outcome):
    """Record the cost and state of every deck group of a cell, and return the message of each failed deck.

    A group is done, failed (a deck of it failed, and the cost counts every run, the failed ones too), not run (it waits
    for decks that failed) or none (the cell has no such decks)."""
    failures = []
    for group in GROUPS:
        if group not in steps:
            entry.status[group] = "not run" if steps["clear"] else "none"
            continue
        finished = [result for result in outcome[group] if not isinstance(result, Exception)]
        failed = [result for result in outcome[group] if isinstance(result, Exception)]
        runs = finished + [error for error in failed if isinstance(error, SpiceError)]
        entry.cpu[group] = sum(run.cpu_seconds for run in runs)
        entry.transients[group] = sum(run.transients for run in runs)
        entry.status[group] = "failed" if failed else "done" if finished else "none"
        failures += [str(error) for error in failed]
    return failures
