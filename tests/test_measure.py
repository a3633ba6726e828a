# Parsing of bench results, on made-up runs

from types import SimpleNamespace

import numpy as np
import pytest

from overt.bench import COULOMBS_PER_VOLT as COULOMBS
from overt.bench import Thresholds
from overt.cell import Cell
from overt.errors import MeasureError, SpiceError
from overt.measure import constraints, nldm, pins, reset
from overt.pool import Result

VDD = 1.2


def flip_flop(clear=True):
    """A flip-flop with Q and Q_N, and an active-low clear when asked."""
    inputs = ["CLK", "D"] + (["RESET_B"] if clear else [])
    return Cell("ff", "nokit", ["Q", "Q_N", *inputs, "VDD", "VSS"], {"VDD"}, {"VSS"}, inputs, ["Q", "Q_N"], "CLK", ["D"],
                "RESET_B" if clear else None, 0, {"Q": False, "Q_N": True}, None, "", "")


def context(cell, slews=(20e-12,), loads=(1e-15,), constraint_slews=(20e-12,)):
    levels = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    return SimpleNamespace(cell=cell, slews=list(slews), loads=list(loads), constraint_slews=list(constraint_slews),
                           thresholds=levels, vdd=VDD, corner=SimpleNamespace(vdd=VDD))


def result(values, name="made-up"):
    return Result(name, {key.lower(): [value] for key, value in values.items()}, "", 0.0, 1, False)


# Clock-to-Q

def clock_to_q_values(settled=(1.0, 0.0)):
    values = {}
    for capture, stored in ((1, 1), (2, 0)):
        values |= {f"d{capture}_Q_0": 100e-12 * capture, f"t{capture}_Q_0": 30e-12, f"v{capture}_Q_0": settled[capture - 1] * VDD if stored else settled[1] * VDD,
                   f"d{capture}_Q_N_0": 90e-12 * capture, f"t{capture}_Q_N_0": 40e-12, f"v{capture}_Q_N_0": (1 - stored) * VDD,
                   f"a{capture}_0": 10e-15 / COULOMBS, f"b{capture}_0": -20e-15 / COULOMBS, f"i{capture}_0": -1e-9}
    return values


def test_clock_to_q_energy_against_a_hand_calculation():
    own = context(flip_flop())
    tables = nldm.parse(own, [result(clock_to_q_values())])
    ramp, half, _ = nldm.timeline(own, own.slews[0])
    # supply charge 30 fC less 1 nA over the window, at 1.2 V, less half CV^2 of both outputs' 1 fF, shared by two outputs
    expected = (1.2 * (30e-15 - 1e-9 * half) - 2 * 0.5 * 1e-15 * 1.2 ** 2) / 2
    print(f"energy {tables['Q']['rise_power'][0, 0]:.5g} J, hand calculation {expected:.5g} J")
    assert tables["Q"]["rise_power"][0, 0] == pytest.approx(expected, rel=1e-9)
    assert tables["Q"]["cell_rise"][0, 0] == pytest.approx(100e-12)
    assert tables["Q"]["cell_fall"][0, 0] == pytest.approx(200e-12)
    assert tables["Q_N"]["cell_fall"][0, 0] == pytest.approx(90e-12)
    assert tables["Q_N"]["rise_transition"][0, 0] == pytest.approx(40e-12)


def test_clock_to_q_refuses_an_output_that_has_not_settled():
    own = context(flip_flop())
    nldm.parse(own, [result(clock_to_q_values(settled=(0.981, 0.0)))])
    with pytest.raises(MeasureError, match="not settled"):
        nldm.parse(own, [result(clock_to_q_values(settled=(0.979, 0.0)))])


def test_clock_to_q_refuses_a_missing_value():
    values = clock_to_q_values()
    del values["t2_Q_0"]
    with pytest.raises(SpiceError, match="t2_Q_0"):
        nldm.parse(context(flip_flop()), [result(values)])


# Clear arc

def clear_values(delays):
    values = {}
    for side, delay in enumerate(delays):
        values |= {f"d_Q_{side}": delay, f"t_Q_{side}": 10e-12 * (side + 1), f"v_Q_{side}": 0.0,
                   f"d_Q_N_{side}": delay / 2, f"t_Q_N_{side}": 20e-12 * (side + 1), f"v_Q_N_{side}": VDD,
                   f"a_{side}": 0.0, f"b_{side}": -10e-15 * (side + 1) / COULOMBS, f"i_{side}": 0.0}
    return values


@pytest.mark.parametrize("delays", [(100e-12, 140e-12, 120e-12, 90e-12), (140e-12, 100e-12, 90e-12, 120e-12)])
def test_clear_takes_the_slowest_side_state(delays):
    own = context(flip_flop())
    tables = reset.parse(own, [result(clear_values(delays))])
    slowest = int(np.argmax(delays))
    print(f"delays {delays}: side {tables['Q']['side'][0, 0]} written")
    assert tables["Q"]["cell_fall"][0, 0] == pytest.approx(140e-12)
    assert tables["Q"]["side"][0, 0] == slowest
    # the slew and energy come from that same state
    assert tables["Q"]["fall_transition"][0, 0] == pytest.approx(10e-12 * (slowest + 1))


def test_clear_refuses_an_output_left_high():
    values = clear_values((1e-10,) * 4)
    values["v_Q_2"] = 0.021 * VDD
    with pytest.raises(MeasureError):
        reset.parse(context(flip_flop()), [result(values)])
    values["v_Q_2"] = 0.019 * VDD
    reset.parse(context(flip_flop()), [result(values)])


