# The settling run that sets the pace of a corner's benches

import math
import re
from types import SimpleNamespace

import pytest

from overt import pool
from overt.bench import RISE, Thresholds
from overt.cell import Cell
from overt.errors import MeasureError
from overt.measure import QUICK_SLEW, SETTLE, Context, constraints, nldm, pins, reset, settle
from overt.pool import Result

VDD = 1.2
LOAD = 1e-12


def made_up(resistance, closing=0.5, high=1.0, low=0.0):
    """A master-slave flip-flop of ideal switches whose Q follows the slave through a resistor into the bench's load,
    so that Q settles as an RC of resistance times LOAD after the slave's switch closes. That switch closes once the
    clock passes closing of the supply, so a slower clock settles later by (closing - 0.5) of its ramp. Q ends at high
    and low of the supply in place of the rails. The master's capacitor is 1e5 times the slave's, so that sharing
    their charge moves the slave by 1e-5 of the supply."""
    text = f"""\
.subckt made_up CLK D Q VDD VSS
.model gate sw vt={VDD / 2:g} vh=0 ron=1 roff=1e15
.model late sw vt={closing * VDD:g} vh=0 ron=1 roff=1e15
smaster master D VDD CLK gate
sslave slave master CLK VSS late
cmaster master VSS 100p
cslave slave VSS 1f
eout drive shift slave VSS {high - low:g}
vshift shift VSS {low * VDD:g}
rout drive Q {resistance:g}
.ends
"""
    return Cell("made_up", "nokit", ["CLK", "D", "Q", "VDD", "VSS"], {"VDD"}, {"VSS"}, ["CLK", "D"], ["Q"], "CLK", ["D"],
                None, 0, {"Q": False}, None, text, "")


def context(cell, slews=(10e-12,), loads=(LOAD,)):
    kit = SimpleNamespace(start="op", runs_per_deck=1, model_lines=lambda corner: [], spiceinit=lambda: "set num_threads=1\n",
                          version=lambda corner: "made-up cell", environment=lambda: {})
    corner = SimpleNamespace(kit="nokit", name="test", vdd=VDD, temp=25)
    levels = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    return Context(cell, corner, kit, None, levels, list(slews), list(loads), [10e-12], "")


def exact(resistance):
    """Time from the clock's crossing to Q within 2 % of its rail."""
    return resistance * LOAD * math.log(1 / settle.TOLERANCE)


# Pace

def test_pace_is_one_up_to_the_design_settling_time():
    assert settle.pace(0.5 * settle.DESIGN_SETTLE) == 1.0
    assert settle.pace(settle.DESIGN_SETTLE) == 1.0


def test_pace_rounds_up_to_a_quarter_just_past_the_design_settling_time():
    assert settle.pace(settle.DESIGN_SETTLE * 1.001) == 1.25
    assert settle.pace(settle.DESIGN_SETTLE * 1.25) == 1.25
    assert settle.pace(settle.DESIGN_SETTLE * 1.251) == 1.5


@pytest.mark.parametrize("seconds", [0.0, -1e-9, math.nan, math.inf])
def test_pace_refuses_a_time_that_is_not_one(seconds):
    with pytest.raises(MeasureError, match="not a positive time"):
        settle.pace(seconds)


# Parsing of tries

def values(tries, settled, times):
    """Values of tries runs: the first settled one ends within settled of its rail, the others 3 % off."""
    found = {}
    for number in range(tries):
        off = settled if number == tries - 1 else 0.03
        found |= {f"v1_q_0_r{number}": (1 - off) * VDD, f"v2_q_0_r{number}": off * VDD,
                  f"s1_q_0_r{number}": times[0], f"s2_q_0_r{number}": times[1]}
    return Result("made-up/settle", {key: [value] for key, value in found.items()}, "", 0.0, tries, False)


def test_parse_takes_the_first_settled_try():
    own = context(made_up(1e3))
    found, pace = settle.parse(own, values(2, 0.0199, (5e-9, 4e-9)))
    assert found * 1e9 == pytest.approx(5.0, abs=1e-6)
    assert pace == 1.25


