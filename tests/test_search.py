# The setup search deck, run by ngspice on a made-up cell whose push-out is known in closed form

import math
from types import SimpleNamespace

import pytest

from overt import pool
from overt.bench import Thresholds
from overt.cell import Cell
from overt.errors import MeasureError, SpiceError
from overt.measure import Context, constraints

VDD = 1.2
CLOCK_TO_Q = 200e-12
SPREAD = 0.2       # push-out is SPREAD * ln(1 + WIDTH / (offset - edge))
WIDTH = 20e-12


def made_up(edge, per_clock=0.0, per_data=0.0, start_high=False):
    """A cell whose Q rises CLOCK_TO_Q after the clock, pushed out as the data edge nears edge (plus shares of
    the clock and data ramps), and never rises closer than that. Q is a 200 ps ramp, so that with 20 ps
    steps its threshold crossing falls between time points."""
    low = VDD if start_high else 0
    text = f"""\
.subckt made_up CLK D Q VDD VSS
.param offset = {{dl == dh ? 1 : ev - dt}}
.param edge = {{{edge:.6g} + {per_clock:g} * cr + {per_data:g} * dr}}
.param crossing = {{offset > edge ? ev + {CLOCK_TO_Q:.6g} * (1 + {SPREAD:g} * ln(1 + {WIDTH:.6g} / (offset - edge))) : 1}}
bq Q VSS v = {low:g} + ({VDD:g} - {low:g}) * min(1, max(0, (time - {{crossing}}) / 200p + 0.5))
.ends
"""
    return Cell("made_up", "nokit", ["CLK", "D", "Q", "VDD", "VSS"], {"VDD"}, {"VSS"}, ["CLK", "D"], ["Q"], "CLK", ["D"],
                None, 0, {"Q": False}, None, text, "")


def context(cell):
    kit = SimpleNamespace(search_split="group", model_lines=lambda corner: [], spiceinit=lambda: "set num_threads=1\n",
                          version=lambda corner: "made-up cell", environment=lambda: {})
    corner = SimpleNamespace(kit="nokit", name="test", vdd=VDD, temp=25)
    levels = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    return Context(cell, corner, kit, None, levels, [], [1e-15], [10e-12, 100e-12, 300e-12], "")


def exact(own, search, edge, per_clock, per_data):
    """Offset at which the push-out is exactly 10 %."""
    clock = own.thresholds.ramp(own.constraint_slews[search.clock_slew], 1)
    data = own.thresholds.ramp(own.constraint_slews[search.data_slew], search.edge)
    return edge + per_clock * clock + per_data * data + WIDTH / (math.exp(constraints.PUSH_OUT / SPREAD) - 1)


def run(own, tmp_path, group):
    deck = constraints.deck(own, 0, group)
    return pool.run([deck], tmp_path, progress=print)[0]


def setup_rise(own):
    return constraints.groups(own)[0]


@pytest.mark.parametrize("shares", [(0.0, 0.0), (0.4, 0.3), (-0.3, 0.5)])
def test_every_search_lands_in_its_bracket(tmp_path, shares):
    # ramp shares that move the crossing by up to 200 ps between neighbours, so most seeds miss
    own = context(made_up(40e-12, *shares))
    group = setup_rise(own)
    tables, records = constraints.parse(own, [run(own, tmp_path, group)], [group])
    for search, record in zip(group, records):
        wanted = exact(own, search, 40e-12, *shares)
        print(f"search {search.index}: written {record['value'] * 1e12:.3f} ps, exact {wanted * 1e12:.3f} ps, "
              f"{record['steps']} transients")
        assert wanted - 1e-15 <= record["value"] <= wanted + constraints.RESOLUTION + 1e-15
    assert any(record["steps"] > 4 for record in records)


def reach(own):
    return constraints.reach(own, setup_rise(own)[0])


def test_a_crossing_just_out_of_reach_fails(tmp_path):
    # the whole group runs, so that its other searches have wider ranges than the first
    own = context(made_up(0))
    edge = reach(own) - exact(own, setup_rise(own)[0], 0, 0, 0) + 1e-12
    own = context(made_up(edge))
    group = setup_rise(own)
    print(f"crossing {exact(own, group[0], edge, 0, 0) * 1e12:.2f} ps, reach {reach(own) * 1e12:.2f} ps, "
          f"widest reach of the group {max(constraints.reach(own, search) for search in group) * 1e12:.2f} ps")
    with pytest.raises(MeasureError, match="search 0 .* edge of the offset range"):
        constraints.parse(own, [run(own, tmp_path, group)], [group])


def test_a_crossing_just_inside_reach_is_found(tmp_path):
    # the hunt doubles its step past the edge of the range, so it must stop there to find this crossing
    own = context(made_up(0))
    edge = reach(own) - exact(own, setup_rise(own)[0], 0, 0, 0) - 1e-12
    own = context(made_up(edge))
    tables, records = constraints.parse(own, [run(own, tmp_path, setup_rise(own)[:1])], [setup_rise(own)[:1]])
    wanted = exact(own, setup_rise(own)[0], edge, 0, 0)
    print(f"crossing {wanted * 1e12:.2f} ps, reach {reach(own) * 1e12:.2f} ps, written {records[0]['value'] * 1e12:.2f} ps")
    assert wanted <= records[0]["value"] <= wanted + constraints.RESOLUTION


def test_a_cell_that_starts_in_the_wrong_state_fails(tmp_path):
    own = context(made_up(40e-12, start_high=True))
    with pytest.raises(SpiceError, match="did not start in its stored state"):
        run(own, tmp_path, setup_rise(own)[:1])


def test_a_crossing_between_time_points_is_judged_on_its_interpolated_time(tmp_path):
    # with 40 ps steps a verdict read from simulated points can misplace the crossing by up to 40 ps of
    # clock-to-Q, twice the 20 ps push-out searched for; the interpolated crossing lands within the bracket
    own = context(made_up(40e-12))
    own.search_step = 40e-12
    group = setup_rise(own)[:1]
    tables, records = constraints.parse(own, [run(own, tmp_path, group)], [group])
    wanted = exact(own, group[0], 40e-12, 0, 0)
    print(f"written {records[0]['value'] * 1e12:.3f} ps, exact {wanted * 1e12:.3f} ps")
    assert wanted <= records[0]["value"] <= wanted + constraints.RESOLUTION


def test_a_search_past_its_transient_limit_fails(tmp_path, monkeypatch):
    own = context(made_up(40e-12))
    group = setup_rise(own)[:1]
    needed = constraints.parse(own, [run(own, tmp_path / "free", group)], [group])[1][0]["steps"]
    monkeypatch.setattr(constraints, "MOST_STEPS", needed)
    constraints.parse(own, [run(own, tmp_path / "enough", group)], [group])
    monkeypatch.setattr(constraints, "MOST_STEPS", needed - 1)
    print(f"the search takes {needed} transients")
    with pytest.raises(MeasureError, match=f"took {needed - 1} transients, the most a search may"):
        constraints.parse(own, [run(own, tmp_path / "short", group)], [group])
