# Parsing of bench results, on made-up runs

import re
from types import SimpleNamespace

import pytest

from overt.bench import COULOMBS_PER_VOLT as COULOMBS
from overt.bench import RISE, Thresholds
from overt.cell import Cell
from overt.errors import MeasureError, SpiceError
from overt.measure import constraints, nldm, pins, reset
from overt.pool import Result

VDD = 1.2


def flip_flop(clear=True, inverse=True):
    """A flip-flop with Q, and Q_N where inverse is set, and an active-low clear when asked."""
    inputs = ["CLK", "D"] + (["RESET_B"] if clear else [])
    outputs = ["Q", "Q_N"] if inverse else ["Q"]
    return Cell("ff", "nokit", [*outputs, *inputs, "VDD", "VSS"], {"VDD"}, {"VSS"}, inputs, outputs, "CLK", ["D"],
                "RESET_B" if clear else None, 0, {"Q": False, "Q_N": True}, None, "", "")


def context(cell, slews=(20e-12,), loads=(1e-15,), constraint_slews=(20e-12,)):
    levels = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    return SimpleNamespace(cell=cell, slews=list(slews), loads=list(loads), constraint_slews=list(constraint_slews),
                           thresholds=levels, vdd=VDD, corner=SimpleNamespace(vdd=VDD), kit=SimpleNamespace(start="op"),
                           pace=1.0, stretched=lambda seconds: seconds)


def result(values, name="made-up"):
    return Result(name, {key.lower(): [value] for key, value in values.items()}, "", 0.0, 1, False)


# Clock-to-Q

def clock_to_q_values(slip=None):
    """Values of one clock-to-Q run; slip moves the level of (capture, output) at the end of the capture by a share of the supply."""
    slip = slip or {}
    values = {}
    for capture, stored in ((1, 1), (2, 0)):
        levels = {"Q": stored, "Q_N": 1 - stored}
        values |= {f"d{capture}_Q_0": 100e-12 * capture, f"t{capture}_Q_0": 30e-12,
                   f"d{capture}_Q_N_0": 90e-12 * capture, f"t{capture}_Q_N_0": 40e-12,
                   f"a{capture}_0": 10e-15 / COULOMBS, f"b{capture}_0": -20e-15 / COULOMBS, f"i{capture}_0": -1e-9}
        values |= {f"v{capture}_{pin}_0": (level + slip.get((capture, pin), 0.0)) * VDD for pin, level in levels.items()}
    return values


def test_clock_to_q_energy_against_a_hand_calculation():
    own = context(flip_flop())
    tables = nldm.parse(own, [result(clock_to_q_values())])
    ramp, half, _ = nldm.timeline(own, own.slews[0])
    # supply charge 30 fC less 1 nA over the window, at 1.2 V, less half CV^2 of both outputs' 1 fF, shared by two outputs
    expected = (1.2 * (30e-15 - 1e-9 * half) - 2 * 0.5 * 1e-15 * 1.2 ** 2) / 2
    print(f"energy {tables['Q']['rise_power'][0, 0]:.5g} J, hand calculation {expected:.5g} J")
    assert tables["Q"]["rise_power"][0, 0] == pytest.approx(expected, abs=0.01e-15)
    assert tables["Q"]["cell_rise"][0, 0] == pytest.approx(100e-12, abs=0.01e-12)
    assert tables["Q"]["cell_fall"][0, 0] == pytest.approx(200e-12, abs=0.01e-12)
    assert tables["Q_N"]["cell_fall"][0, 0] == pytest.approx(90e-12, abs=0.01e-12)
    assert tables["Q_N"]["rise_transition"][0, 0] == pytest.approx(40e-12, abs=0.01e-12)


@pytest.mark.parametrize("capture, pin, direction", [(1, "Q", -1), (1, "Q", 1), (2, "Q", 1), (2, "Q", -1), (1, "Q_N", 1), (2, "Q_N", -1)],
                         ids=["Q high, below", "Q high, above", "Q low, above", "Q low, below", "Q_N low, above", "Q_N high, below"])
