# The setup and hold search deck, run by ngspice on a made-up cell whose push-out is known in closed form

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from overt import bench, pool
from overt.bench import FALL, RISE, Thresholds, Wave
from overt.cell import Cell
from overt.errors import MeasureError, SpiceError
from overt.kits.liberty_header import read_cell, read_header
from overt.measure import Context, constraints

VDD = 1.2
CLOCK_TO_Q = 200e-12
SPREAD = 0.2       # push-out is SPREAD * ln(1 + WIDTH / (offset - edge))
WIDTH = 20e-12


def made_up(edge, per_clock=0.0, per_data=0.0, start_high=False, hold=False):
    """A cell whose Q rises CLOCK_TO_Q after the clock, pushed out as the data edge nears edge (plus shares of
    the clock and data ramps), and never rises closer than that. Q is a 200 ps ramp, so that with 20 ps
    steps its threshold crossing falls between time points.

    The offset is the time from the data edge to the clock edge, or with hold set, from the clock edge to the
    data edge, so that a hold search passes only where the data changes late enough after the clock."""
    low = VDD if start_high else 0
    offset = "dt - ev" if hold else "ev - dt"
    text = f"""\
.subckt made_up CLK D Q VDD VSS
.param offset = {{dl == dh ? 1 : {offset}}}
.param edge = {{{edge:.6g} + {per_clock:g} * cr + {per_data:g} * dr}}
.param crossing = {{offset > edge ? ev + {CLOCK_TO_Q:.6g} * (1 + {SPREAD:g} * ln(1 + {WIDTH:.6g} / (offset - edge))) : 1}}
bq Q VSS v = {low:g} + ({VDD:g} - {low:g}) * min(1, max(0, (time - {{crossing}}) / 200p + 0.5))
.ends
"""
    return Cell("made_up", "nokit", ["CLK", "D", "Q", "VDD", "VSS"], {"VDD"}, {"VSS"}, ["CLK", "D"], ["Q"], "CLK", ["D"],
                None, 0, {"Q": False}, None, text, "")


def context(cell, levels=Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0), start="op"):
    kit = SimpleNamespace(search_split="group", start=start, model_lines=lambda corner: [], spiceinit=lambda: "set num_threads=1\n",
                          version=lambda corner: "made-up cell", environment=lambda: {})
    corner = SimpleNamespace(kit="nokit", name="test", vdd=VDD, temp=25)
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


def hold_fall(own):
    """The hold group of a falling data edge, whose old high level is captured, so that Q rises."""
    return next(group for group in constraints.groups(own) if group[0].kind == "hold" and group[0].edge == FALL)


@pytest.mark.parametrize("start", ["op", "ic"])
@pytest.mark.parametrize("shares", [(0.0, 0.0), (0.4, 0.3), (-0.3, 0.5)])
def test_every_search_lands_in_its_bracket(tmp_path, shares, start):
    # ramp shares that move the crossing by up to 200 ps between neighbours, so most seeds miss; a kit that
    # starts by .ic prepares each search from the state the preparation before left
    own = context(made_up(40e-12, *shares), start=start)
    group = setup_rise(own)
    tables, records = constraints.parse(own, [run(own, tmp_path, group)], [group])
    for search, record in zip(group, records):
        wanted = exact(own, search, 40e-12, *shares)
        print(f"search {search.index}: written {record['value'] * 1e12:.3f} ps, exact {wanted * 1e12:.3f} ps, "
              f"{record['steps']} transients")
        assert wanted - 1e-15 <= record["value"] <= wanted + constraints.RESOLUTION + 1e-15
    assert any(record["steps"] > 4 for record in records)


@pytest.mark.parametrize("edge, shares", [(40e-12, (0.0, 0.0)), (-300e-12, (0.3, 0.2))],
                         ids=["data after the clock", "data before the clock"])
def test_every_hold_search_lands_in_its_bracket(tmp_path, edge, shares):
    # A hold search that placed the data edge before the clock by its offset, as setup does, would meet no
    # crossing on its passing side and stop at the edge of its offset range.
    own = context(made_up(edge, *shares, hold=True))
    group = hold_fall(own)
    assert [search.captured for search in group] == [1] * len(group)
    tables, records = constraints.parse(own, [run(own, tmp_path, group)], [group])
    for search, record in zip(group, records):
        wanted = exact(own, search, edge, *shares)
        print(f"hold search {search.index}: written {record['value'] * 1e12:.3f} ps, exact {wanted * 1e12:.3f} ps, "
              f"{record['steps']} transients")
        assert record["kind"] == "hold"
        assert wanted - 0.001e-12 <= record["value"] <= wanted + constraints.RESOLUTION + 0.001e-12

    # check the table against the last search, at the largest clock and data slews
    last = exact(own, group[-1], edge, *shares)
    point = group[-1].clock_slew, group[-1].data_slew
    print(f"table {tables['D', 'hold', FALL][point] * 1e12:.3f} ps at slews {point}, exact {last * 1e12:.3f} ps")
    assert last - 0.001e-12 <= tables["D", "hold", FALL][point] <= last + constraints.RESOLUTION + 0.001e-12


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


