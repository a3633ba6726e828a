# Pin roles and grids of the kit cells

import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from overt.cell import Cell, describe, evaluate
from overt.characterise import grids
from overt.errors import ConfigError
from overt.kits import adapter

ROOT = Path(__file__).resolve().parents[1]


def test_sky130_flip_flop_roles():
    cell = describe(adapter("sky130"), "sky130_fd_sc_hd__dfxtp_1", ROOT)
    print(cell.ports, cell.inputs, cell.outputs)
    assert cell.clock == "CLK" and cell.data == ["D"] and cell.outputs == ["Q"]
    assert cell.power == {"VPWR", "VPB"} and cell.ground == {"VGND", "VNB"}
    assert cell.clear is None
    # the characterised netlist is the extraction, with its coupling capacitors
    assert any(line.upper().startswith("C") for line in cell.netlist.splitlines())


def test_ihp_flip_flop_roles():
    cell = describe(adapter("ihp-sg13g2"), "sg13g2_dfrbp_1", ROOT)
    print(cell.ports, cell.inputs, cell.outputs, cell.inverted)
    assert cell.clear == "RESET_B" and cell.clear_active == 0
    assert cell.inverted == {"Q": False, "Q_N": True}
    assert cell.quiet_level("RESET_B") == 1 and cell.quiet_level("D") == 0
    assert cell.output_after("Q_N", 1) == 0


def test_a_cell_without_storage_is_refused():
    with pytest.raises(ConfigError, match="sg13g2_inv_1.*no flip-flop"):
        describe(adapter("ihp-sg13g2"), "sg13g2_inv_1", ROOT)


def arcs(constraint_index):
    return [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "tables": {"cell_rise": ([0.01, 0.1, 1.0], [0.001, 0.01])}},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "tables": {"rise_constraint": (constraint_index, constraint_index)}},
    ]


def made_up(constraint_index):
    view = SimpleNamespace(arcs=arcs(constraint_index))
    return SimpleNamespace(name="made_up", clock="CLK", view=view)


def test_grids_take_the_kit_index_in_seconds_and_farads():
    header = SimpleNamespace(time_scale=1e-9, capacitance_scale=1e-12)
    slews, loads, constraint = grids(made_up([0.02, 0.5, 1.3, 2.5]), header)
    assert slews == pytest.approx([1e-11, 1e-10, 1e-9], abs=0.001e-12)
    assert loads == pytest.approx([1e-15, 1e-14], abs=0.001e-15)
    # first, middle and last of a longer index
    assert constraint == pytest.approx([0.02e-9, 1.3e-9, 2.5e-9], abs=0.001e-12)
    _, _, constraint = grids(made_up([0.01, 0.5, 1.5]), header)
    assert constraint == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9], abs=0.001e-12)


def test_grids_refuse_a_cell_without_tables():
    header = SimpleNamespace(time_scale=1e-9, capacitance_scale=1e-12)
    cell = made_up([0.01, 0.5, 1.5])
    cell.view.arcs = cell.view.arcs[1:]
    with pytest.raises(ConfigError, match="clock-to-output"):
        grids(cell, header)


# Liberty functions and the side states of each data pin

SCAN = "(D&!SCE) | (SCD&SCE)"


def scan_cell(next_state=SCAN, data=("D", "SCE", "SCD")):
    inputs = ["CLK", *data]
    return Cell("scan", "nokit", ["Q", *inputs, "VDD", "VSS"], {"VDD"}, {"VSS"}, inputs, ["Q"], "CLK", list(data),
                None, 0, {"Q": False}, None, "", "", "", next_state)


@pytest.mark.parametrize("function, levels, expected", [
    ("D", {"D": 1}, 1),
    ("!D", {"D": 1}, 0),
    ("D'", {"D": 0}, 1),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A*B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A|B", {"A": 0, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
])
def test_liberty_functions_evaluate(function, levels, expected):
    assert evaluate(function, levels) == expected

# Each pair of operators in both orders, with levels under which the wrong binding gives the other value. Liberty
# inverts first, then takes xor, then and, then or. An inversion and an xor give one value in either binding.
@pytest.mark.parametrize("function, levels, expected", [
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A^B C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A^B*C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A^B|C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A|B^C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A^B+C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A&B|C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!A&B", {"A": 1, "B": 0}, 0),
    ("A&!B", {"A": 0, "B": 1}, 0),
    ("A&B'", {"A": 0, "B": 0}, 0),
    ("A'&B", {"A": 0, "B": 0}, 0),
    ("!A|B", {"A": 0, "B": 1}, 1),
    ("A|!B", {"A": 1, "B": 0}, 1),
    ("A|B'", {"A": 1, "B": 1}, 1),
    ("A'|B", {"A": 0, "B": 1}, 1),
    ("!A^B", {"A": 0, "B": 1}, 0),
    ("A^B'", {"A": 1, "B": 1}, 1),
    ("A^B^C", {"A": 1, "B": 1, "C": 1}, 1),
])
def test_operators_bind_in_liberty_order(function, levels, expected):
    assert evaluate(function, levels) == expected



def test_the_scan_multiplexer_evaluates_in_every_state():
    for d, scd, sce in itertools.product((0, 1), repeat=3):
        assert evaluate(SCAN, {"D": d, "SCD": scd, "SCE": sce}) == (scd if sce else d)


@pytest.mark.parametrize("function, reason", [
    ("D&", "ends early"), ("(D|E", "not closed"), ("D|X", "X is no data input"), ("D # E", "unexpected '# E'"),
    ("D)", "unexpected"), ("", "ends early"),
])
def test_a_garbled_function_is_refused(function, reason):
    with pytest.raises(ValueError, match=re.escape(reason)):
        evaluate(function, {"D": 0, "E": 0})


def test_each_scan_pin_is_searched_where_it_decides_the_stored_value():
    cell = scan_cell()
    sides = {pin: cell.sides(pin) for pin in cell.data}
    print(sides)
    assert sides["D"] == [({"SCE": 0, "SCD": 0}, True)]
    assert sides["SCD"] == [({"D": 0, "SCE": 1}, True)]
    # the select pin stores its own level with D low and SCD high, and its inverse the other way round
    assert sides["SCE"] == [({"D": 0, "SCD": 1}, True), ({"D": 1, "SCD": 0}, False)]
    for pin, found in sides.items():
        for levels, sense in found:
            for level in (0, 1):
                assert evaluate(SCAN, {**levels, pin: level}) == (level if sense else 1 - level)


def test_a_pin_that_never_decides_is_refused():
    cell = scan_cell("D&!SCE", data=("D", "SCE", "SCD"))
    with pytest.raises(ConfigError, match="never depends on SCD"):
        cell.sides("SCD")


def test_kit_scan_cell_roles():
    cell = describe(adapter("sky130"), "sky130_fd_sc_hd__sdfxtp_1", ROOT)
    print(cell.inputs, cell.data, cell.next_state)
    # each data pin once, though the function names SCE twice
    assert cell.data == ["D", "SCE", "SCD"]
    assert [sense for _, sense in cell.sides("SCE")] == [True, False]


def test_an_inverting_store_keeps_the_data_sense():
    # "!D" stores the inverse, which QN's sense carries, so D itself is searched in its own sense
    cell = describe(adapter("asap7"), "DFFHQNx1_ASAP7_75t_R", ROOT)
    print(cell.next_state, cell.inverted)
    assert cell.next_state == "D" and cell.inverted == {"QN": True}
    assert cell.sides("D") == [({}, True)]
