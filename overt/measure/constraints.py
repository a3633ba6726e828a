# Setup and hold by bisection

import math
from dataclasses import dataclass

import numpy as np

from .. import bench
from ..bench import FALL, RISE, Wave
from ..errors import MeasureError
from ..pool import value
from . import QUICK_SLEW

RESOLUTION = 1e-12
PUSH_OUT = 0.10
MARGIN = 1e-9


@dataclass(frozen=True)
class Search:
    index: int
    pin: str
    kind: str          # setup or hold
    edge: int          # data edge, RISE or FALL
    clock_slew: int    # index into constraint_slews
    data_slew: int

    @property
    def stored_before(self):
        """Value stored by the first capture, opposite to what the measured capture leaves."""
        captured = self.edge if self.kind == "setup" else 1 - self.edge
        return 1 - captured

    @property
    def captured(self):
        return 1 - self.stored_before


def searches(context):
    found = []
    for pin in context.cell.data:
        for kind in ("setup", "hold"):
            for edge in (RISE, FALL):
                for clock_slew in range(len(context.constraint_slews)):
                    for data_slew in range(len(context.constraint_slews)):
                        found.append(Search(len(found), pin, kind, edge, clock_slew, data_slew))
    return found


def plan(context):
    """Times shared by every search of the deck: (first clock, event clock, end, widest bracket)."""
    slews = context.constraint_slews
    widest = max(context.thresholds.ramp(slew, edge) for slew in slews for edge in (RISE, FALL))
    reach = widest + MARGIN
    first = 0.3e-9
    event = first + 2.5e-9 + reach + widest
    end = event + reach + widest + 3e-9
    return first, event, end, reach


def bracket(context, search):
    """(failing, passing) offsets: data well after or well before the clock edge."""
    clock = context.thresholds.ramp(context.constraint_slews[search.clock_slew], RISE)
    data = context.thresholds.ramp(context.constraint_slews[search.data_slew], search.edge)
    reach = clock / 2 + data / 2 + MARGIN
    return -reach, reach


def steps(context, found):
    widest = max(high - low for low, high in (bracket(context, search) for search in found))
    return math.ceil(math.log2(widest / RESOLUTION))


def observed(cell):
    """The output whose push-out is judged: the first that carries the stored value itself."""
    return next((pin for pin in cell.outputs if not cell.inverted[pin]), cell.outputs[0])