# Setup and hold

def search_values(own, low=-10e-12, high=-9.5e-12, held=1, failed=1):
    values = {}
    for search in constraints.searches(own):
        k = search.index
        values |= {f"reference_{k}": 1e-10, f"held_{k}": held, f"failed_{k}": failed, f"low_{k}": low + k * 1e-12, f"high_{k}": high + k * 1e-12}
    return values


def test_search_writes_the_passing_end():
    own = context(flip_flop(clear=False))
    tables, records = constraints.parse(own, result(search_values(own)))
    assert len(records) == 4
    setup_rise = next(record for record in records if record["kind"] == "setup" and record["edge"] == "rise")
    assert tables[("D", "setup", 1)][0, 0] == pytest.approx(setup_rise["value"])
    assert setup_rise["value"] == pytest.approx(-9.5e-12 + next(s.index for s in constraints.searches(own) if s.kind == "setup" and s.edge == 1) * 1e-12)


def test_search_refuses_a_bracket_that_does_not_hold():
    own = context(flip_flop(clear=False))
    for held, failed in ((0, 1), (1, 0)):
        with pytest.raises(MeasureError, match="does not hold"):
            constraints.parse(own, result(search_values(own, held=held, failed=failed)))


def test_search_refuses_a_bracket_wider_than_the_resolution():
    own = context(flip_flop(clear=False))
    constraints.parse(own, result(search_values(own, low=-10e-12, high=-9e-12)))
    with pytest.raises(MeasureError, match="bracket of 1.0"):
        constraints.parse(own, result(search_values(own, low=-10e-12, high=-8.99e-12)))


def test_search_offsets_cover_both_sides_of_the_clock():
    own = context(flip_flop(clear=False), constraint_slews=(20e-12, 1e-9))
    for search in constraints.searches(own):
        low, high = constraints.bracket(own, search)
        assert low < 0 < high
    assert constraints.steps(own, constraints.searches(own)) >= np.log2((2 * (1e-9 / 0.6) + 2e-9) / 1e-12)


# Leakage

def leakage_values(own, drift=0.0):
    values = {}
    for index, state in enumerate(pins.leakage_states(own.cell)):
        values[f"a_vvdd_{index}"] = -1e-9 * (1 + drift)
        values[f"b_vvdd_{index}"] = -1e-9
        for pin in own.cell.inputs:
            values[f"a_v{pin.lower()}_{index}"] = values[f"b_v{pin.lower()}_{index}"] = -1e-12
        for pin in own.cell.outputs:
            values[f"v_{pin}_{index}"] = own.cell.output_after(pin, state["stored"]) * VDD
    return values


def test_leakage_adds_every_source():
    own = context(flip_flop())
    found = pins.leakage_parse(own, result(leakage_values(own)))
    assert len(found) == 12
    condition, watts = found[-1]
    print(f"{condition}: {watts:.4g} W")
    assert condition == "CLK&D&RESET_B&Q"
    # 1 nA from the supply and 1 pA into each of the three high inputs
    assert watts == pytest.approx(1.2 * 1e-9 + 3 * 1.2 * 1e-12)


def test_leakage_refuses_a_current_still_moving():
    own = context(flip_flop())
    pins.leakage_parse(own, result(leakage_values(own, drift=0.0099)))
    with pytest.raises(MeasureError, match="still moves"):
        pins.leakage_parse(own, result(leakage_values(own, drift=0.0101)))


def test_leakage_states_respect_the_clear():
    states = pins.leakage_states(flip_flop())
    assert all(not (state["RESET_B"] == 0 and state["stored"] == 1) for state in states)
    assert len(pins.leakage_states(flip_flop(clear=False))) == 8


# Input pins

def pin_values(own, swing=0.0):
    values = {}
    for index, (toggled, levels, first_edge) in enumerate(pins.states(own.cell)):
        for number in (1, 2):
            driven = -2e-15 if number == first_edge + 1 else 1.5e-15
            values |= {f"a{number}_{index}": 1e-15 / COULOMBS, f"b{number}_{index}": -4e-15 / COULOMBS, f"i{number}_{index}": 0.0,
                       f"c{number}_{index}": 3e-15 / COULOMBS, f"d{number}_{index}": (3e-15 + driven) / COULOMBS, f"j{number}_{index}": 0.0}
        for pin in own.cell.outputs:
            level = own.cell.output_after(pin, levels.get("stored", 0)) * VDD
            values[f"min_{pin}_{index}"] = level - swing
            values[f"max_{pin}_{index}"] = level
    return values


def test_input_capacitance_is_charge_over_swing():
    own = context(flip_flop())
    found = pins.parse(own, [result(pin_values(own))])
    print({pin: round(entry["capacitance"] * 1e15, 4) for pin, entry in found.items()})
    for pin, entry in found.items():
        assert entry["capacitance"] == pytest.approx((entry["rise_capacitance"] + entry["fall_capacitance"]) / 2)
        # 2 fC delivered on the first edge, 1.5 fC returned on the second, over 1.2 V
        first, second = (entry["rise_capacitance"], entry["fall_capacitance"]) if pin != "RESET_B" else (entry["fall_capacitance"], entry["rise_capacitance"])
        assert first == pytest.approx(2e-15 / VDD) and second == pytest.approx(1.5e-15 / VDD)


def test_input_energy_refuses_a_moving_output():
    own = context(flip_flop())
    pins.parse(own, [result(pin_values(own, swing=0.19 * VDD))])
    with pytest.raises(MeasureError, match="moved"):
        pins.parse(own, [result(pin_values(own, swing=0.21 * VDD))])