def test_clock_to_q_refuses_an_output_that_has_not_settled(capture, pin, direction):
    own = context(flip_flop())
    print(f"{pin} at the end of capture {capture}: 1.99 % of the supply off its level passes, 2.01 % fails")
    nldm.parse(own, [result(clock_to_q_values({(capture, pin): direction * 0.0199}))])
    with pytest.raises(MeasureError, match=rf"{pin} is at \S+ of the supply at the end of capture {capture}, load 0; it has not settled"):
        nldm.parse(own, [result(clock_to_q_values({(capture, pin): direction * 0.0201}))])


def test_clock_to_q_refuses_a_missing_value():
    values = clock_to_q_values()
    del values["t2_Q_0"]
    with pytest.raises(SpiceError, match="t2_Q_0"):
        nldm.parse(context(flip_flop()), [result(values)])


# Clear arc

def clear_values(points, delay):
    """Values of one clear run; delay(load, side) gives each instance's Q delay."""
    values = {}
    for index, (load, side) in enumerate(points):
        values |= {f"d_Q_{index}": delay(load, side), f"t_Q_{index}": 10e-12 * (side + 1), f"v_Q_{index}": 0.0,
                   f"d_Q_N_{index}": delay(load, side) / 2, f"t_Q_N_{index}": 20e-12 * (side + 1), f"v_Q_N_{index}": VDD,
                   f"a_{index}": 0.0, f"b_{index}": -10e-15 * (side + 1) / COULOMBS, f"i_{index}": 0.0}
    return values


def clear_grid(own, slowest, sides=None):
    """Corner and inner results on a 3 by 3 grid where side slowest[slew] is 40 ps slower than the rest at that slew."""
    def delay(slew):
        return lambda load, side: 100e-12 + 10e-12 * load + 5e-12 * slew + (40e-12 if side == slowest[slew] else side * 1e-12)
    corners = [result(clear_values(reset.corner_points(own), delay(slew))) for slew in (0, 2)]
    sides = reset.slowest_sides(own, corners) if sides is None else sides
    inner = [result(clear_values(reset.inner_points(own, sides), delay(slew))) for slew in range(3)]
    return corners, inner, sides


@pytest.mark.parametrize("inverse", [True, False], ids=["Q and Q_N", "Q alone"])
@pytest.mark.parametrize("slowest", [(1, 3, 3), (3, 3, 1), (2, 2, 2)])
def test_clear_takes_the_slowest_side_state(slowest, inverse):
    own = context(flip_flop(inverse=inverse), slews=(20e-12, 100e-12, 1e-9), loads=(1e-15, 5e-15, 2e-14))
    corners, inner, sides = clear_grid(own, slowest)
    assert sides == sorted({slowest[0], slowest[2]})
    tables = reset.parse(own, corners, inner, sides)
    print(f"slowest {slowest}: sides {sides} simulated inside, {tables['Q']['side'].tolist()} written")
    for slew in range(3):
        for load in range(3):
            assert tables["Q"]["cell_fall"][slew, load] == pytest.approx(140e-12 + 10e-12 * load + 5e-12 * slew, abs=0.01e-12)
            assert tables["Q"]["side"][slew, load] == slowest[slew]
            # the slew and energy come from that same state
            assert tables["Q"]["fall_transition"][slew, load] == pytest.approx(10e-12 * (slowest[slew] + 1), abs=0.01e-12)


def test_clear_inside_the_grid_keeps_only_the_chosen_sides():
    # a side slowest only in the middle row is not simulated there, so the written delay is the slowest of the others
    own = context(flip_flop(), slews=(20e-12, 100e-12, 1e-9), loads=(1e-15, 5e-15, 2e-14))
    corners, inner, sides = clear_grid(own, (1, 0, 1))
    assert sides == [1]
    tables = reset.parse(own, corners, inner, sides)
    assert tables["Q"]["side"][1, 1] == 1
    assert tables["Q"]["cell_fall"][1, 1] == pytest.approx(100e-12 + 10e-12 + 5e-12 + 1e-12, abs=0.01e-12)


