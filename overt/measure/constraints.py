# Setup and hold searches

from dataclasses import dataclass

import numpy as np

from .. import bench
from ..bench import FALL, RISE
from ..errors import MeasureError
from ..kits.base import nets_of
from ..pool import value
from . import QUICK_SLEW

RESOLUTION = 1e-12
PUSH_OUT = 0.10
MARGIN = 1e-9          # reach of the offsets beyond half of both ramps
SEED_MARGIN = 16e-12   # first hunting step from the previous search's result
FIRST_MARGIN = 64e-12  # first hunting step of a search with no previous result
RAMP_SHARE = 0.1       # first hunting step, as a share of the change of both ramps, where no row before guides the seed
FAR = 0.9              # a failing end scored past this (a push-out of ten times the limit) is bisected, not interpolated
LEAST_PUSH = 1e-6
MOST_STEPS = 40
GUARD = 50e-12         # quiet time before the first edge, where the stored state is checked
WINDOW = 3.0           # time after the last input edge, in reference clock-to-Q delays
REFERENCE_WINDOW = 3e-9
# Time between the preparation's last edge and the state it leaves. Nodes between two off transistors drift
# over tens of ns on IHP (net12 of sg13g2_dfrbp_1 0.80, 0.86, 0.89 V after 1, 10, 30 ns), which moves hold at
# the fastest clock by up to 3 ps, so the gap is close to that of a bench that simulates the first capture.
PREPARE_SETTLE = 10e-9
# Quiet time before the preparation's first clock edge. The first preparation on ASAP7 starts with every node at
# 0 V, and from such a start the scan path of sky130_fd_sc_hd__sdfxtp_1 clocked 50 ps later stored the wrong value.
PREPARE_START = 2e-9
PREPARE_STEP = 100e-12

# Largest move of a setup or hold value against a run at reltol 1e-5, over all 36 searches of each cell at
# its reference corner in the runs of the convergence study of the user guide; it includes where the two
# brackets fell. tests/built/test_convergence.py holds three points of each table to the resolution.
OPTION_ERROR = {"sky130": 0.69e-12, "ihp-sg13g2": 0.66e-12, "asap7": 0.81e-12}

STATUS = {2: "its hunt reached the edge of the offset range without the crossing",
          3: "it took {steps} transients, the most a search may, without closing its bracket",
          4: "the cell did not start in its stored state"}


def option_error(kit):
    return OPTION_ERROR[kit]


@dataclass(frozen=True)
class Search:
    index: int
    pin: str
    kind: str          # setup or hold
    edge: int          # data edge, RISE or FALL
    clock_slew: int    # index into constraint_slews
    data_slew: int
    side: int = 0      # index into the cell's side states of the pin
    sense: bool = True # the pin's level is stored, not its inverse

    @property
    def captured(self):
        """Value the measured clock edge stores when the search passes."""
        arrived = self.edge if self.sense else 1 - self.edge
        return arrived if self.kind == "setup" else 1 - arrived

    @property
    def key(self):
        return self.pin, self.side, self.kind, self.edge


def searches(context):
    """Every search of a cell, each group's 3 by 3 slews in a snake, so that each search follows a neighbour.

    A pin is searched in every side state of the cell's other data pins that it has, and the worse is written."""
    found = []
    size = len(context.constraint_slews)
    for pin in context.cell.data:
        for side, (_, sense) in enumerate(context.cell.sides(pin)):
            for kind in ("setup", "hold"):
                for edge in (RISE, FALL):
                    for clock_slew in range(size):
                        order = range(size) if clock_slew % 2 == 0 else reversed(range(size))
                        for data_slew in order:
                            found.append(Search(len(found), pin, kind, edge, clock_slew, data_slew, side, sense))
    return found


def groups(context, found=None):
    """Searches in deck order, split by pin, side state and output direction, and further where the kit asks for it."""
    found = searches(context) if found is None else found
    split = {}
    for search in found:
        if context.kit.search_split == "direction":
            key = (search.pin, search.side, search.captured)
        else:
            key = search.key
        split.setdefault(key, []).append(search)
    return list(split.values())


def side_levels(cell, search):
    """Levels of the cell's other data pins while the search runs."""
    return cell.sides(search.pin)[search.side][0]


def side_name(cell, search):
    return " ".join(f"{pin}={level}" for pin, level in side_levels(cell, search).items())


def pin_level(search, stored):
    """Level of the searched pin that stores the value stored."""
    return stored if search.sense else 1 - stored


def reach(context, search):
    clock = context.thresholds.ramp(context.constraint_slews[search.clock_slew], RISE)
    data = context.thresholds.ramp(context.constraint_slews[search.data_slew], search.edge)
    return clock / 2 + data / 2 + context.stretched(MARGIN)


