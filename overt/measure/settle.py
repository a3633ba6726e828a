# Settling time at the corner

import math

from .. import bench
from ..bench import FALL, RISE
from ..errors import MeasureError
from . import SETTLE, nldm

# The benches' fixed times hold for a cell whose outputs settle within three quarters of SETTLE after a clock edge. A slower
# corner stretches them by its pace, rounded up to a quarter so that noise in the settling time leaves the decks alone.
DESIGN_SETTLE = 0.75 * SETTLE
PACE_STEP = 0.25

# Tries of the settling run, each with GROWTH times the capture window of the one before
GROWTH = 4
MOST_TRIES = 4

# An output has settled within this share of the supply of its rail, as the benches judge it
TOLERANCE = 0.02


def windows(context):
    """Capture windows of the tries, longest last."""
    return [SETTLE * GROWTH ** number for number in range(MOST_TRIES)]


def deck(context):
    """Clock-to-Q at the slowest clock slew into the largest load, tried with ever longer capture windows."""
    cell, vdd = context.cell, context.vdd
    slew, load = max(context.slews), max(context.loads)
    runs = []
    for window in windows(context):
        label, benches, measures, _, stop, step = nldm.run(context, slew, [load], window)
        needs = [f"v{capture}_{pin}_0" for capture in (1, 2) for pin in cell.outputs]
        ramp, _, (_, rise_at, fall_at) = nldm.timeline(context, slew, window)
        for capture, at in enumerate((rise_at, fall_at), 1):
            stored = 1 if capture == 1 else 0
            for pin in cell.outputs:
                edge = RISE if cell.output_after(pin, stored) else FALL
                level = (1 - TOLERANCE if edge == RISE else TOLERANCE) * vdd
                measures.append(f"meas tran s{capture}_{pin}_0 trig v({bench.node(cell.clock, 0)}) "
                                f"val={context.thresholds.input_level(RISE) * vdd:.6g} td={at - ramp:.6g} rise=1 "
                                f"targ v({bench.node(pin, 0)}) val={level:.6g} td={at - ramp:.6g} {bench.edge_word(edge)}=1")
        runs.append((f"capture window {window:.6g} s", benches, measures, needs, stop, step))
    return context.batch("settle", runs, until=lambda number: until(context, number))


def until(context, number):
    """Control lines that set done once every output of run number has settled at the end of both captures."""
    cell, vdd = context.cell, context.vdd
    lines = ["setplot const", "let settled = 1"]
    for capture in (1, 2):
        stored = 1 if capture == 1 else 0
        for pin in cell.outputs:
            level = cell.output_after(pin, stored) * vdd
            lines += [f"if abs(tran1.v{capture}_{pin}_0_r{number} - {level:.6g}) gt {TOLERANCE * vdd:.6g}",
                      "let settled = 0", "end"]
    return lines + ["if settled = 1", "let done = 1", "end"]


def parse(context, result):
    """(settling time, pace): the longest time from the clock's input threshold to an output within TOLERANCE of its rail,
    in the first try whose outputs all settled, and the stretch of the benches' fixed times that it asks for."""
    cell, vdd = context.cell, context.vdd
    for number, window in enumerate(windows(context)):
        finals = {}
        for capture in (1, 2):
            stored = 1 if capture == 1 else 0
            for pin in cell.outputs:
                found = result.values.get(f"v{capture}_{pin}_0_r{number}".lower())
                if not found:
                    raise MeasureError(f"{result.name}: try {number + 1} ran no transient, yet the try before had not settled")
                finals[capture, pin] = abs(found[-1] - cell.output_after(pin, stored) * vdd) / vdd
        if any(math.isnan(share) or share > TOLERANCE for share in finals.values()):
            continue
        times = []
        for capture, pin in finals:
            found = result.values.get(f"s{capture}_{pin}_0_r{number}".lower())
            if not found or not math.isfinite(found[-1]):
                raise MeasureError(f"{result.name}: {pin} ended within {TOLERANCE * 100:g} % of its rail in capture {capture}, "
                                   "but its crossing of that level was not found")
            times.append(found[-1])
        settle = max(times)
        return settle, pace(settle)
    longest = windows(context)[-1]
    raise MeasureError(f"{result.name}: the outputs had not settled within {TOLERANCE * 100:g} % of their rails {longest * 1e9:.6g} ns "
                       f"after the clock edge in {MOST_TRIES} tries, so no bench can time this corner")


def pace(settle):
    """Stretch of the benches' fixed times for a settling time, at least 1."""
    if not math.isfinite(settle) or settle <= 0:
        raise MeasureError(f"settling time {settle:.6g} s is not a positive time")
    return max(1.0, math.ceil(settle / DESIGN_SETTLE / PACE_STEP) * PACE_STEP)