# Scan flip-flop: the select pin in both of its side states

def scan_made_up(early_side, late_side):
    """A scan flip-flop whose Q goes to (SCE ? SCD : D), with SCE taken at the level its edge brings and D and SCD
    read from their pins. Its push-out follows that of made_up, with the edge at early_side while D is low
    and at late_side while D is high."""
    text = f"""\
.subckt scan_made_up CLK D SCD SCE Q VDD VSS
.param offset = {{dl == dh ? 1 : ev - dt}}
bq Q VSS v = {VDD:g} * ((1 - target()) + (2 * target() - 1) * min(1, max(0, (time - crossing()) / 200p + 0.5)))
.func target() {{dh > {VDD / 2:g} ? (v(SCD) > {VDD / 2:g} ? 1 : 0) : (v(D) > {VDD / 2:g} ? 1 : 0)}}
.func edge() {{v(D) > {VDD / 2:g} ? {late_side:.6g} : {early_side:.6g}}}
.func crossing() {{offset > edge() ? ev + {CLOCK_TO_Q:.6g} * (1 + {SPREAD:g} * ln(1 + {WIDTH:.6g} / max(offset - edge(), 1e-18))) : 1}}
.ends
"""
    inputs = ["CLK", "D", "SCD", "SCE"]
    return Cell("scan_made_up", "nokit", [*inputs, "Q", "VDD", "VSS"], {"VDD"}, {"VSS"}, inputs, ["Q"], "CLK",
                ["D", "SCE", "SCD"], None, 0, {"Q": False}, None, text, "", "", "(D&!SCE) | (SCD&SCE)")


@pytest.mark.parametrize("edges", [(40e-12, 90e-12), (90e-12, 40e-12)], ids=["D high later", "D low later"])
def test_scan_enable_setup_is_the_later_of_its_side_states(tmp_path, edges):
    # SCE rising stores SCD: with D low and SCD high Q rises, with D high and SCD low it falls. A deck that drove
    # the other side levels would store the other value and stop at its reference run.
    own = context(scan_made_up(*edges))
    rising = [group for group in constraints.groups(own) if group[0].pin == "SCE" and group[0].kind == "setup"
              and group[0].edge == RISE]
    assert [group[0].side for group in rising] == [0, 1] and [group[0].captured for group in rising] == [1, 0]
    results = [run(own, tmp_path / f"side_{group[0].side}", group) for group in rising]
    tables, records = constraints.parse(own, results, rising)
    for search, record in zip(rising[0] + rising[1], records):
        wanted = exact(own, search, edges[search.side], 0, 0)
        print(f"side {record['side']}: written {record['value'] * 1e12:.3f} ps, exact {wanted * 1e12:.3f} ps")
        assert wanted - 1e-15 <= record["value"] <= wanted + constraints.RESOLUTION + 1e-15
    later = exact(own, rising[0][0], max(edges), 0, 0)
    print(f"table {tables['SCE', 'setup', RISE][0, 0] * 1e12:.3f} ps, later side {later * 1e12:.3f} ps")
    assert later <= tables["SCE", "setup", RISE][0, 0] <= later + constraints.RESOLUTION


def scan_latches():
    """A scan flip-flop that stores (SCE ? SCD : D) in a master and a slave capacitor, each charged through a conductance
    while the clock is low and high. Unlike scan_made_up it holds its state, so that a search starts from the value
    its preparation stored. Each node has a leak of 1e12 ohm to give the operating point a path to ground."""
    text = f"""\
.subckt scan_latches CLK D SCD SCE Q VDD VSS
bmaster VSS master i = (v(D) + (v(SCD) - v(D)) * v(SCE) / {VDD:g} - v(master)) * (v(CLK) < {VDD / 2:g} ? 1 : 0)
cmaster master VSS 1p
rmaster master VSS 1e12
bslave VSS slave i = (v(master) - v(slave)) * (v(CLK) > {VDD / 2:g} ? 0.05 : 0)
cslave slave VSS 1p
rslave slave VSS 1e12
bq Q VSS v = v(slave)
.ends
"""
    inputs = ["CLK", "D", "SCD", "SCE"]
    return Cell("scan_latches", "nokit", [*inputs, "Q", "VDD", "VSS"], {"VDD"}, {"VSS"}, inputs, ["Q"], "CLK",
                ["D", "SCE", "SCD"], None, 0, {"Q": False}, None, text, "", "", "(D&!SCE) | (SCD&SCE)")