def deck(context, number, group):
    cell, vdd, thresholds = context.cell, context.vdd, context.thresholds
    output = cell.observed()
    first = group[0]
    captured = first.captured
    stored = 1 - captured
    slews = context.constraint_slews
    clock_share = thresholds.crossing_share(RISE)

    # one instance, started in the state that the preparation run leaves, the other data pins at their side levels
    waves = {pin: cell.quiet_level(pin) for pin in cell.inputs}
    waves.update(side_levels(cell, first))
    bench_lines = bench.instance(cell, 0, {pin: level for pin, level in waves.items() if pin not in (cell.clock, first.pin)},
                                 {pin: context.loads[0] for pin in cell.outputs}, thresholds, vdd)
    clock_node, data_node = bench.node(cell.clock, 0), bench.node(first.pin, 0)
    if thresholds.rise_shape is None and thresholds.fall_shape is None:
        fall_share = thresholds.crossing_share(FALL)
        bench_lines += [
            f"v{clock_node} {clock_node} 0 pwl(0 0 {{ev-{clock_share:g}*cr}} 0 {{ev+{1 - clock_share:g}*cr}} {vdd:.6g} "
            f"{{ef-{fall_share:g}*cr}} {vdd:.6g} {{ef+{1 - fall_share:g}*cr}} 0)",
            f"v{data_node} {data_node} 0 pwl(0 {{dl}} {{dt-ld*dr}} {{dl}} {{dt+(1-ld)*dr}} {{dh}})",
        ]
    else:
        bench_lines += shaped_sources(thresholds, clock_node, data_node, vdd)
    nodes = [bench.node(pin, 0) for pin in cell.outputs] + [f"x0.{net}" for net in nets_of(cell.netlist)]
    parameters = ".param " + " ".join(f"ns_{number}=0" for number in range(len(nodes)))
    # .ic rather than .nodeset, because nodes between two off transistors keep the charge of the last capture,
    # which an operating point would pull to a rail; on sky130 that moved setup of a falling D by up to 9 ps
    initial = "\n".join(f".ic v({node})={{ns_{number}}}" for number, node in enumerate(nodes))
    prepare = preparation(context, nodes, pin_level(first, stored))

    # per-search columns
    columns = {"clock_ramp": [], "data_ramp": [], "lead_share": [], "data_low": [], "data_high": [], "hold": [],
               "reference_row": [], "reach": [], "seeded": [], "above": [], "beside": []}
    for position, search in enumerate(group):
        data_ramp = thresholds.ramp(slews[search.data_slew], search.edge)
        columns["clock_ramp"].append(thresholds.ramp(slews[search.clock_slew], RISE))
        columns["data_ramp"].append(data_ramp)
        columns["lead_share"].append(thresholds.crossing_share(search.edge))
        columns["data_low"].append((1 - search.edge) * vdd)
        columns["data_high"].append(search.edge * vdd)
        columns["hold"].append(int(search.kind == "hold"))
        columns["reference_row"].append(search.clock_slew)
        columns["reach"].append(reach(context, search))
        previous = group[position - 1] if position else None
        seeded = previous is not None and previous.key == search.key
        columns["seeded"].append(int(seeded))

        # along a row of data slews, add the step that the row before took between the same slews
        above = beside = 0
        if seeded and previous.clock_slew == search.clock_slew:
            earlier = {(other.clock_slew, other.data_slew): number for number, other in enumerate(group[:position])
                       if other.key == search.key}
            row = search.clock_slew - 1
            if (row, search.data_slew) in earlier and (row, previous.data_slew) in earlier:
                above, beside = earlier[row, search.data_slew] + 1, earlier[row, previous.data_slew] + 1
        columns["above"].append(above)
        columns["beside"].append(beside)
    # a trailing 0 on each column, because ngspice will not index a vector of one entry
    lines = [f"compose {name} values " + " ".join(f"{entry:.6g}" for entry in entries) + " 0" for name, entries in columns.items()]
    lines.append("compose reference_ramp values " + " ".join(f"{thresholds.ramp(slew, RISE):.6g}" for slew in slews) + " 0")
    lines += [f"let searches = {len(group)}", f"let references = {len(slews)}"]

    threshold = thresholds.output_level(RISE if cell.output_after(output, captured) else FALL) * vdd
    level = cell.output_after(output, captured) * vdd
    fields = dict(
        bench="\n".join(bench_lines), searches="\n".join(lines), output=bench.node(output, 0),
        guard=f"{GUARD:.6g}", clock_lead=f"{clock_share:g}", early=f"{GUARD / 2:.6g}", window=f"{WINDOW:g}",
        reference_window=f"{context.stretched(REFERENCE_WINDOW):.6g}", step=f"{context.search_step:.6g}", threshold=f"{threshold:.6g}",
        stored=f"{cell.output_after(output, stored) * vdd:.6g}", captured=f"{level:.6g}",
        data_captured=f"{pin_level(first, captured) * vdd:.6g}",
        parameters=parameters, initial=initial, prepare=prepare,
        tolerance=f"{0.1 * vdd:.6g}", half_swing=f"{0.5 * vdd:.6g}", push_out=f"{PUSH_OUT:g}",
        least_push=f"{LEAST_PUSH:g}", far=f"{FAR:g}", resolution=f"{RESOLUTION:.6g}", nudge=f"{RESOLUTION / 2:.6g}",
        margin=f"{SEED_MARGIN:.6g}", first_margin=f"{FIRST_MARGIN:.6g}", ramp_share=f"{RAMP_SHARE:g}", most_steps=str(MOST_STEPS),
    )
    needs = [f"reference_{row}" for row in range(len(slews))]
    needs += [f"{name}_{position}" for position in range(len(group)) for name in ("status", "steps", "low", "high")]
    return context.deck(f"setup-hold-{number}", [], [], needs=needs, template="search", **fields)