def test_clear_refuses_an_output_left_high():
    own = context(flip_flop())
    points = reset.corner_points(own)
    values = clear_values(points, lambda load, side: 1e-10)
    values["v_Q_2"] = 0.021 * VDD
    with pytest.raises(MeasureError, match="after the clear edge"):
        reset.slowest_sides(own, [result(values)])
    values["v_Q_2"] = 0.019 * VDD
    assert reset.slowest_sides(own, [result(values)]) == [0]


# Setup and hold

def search_values(group, low=-10e-12, high=-9.5e-12, status=1):
    values = {f"reference_{row}": 1e-10 for row in range(3)}
    for position, search in enumerate(group):
        values |= {f"status_{position}": status, f"steps_{position}": 5, f"low_{position}": low + search.index * 1e-12,
                   f"high_{position}": high + search.index * 1e-12}
    return values


def search_results(own, **values):
    return [result(search_values(group, **values)) for group in constraints.groups(own)]


def kit(split):
    return SimpleNamespace(search_split=split)


def test_search_writes_the_passing_end():
    own = context(flip_flop(clear=False))
    own.kit = kit("group")
    tables, records = constraints.parse(own, search_results(own))
    assert len(records) == 4
    setup_rise = next(record for record in records if record["kind"] == "setup" and record["edge"] == "rise")
    assert tables[("D", "setup", 1)][0, 0] == pytest.approx(setup_rise["value"], abs=0.01e-12)
    index = next(search.index for search in constraints.searches(own) if search.kind == "setup" and search.edge == 1)
    assert setup_rise["value"] == pytest.approx(-9.5e-12 + index * 1e-12, abs=0.01e-12)
    assert setup_rise["steps"] == 5


@pytest.mark.parametrize("status, reason", [(2, "edge of the offset range"), (3, "took 5 transients, the most a search may"),
                                            (4, "did not start in its stored state"), (0, "status 0")])
def test_search_refuses_a_failed_search(status, reason):
    own = context(flip_flop(clear=False))
    own.kit = kit("group")
    with pytest.raises(MeasureError, match=reason):
        constraints.parse(own, search_results(own, status=status))


def test_search_refuses_a_bracket_wider_than_the_resolution():
    own = context(flip_flop(clear=False))
    own.kit = kit("group")
    constraints.parse(own, search_results(own, low=-10e-12, high=-9e-12))
    with pytest.raises(MeasureError, match="bracket of 1.0"):
        constraints.parse(own, search_results(own, low=-10e-12, high=-8.99e-12))
    with pytest.raises(MeasureError, match="bracket of -0.5"):
        constraints.parse(own, search_results(own, low=-9e-12, high=-9.5e-12))


def test_search_refuses_a_missing_result():
    own = context(flip_flop(clear=False))
    own.kit = kit("group")
    found = search_results(own)
    with pytest.raises(ValueError):
        constraints.parse(own, found[:-1])
    del found[0].values["high_0"]
    with pytest.raises(SpiceError, match="no value for high_0"):
        constraints.parse(own, found)


def test_search_groups_follow_the_kit():
    own = context(flip_flop(clear=False), constraint_slews=(20e-12, 0.1e-9, 1e-9))
    own.kit = kit("direction")
    by_direction = constraints.groups(own)
    own.kit = kit("group")
    by_group = constraints.groups(own)
    assert [len(group) for group in by_direction] == [18, 18] and [len(group) for group in by_group] == [9] * 4
    for group in by_direction:
        assert len({search.captured for search in group}) == 1


def test_search_order_walks_the_slews_in_a_snake():
    own = context(flip_flop(clear=False), constraint_slews=(20e-12, 0.1e-9, 1e-9))
    own.kit = kit("group")
    order = [(search.clock_slew, search.data_slew) for search in constraints.groups(own)[0]]
    assert order == [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]


