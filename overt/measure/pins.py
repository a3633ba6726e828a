# Pin capacitance, input energy and leakage

import itertools

import numpy as np

from .. import bench, startup
from ..bench import FALL, RISE, Wave
from ..errors import MeasureError
from ..pool import value
from . import QUICK_SLEW

# Leakage bench timing and options
#
# ngspice puts gmin across every junction, and its default of 1e-12 S adds about 44 pW to the 15 pW of
# sky130's dfxtp_1 at 25 C. The bench runs at 1e-16 S, where that share is under 0.01 pW. Without gmin the
# floating nodes of the clocked stacks settle over hundreds of microseconds, so the run lasts 1 ms and its
# steps grow with it.
LEAKAGE_END = 1e-3
LEAKAGE_EARLY = 0.75e-3
LEAKAGE_OPTIONS = "klu method=gear reltol=1e-4 gmin=1e-16"
LEAKAGE_START_CHECK = 0.15e-9


def when(cell, levels):
    """Liberty condition of pin levels, inputs first, then the stored value as the first output that carries it,
    or as the first output where none does."""
    words = [pin if levels[pin] else f"!{pin}" for pin in cell.inputs if pin in levels]
    if "stored" in levels:
        pin = cell.observed()
        words.append(pin if cell.output_after(pin, levels["stored"]) else f"!{pin}")
    return "&".join(words)


def states(cell):
    """(pin toggled, levels of the others, first edge) for every input energy table; no output moves in any."""
    found = []
    clear = {cell.clear: 1 - cell.clear_active} if cell.clear else {}
    for level in (0, 1):
        found.append((cell.clock, {**{pin: level for pin in cell.data}, **clear, "stored": level}, RISE))
    # a data pin toggles in each side state under which it decides the stored value, such as SCD with SCE high
    for pin in cell.data:
        for side, _ in cell.sides(pin):
            for level in (0, 1):
                found.append((pin, {cell.clock: level, **side, **clear}, RISE))
    if cell.clear:
        edge = FALL if cell.clear_active == 0 else RISE
        found.append((cell.clear, {cell.clock: 0, **{pin: 0 for pin in cell.data}, "stored": 0}, edge))
    return found


def setting(cell, levels, toggled, first_edge, slew, times, pace=1.0):
    """Waves that store a value, set the other pins and then toggle one pin twice; pace stretches the set-up's times."""
    start, rise_at, fall_at = times
    stored = levels.get("stored", 0)
    waves = {pin: Wave(cell.quiet_level(pin)) for pin in cell.inputs}
    for pin in cell.data:
        waves[pin] = Wave(stored if pin == cell.data[0] else 0)
    waves[cell.clock].add(start, QUICK_SLEW, 1)
    if levels.get(cell.clock, 0) == 0 or toggled == cell.clock:
        waves[cell.clock].add(start + 1.5e-9 * pace, QUICK_SLEW, 0)
    for pin in cell.data:
        if pin != toggled:
            waves[pin].add(start + 2.0e-9 * pace, QUICK_SLEW, levels.get(pin, 0))
        else:
            waves[pin].add(start + 2.0e-9 * pace, QUICK_SLEW, 1 - first_edge)
    if cell.clear and cell.clear != toggled:
        waves[cell.clear].add(start + 2.5e-9 * pace, QUICK_SLEW, levels.get(cell.clear, 1 - cell.clear_active))
    waves[toggled].add(rise_at, slew, first_edge).add(fall_at, slew, 1 - first_edge)
    return waves


def timeline(context, slew):
    ramp = context.thresholds.longest_ramp(slew)
    start = context.stretched(0.3e-9)
    first = start + context.stretched(3.5e-9) + ramp
    second = first + ramp + context.stretched(4e-9)
    end = second + ramp + context.stretched(4e-9)
    return ramp, (start, first, second), end


def decks(context):
    """One run per input slew, so that the edges of its benches line up."""
    cell, vdd, found = context.cell, context.vdd, []
    for slew_index, slew in enumerate(context.slews):
        ramp, times, end = timeline(context, slew)
        benches, measures, needs = [], [], []
        for index, (toggled, levels, first_edge) in enumerate(states(cell)):
            waves = setting(cell, levels, toggled, first_edge, slew, times, context.pace)
            supply, driver = f"vvdd_{index}", f"v{bench.node(toggled, index)}"
            benches += bench.instance(cell, index, waves, {pin: context.loads[0] for pin in cell.outputs}, context.thresholds, vdd,
                                      integrate=[supply, driver])
            benches += startup.initial(context, index, levels.get("stored", 0))
            measures += startup.checks(context, index, levels.get("stored", 0), times[0] / 2, bench.node)
            windows = [(times[1] - ramp / 2, times[2] - ramp / 2), (times[2] - ramp / 2, end)]
            for number, (begin, stop) in enumerate(windows, 1):
                begin, stop = begin - 0.05e-9, stop - 0.05e-9
                names = [f"a{number}_{index}", f"b{number}_{index}", f"i{number}_{index}",
                         f"c{number}_{index}", f"d{number}_{index}", f"j{number}_{index}"]
                measures += [bench.charge_at(names[0], supply, begin), bench.charge_at(names[1], supply, stop),
                             bench.current_at(names[2], supply, stop),
                             bench.charge_at(names[3], driver, begin), bench.charge_at(names[4], driver, stop),
                             bench.current_at(names[5], driver, stop)]
                needs += names
            for pin in cell.outputs:
                for kind in ("min", "max"):
                    name = f"{kind}_{pin}_{index}"
                    measures.append(f"meas tran {name} {kind} v({bench.node(pin, index)}) from={times[1] - ramp:.6g} to={end:.6g}")
                    needs.append(name)
        found.append((f"input slew {slew:.6g} s", benches, measures, needs, end, (end - times[1]) / 40))
    return context.batches("pins", found)


