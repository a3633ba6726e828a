# Clear to output delay

import itertools

import numpy as np

from .. import bench
from ..bench import FALL, RISE, Wave
from ..errors import ConfigError, MeasureError
from ..pool import value
from . import QUICK_SLEW, SETTLE

SIDES = list(itertools.product((0, 1), repeat=2))  # clock and data levels while the clear edge comes


def timeline(context, slew):
    ramp = context.thresholds.longest_ramp(slew)
    edge = context.stretched(4.5e-9) + ramp / 2
    end = edge + ramp / 2 + context.stretched(SETTLE)
    return ramp, edge, end


def run(context, slew_index, points):
    """One transient at one clear slew: an instance for each (load index, side index) of points."""
    cell, vdd = context.cell, context.vdd
    slew = context.slews[slew_index]
    ramp, edge, end = timeline(context, slew)
    active = cell.clear_active
    benches, measures, needs = [], [], []
    for index, (load_index, side_index) in enumerate(points):
        clock_level, data_level = SIDES[side_index]
        load = context.loads[load_index]
        waves = {pin: Wave(cell.quiet_level(pin)) for pin in cell.inputs}
        for pin in cell.data:
            waves[pin] = Wave(1 if pin == cell.data[0] else 0)
        waves[cell.clock].add(context.stretched(0.3e-9), QUICK_SLEW, 1)
        if clock_level == 0:
            waves[cell.clock].add(context.stretched(1.8e-9), QUICK_SLEW, 0)
        waves[cell.data[0]].add(context.stretched(2.8e-9), QUICK_SLEW, data_level)
        waves[cell.clear].add(edge, slew, active)
        benches += bench.instance(cell, index, waves, {pin: load for pin in cell.outputs}, context.thresholds, vdd,
                                  integrate=[f"vvdd_{index}"])
        clear_edge = RISE if active else FALL
        for pin in cell.outputs:
            out_edge = RISE if cell.output_after(pin, 0) else FALL
            names = [f"d_{pin}_{index}", f"t_{pin}_{index}", f"v_{pin}_{index}"]
            measures += [bench.delay(names[0], bench.node(cell.clear, index), clear_edge, bench.node(pin, index), out_edge,
                                     edge - ramp, context.thresholds, vdd),
                         bench.transition(names[1], bench.node(pin, index), out_edge, edge - ramp, context.thresholds, vdd),
                         bench.voltage_at(names[2], bench.node(pin, index), end - 0.05e-9)]
            needs += names
        names = [f"a_{index}", f"b_{index}", f"i_{index}"]
        measures += [bench.charge_at(names[0], f"vvdd_{index}", edge - ramp / 2 - 0.05e-9),
                     bench.charge_at(names[1], f"vvdd_{index}", end - 0.05e-9),
                     bench.current_at(names[2], f"vvdd_{index}", end - 0.05e-9)]
        needs += names
    return (f"clear slew {slew:.6g} s", benches, measures, needs, end, (end - edge) / 20)


def corner_points(context):
    """Points of each corner run: both corner loads, every side state."""
    return [(load, side) for load in corner_indices(context.loads) for side in range(len(SIDES))]


def corner_indices(axis):
    return sorted({0, len(axis) - 1})


def inner_points(context, sides):
    return [(load, side) for load in range(len(context.loads)) for side in sides]


def decks(context):
    """The grid corners with every side state; the rest of the grid waits for slowest_sides."""
    if not context.cell.clear:
        return []
    if context.kit.start != "op":
        raise ConfigError(f"cell {context.cell.name}: clear arcs of a kit whose benches start by .ic are not built yet")
    return context.batches("clear-corners", [run(context, slew, corner_points(context)) for slew in corner_indices(context.slews)])


def inner_decks(context, sides):
    return context.batches("clear", [run(context, slew, inner_points(context, sides)) for slew in range(len(context.slews))])


def measured(context, result, slew_index, points):
    """{(load index, side index): {output: [delay, transition, energy]}} of one run, each output checked."""
    cell, vdd = context.cell, context.vdd
    ramp, edge, end = timeline(context, context.slews[slew_index])
    window = end - edge + ramp / 2
    found = {}
    for index, (load_index, side_index) in enumerate(points):
        load = context.loads[load_index]
        entry = {}
        for pin in cell.outputs:
            level = value(result, f"v_{pin}_{index}") / vdd
            if abs(level - cell.output_after(pin, 0)) > 0.02:
                raise MeasureError(f"{result.name}: {pin} is at {level:.3f} of the supply after the clear edge, instance {index}")
            entry[pin] = [value(result, f"d_{pin}_{index}"), value(result, f"t_{pin}_{index}") / context.thresholds.derate]
        energy = -vdd * bench.window_charge(result, f"a_{index}", f"b_{index}", f"i_{index}", window)
        energy -= len(cell.outputs) * 0.5 * load * vdd ** 2
        for pin in cell.outputs:
            entry[pin].append(energy / len(cell.outputs))
        found[load_index, side_index] = entry
    return found


def slowest_sides(context, results):
    """Side states that are the slowest at some grid corner on some output."""
    chosen = set()
    for slew_index, result in zip(corner_indices(context.slews), results, strict=True):
        found = measured(context, result, slew_index, corner_points(context))
        for load_index in corner_indices(context.loads):
            for pin in context.cell.outputs:
                delays = [found[load_index, side][pin][0] for side in range(len(SIDES))]
                chosen.add(int(np.argmax(delays)))
    return sorted(chosen)


def parse(context, corner_results, inner_results, sides):
    """{output: {"cell_rise" or "cell_fall", "..._transition", "..._power", "side"}} of the slowest side state at each point.

    The grid corners take the slowest of every side state; the other points the slowest of sides."""
    cell = context.cell
    shape = (len(context.slews), len(context.loads))
    tables = {}
    for pin in cell.outputs:
        edge = "rise" if cell.output_after(pin, 0) else "fall"
        tables[pin] = {f"cell_{edge}": np.zeros(shape), f"{edge}_transition": np.zeros(shape), f"{edge}_power": np.zeros(shape),
                       "side": np.zeros(shape, dtype=int)}
    everything = {}
    for slew_index, result in zip(range(len(context.slews)), inner_results, strict=True):
        for point, entry in measured(context, result, slew_index, inner_points(context, sides)).items():
            everything[(slew_index, *point)] = entry
    for slew_index, result in zip(corner_indices(context.slews), corner_results, strict=True):
        for point, entry in measured(context, result, slew_index, corner_points(context)).items():
            everything[(slew_index, *point)] = entry
    for slew_index in range(len(context.slews)):
        for load_index in range(len(context.loads)):
            candidates = {side: entry for (slew, load, side), entry in everything.items() if (slew, load) == (slew_index, load_index)}
            for pin in cell.outputs:
                edge = "rise" if cell.output_after(pin, 0) else "fall"
                side = max(candidates, key=lambda key: candidates[key][pin][0])
                delay, transition, energy = candidates[side][pin]
                tables[pin][f"cell_{edge}"][slew_index, load_index] = delay
                tables[pin][f"{edge}_transition"][slew_index, load_index] = transition
                tables[pin][f"{edge}_power"][slew_index, load_index] = energy
                tables[pin]["side"][slew_index, load_index] = side
    return tables
