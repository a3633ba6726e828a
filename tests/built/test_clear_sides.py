# The clear arcs inside the grid are simulated only in the clock and data levels that were slowest at its
# corners; here every level is simulated at two inner slews and the written delay must be the slowest

import pytest

from afterbuild import ROOT, context, table, written_cell
from overt import pool
from overt.measure import reset, unfold

SLEWS = (2, 4)
TOLERANCE = 0.5e-12  # the same bench with more instances takes other time steps


def written(own):
    """{output: clear delay array over (slew, load)} in seconds, from the per-cell Liberty."""
    found = {}
    for pin in written_cell(own).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == own.cell.clear:
                found[pin.args[0]] = table((timing.get_groups("cell_rise") or timing.get_groups("cell_fall"))[0]) * own.header.time_scale
    return found


@pytest.mark.parametrize("kit, name", [("ihp-sg13g2", "sg13g2_dfrbp_1"), ("sky130", "sky130_fd_sc_hd__dfrtp_4")])
def test_written_clear_delay_is_the_slowest_level(kit, name):
    own = context(kit, name)
    every = list(range(len(reset.SIDES)))
    points = reset.inner_points(own, every)
    runs = [reset.run(own, slew, points) for slew in SLEWS]
    decks = [own.batch(f"clear-every-level-{slew}", [found]) for slew, found in zip(SLEWS, runs)]
    results = unfold(pool.run(decks, ROOT / "build", jobs=len(decks), progress=print), decks)
    tables = written(own)
    for slew, result in zip(SLEWS, results):
        measured = reset.measured(own, result, slew, points)
        for load in range(len(own.loads)):
            for pin in own.cell.outputs:
                delays = [measured[load, side][pin][0] for side in every]
                print(f"slew {slew} load {load} {pin}: levels {', '.join(f'{delay * 1e12:.2f}' for delay in delays)} ps, "
                      f"written {tables[pin][slew, load] * 1e12:.2f} ps")
                assert abs(tables[pin][slew, load] - max(delays)) <= TOLERANCE