def parse(context, results):
    """{pin: {"rise_capacitance", "fall_capacitance", "capacitance", "energy": [(when, rise array, fall array)]}}."""
    cell, vdd = context.cell, context.vdd
    found = {}
    for index, (toggled, levels, first_edge) in enumerate(states(cell)):
        rises, falls, charges = [], [], {RISE: [], FALL: []}
        for slew_index, result in enumerate(results):
            ramp, times, end = timeline(context, context.slews[slew_index])
            windows = [times[2] - times[1], end - times[2] + ramp / 2]
            for pin in cell.outputs:
                level = cell.output_after(pin, levels.get("stored", 0)) * vdd
                swing = max(abs(value(result, f"{kind}_{pin}_{index}") - level) for kind in ("min", "max"))
                if swing > 0.2 * vdd:
                    raise MeasureError(f"{result.name}: {pin} moved by {swing:.3g} V while {toggled} toggled; the bench must leave it still")
            for number, edge in ((1, first_edge), (2, 1 - first_edge)):
                window = windows[number - 1]
                energy = -vdd * bench.window_charge(result, f"a{number}_{index}", f"b{number}_{index}", f"i{number}_{index}", window)
                charge = -bench.window_charge(result, f"c{number}_{index}", f"d{number}_{index}", f"j{number}_{index}", window)
                (rises if edge == RISE else falls).append(energy)
                if slew_index == 0:
                    charges[edge].append(abs(charge) / vdd)
        entry = found.setdefault(toggled, {"energy": [], RISE: [], FALL: []})
        condition = when(cell, {key: level for key, level in levels.items() if key != toggled})
        entry["energy"].append((condition, np.array(rises), np.array(falls)))
        entry[RISE] += charges[RISE]
        entry[FALL] += charges[FALL]
    for pin, entry in found.items():
        entry["rise_capacitance"] = float(np.mean(entry.pop(RISE)))
        entry["fall_capacitance"] = float(np.mean(entry.pop(FALL)))
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
    return found



# Leakage

def leakage_states(cell):
    """Every level of the inputs and of the stored value that the cell can hold."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs) + 1):
        state = dict(zip(cell.inputs + ["stored"], levels))
        if cell.clear and state[cell.clear] == cell.clear_active and state["stored"] == 1:
            continue
        found.append(state)
    return found


def leakage_deck(context):
    cell, vdd = context.cell, context.vdd
    benches, measures, needs = [], [], []
    for index, state in enumerate(leakage_states(cell)):
        waves = {pin: Wave(cell.quiet_level(pin)) for pin in cell.inputs}
        for pin in cell.data:
            waves[pin] = Wave(state["stored"] if pin == cell.data[0] else 0)
        waves[cell.clock].add(context.stretched(0.3e-9), QUICK_SLEW, 1)
        if state[cell.clock] == 0:
            waves[cell.clock].add(context.stretched(1.8e-9), QUICK_SLEW, 0)
        for pin in cell.data:
            waves[pin].add(context.stretched(2.3e-9), QUICK_SLEW, state[pin])
        if cell.clear:
            waves[cell.clear].add(context.stretched(2.8e-9), QUICK_SLEW, state[cell.clear])
        benches += bench.instance(cell, index, waves, {pin: context.loads[0] for pin in cell.outputs}, context.thresholds, vdd)
        benches += startup.initial(context, index, state["stored"])
        measures += startup.checks(context, index, state["stored"], LEAKAGE_START_CHECK, bench.node)
        for source in [f"vvdd_{index}"] + [f"v{bench.node(pin, index)}" for pin in cell.inputs]:
            for name, at in ((f"a_{source}", LEAKAGE_EARLY), (f"b_{source}", LEAKAGE_END)):
                measures.append(bench.current_at(name, source, at))
                needs.append(name)
        for pin in cell.outputs:
            name = f"v_{pin}_{index}"
            measures.append(bench.voltage_at(name, bench.node(pin, index), LEAKAGE_END))
            needs.append(name)
    return context.deck("leakage", benches, measures, needs, tstop=LEAKAGE_END, tmax=LEAKAGE_END / 20,
                        options=LEAKAGE_OPTIONS)


def leakage_parse(context, result):
    """[(when, watts)] for every state."""
    cell, vdd = context.cell, context.vdd
    found = []
    for index, state in enumerate(leakage_states(cell)):
        for pin in cell.outputs:
            level = value(result, f"v_{pin}_{index}") / vdd
            if abs(level - cell.output_after(pin, state["stored"])) > 0.05:
                raise MeasureError(f"{result.name}: state {index} did not hold its value on {pin} ({level:.3f} of the supply)")
        total = 0.0
        sources = [(f"vvdd_{index}", vdd)] + [(f"v{bench.node(pin, index)}", state[pin] * vdd) for pin in cell.inputs]
        for source, volts in sources:
            early, late = value(result, f"a_{source}"), value(result, f"b_{source}")
            if volts and abs(early - late) > 0.01 * abs(late) + 1e-14:
                raise MeasureError(f"{result.name}: the current of {source} still moves at the end ({early:.4g} A, then {late:.4g} A)")
            total += -volts * late
        levels = dict(state)
        found.append((when(cell, levels), total))
    return found