def deck(context):
    cell, vdd, found = context.cell, context.vdd, searches(context)
    first, event, end, _ = plan(context)
    load = context.loads[0]
    output = observed(cell)
    parameters, benches, setup, reference, to_low, low_check, to_middle, update, report = ([] for _ in range(9))
    crossing = {edge: context.thresholds.output_level(edge) * vdd for edge in (RISE, FALL)}
    for search in found:
        k = search.index
        clock_slew = context.constraint_slews[search.clock_slew]
        data_slew = context.constraint_slews[search.data_slew]
        low, high = bracket(context, search)
        parameters.append(f".param off_{k}={high:.6g}")

        # clock: a quick capture of the first value, then the measured edge
        clock = Wave(0).add(first, QUICK_SLEW, 1).add(first + 1.5e-9, QUICK_SLEW, 0).add(event, clock_slew, 1)
        before = search.stored_before
        data_edge = context.thresholds.ramp(data_slew, search.edge)
        at = f"{event:.6g}-off_{k}" if search.kind == "setup" else f"{event:.6g}+off_{k}"
        start_level, end_level = (1 - search.edge) * vdd, search.edge * vdd
        crossing_share = context.thresholds.input_level(search.edge)
        lead = crossing_share if search.edge == RISE else 1 - crossing_share
        points = [f"0 {before * vdd:.6g}"]
        if search.kind == "hold":
            # move D to the value the measured edge will capture, long before it
            pre = first + 2.0e-9
            quick = context.thresholds.ramp(QUICK_SLEW, 1 - search.edge)
            points += [f"{pre:.6g} {before * vdd:.6g}", f"{pre + quick:.6g} {start_level:.6g}"]
        points += [f"{{{at}-{lead * data_edge:.6g}}} {start_level:.6g}", f"{{{at}+{(1 - lead) * data_edge:.6g}}} {end_level:.6g}"]
        waves = {pin: cell.quiet_level(pin) for pin in cell.inputs}
        waves[cell.clock] = clock
        benches += bench.instance(cell, k, {p: w for p, w in waves.items() if p != search.pin}, {pin: load for pin in cell.outputs},
                                  context.thresholds, vdd)
        benches.append(f"v{bench.node(search.pin, k)} {bench.node(search.pin, k)} 0 pwl({' '.join(points)})")

        target = cell.output_after(output, search.captured)
        q = bench.node(output, k)
        setup += [f"let low_{k} = {low:.6g}", f"let high_{k} = {high:.6g}", f"let middle_{k} = 0", f"let reference_{k} = 0",
                  f"let check_{k} = 0", f"let held_{k} = 0", f"let failed_{k} = 0"]
        reference += [
            bench.delay(f"cq_{k}", bench.node(cell.clock, k), RISE, q, RISE if target else FALL, event - 1e-9, context.thresholds, vdd),
            f"let reference_{k} = cq_{k}",
            f"let check_{k} = {event:.6g} + {1 + PUSH_OUT:g} * cq_{k}",
        ]
        extreme = "min" if target else "max"
        compare = "gt" if target else "lt"
        settled = f"(e_{k} gt {0.9 * vdd:.6g})" if target else f"(e_{k} lt {0.1 * vdd:.6g})"

        def verdict(into):
            return [f"meas tran x_{k} {extreme} v({q}) from=$&check_{k} to={end - 1e-11:.6g}",
                    f"meas tran e_{k} find v({q}) at={end - 1e-11:.6g}",
                    f"let {into} = (x_{k} {compare} {crossing[RISE if target else FALL]:.6g}) and {settled}"]

        reference += verdict(f"held_{k}")
        to_low.append(f"alterparam off_{k} = $&low_{k}")
        low_check += verdict(f"failed_{k}")
        low_check.append(f"let failed_{k} = 1 - failed_{k}")
        to_middle += [f"let middle_{k} = (low_{k} + high_{k}) / 2", f"alterparam off_{k} = $&middle_{k}"]
        update += verdict(f"pass_{k}")
        update += [f"let high_{k} = pass_{k} * middle_{k} + (1 - pass_{k}) * high_{k}",
                   f"let low_{k} = pass_{k} * low_{k} + (1 - pass_{k}) * middle_{k}"]
        report.append(f"print reference_{k} held_{k} failed_{k} low_{k} high_{k}")

    count = steps(context, found)
    return context.deck("setup-hold", benches, [], template="search", tstop=end, tmax=(end - event) / 40,
                        parameters="\n".join(parameters), setup="\n".join(setup), reference="\n".join(reference),
                        to_low="\n".join(to_low), low_check="\n".join(low_check), steps=str(count),
                        to_middle="\n".join(to_middle), update="\n".join(update), report="\n".join(report),
                        needs=tuple(f"{name}_{search.index}" for search in found for name in ("reference", "held", "failed", "low", "high")))


def parse(context, result):
    """{(pin, kind, edge): array over (clock slew, data slew)}, and the search records for the report."""
    found = searches(context)
    size = len(context.constraint_slews)
    tables, records = {}, []
    for search in found:
        k = search.index
        if value(result, f"held_{k}") != 1 or value(result, f"failed_{k}") != 1:
            raise MeasureError(f"{result.name}: the bracket of search {k} ({search.pin} {search.kind} "
                               f"{'rise' if search.edge == RISE else 'fall'}) does not hold the crossing")
        low, high = value(result, f"low_{k}"), value(result, f"high_{k}")
        if not high - low <= RESOLUTION * 1.001:
            raise MeasureError(f"{result.name}: search {k} ended with a bracket of {(high - low) * 1e12:.3g} ps")
        key = (search.pin, search.kind, search.edge)
        tables.setdefault(key, np.zeros((size, size)))[search.clock_slew, search.data_slew] = high
        records.append({"pin": search.pin, "kind": search.kind, "edge": "rise" if search.edge == RISE else "fall",
                        "clock_slew": context.constraint_slews[search.clock_slew], "data_slew": context.constraint_slews[search.data_slew],
                        "value": high, "bracket": high - low, "reference_delay": value(result, f"reference_{k}")})
    return tables, records