def scan_flip_flop():
    inputs = ["CLK", "D", "SCE", "SCD"]
    return Cell("scan", "nokit", ["Q", *inputs, "VDD", "VSS"], {"VDD"}, {"VSS"}, inputs, ["Q"], "CLK", ["D", "SCE", "SCD"],
                None, 0, {"Q": False}, None, "", "", "", "(D&!SCE) | (SCD&SCE)")


def sided_results(own, passing):
    """Search results whose passing end is passing(search)."""
    found = []
    for group in constraints.groups(own):
        values = {f"reference_{row}": 1e-10 for row in range(len(own.constraint_slews))}
        for position, search in enumerate(group):
            values |= {f"status_{position}": 1, f"steps_{position}": 5, f"low_{position}": passing(search) - 0.5e-12,
                       f"high_{position}": passing(search)}
        found.append(result(values))
    return found


@pytest.mark.parametrize("later", [0, 1], ids=["D low SCD high later", "D high SCD low later"])
def test_scan_enable_writes_the_later_of_its_two_side_states(later):
    own = context(scan_flip_flop(), constraint_slews=(20e-12, 0.1e-9, 1e-9))
    own.kit = kit("direction")

    # SCE's setup and hold are 30 ps later in one side state, and differ by slew point so that a mix-up shows
    def passing(search):
        base = {"setup": 50e-12, "hold": -20e-12}[search.kind] + 3e-12 * search.clock_slew + 1e-12 * search.data_slew
        return base + (30e-12 if search.pin == "SCE" and search.side == later else 0)

    tables, records = constraints.parse(own, sided_results(own, passing))
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            for clock_slew in range(3):
                for data_slew in range(3):
                    base = {"setup": 50e-12, "hold": -20e-12}[kind] + 3e-12 * clock_slew + 1e-12 * data_slew
                    assert tables["SCE", kind, edge][clock_slew, data_slew] == pytest.approx(base + 30e-12, abs=1e-16)
                    assert tables["D", kind, edge][clock_slew, data_slew] == pytest.approx(base, abs=1e-16)
    sce = [record for record in records if record["pin"] == "SCE"]
    print({record["side"] for record in sce})
    assert len(sce) == 72 and {record["side"] for record in sce} == {"D=0 SCD=1", "D=1 SCD=0"}
    assert all(record["written"] == (record["side_index"] == later) for record in sce)
    assert {record["side"] for record in records if record["pin"] == "SCD"} == {"D=0 SCE=1"}


def test_a_failed_scan_search_names_its_side_levels():
    own = context(scan_flip_flop(), constraint_slews=(20e-12, 0.1e-9, 1e-9))
    own.kit = kit("direction")
    found = sided_results(own, lambda search: 50e-12)
    position = next(number for number, search in enumerate(constraints.groups(own)[4]) if search.kind == "setup")
    found[4].values[f"status_{position}"] = [2.0]
    with pytest.raises(MeasureError, match=r"\(SCE setup \w+ D=1 SCD=0\) failed: its hunt reached the edge"):
        constraints.parse(own, found)


def test_scan_groups_hold_one_side_state_and_one_stored_value():
    own = context(scan_flip_flop(), constraint_slews=(20e-12, 0.1e-9, 1e-9))
    own.kit = kit("direction")
    found = constraints.groups(own)
    print([(group[0].pin, group[0].side, group[0].captured, len(group)) for group in found])
    assert [len(group) for group in found] == [18] * 8
    for group in found:
        assert len({(search.pin, search.side, search.captured) for search in group}) == 1
    # the inverse sense turns which value a data edge stores
    inverse = next(search for group in found for search in group if search.pin == "SCE" and not search.sense
                   and search.kind == "setup" and search.edge == 1)
    assert inverse.captured == 0


