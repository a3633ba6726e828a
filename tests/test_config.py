# Corner and cell list tests

from pathlib import Path

import pytest

from overt.config import load, load_cells, load_corners, validate
from overt.corner import Corner
from overt.errors import ConfigError
from overt.kits import adapter

CASES = Path(__file__).parent / "cases/config"


def refused(call, *fields):
    """Run a call that must refuse, and check its one-line message."""
    with pytest.raises(ConfigError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    for field in fields:
        assert field in message, message
    return message


def corners_of(file):
    return load_corners(CASES, CASES / file)


# Kit ranges the limit cases are written against

def test_kit_ranges():
    assert adapter("sky130").vdd_range() == (1.28, 1.95)
    assert adapter("ihp-sg13g2").vdd_range() == (1.08, 1.65)
    assert adapter("sky130").temp_range == (-40.0, 125.0)
    assert adapter("ihp-sg13g2").temp_range == (-40.0, 125.0)
    assert adapter("sky130").extreme_vdd_range() == (1.152, 1.95)
    assert adapter("ihp-sg13g2").extreme_vdd_range() == (0.972, 1.65)
    assert adapter("sky130").extreme_temp_range == adapter("ihp-sg13g2").extreme_temp_range == (-55.0, 150.0)
    assert adapter("asap7").vdd_range() == (0.63, 0.77)
    assert adapter("asap7").extreme_vdd_range() == (0.567, 0.77)


# Accepted lists

def test_corners():
    corners = corners_of("corners.toml")
    assert corners == [
        Corner("tt_025C_1v80", "sky130", "tt", 1.8, 25.0, False),
        Corner("typ_1p20V_25C", "ihp-sg13g2", "tt", 1.2, 25.0, False),
        Corner("ss_n40C_1v40", "sky130", "ss", 1.4, -40.0, False),
    ]
    assert all(isinstance(corner.vdd, float) and isinstance(corner.temp, float) for corner in corners)


def test_limits_pass():
    corners = {corner.name: corner for corner in corners_of("limits.toml")}
    for name in ("tt_n40C_1v80", "tt_125C_1v80", "ss_025C_1v28", "ff_025C_1v95", "ss_1p08V_25C", "ff_1p65V_25C"):
        assert not corners[name].extrapolated, name
    for name in ("tt_n40p1C_1v80", "tt_125p1C_1v80", "ss_025C_1v27", "ss_1p07V_25C", "tt_n40p1C_1p20V",
                 "tt_n55C_1v80", "tt_150C_1v80", "ss_025C_1v152", "slow_0p972V_25C", "typ_1p20V_n55C"):
        assert corners[name].extrapolated, name
    assert corners["tt_n40C_1v80"].temp == -40.0 and corners["tt_125p1C_1v80"].temp == 125.1


def test_cells():
    cells = load_cells(CASES, CASES / "cells.toml")
    assert cells == {"sky130": ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_1"], "ihp-sg13g2": ["sg13g2_dfrbp_1"]}
    validate(corners_of("corners.toml"), cells)


def test_load_from_project_root():
    corners, cells = load(CASES / "project")
    assert [corner.name for corner in corners] == ["tt_025C_1v80", "typ_1p20V_25C", "ss_n40C_1v40"]
    assert cells["ihp-sg13g2"] == ["sg13g2_dfrbp_1"]


# Refused corner lists

CORNER_REFUSALS = [
    ("temp_below.toml", "corner[1].temp", ("-40.1", "extrapolated = true")),
    ("temp_above.toml", "corner[1].temp", ("125.1", "extrapolated = true")),
    ("sky130_vdd_below.toml", "corner[1].vdd", ("1.27", "extrapolated = true")),
    ("sky130_vdd_above.toml", "corner[1].vdd", ("1.96", "limits of extrapolation")),
    ("ihp_vdd_below.toml", "corner[1].vdd", ("1.07", "extrapolated = true")),
    ("ihp_vdd_above.toml", "corner[1].vdd", ("1.66", "limits of extrapolation")),
    ("temp_past_cold.toml", "corner[1].temp", ("-55.1", "limits of extrapolation")),
    ("temp_past_hot.toml", "corner[1].temp", ("150.1", "limits of extrapolation")),
    ("temp_far_cold.toml", "corner[1].temp", ("-300", "limits of extrapolation")),
    ("temp_far_hot.toml", "corner[1].temp", ("1e+06", "limits of extrapolation")),
    ("sky130_vdd_past_low.toml", "corner[1].vdd", ("1.151", "1.152 to 1.95 V")),
    ("sky130_vdd_far_low.toml", "corner[1].vdd", ("0.01", "limits of extrapolation")),
    ("sky130_vdd_far_high.toml", "corner[1].vdd", ("18", "limits of extrapolation")),
    ("ihp_vdd_past_low.toml", "corner[1].vdd", ("0.971", "0.972 to 1.65 V")),
    ("ihp_temp_past_hot.toml", "corner[1].temp", ("150.1", "limits of extrapolation")),
    ("ihp_temp_past_cold.toml", "corner[1].temp", ("-55.1", "limits of extrapolation")),
    ("flag_inside.toml", "corner[1].extrapolated", ("inside",)),
    ("vdd_zero.toml", "corner[1].vdd", ("not positive",)),
    ("vdd_negative.toml", "corner[1].vdd", ("not positive",)),
    ("vdd_string.toml", "corner[1].vdd", ("not a number",)),
    ("vdd_bool.toml", "corner[1].vdd", ("not a number",)),
    ("temp_string.toml", "corner[1].temp", ("not a number",)),
    ("flag_string.toml", "corner[1].extrapolated", ("not true or false",)),
    ("flag_number.toml", "corner[1].extrapolated", ("not true or false",)),
    ("name_characters.toml", "corner[1].name", ("letters, digits",)),
    ("name_empty.toml", "corner[1].name", ("letters, digits",)),
    ("nokit.toml", "corner[1].kit", ("nokit",)),
    ("asap7.toml", "corner[1].process", ('"sf"', "not a process of asap7", "tt, ss, ff")),
    ("asap7_vdd_above.toml", "corner[1].vdd", ("0.771", "0.567 to 0.77 V")),
    ("asap7_vdd_past_low.toml", "corner[1].vdd", ("0.566", "0.567 to 0.77 V")),
    ("process_missing.toml", "corner[1].process", ('"typ"',)),
    ("unknown_field.toml", "corner[1].corner_name", ("not a known field",)),
    ("duplicate.toml", "corner[2].name", ("corner[1]",)),
    ("shipped_name_all.toml", "corner[1].name", ("fast_1p32V_m40C", "ff, 1.32 V, -40 C", "ss, 1.2 V, 25 C")),
    ("shipped_name_process.toml", "corner[1].name", ("ff, 1.32 V, -40 C", "ss, 1.32 V, -40 C")),
    ("shipped_name_vdd.toml", "corner[1].name", ("ss, 1.6 V, 100 C", "ss, 1.602 V, 100 C")),
    ("shipped_name_temp.toml", "corner[1].name", ("ss, 1.6 V, 100 C", "ss, 1.6 V, 100.6 C")),
    ("vdd_missing.toml", "corner[1].vdd", ("missing",)),
    ("kit_missing.toml", "corner[1].kit", ("missing",)),
    ("unknown_table.toml", "corners", ("not a known key",)),
    ("corners_empty.toml", "corner", ("empty",)),
    ("corners_not_toml.toml", "not valid TOML", ("line",)),
    ("corners_cells_not_list.toml", "corner[2].cells", ('"sky130_fd_sc_hd__dfxtp_1"', "not a list")),
    ("corners_cells_number.toml", "corner[2].cells", ("cells[2] = 3", "not a string")),
    ("corners_cells_empty.toml", "corner[2].cells", ("empty",)),
    ("corners_cells_repeated.toml", "corner[2].cells", ("cells[3]", "repeats corner[2].cells[1]")),
]


@pytest.mark.parametrize("file, field, reasons", CORNER_REFUSALS, ids=[case[0] for case in CORNER_REFUSALS])
def test_corner_refusal(file, field, reasons):
    refused(lambda: corners_of(file), file, field, *reasons)


def test_shipped_name_inside_the_match_is_accepted():
    # 0.9 mV and 0.4 C from the shipped corner, inside the match of 1 mV and 0.5 C
    corners = corners_of("shipped_name_inside.toml")
    assert [(corner.name, corner.process) for corner in corners] == [("ss_100C_1v60", "ss")]


def test_missing_corner_file():
    refused(lambda: corners_of("absent.toml"), "absent.toml", "no such file")
    refused(lambda: load(CASES), "corners.toml", "no such file")


# Refused cell lists

CELL_REFUSALS = [
    ("cells_unknown_field.toml", "cell[1].library", "not a known field"),
    ("cells_name_missing.toml", "cell[1].name", "missing"),
    ("cells_name_number.toml", "cell[1].name", "not a string"),
    ("cells_name_characters.toml", "cell[1].name", "letters, digits"),
    ("cells_duplicate.toml", "cell[2].name", "cell[1]"),
    ("cells_empty.toml", "cell", "empty"),
    ("cells_not_toml.toml", "not valid TOML", "line"),
]


@pytest.mark.parametrize("file, field, reason", CELL_REFUSALS, ids=[case[0] for case in CELL_REFUSALS])
def test_cell_refusal(file, field, reason):
    refused(lambda: load_cells(CASES, CASES / file), file, field, reason)


@pytest.mark.parametrize("file, field, reason", [
    ("cells_nokit.toml", "cell[2].kit", "nokit"),
    ("cells_absent.toml", "cell[2].name", "sg13g2_dfrbp_1"),
])
def test_cell_cross_check(file, field, reason):
    cells = load_cells(CASES, CASES / file)
    refused(lambda: validate(corners_of("corners.toml"), cells), file, field, reason)
    refused(lambda: load(CASES, CASES / "corners.toml", CASES / file), file, field)


def test_empty_lists_in_validate():
    refused(lambda: validate([], load_cells(CASES, CASES / "cells.toml")), "corner", "empty")
    refused(lambda: validate(corners_of("corners.toml"), {}), "cell", "empty")


# The cells of one corner

def test_a_corner_may_name_its_cells():
    corners, cells = load(CASES, CASES / "corners_cells.toml", CASES / "cells.toml")
    assert [corner.cells for corner in corners] == [(), ("sky130_fd_sc_hd__dfxtp_1",), ()]
    assert cells["sky130"] == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_1"]


@pytest.mark.parametrize("file, field, reasons", [
    ("corners_cells_not_listed.toml", "corner[2].cells", ("cells[2]", "sky130_fd_sc_hd__dfrtp_4", "not a sky130 cell of cells.toml")),
    ("corners_cells_other_kit.toml", "corner[2].cells", ("cells[1]", "sg13g2_dfrbp_1", "not a sky130 cell of cells.toml")),
])
def test_a_corner_cell_outside_the_cell_list_is_refused(file, field, reasons):
    refused(lambda: load(CASES, CASES / file, CASES / "cells.toml"), file, field, *reasons)


def test_a_cell_that_no_corner_takes_is_refused():
    # The one sky130 corner names dfxtp_1 alone, so dfrtp_1 of the cell list would be characterised nowhere
    refused(lambda: load(CASES, CASES / "corners_cells_leave_one.toml", CASES / "cells.toml"), "cells.toml", "cell[3].name",
            "sky130_fd_sc_hd__dfrtp_1", "at no corner")
