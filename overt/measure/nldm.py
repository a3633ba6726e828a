# Clock-to-Q delay, slew and energy

import numpy as np

from .. import bench, startup
from ..bench import FALL, RISE, Wave
from ..errors import MeasureError
from ..pool import value
from . import QUICK_SLEW, SETTLE

# Time at which a bench set by .ic must still hold its stored value, before the first clock edge
START_CHECK = 0.25e-9


def timeline(context, slew, settle=None):
    """Times of the three clock edges: one that clears the stored value and two that are measured.

    settle is the time the outputs get after each edge, by default the corner's stretch of SETTLE."""
    ramp = context.thresholds.longest_ramp(slew)
    half = ramp + (settle if settle is not None else context.stretched(SETTLE))
    first = context.stretched(0.5e-9) + ramp
    return ramp, half, [first, first + 2 * half, first + 4 * half]


def run(context, slew, loads, settle=None):
    """One transient at one clock slew, an instance for each load: (label, benches, measures, needs, stop, largest step)."""
    cell = context.cell
    ramp, half, (first, rise_at, fall_at) = timeline(context, slew, settle)
    clock = Wave(0)
    for at in (first, rise_at, fall_at):
        clock.add(at, slew, 1).add(at + half, slew, 0)
    lead = context.stretched(0.5e-9)
    data = Wave(0).add(first + half + ramp / 2 + lead, QUICK_SLEW, 1).add(rise_at + half + ramp / 2 + lead, QUICK_SLEW, 0)
    benches, measures, needs = [], [], []
    for load_index, load in enumerate(loads):
        waves = {pin: cell.quiet_level(pin) for pin in cell.inputs}
        waves[cell.clock] = clock
        for pin in cell.data:
            waves[pin] = data if pin == cell.data[0] else cell.quiet_level(pin)
        benches += bench.instance(cell, load_index, waves, {pin: load for pin in cell.outputs}, context.thresholds, context.vdd,
                                  integrate=[f"vvdd_{load_index}"])
        benches += startup.initial(context, load_index, 0)
        measures += startup.checks(context, load_index, 0, START_CHECK, bench.node)
        for capture, at in enumerate((rise_at, fall_at), 1):
            stored = 1 if capture == 1 else 0
            start, stop = at - ramp / 2 - 0.05e-9, at + half - ramp / 2 - 0.05e-9
            for pin in cell.outputs:
                edge = RISE if cell.output_after(pin, stored) else FALL
                names = [f"d{capture}_{pin}_{load_index}", f"t{capture}_{pin}_{load_index}", f"v{capture}_{pin}_{load_index}"]
                measures += [
                    bench.delay(names[0], bench.node(cell.clock, load_index), RISE, bench.node(pin, load_index), edge,
                                at - ramp, context.thresholds, context.vdd),
                    bench.transition(names[1], bench.node(pin, load_index), edge, at - ramp, context.thresholds, context.vdd),
                    bench.voltage_at(names[2], bench.node(pin, load_index), stop),
                ]
                needs += names
            names = [f"a{capture}_{load_index}", f"b{capture}_{load_index}", f"i{capture}_{load_index}"]
            measures += [bench.charge_at(names[0], f"vvdd_{load_index}", start),
                         bench.charge_at(names[1], f"vvdd_{load_index}", stop),
                         bench.current_at(names[2], f"vvdd_{load_index}", stop)]
            needs += names
    return f"clock slew {slew:.6g} s", benches, measures, needs, fall_at + half, half / 20


def decks(context):
    return context.batches("clock-to-q", [run(context, slew, context.loads) for slew in context.slews])


def parse(context, results):
    """{output: {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy": array}}."""
    cell, vdd = context.cell, context.vdd
    shape = (len(context.slews), len(context.loads))
    tables = {pin: {key: np.zeros(shape) for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
              for pin in cell.outputs}
    for slew_index, result in enumerate(results):
        ramp, half, (first, rise_at, fall_at) = timeline(context, context.slews[slew_index])
        for load_index, load in enumerate(context.loads):
            for capture, at in enumerate((rise_at, fall_at), 1):
                stored = 1 if capture == 1 else 0
                window = half
                charge = bench.window_charge(result, f"a{capture}_{load_index}", f"b{capture}_{load_index}", f"i{capture}_{load_index}", window)
                energy = -vdd * charge - len(cell.outputs) * 0.5 * load * vdd ** 2
                for pin in cell.outputs:
                    edge = "rise" if cell.output_after(pin, stored) else "fall"
                    settled = value(result, f"v{capture}_{pin}_{load_index}") / vdd
                    if abs(settled - cell.output_after(pin, stored)) > 0.02:
                        raise MeasureError(f"{result.name}: {pin} is at {settled:.3f} of the supply at the end of capture {capture}, "
                                           f"load {load_index}; it has not settled")
                    tables[pin][f"cell_{edge}"][slew_index, load_index] = value(result, f"d{capture}_{pin}_{load_index}")
                    tables[pin][f"{edge}_transition"][slew_index, load_index] = (
                        value(result, f"t{capture}_{pin}_{load_index}") / context.thresholds.derate)
                    tables[pin][f"{edge}_power"][slew_index, load_index] = energy / len(cell.outputs)
    return tables