def test_scan_pins_toggle_in_each_side_state_that_selects_them():
    cell = scan_flip_flop()
    found = [(pin, pins.when(cell, levels)) for pin, levels, _ in pins.states(cell) if pin != "CLK"]
    print(found)
    assert found == [("D", "!CLK&!SCE&!SCD"), ("D", "CLK&!SCE&!SCD"),
                     ("SCE", "!CLK&!D&SCD"), ("SCE", "CLK&!D&SCD"), ("SCE", "!CLK&D&!SCD"), ("SCE", "CLK&D&!SCD"),
                     ("SCD", "!CLK&!D&SCE"), ("SCD", "CLK&!D&SCE")]
    # a plain flip-flop keeps its two data states
    assert [levels for pin, levels, _ in pins.states(flip_flop()) if pin == "D"] == [{"CLK": 0, "RESET_B": 1}, {"CLK": 1, "RESET_B": 1}]


# Leakage

def leakage_values(own, early=1.0, late=1.0, slip=0.0):
    """Values of one leakage run, with the supply current early and late given in nA."""
    values = {}
    for index, state in enumerate(pins.leakage_states(own.cell)):
        values[f"a_vvdd_{index}"] = -1e-9 * early
        values[f"b_vvdd_{index}"] = -1e-9 * late
        for pin in own.cell.inputs:
            values[f"a_v{pin.lower()}_{index}"] = values[f"b_v{pin.lower()}_{index}"] = -1e-12
        for pin in own.cell.outputs:
            level = own.cell.output_after(pin, state["stored"])
            values[f"v_{pin}_{index}"] = (level + (slip if level == 0 else -slip)) * VDD
    return values


def test_leakage_adds_every_source():
    own = context(flip_flop())
    found = pins.leakage_parse(own, result(leakage_values(own)))
    assert len(found) == 12
    condition, watts = found[-1]
    print(f"{condition}: {watts:.4g} W")
    assert condition == "CLK&D&RESET_B&Q"
    # 1 nA from the supply and 1 pA into each of the three high inputs
    assert watts == pytest.approx(1.2 * 1e-9 + 3 * 1.2 * 1e-12, abs=0.01e-12)


@pytest.mark.parametrize("inside, past", [((1.0099, 1.0), (1.0101, 1.0)), ((1.0, 1.0100), (1.0, 1.0102))],
                         ids=["early larger", "late larger"])
def test_leakage_refuses_a_current_still_moving(inside, past):
    # the limit is 1 % of the late current plus 10 fA, so a late current of 1.0100 nA after 1 nA is still inside it
    own = context(flip_flop())
    print(f"early and late supply current {inside} nA pass, {past} nA fail")
    pins.leakage_parse(own, result(leakage_values(own, *inside)))
    with pytest.raises(MeasureError, match="vvdd_0 still moves at the end"):
        pins.leakage_parse(own, result(leakage_values(own, *past)))


def test_leakage_refuses_a_state_not_held():
    own = context(flip_flop())
    print("outputs 4.9 % of the supply off their level pass, 5.1 % fail")
    pins.leakage_parse(own, result(leakage_values(own, slip=0.049)))
    with pytest.raises(MeasureError, match="did not hold its value"):
        pins.leakage_parse(own, result(leakage_values(own, slip=0.051)))


def test_leakage_refuses_a_missing_or_garbled_current():
    own = context(flip_flop())
    values = leakage_values(own)
    del values["b_vd_5"]
    print("leakage run without b_vd_5, then with b_vvdd_2 at nan")
    with pytest.raises(SpiceError, match="no value for b_vd_5"):
        pins.leakage_parse(own, result(values))
    values = leakage_values(own) | {"b_vvdd_2": float("nan")}
    with pytest.raises(SpiceError, match="b_vvdd_2 is nan"):
        pins.leakage_parse(own, result(values))


def test_leakage_deck_runs_far_below_the_default_gmin():
    own = context(flip_flop())
    own.deck = lambda part, benches, measures, needs, **settings: settings
    settings = pins.leakage_deck(own)
    gmin = float(re.search(r"\bgmin=(\S+)", settings["options"])[1])
    print(f"leakage options {settings['options']!r}, {settings['tstop']:g} s")
    # 1e-12 S added about 44 pW to a 15 pW cell, so 1e-16 S leaves under 0.01 pW
    assert gmin <= 1e-16
    assert settings["tstop"] == pins.LEAKAGE_END and pins.LEAKAGE_EARLY < pins.LEAKAGE_END


