# The clear arcs inside the grid are simulated only in the clock and data levels that were slowest at its
# corners. Here every level is simulated at two inner slews, and the level that the build recorded as slowest
# must be the slowest and give the written delay.

import pytest

from afterbuild import ROOT, context, table, written_cell
from overt import pool
from overt.measure import reset, unfold

SLEWS = (2, 4)
# The written delay has seven digits, in ns
DIGITS = 0.001e-12
# The same arcs in a bench with more instances take other time steps, which moved a clear delay by up to
# 0.018 ps against the make build of commit dbc2ec7 (with local changes). The data level moves the clear delays
# of sg13g2_dfrbp_1 by 0.056 ps or more while the clock is low, so the tolerance lies between the two and a
# delay of the wrong data level is caught there.
TOLERANCE = 0.03e-12


def written(own):
    """{output: clear delay array over (slew, load)} in seconds, from the per-cell Liberty."""
    found = {}
    for pin in written_cell(own).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == own.cell.clear:
                found[pin.args[0]] = table((timing.get_groups("cell_rise") or timing.get_groups("cell_fall"))[0]) * own.header.time_scale
    return found


def recorded(own):
    """The clear tables of reset.parse from the build's own corner and inner runs, served by the cache where the build left them."""
    corner_decks = reset.decks(own)
    corners = unfold(pool.run(corner_decks, ROOT / "build", jobs=2, progress=print), corner_decks)
    sides = reset.slowest_sides(own, corners)
    inner_decks = reset.inner_decks(own, sides)
    inner = unfold(pool.run(inner_decks, ROOT / "build", jobs=2, progress=print), inner_decks)
    return reset.parse(own, corners, inner, sides)


def level_name(side):
    clock, data = reset.SIDES[side]
    return f"clock {clock} data {data}"


@pytest.mark.parametrize("kit, name", [("ihp-sg13g2", "sg13g2_dfrbp_1"), ("sky130", "sky130_fd_sc_hd__dfrtp_4")])
def test_written_clear_delay_is_the_slowest_level(kit, name):
    own = context(kit, name)
    tables = written(own)
    parsed = recorded(own)

    # the Liberty holds the delay of the recorded level at every point
    for pin in own.cell.outputs:
        [delay] = [key for key in parsed[pin] if key.startswith("cell_")]
        difference = abs(tables[pin] - parsed[pin][delay]).max()
        print(f"{pin}: written against recorded {delay}, largest difference {difference * 1e12:.4f} ps")
        assert difference <= DIGITS

    # simulate every level at the inner slews
    every = list(range(len(reset.SIDES)))
    points = reset.inner_points(own, every)
    runs = [reset.run(own, slew, points) for slew in SLEWS]
    decks = [own.batch(f"clear-every-level-{slew}", [found]) for slew, found in zip(SLEWS, runs)]
    results = unfold(pool.run(decks, ROOT / "build", jobs=len(decks), progress=print), decks)

    # compare the recorded level with the slowest, with the next-slowest of the others and with the slowest
    # of those beyond the simulator's resolution
    gaps, ties = [], 0
    for slew, result in zip(SLEWS, results):
        measured = reset.measured(own, result, slew, points)
        for load in range(len(own.loads)):
            for pin in own.cell.outputs:
                delays = [measured[load, side][pin][0] for side in every]
                side = int(parsed[pin]["side"][slew, load])
                value = tables[pin][slew, load]
                others = [other for other in every if other != side]
                following = max(others, key=lambda other: delays[other])
                line = (f"slew {slew} load {load} {pin}: levels {', '.join(f'{delay * 1e12:.3f}' for delay in delays)} ps, "
                        f"recorded {level_name(side)}, written {value * 1e12:.3f} ps, "
                        f"margin over {level_name(following)} {(value - delays[following]) * 1e12:+.3f} ps")
                if abs(delays[side] - delays[following]) <= TOLERANCE:
                    ties += 1
                    line += ", the two within the simulator's resolution, either accepted"
                    distinct = [other for other in others if abs(delays[other] - delays[side]) > TOLERANCE]
                    if distinct:
                        following = max(distinct, key=lambda other: delays[other])
                        line += f", margin over {level_name(following)} {(value - delays[following]) * 1e12:+.3f} ps"
                    else:
                        following = None
                if following is not None:
                    gaps.append(abs(delays[side] - delays[following]))
                print(line)
                assert abs(value - delays[side]) <= TOLERANCE, f"{pin}: the written delay is not that of the recorded level"
                assert delays[side] >= max(delays) - TOLERANCE, f"{pin}: the recorded level is not the slowest"
    smallest = f"{min(gaps) * 1e12:.3f} ps" if gaps else "none"
    print(f"{ties} points with a level within {TOLERANCE * 1e12:.3f} ps of the recorded one, "
          f"smallest gap to a level beyond that {smallest}")