def shaped_sources(thresholds, clock_node, data_node, vdd):
    """Clock and data sources whose edges follow the driver waveform, one PWL point per point of its shape.

    The clock rises through its threshold at ev and falls at ef, both edges cr long. The data edge crosses at dt,
    dr long, with a share ld of it before the crossing, and goes from dl to dh."""
    shapes = {edge: thresholds.shape(edge) or bench.STRAIGHT for edge in (RISE, FALL)}

    # Write the clock's two edges
    # Write the clock's points in the data's form, with the crossing share as the lead_share column holds it
    points = ["0 0"]
    for edge, at in ((RISE, "ev"), (FALL, "ef")):
        share = float(f"{thresholds.crossing_share(edge):.6g}")
        for time, travelled in shapes[edge]:
            level = travelled if edge == RISE else 1 - travelled
            points.append(f"{snapped(f'{at}+({time:.9g}-{share:.6g})*cr')} {level * vdd:.6g}")
    lines = [f"v{clock_node} {clock_node} 0 pwl({' '.join(points)})"]

    # Write one data source where both edges have one shape
    if shapes[RISE] == shapes[FALL]:
        levels = ["{dl}" if travelled == 0 else "{dh}" if travelled == 1 else f"{{dl+{travelled:.9g}*(dh-dl)}}"
                  for _, travelled in shapes[RISE]]
        return lines + [f"v{data_node} {data_node} 0 pwl(0 {{dl}} {data_points(shapes[RISE], levels)})"]

    # Otherwise stack a rising source on a falling one, because dl and dh set the direction of each search.
    # The source of the other direction holds its level.
    rising = data_points(shapes[RISE], [f"{{max(dh-dl,0)*{travelled:.9g}}}" for _, travelled in shapes[RISE]])
    falling = data_points(shapes[FALL], [f"{{dl-max(dl-dh,0)*{travelled:.9g}}}" for _, travelled in shapes[FALL]])
    return lines + [f"v{data_node}_rise {data_node} {data_node}_fall pwl(0 0 {rising})",
                    f"v{data_node}_fall {data_node}_fall 0 pwl(0 {{dl}} {falling})"]


def data_points(shape, levels):
    return " ".join(f"{snapped(f'dt+({time:.9g}-ld)*dr')} {level}" for (time, _), level in zip(shape, levels))


def snapped(expression):
    """A PWL time on a grid of 1e-18 s. A clock and a data point that fall together where an offset lies on the
    shape's own time grid differ by rounding alone (1e-22 s), which stops ngspice with a time step too small."""
    return f"{{floor(({expression})*1e18+0.5)*1e-18}}"