@pytest.mark.parametrize("times", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_parse_takes_the_later_of_both_captures(times):
    found, pace = settle.parse(context(made_up(1e3)), values(1, 0.0, times))
    assert found * 1e9 == pytest.approx(7.0, abs=1e-6)
    assert pace == 1.75


def test_parse_refuses_an_output_just_past_the_tolerance_in_every_try():
    own = context(made_up(1e3))
    result = values(settle.MOST_TRIES, 0.0201, (5e-9, 4e-9))
    with pytest.raises(MeasureError, match="had not settled .* 384 ns .* 4 tries"):
        settle.parse(own, result)


def test_parse_refuses_a_missing_try():
    result = values(2, 0.0, (5e-9, 4e-9))
    del result.values["v1_q_0_r1"]
    with pytest.raises(MeasureError, match="try 2 ran no transient"):
        settle.parse(context(made_up(1e3)), result)


def test_parse_refuses_a_settled_try_without_its_crossing():
    result = values(1, 0.0, (5e-9, 4e-9))
    result.values["s2_q_0_r0"] = [math.nan]
    with pytest.raises(MeasureError, match="crossing of that level was not found"):
        settle.parse(context(made_up(1e3)), result)


# Level at the end of one capture as a share of the supply, and whether it lies within 2 % of its rail
RAILS = [(1, 0.9801, True), (1, 0.9799, False), (1, 1.0199, True), (1, 1.0201, False),
         (2, 0.0199, True), (2, 0.0201, False), (2, -0.0199, True), (2, -0.0201, False)]
RAIL_NAMES = ["high inside", "high just past inside", "high above vdd", "high just past above vdd",
              "low inside", "low just past inside", "low below 0", "low just past below 0"]


@pytest.mark.parametrize("capture, level, settled", RAILS, ids=RAIL_NAMES)
def test_parse_judges_an_output_on_both_sides_of_its_rail(capture, level, settled):
    # End the first try at the level under test and the second at the rails, each with its own settling time
    found = {}
    for number, times in enumerate(((5e-9, 4e-9), (20e-9, 19e-9))):
        found |= {f"v1_q_0_r{number}": VDD, f"v2_q_0_r{number}": 0.0, f"s1_q_0_r{number}": times[0], f"s2_q_0_r{number}": times[1]}
    found[f"v{capture}_q_0_r0"] = level * VDD
    result = Result("made-up/settle", {key: [value] for key, value in found.items()}, "", 0.0, 2, False)
    time, _ = settle.parse(context(made_up(1e3)), result)
    print(f"capture {capture} ended at {level:g} of the supply; settling time {time * 1e9:g} ns")
    assert time * 1e9 == pytest.approx(5.0 if settled else 20.0, abs=1e-6)


@pytest.mark.parametrize("times", [((3e-9, 2e-9), (7e-9, 6e-9)), ((7e-9, 6e-9), (3e-9, 2e-9))], ids=["Q_N later", "Q later"])
def test_parse_takes_the_later_of_two_outputs(times):
    own = context(made_up(1e3))
    own.cell.outputs, own.cell.inverted = ["Q", "Q_N"], {"Q": False, "Q_N": True}
    found = {"v1_q_0_r0": VDD, "v2_q_0_r0": 0.0, "v1_q_n_0_r0": 0.0, "v2_q_n_0_r0": VDD}
    for pin, (first, second) in zip(("q", "q_n"), times):
        found |= {f"s1_{pin}_0_r0": first, f"s2_{pin}_0_r0": second}
    result = Result("made-up/settle", {key: [value] for key, value in found.items()}, "", 0.0, 1, False)
    time, pace = settle.parse(own, result)
    assert time * 1e9 == pytest.approx(7.0, abs=1e-6)
    assert pace == 1.75


def test_parse_refuses_a_garbled_level():
    result = values(1, 0.0, (5e-9, 4e-9))
    result.values["v2_q_0_r0"] = [math.nan]
    with pytest.raises(MeasureError, match="had not settled"):
        settle.parse(context(made_up(1e3)), result)


# Pace of the benches

def test_pace_stretches_the_clock_to_q_windows():
    own = context(made_up(1e3))
    ramp, half, edges = nldm.timeline(own, 10e-12)
    own.pace = 2.5
    _, stretched, later = nldm.timeline(own, 10e-12)
    assert (stretched - ramp) * 1e9 == pytest.approx(2.5 * (half - ramp) * 1e9, abs=1e-9)
    assert (later[0] - ramp) * 1e9 == pytest.approx(2.5 * (edges[0] - ramp) * 1e9, abs=1e-9)


def test_pace_of_one_leaves_the_decks_as_they_were():
    own = context(made_up(1e3))
    before = nldm.decks(own)[0].text
    own.pace = 1.0
    assert nldm.decks(own)[0].text == before
    own.pace = 1.25
    assert nldm.decks(own)[0].text != before


# ngspice runs of the made-up cell

def test_settling_time_against_the_rc_of_a_quick_cell(tmp_path):
    print("running the settling deck of a cell that settles in the first try")
    resistance = 400.0
    own = context(made_up(resistance))
    result = pool.run([settle.deck(own)], tmp_path, progress=print)[0]
    found, pace = settle.parse(own, result)
    assert result.transients == 1
    assert found * 1e9 == pytest.approx(exact(resistance) * 1e9, abs=0.05)
    assert pace == 1.0


def test_settling_time_against_the_rc_of_a_slow_cell(tmp_path):
    print("running the settling deck of a cell that settles only in its second try")
    resistance = 3e3
    assert SETTLE < exact(resistance) < SETTLE * settle.GROWTH
    own = context(made_up(resistance))
    result = pool.run([settle.deck(own)], tmp_path, progress=print)[0]
    found, pace = settle.parse(own, result)
    assert result.transients == 2
    assert found * 1e9 == pytest.approx(exact(resistance) * 1e9, abs=0.1)
    assert pace == math.ceil(exact(resistance) / settle.DESIGN_SETTLE * 4) / 4


@pytest.mark.parametrize("order", ["increasing", "decreasing"])
def test_settling_run_times_the_slowest_point_of_the_grid(tmp_path, order):
    # The slower clock adds 2 ns and the larger load 6.3 ns, so that each axis alone moves the settling time
    resistance, closing = 1e3, 0.9
    slews, loads = [10e-12, 3e-9], [0.4e-12, 2e-12]
    if order == "decreasing":
        slews, loads = slews[::-1], loads[::-1]
    own = context(made_up(resistance, closing), slews, loads)
    points = {(slew, load): (closing - 0.5) * own.thresholds.ramp(slew, RISE) + resistance * load * math.log(1 / settle.TOLERANCE)
              for slew in slews for load in loads}
    print("settling time at each point of the grid: " + ", ".join(
        f"{slew * 1e12:g} ps into {load * 1e12:g} pF {time * 1e9:.3f} ns" for (slew, load), time in points.items()))

    print(f"running the settling deck on the grid in {order} order")
    result = pool.run([settle.deck(own)], tmp_path, progress=print)[0]
    found, pace = settle.parse(own, result)
    slowest = points[max(slews), max(loads)]
    print(f"settling time {found * 1e9:.3f} ns, pace {pace:g}; the slowest point settles in {slowest * 1e9:.3f} ns")
    assert found * 1e9 == pytest.approx(slowest * 1e9, abs=0.1)
    assert pace == settle.pace(slowest) == 2.25


@pytest.mark.parametrize("rail, level, settled", [(("high", "low")[capture - 1], level, settled) for capture, level, settled in RAILS],
                         ids=RAIL_NAMES)
def test_the_stop_check_judges_an_output_on_both_sides_of_its_rail(tmp_path, rail, level, settled):
    print(f"running the settling deck of a cell whose {rail} level is {level:g} of the supply")
    own = context(made_up(200.0, **{rail: level}))
    result = pool.run([settle.deck(own)], tmp_path, progress=print)[0]
    print(", ".join(f"{name} {found[-1]:.7g} V" for name, found in sorted(result.values.items()) if name.startswith("v")))

    # ngspice stops after the first try only where every output ended within 2 % of its rail
    assert result.transients == (1 if settled else settle.MOST_TRIES)
    if settled:
        assert settle.parse(own, result)[1] == 1.0
    else:
        with pytest.raises(MeasureError, match="had not settled"):
            settle.parse(own, result)


def test_pace_stretches_the_clear_and_pin_benches():
    own = context(made_up(1e3))
    ramp, edge, end = reset.timeline(own, 10e-12)
    pin_ramp, pin_times, pin_end = pins.timeline(own, 10e-12)
    own.pace = 3.0
    _, later_edge, later_end = reset.timeline(own, 10e-12)
    _, later_times, later_pin_end = pins.timeline(own, 10e-12)
    assert (later_edge - ramp / 2) * 1e9 == pytest.approx(3 * (edge - ramp / 2) * 1e9, abs=1e-9)
    assert (later_end - later_edge) * 1e9 == pytest.approx(3 * (end - edge - ramp / 2) * 1e9 + ramp / 2 * 1e9, abs=1e-9)
    assert later_times[0] * 1e9 == pytest.approx(3 * pin_times[0] * 1e9, abs=1e-9)
    for earlier, later, old_earlier, old_later in ((later_times[0], later_times[1], pin_times[0], pin_times[1]),
                                                   (later_times[1], later_times[2], pin_times[1], pin_times[2]),
                                                   (later_times[2], later_pin_end, pin_times[2], pin_end)):
        assert (later - earlier - pin_ramp) * 1e9 == pytest.approx(3 * (old_later - old_earlier - pin_ramp) * 1e9, abs=1e-9)


@pytest.mark.parametrize("start", ["op", "ic"])
def test_pace_stretches_the_search_preparation(start):
    own = context(made_up(1e3))
    own.kit.start = start
    times = lambda text: [float(word) for word in re.findall(r"alterparam (?:ev|ef|dt) = ([0-9.e+-]+)", text)]
    before = times(constraints.preparation(own, ["q_0"], 1))
    own.pace = 2.0
    after = times(constraints.preparation(own, ["q_0"], 1))
    ramp = own.thresholds.ramp(QUICK_SLEW, 1)
    print(before, after)
    assert len(before) == len(after) and before != after
    for old, new in zip(before, after):
        if old in (1.0, 2.0):
            assert new == old
        else:
            assert new > old
    stop = lambda text: float(re.findall(r"^tran \S+ (\S+)", text, re.M)[-1])
    own.pace = 1.0
    first = stop(constraints.preparation(own, ["q_0"], 1))
    own.pace = 2.0
    assert stop(constraints.preparation(own, ["q_0"], 1)) * 1e9 == pytest.approx(2 * first * 1e9 - 4 * ramp * 1e9, abs=1e-3)
