# Simulator options against a run at reltol 1e-5
#
# Setup and hold are searched again at three points of each table with the tighter option and compared with
# the written Liberty. The other benches are run at one input slew with both options and compared table by
# table, so that the error the options leave in each table kind is printed with every build.

import dataclasses

import numpy as np
import pytest

from afterbuild import ADAPTED, ROOT, context, table, written_cell
from overt import pool
from overt.errors import SpiceError
from overt.measure import constraints, nldm, pins, reset, unfold

SLEW = 3  # the middle of the kits' seven slews

def tightened(own):
    """The context with the benches' reltol taken from 1e-3 to 1e-5, and every other option kept."""
    options = own.options.replace("reltol=1e-3", "reltol=1e-5")
    assert options != own.options
    return dataclasses.replace(own, options=options)


# largest error each table kind may carry, a fifth of what signoff allows a delay or slew (5 % or 2 ps)
DELAY_PS, DELAY_SHARE = 0.4, 0.01
# energy and capacitance, a fifth of the factor of 1.35 that signoff allows them
ENERGY_SHARE = 0.07


def written_constraints(own):
    """{(kind, edge): array over (clock slew, data slew)} in seconds, from the per-cell Liberty that make wrote."""
    pin = next(group for group in written_cell(own).get_groups("pin") if group.args[0] == own.cell.data[0])
    found = {}
    for timing in pin.get_groups("timing"):
        kind = str(timing["timing_type"]).strip('"').split("_")[0]
        for edge, word in ((1, "rise"), (0, "fall")):
            found[kind, edge] = table(timing.get_groups(f"{word}_constraint")[0]) * own.header.time_scale
    return found


@pytest.mark.parametrize("kit", list(ADAPTED))
def test_setup_and_hold_within_the_resolution(kit):
    own = context(kit)
    tight = tightened(own)
    diagonal = [[search for search in group if search.clock_slew == search.data_slew] for group in constraints.groups(own)]
    decks = [constraints.deck(tight, number, group) for number, group in enumerate(diagonal)]
    tables, _ = constraints.parse(tight, pool.run(decks, ROOT / "build", jobs=len(decks), progress=print), diagonal)
    written = written_constraints(own)
    resolution = max(constraints.RESOLUTION, constraints.option_error(kit))
    worst = 0.0
    for (pin, kind, edge), searched in tables.items():
        for point in range(len(own.constraint_slews)):
            moved = written[kind, edge][point, point] - searched[point, point]
            worst = max(worst, abs(moved))
            print(f"{kit} {kind} {'rise' if edge else 'fall'} at slews {point},{point}: written "
                  f"{written[kind, edge][point, point] * 1e12:.2f} ps, reltol 1e-5 {searched[point, point] * 1e12:.2f} ps")
            assert abs(moved) <= resolution
    print(f"{kit}: largest move {worst * 1e12:.2f} ps against a stated resolution of {resolution * 1e12:.2f} ps")


def compare(kind, base, tight, delay):
    """Largest difference of two tables, checked against the bound of its kind; printed either way."""
    if delay:
        moved = np.abs(base - tight)
        allowed = np.maximum(DELAY_PS * 1e-12, DELAY_SHARE * np.abs(tight))
        print(f"  {kind}: largest move {moved.max() * 1e12:.3f} ps ({(moved / np.abs(tight)).max() * 100:.3f} %)")
    else:
        moved = np.abs(base - tight) / np.abs(tight)
        allowed = ENERGY_SHARE
        print(f"  {kind}: largest move {moved.max() * 100:.3f} %")
    return bool(np.all(moved <= allowed))


# A listed miss (signoff/pending, overt:check:asap7-bench-options): the ASAP7 benches find no operating point
# at reltol 1e-4 or tighter, so their tables cannot be run again at reltol 1e-5
BENCH_KITS = [kit if kit != "asap7" else pytest.param(kit, marks=pytest.mark.xfail(
    strict=True, raises=SpiceError, reason="the ASAP7 benches find no operating point at reltol 1e-5")) for kit in ADAPTED]


@pytest.mark.parametrize("kit", BENCH_KITS)
def test_bench_tables_at_reltol_1e_5(kit):
    whole = context(kit)
    own = dataclasses.replace(whole, slews=[whole.slews[SLEW]])
    tight = tightened(own)
    steps = {"clock-to-q": nldm.decks, "pins": pins.decks}
    if own.cell.clear:
        steps["clear"] = lambda found: reset.inner_decks(found, list(range(len(reset.SIDES))))
    held = []
    for step, builder in steps.items():
        decks = {name: builder(found) for name, found in (("base", own), ("tight", tight))}
        results = pool.run(decks["base"] + decks["tight"], ROOT / "build", jobs=2, progress=print)
        base = unfold(results[: len(decks["base"])], decks["base"])
        finer = unfold(results[len(decks["base"]):], decks["tight"])
        print(f"{kit} {step} at slew {own.slews[0] * 1e12:.4g} ps")
        if step == "clock-to-q":
            first, second = nldm.parse(own, base), nldm.parse(tight, finer)
            for pin in own.cell.outputs:
                for kind, values in first[pin].items():
                    held.append(compare(f"{pin} {kind}", values, second[pin][kind], delay="power" not in kind))
        elif step == "clear":
            points = reset.inner_points(own, list(range(len(reset.SIDES))))
            first, second = (reset.measured(found, results[0], 0, points) for found, results in ((own, base), (tight, finer)))
            for pin in own.cell.outputs:
                for number, kind in enumerate(("delay", "transition", "energy")):
                    values, tighter = (np.array([entry[point][pin][number] for point in points]) for entry in (first, second))
                    held.append(compare(f"{pin} clear {kind}", values, tighter, delay=kind != "energy"))
        else:
            first, second = pins.parse(own, base), pins.parse(tight, finer)
            for pin, entry in first.items():
                for key in ("rise_capacitance", "fall_capacitance"):
                    held.append(compare(f"{pin} {key}", np.array(entry[key]), np.array(second[pin][key]), delay=False))
                for (condition, rises, falls), (_, tight_rises, tight_falls) in zip(entry["energy"], second[pin]["energy"]):
                    held.append(compare(f"{pin} energy when {condition or 'any'}", np.concatenate([rises, falls]),
                                        np.concatenate([tight_rises, tight_falls]), delay=False))
    assert all(held)
