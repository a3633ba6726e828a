# Pin roles and grids of the kit cells

from pathlib import Path
from types import SimpleNamespace

import pytest

from overt.cell import describe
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
    assert slews == pytest.approx([1e-11, 1e-10, 1e-9])
    assert loads == pytest.approx([1e-15, 1e-14])
    # first, middle and last of a longer index
    assert constraint == pytest.approx([0.02e-9, 1.3e-9, 2.5e-9])
    _, _, constraint = grids(made_up([0.01, 0.5, 1.5]), header)
    assert constraint == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])


def test_grids_refuse_a_cell_without_tables():
    header = SimpleNamespace(time_scale=1e-9, capacitance_scale=1e-12)
    cell = made_up([0.01, 0.5, 1.5])
    cell.view.arcs = cell.view.arcs[1:]
    with pytest.raises(ConfigError, match="clock-to-output"):
        grids(cell, header)
