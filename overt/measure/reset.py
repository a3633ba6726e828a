# Clear to output delay

import itertools

import numpy as np

from .. import bench
from ..bench import FALL, RISE, Wave
from ..errors import MeasureError
from ..pool import value
from . import QUICK_SLEW, SETTLE

SIDES = list(itertools.product((0, 1), repeat=2))  # clock and data levels while the clear edge comes


def timeline(context, slew):
    ramp = context.thresholds.longest_ramp(slew)
    edge = 4.5e-9 + ramp / 2
    end = edge + ramp / 2 + SETTLE
    return ramp, edge, end


def decks(context):
    cell, vdd, found = context.cell, context.vdd, []
    if not cell.clear:
        return found
    active = cell.clear_active
    for slew_index, slew in enumerate(context.slews):
        ramp, edge, end = timeline(context, slew)
        benches, measures, needs = [], [], []
        for load_index, load in enumerate(context.loads):
            for side_index, (clock_level, data_level) in enumerate(SIDES):
                index = load_index * len(SIDES) + side_index
                waves = {pin: Wave(cell.quiet_level(pin)) for pin in cell.inputs}
                for pin in cell.data:
                    waves[pin] = Wave(1 if pin == cell.data[0] else 0)
                waves[cell.clock].add(0.3e-9, QUICK_SLEW, 1)
                if clock_level == 0:
                    waves[cell.clock].add(1.8e-9, QUICK_SLEW, 0)
                waves[cell.data[0]].add(2.8e-9, QUICK_SLEW, data_level)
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
        found.append(context.deck(f"clear-{slew_index}", benches, measures, needs, tstop=end, tmax=(end - edge) / 20))
    return found


def parse(context, results):
    """{output: {"cell_rise" or "cell_fall", "..._transition", "..._power": array}} of the slowest side state at each point."""
    cell, vdd = context.cell, context.vdd
    shape = (len(context.slews), len(context.loads))
    tables = {}
    for pin in cell.outputs:
        edge = "rise" if cell.output_after(pin, 0) else "fall"
        tables[pin] = {f"cell_{edge}": np.zeros(shape), f"{edge}_transition": np.zeros(shape), f"{edge}_power": np.zeros(shape),
                       "side": np.zeros(shape, dtype=int)}
    for slew_index, result in enumerate(results):
        ramp, edge_at, end = timeline(context, context.slews[slew_index])
        for load_index, load in enumerate(context.loads):
            indices = [load_index * len(SIDES) + side for side in range(len(SIDES))]
            for index in indices:
                for pin in cell.outputs:
                    level = value(result, f"v_{pin}_{index}") / vdd
                    if abs(level - cell.output_after(pin, 0)) > 0.02:
                        raise MeasureError(f"{result.name}: {pin} is at {level:.3f} of the supply after the clear edge, instance {index}")
            for pin in cell.outputs:
                edge = "rise" if cell.output_after(pin, 0) else "fall"
                delays = [value(result, f"d_{pin}_{index}") for index in indices]
                slowest = indices[int(np.argmax(delays))]
                window = end - edge_at + ramp / 2
                energy = -vdd * bench.window_charge(result, f"a_{slowest}", f"b_{slowest}", f"i_{slowest}", window)
                energy -= len(cell.outputs) * 0.5 * load * vdd ** 2
                tables[pin][f"cell_{edge}"][slew_index, load_index] = max(delays)
                tables[pin][f"{edge}_transition"][slew_index, load_index] = value(result, f"t_{pin}_{slowest}") / context.thresholds.derate
                tables[pin][f"{edge}_power"][slew_index, load_index] = energy / len(cell.outputs)
                tables[pin]["side"][slew_index, load_index] = slowest - load_index * len(SIDES)
    return tables