def test_leakage_states_respect_the_clear():
    states = pins.leakage_states(flip_flop())
    assert all(not (state["RESET_B"] == 0 and state["stored"] == 1) for state in states)
    assert len(pins.leakage_states(flip_flop(clear=False))) == 8


# Input pins

def pin_values(own, low=0.0, high=0.0):
    """Values of one input pin run; every output dips by low and peaks at high above its level, in volts."""
    values = {}
    for index, (toggled, levels, first_edge) in enumerate(pins.states(own.cell)):
        for number, edge in ((1, first_edge), (2, 1 - first_edge)):
            # the driver takes in 1.5 fC on a rising edge and gives 2 fC on a falling one, and the supply gives 5 and 3 fC
            driven = 1.5e-15 if edge == RISE else -2e-15
            supplied = -5e-15 if edge == RISE else -3e-15
            values |= {f"a{number}_{index}": 1e-15 / COULOMBS, f"b{number}_{index}": (1e-15 + supplied) / COULOMBS,
                       f"i{number}_{index}": 0.0,
                       f"c{number}_{index}": 3e-15 / COULOMBS, f"d{number}_{index}": (3e-15 + driven) / COULOMBS, f"j{number}_{index}": 0.0}
        for pin in own.cell.outputs:
            level = own.cell.output_after(pin, levels.get("stored", 0)) * VDD
            values[f"min_{pin}_{index}"] = level - low
            values[f"max_{pin}_{index}"] = level + high
    return values


def test_input_capacitance_is_charge_over_swing():
    own = context(flip_flop())
    found = pins.parse(own, [result(pin_values(own))])
    print({pin: {key: round(entry[key] * 1e15, 4) for key in ("rise_capacitance", "fall_capacitance", "capacitance")}
           for pin, entry in found.items()})
    assert sorted(found) == ["CLK", "D", "RESET_B"]
    for pin, entry in found.items():
        # 1.5 fC on the rising edge and 2 fC on the falling edge, over 1.2 V
        assert entry["rise_capacitance"] == pytest.approx(1.25e-15, abs=0.01e-15)
        assert entry["fall_capacitance"] == pytest.approx(1.6667e-15, abs=0.01e-15)
        assert entry["capacitance"] == pytest.approx(1.4583e-15, abs=0.01e-15)


def test_input_energy_is_supply_charge_times_supply():
    own = context(flip_flop())
    found = pins.parse(own, [result(pin_values(own))])
    for pin, entry in found.items():
        print(pin, [(condition, rises * 1e15, falls * 1e15) for condition, rises, falls in entry["energy"]])
        assert entry["energy"]
        for condition, rises, falls in entry["energy"]:
            # 5 fC and 3 fC from the supply at 1.2 V
            assert rises == pytest.approx([6e-15], abs=0.01e-15) and falls == pytest.approx([3.6e-15], abs=0.01e-15)


@pytest.mark.parametrize("inside, past", [((0.199, 0.0), (0.201, 0.0)), ((0.0, 0.199), (0.0, 0.201)),
                                          ((0.199, 0.198), (0.201, 0.198)), ((0.198, 0.199), (0.198, 0.201))],
                         ids=["dip", "peak", "dip larger", "peak larger"])
def test_input_energy_refuses_a_moving_output(inside, past):
    own = context(flip_flop())
    print(f"outputs that dip and peak by {inside} of the supply pass, by {past} fail")
    pins.parse(own, [result(pin_values(own, *(share * VDD for share in inside)))])
    with pytest.raises(MeasureError, match="moved by 0.241 V while CLK toggled"):
        pins.parse(own, [result(pin_values(own, *(share * VDD for share in past)))])