def preparation(context, nodes, stored):
    """Control lines that store a value with a quick clock pulse, move the searched pin to the level in 'level' and keep
    every node as .ic. stored is the level of the searched pin that stores the value."""
    vdd, ramp = context.vdd, context.thresholds.ramp(QUICK_SLEW, RISE)
    begin = context.stretched(PREPARE_START)
    rise = begin + ramp
    fall = rise + context.stretched(0.5e-9) + ramp
    move = fall + context.stretched(0.3e-9) + ramp
    stop = move + ramp + context.stretched(PREPARE_SETTLE)

    # Start from the operating point with the inputs at their first levels, so that a node that floats while a
    # pin is static takes the level it settles to, not one left by the last preparation. On a kit whose cells
    # find no operating point alone, move the pin from where the last preparation left it by an edge instead.
    if context.kit.start == "op":
        lines = ["* preparation: start from the operating point with the data at the level that stores the value",
                 "alterparam ev = 1", "alterparam ef = 2", "alterparam dt = 1", f"alterparam dl = {stored * vdd:.6g}",
                 f"alterparam dh = {stored * vdd:.6g}", "reset", "op"]
        lines += kept(nodes, final=False) + ["destroy all"]
    else:
        lines = ["* preparation: move the searched pin by an edge to the level that stores the value, where it stands elsewhere",
                 f"if prepared ge 0 and abs(prepared - {stored * vdd:.6g}) gt {0.01 * vdd:.6g}",
                 f"alterparam cr = {ramp:.6g}", "alterparam ev = 1", "alterparam ef = 2",
                 f"alterparam dr = {ramp:.6g}", "alterparam ld = 0.5", f"alterparam dt = {begin / 2:.6g}",
                 "alterparam dl = $&prepared", f"alterparam dh = {stored * vdd:.6g}",
                 "reset", f"tran {PREPARE_STEP:.6g} {begin:.6g} 0 {PREPARE_STEP:.6g}"]
        lines += kept(nodes) + ["destroy all", "end"]

    lines += ["* preparation: store the value with a quick clock pulse, then move the data to its level with the clock low",
              f"alterparam cr = {ramp:.6g}", f"alterparam ev = {rise:.6g}", f"alterparam ef = {fall:.6g}",
              f"alterparam dr = {ramp:.6g}", "alterparam ld = 0.5", f"alterparam dt = {move:.6g}",
              f"alterparam dl = {stored * vdd:.6g}", "alterparam dh = $&level",
              "reset", f"tran {PREPARE_STEP:.6g} {stop:.6g} 0 {PREPARE_STEP:.6g}"]
    lines += kept(nodes) + ["destroy all", "alterparam ef = 1", "let prepared = level"]
    return "\n".join(lines)


def kept(nodes, final=True):
    """Control lines that keep the value of every node as its .ic: the last of a transient, or an operating point's."""
    lines = []
    for number, node in enumerate(nodes):
        held = f"v({node})[length(v({node})) - 1]" if final else f"v({node})"
        lines += [f"let held = {held}", f"alterparam ns_{number} = $&held"]
    return lines


def decks(context):
    return [deck(context, number, group) for number, group in enumerate(groups(context))]


def parse(context, results, decked=None):
    """{(pin, kind, edge): array over (clock slew, data slew)}, and the search records for the report.

    Where a pin is searched in more than one side state, each point takes the largest value of them, the
    latest setup or hold. decked lists the searches of each result, by default the groups of the cell; with a
    part of them, the points it lacks are NaN."""
    size = len(context.constraint_slews)
    sided, records, points = {}, [], []
    for group, result in zip(decked or groups(context), results, strict=True):
        for position, search in enumerate(group):
            status = int(value(result, f"status_{position}"))
            levels = side_name(context.cell, search)
            words = (search.pin, search.kind, "rise" if search.edge == RISE else "fall", levels)
            name = f"search {position} ({' '.join(word for word in words if word)})"
            if status != 1:
                steps = int(value(result, f"steps_{position}"))
                reason = STATUS.get(status, f"status {status}").format(steps=steps)
                raise MeasureError(f"{result.name}: {name} failed: {reason}")
            low, high = value(result, f"low_{position}"), value(result, f"high_{position}")
            if not 0 < high - low <= RESOLUTION * 1.001:
                raise MeasureError(f"{result.name}: {name} ended with a bracket of {(high - low) * 1e12:.3g} ps")
            table = sided.setdefault((search.pin, search.kind, search.edge), {})
            table.setdefault(search.side, np.full((size, size), np.nan))[search.clock_slew, search.data_slew] = high
            records.append({"pin": search.pin, "kind": search.kind, "edge": "rise" if search.edge == RISE else "fall",
                            "side": levels, "side_index": search.side,
                            "clock_slew": context.constraint_slews[search.clock_slew],
                            "data_slew": context.constraint_slews[search.data_slew],
                            "value": high, "bracket": high - low, "steps": int(value(result, f"steps_{position}")),
                            "reference_delay": value(result, f"reference_{search.clock_slew}")})
            points.append(((search.pin, search.kind, search.edge), (search.clock_slew, search.data_slew)))

    tables = {}
    for key, by_side in sided.items():
        stack = np.array([by_side[side] for side in sorted(by_side)])
        if decked is None and np.isnan(stack).any():
            raise MeasureError(f"{context.cell.name}: {key[0]} {key[1]} {'rise' if key[2] == RISE else 'fall'} "
                               "lacks a search at some slew point")
        tables[key] = stack.max(axis=0)
    for record, (key, point) in zip(records, points):
        record["written"] = bool(record["value"] == tables[key][point])
    return tables, records