@pytest.mark.parametrize("start", ["op", "ic"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_select_pin_of_inverse_sense_is_prepared_in_its_sense(tmp_path, kind, start):
    # With D high and SCD low the cell stores the inverse of SCE, so the preparation drives SCE to the inverse of the
    # value it stores. Each such search meets the mirror of a direct-sense search of the other edge, and finds its value.
    own = context(scan_latches(), start=start)
    chosen = {(group[0].side, group[0].edge): group[:2] for group in constraints.groups(own)
              if group[0].pin == "SCE" and group[0].kind == kind}
    assert [search.sense for search, *_ in chosen.values()] == [True, True, False, False]
    found = {}
    for (side, edge), group in chosen.items():
        print(f"running the first two SCE {kind} searches of side {side}, {'rising' if edge == RISE else 'falling'} SCE, "
              f"which store {1 - group[0].captured} before the measured edge")
        result = run(own, tmp_path / f"side_{side}_{edge}", group)
        found[side, edge] = constraints.parse(own, [result], [group])[1]
    for edge in (RISE, FALL):
        for inverse, direct in zip(found[1, edge], found[0, 1 - edge], strict=True):
            print(f"{kind}: inverse side {inverse['value'] * 1e12:.3f} ps, direct side {direct['value'] * 1e12:.3f} ps")
            assert inverse["value"] * 1e12 == pytest.approx(direct["value"] * 1e12, abs=constraints.RESOLUTION * 1e12)


# Driver waveforms

WAVEFORMS = Path(__file__).parent / "cases/header/driver_waveform.lib"


def curved(same):
    """Thresholds of the curved test cell, its fall shape replaced by its rise shape where same is set."""
    levels = Thresholds.from_header(read_header(WAVEFORMS), read_cell(WAVEFORMS, "curved_dff"))
    return replace(levels, fall_shape=levels.rise_shape) if same else levels


def pwl_sources(text):
    """{source: (node, other node, [(time, level) words])} of the PWL sources of a deck."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(v\S+) (\S+) (\S+) pwl\((.*)\)", line)
        if match:
            words = match[4].split()
            found[match[1]] = (match[2], match[3], list(zip(words[0::2], words[1::2])))
    return found


def evaluated(points, parameters):
    """(time, volts) array of PWL words, with the parameter expressions worked out."""
    def number(word):
        return float(eval(word[1:-1], {"max": max, "floor": math.floor}, parameters)) if word.startswith("{") else float(word)
    return np.array([(number(time), number(level)) for time, level in points])


def columns(text):
    return {match[1]: [float(word) for word in match[2].split()] for match in re.finditer(r"^compose (\w+) values (.*)$", text, re.M)}


def node_volts(sources, node, parameters, times):
    """Volts of a node driven by a stack of PWL sources down to ground, at the given times."""
    total = np.zeros(len(times))
    while node != "0":
        [(plus, minus, points)] = [source for source in sources.values() if source[0] == node]
        wave = evaluated(points, parameters)
        total += np.interp(times, wave[:, 0], wave[:, 1])
        node = minus
    return total


@pytest.mark.parametrize("same", [True, False], ids=["one shape", "two shapes"])
def test_shaped_deck_drives_the_points_of_its_waves(same):
    levels = curved(same)
    own = context(made_up(40e-12), levels)
    slews = own.constraint_slews
    clock_node, data_node = bench.node("CLK", 0), bench.node("D", 0)
    for number, group in enumerate(constraints.groups(own)):
        text = constraints.deck(own, number, group).text
        sources, table = pwl_sources(text), columns(text)
        print(f"group {number}: sources {', '.join(sources)}")
        assert (len(sources) == 2) == same
        for position, search in enumerate(group):
            # take the columns at full precision, so that the rounding of the deck's six digits (up to 5e-6) does not move the points
            clock_slew = slews[search.clock_slew]
            parameters = dict(ev=1e-9, ef=2e-9, dt=1.1e-9, cr=levels.ramp(clock_slew, RISE), dr=levels.ramp(slews[search.data_slew], search.edge),
                              ld=levels.crossing_share(search.edge), dl=(1 - search.edge) * VDD, dh=search.edge * VDD)
            for column, name in (("clock_ramp", "cr"), ("data_ramp", "dr"), ("lead_share", "ld")):
                assert table[column][position] == pytest.approx(parameters[name], rel=5e-6, abs=0), column
            assert (table["data_low"][position], table["data_high"][position]) == (parameters["dl"], parameters["dh"])

            # the clock against a wave whose falling edge is as long as its rising one
            fall_slew = parameters["cr"] / levels.ramp(1, FALL)
            clock = Wave(0).add(1e-9, clock_slew, 1).add(2e-9, fall_slew, 0).points(levels, VDD)
            drawn = evaluated(sources[f"v{clock_node}"][2], parameters)
            assert drawn[:, 0] == pytest.approx([time for time, _ in clock], abs=1e-18)
            assert drawn[:, 1] == pytest.approx([volts for _, volts in clock], abs=1e-6)

            # the data at every point of either, because the two may differ in their points
            data = np.array(Wave(search.edge ^ 1).add(1.1e-9, slews[search.data_slew], search.edge).points(levels, VDD))
            points = [evaluated(words, parameters)[:, 0] for _, _, words in sources.values()]
            times = np.unique(np.concatenate([data[:, 0], *points]))
            assert node_volts(sources, data_node, parameters, times) == pytest.approx(np.interp(times, data[:, 0], data[:, 1]), abs=1e-7)

            # held data, as in the reference runs, stays at its level
            held = dict(parameters, dh=parameters["dl"])
            assert node_volts(sources, data_node, held, times) == pytest.approx(np.full(len(times), parameters["dl"]), abs=1e-12)
        print(f"group {number}: {len(group)} searches match the waves")


@pytest.mark.parametrize("same", [True, False], ids=["one shape", "two shapes"])
@pytest.mark.parametrize("edge", [RISE, FALL], ids=["rising data", "falling data"])
def test_shaped_sources_cross_their_thresholds_in_ngspice(tmp_path, same, edge):
    levels = curved(same)
    own = context(made_up(40e-12), levels)
    clock_slew, data_slew = 30e-12, 70e-12
    parameters = dict(ev=1e-9, ef=2e-9, dt=1.3e-9, cr=levels.ramp(clock_slew, RISE), dr=levels.ramp(data_slew, edge),
                      ld=levels.crossing_share(edge), dl=(1 - edge) * VDD, dh=edge * VDD)
    benches = [".param " + " ".join(f"{name}={number:.12g}" for name, number in parameters.items())]
    benches += constraints.shaped_sources(levels, "clk_0", "d_0", VDD)
    measures = [f"meas tran clock_at when v(clk_0)={levels.input_level(RISE) * VDD:.6g} rise=1",
                bench.transition("clock_slew", "clk_0", RISE, 0, levels, VDD),
                f"meas tran data_at when v(d_0)={levels.input_level(edge) * VDD:.6g} {bench.edge_word(edge)}=1",
                bench.transition("data_slew", "d_0", edge, 0, levels, VDD)]
    deck = own.deck(f"sources-{edge}", benches, measures, needs=["clock_at", "clock_slew", "data_at", "data_slew"],
                    tstop=1.6e-9, tmax=5e-12)
    [result] = pool.run([deck], tmp_path, progress=print)
    found = {name: pool.value(result, name) for name in ("clock_at", "clock_slew", "data_at", "data_slew")}
    print(", ".join(f"{name} {number:.7g} s" for name, number in found.items()))
    assert found["clock_at"] == pytest.approx(1e-9, abs=2e-15)
    assert found["data_at"] == pytest.approx(1.3e-9, abs=2e-15)
    assert found["clock_slew"] == pytest.approx(clock_slew * levels.derate, rel=1e-5, abs=0)
    assert found["data_slew"] == pytest.approx(data_slew * levels.derate, rel=1e-5, abs=0)


@pytest.mark.parametrize("same", [True, False], ids=["one shape", "two shapes"])
def test_shaped_searches_land_in_their_brackets(tmp_path, same):
    # the made-up cell only captures a rising data edge, so the falling sources run in the test above
    own = context(made_up(40e-12, 0.4, 0.3), curved(same))
    group = setup_rise(own)
    tables, records = constraints.parse(own, [run(own, tmp_path, group)], [group])
    for search, record in zip(group, records):
        wanted = exact(own, search, 40e-12, 0.4, 0.3)
        print(f"search {search.index}: written {record['value'] * 1e12:.3f} ps, exact {wanted * 1e12:.3f} ps")
        assert wanted - 1e-15 <= record["value"] <= wanted + constraints.RESOLUTION + 1e-15
