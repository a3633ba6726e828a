# Shipped Liberty header tests

import os
import re
from pathlib import Path

import pytest

from overt.errors import HeaderError
from overt.kits import adapter
from overt.kits.base import pdk_root
from overt.kits.liberty_header import THRESHOLDS, read_cell, read_header, shipped_corners

CASES = Path(__file__).parent / "cases/header"
SKY130_LIB = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
IHP_LIB = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SKY130_TT = SKY130_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib"
IHP_TYP = IHP_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"


def refused(call, *fields):
    """Run a call that must refuse, and check its one-line message."""
    with pytest.raises(HeaderError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    for field in fields:
        assert field in message, message
    return message


@pytest.fixture(scope="session")
def sky130_header():
    return read_header(SKY130_TT)


@pytest.fixture(scope="session")
def ihp_header():
    return read_header(IHP_TYP)


# Real kit headers

def test_sky130_header(sky130_header):
    header = sky130_header
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.delay_model == "table_lookup"
    assert header.time_unit == "1ns" and header.time_scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.capacitive_load_unit == (1.0, "pf") and header.capacitance_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.voltage_unit == "1V" and header.voltage_scale == 1.0
    assert header.current_unit == "1mA" and header.current_scale == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert header.leakage_power_unit == "1nW" and header.leakage_scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.pulling_resistance_unit == "1kohm"
    assert header.slew_derate_from_library == 1.0
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating_conditions["tt_025C_1v80"] == {"process": 1.0, "voltage": 1.8, "temperature": 25.0}
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0


def test_ihp_header(ihp_header):
    header = ihp_header
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.delay_model == "table_lookup"
    assert header.time_unit == "1ns" and header.time_scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.capacitive_load_unit == (1.0, "pf") and header.capacitance_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.leakage_power_unit == "1pW" and header.leakage_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.current_unit == "1uA" and header.current_scale == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert header.slew_derate_from_library == 1.0
    assert header.default_operating_conditions == "sg13g2_stdcell_typ_1p20V_25C"
    assert (header.nom_voltage, header.nom_temperature) == (1.2, 25.0)
    assert header.voltage_map == {}


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_real_thresholds(kit, sky130_header, ihp_header):
    header = sky130_header if kit == "sky130" else ihp_header
    assert set(header.thresholds) == set(THRESHOLDS)
    for key, percent in header.thresholds.items():
        expected = 20.0 if "lower" in key else 80.0 if "upper" in key else 50.0
        assert percent == expected, key


# Shipped corners, checked against the file names

def sky130_expected(path):
    match = re.fullmatch(r"sky130_fd_sc_hd__((tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d))\.lib", path.name)
    name, process, minus, degrees, volts, hundredths = match.groups()
    return name, process, float(f"{volts}.{hundredths}"), -float(degrees) if minus else float(degrees)


def ihp_expected(path):
    match = re.fullmatch(r"sg13g2_stdcell_((typ|slow|fast)_(\d)p(\d\d)V_(m?)(\d+)C)\.lib", path.name)
    name, spelling, volts, hundredths, minus, degrees = match.groups()
    process = {"typ": "tt", "slow": "ss", "fast": "ff"}[spelling]
    return name, process, float(f"{volts}.{hundredths}"), -float(degrees) if minus else float(degrees)


@pytest.mark.parametrize("kit, expected", [("sky130", sky130_expected), ("ihp-sg13g2", ihp_expected)])
def test_shipped_corners(kit, expected):
    paths = adapter(kit).shipped_library_paths()
    assert paths, f"no shipped Liberty files of {kit} under {pdk_root()}"
    corners = shipped_corners(paths)
    assert len(corners) == len(paths)
    for corner, path in zip(corners, paths):
        assert (corner.name, corner.process, corner.vdd, corner.temp) == expected(path), path.name
        assert corner.path == path


def test_shipped_corner_of_case():
    [corner] = shipped_corners([CASES / "complete.lib"])
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("typ_1p20V_25C", "tt", 1.2, 25.0)


def test_shipped_corner_without_process():
    refused(lambda: shipped_corners([CASES / "no_process.lib"]), "no_process.lib", "library")


# Hand-written headers

def test_complete_case():
    header = read_header(CASES / "complete.lib")
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.pulling_resistance_unit == "1kohm"
    assert list(header.operating_conditions) == ["sg13g2_stdcell_typ_1p20V_25C"]


def test_quoted_case_stops_at_first_cell():
    header = read_header(CASES / "quoted.lib")
    assert header.library == "sky130_fd_sc_hd__ss_n40C_1v60"
    assert header.slew_derate_from_library == 0.5
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 10.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 90.0
    assert header.operating_conditions["spare"] == {"process": 1.0, "voltage": 1.7, "temperature": 0.0}
    assert header.voltage_map == {"VGND": 0.0, "VPWR": 1.6}
    assert header.nom_temperature == -40.0


def test_header_ends_with_library_group():
    header = read_header(CASES / "header_only.lib")
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.nom_voltage == 1.2


MISSING = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "slew_upper_threshold_pct_fall",
    "input_threshold_pct_rise",
    "slew_derate_from_library",
    "delay_model",
    "nom_voltage",
    "nom_temperature",
    "default_operating_conditions",
]


@pytest.mark.parametrize("field", MISSING)
def test_missing_field(field):
    file = f"missing_{field}.lib"
    message = refused(lambda: read_header(CASES / file), file, field)
    assert "missing" in message


GARBLED = [
    ("bad_time_unit.lib", "time_unit", '"1nss"'),
    ("bad_voltage_unit.lib", "voltage_unit", '"1mA"'),
    ("bad_leakage_power_unit.lib", "leakage_power_unit", '"pW"'),
    ("bad_capacitive_load_unit.lib", "capacitive_load_unit", "pg"),
    ("bad_threshold_word.lib", "slew_lower_threshold_pct_rise", '"x" is not a number'),
    ("bad_threshold_range.lib", "output_threshold_pct_fall", "between 0 and 100"),
    ("bad_threshold_order.lib", "slew_lower_threshold_pct_fall", "not below slew_upper_threshold_pct_fall"),
    ("bad_derate_zero.lib", "slew_derate_from_library", "not positive"),
    ("bad_derate_negative.lib", "slew_derate_from_library", "not positive"),
    ("bad_default_conditions.lib", "default_operating_conditions", "names no operating_conditions"),
    ("bad_condition_temperature.lib", "temperature", '"hot"'),
    ("bad_syntax.lib", "line 9", "cannot be parsed"),
    ("no_library.lib", "library", "no library"),
    ("empty.lib", "library", "no library"),
]


@pytest.mark.parametrize("file, field, reason", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_header(file, field, reason):
    refused(lambda: read_header(CASES / file), file, field, reason)


def test_missing_file():
    refused(lambda: read_header(CASES / "absent.lib"), "absent.lib", "no such")
    refused(lambda: shipped_corners([CASES / "absent.lib"]), "absent.lib")


# Cells

@pytest.fixture(scope="session")
def dfxtp():
    return read_cell(SKY130_TT, "sky130_fd_sc_hd__dfxtp_1")


@pytest.fixture(scope="session")
def dfrbp():
    return read_cell(IHP_TYP, "sg13g2_dfrbp_1")


def increasing(values):
    return len(values) > 1 and all(low < high for low, high in zip(values, values[1:]))


def test_sky130_flop(dfxtp):
    cell = dfxtp
    assert cell.name == "sky130_fd_sc_hd__dfxtp_1"
    assert cell.area > 0 and cell.footprint == "sky130_fd_sc_hd__dfxtp"
    assert set(cell.pins) == {"CLK", "D", "Q"}
    assert cell.pins["CLK"].clock and not cell.pins["D"].clock
    assert cell.pins["Q"].direction == "output" and cell.pins["Q"].function == "IQ"
    assert cell.pins["Q"].related_power_pin == "VPWR" and cell.pins["Q"].related_ground_pin == "VGND"
    assert cell.pg_pins["VPWR"] == {"pg_type": "primary_power", "voltage_name": "VPWR"}
    assert set(cell.pg_pins) == {"VGND", "VNB", "VPB", "VPWR"}
    assert cell.storage == {"kind": "ff", "names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"}
    assert {arc["timing_type"] for arc in cell.arcs} == {"min_pulse_width", "setup_rising", "hold_rising", "rising_edge"}
    [delay] = [arc for arc in cell.arcs if arc["timing_type"] == "rising_edge"]
    assert (delay["pin"], delay["related_pin"], delay["timing_sense"]) == ("Q", "CLK", "non_unate")
    assert set(delay["tables"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for index_1, index_2 in delay["tables"].values():
        assert increasing(index_1) and increasing(index_2)
    assert len(cell.leakage_when) == 8 and all("CLK" in when for when in cell.leakage_when)


def test_ihp_flop(dfrbp):
    cell = dfrbp
    assert cell.name == "sg13g2_dfrbp_1" and cell.footprint == "dfrbp"
    assert set(cell.pins) == {"CLK", "D", "RESET_B", "Q", "Q_N"}
    assert cell.pins["CLK"].clock and cell.pins["Q_N"].function == "IQN"
    assert cell.pg_pins == {}
    assert cell.storage["kind"] == "ff" and cell.storage["names"] == ("IQ", "IQN")
    assert cell.storage["clear"] == "!RESET_B" and "preset" not in cell.storage
    types = {(arc["pin"], arc["timing_type"]) for arc in cell.arcs}
    assert {("Q", "clear"), ("Q_N", "preset"), ("RESET_B", "recovery_rising"), ("RESET_B", "removal_rising")} <= types
    setup = [arc for arc in cell.arcs if arc["timing_type"] == "setup_rising"]
    assert setup and all(increasing(index_1) and increasing(index_2) for index_1, index_2 in setup[0]["tables"].values())
    assert any("*" in when for when in cell.leakage_when)


def test_case_cell_takes_template_indices():
    cell = read_cell(CASES / "complete.lib", "sg13g2_dfrbp_1")
    [arc] = cell.arcs
    assert arc["tables"]["cell_rise"] == ([0.1, 1.0], [0.01, 0.1, 1.0])
    assert arc["tables"]["rise_transition"] == ([], None)
    assert cell.leakage_when == ["!CLK*!D", "CLK&D"]
    assert cell.area == 10.0


def test_cell_refusals():
    refused(lambda: read_cell(SKY130_TT, "sg13g2_dfrbp_1"), SKY130_TT.name, "sg13g2_dfrbp_1", "not in")
    refused(lambda: read_cell(CASES / "quoted.lib", "sky130_fd_sc_hd__dfxtp_1"), "quoted.lib", "sky130_fd_sc_hd__dfxtp_1", "closing brace")
    refused(lambda: read_cell(CASES / "absent.lib", "sg13g2_dfrbp_1"), "absent.lib")
    refused(lambda: read_cell(CASES / "bad_template.lib", "sg13g2_dfrbp_1"), "bad_template.lib", "delay_9x9", "index_1")


# Driver waveforms

WAVEFORMS = CASES / "driver_waveform.lib"
ASAP7_SEQ = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"


def test_case_waveforms_in_seconds():
    waveforms = read_header(WAVEFORMS).driver_waveforms
    print(f"groups: {', '.join(str(name) for name in waveforms)}")
    assert set(waveforms) == {"bent:rise", "bent:fall", None, "line", "near_line", "bent_line", "close_rows", "far_rows", "uneven"}
    rise = waveforms["bent:rise"]
    # the indices of bent:rise come from its template
    assert rise.slews == pytest.approx((10e-12, 40e-12, 160e-12), rel=1e-12, abs=0)
    assert rise.voltages == (0, 0.2, 0.5, 0.9, 1)
    assert rise.rows[2] == pytest.approx((0, 16e-12, 32e-12, 64e-12, 96e-12), rel=1e-12, abs=0)
    fall = waveforms["bent:fall"]
    assert fall.voltages == (0, 0.1, 0.6, 1) and fall.rows[0] == pytest.approx((2e-12, 5e-12, 7e-12, 10e-12), rel=1e-12, abs=0)
    assert waveforms[None].name is None and waveforms[None].voltages == (0, 0.3, 1)


def test_pins_name_their_waveforms_and_fall_back_on_the_cell():
    own = read_cell(WAVEFORMS, "curved_dff").pins
    inherited = read_cell(WAVEFORMS, "cell_named_dff").pins
    both = read_cell(WAVEFORMS, "mixed_dff").pins
    assert (own["CLK"].driver_waveform_rise, own["CLK"].driver_waveform_fall) == ("bent:rise", "bent:fall")
    assert (inherited["CLK"].driver_waveform_rise, inherited["CLK"].driver_waveform_fall) == ("bent:rise", "bent:fall")
    assert (inherited["D"].driver_waveform_rise, inherited["D"].driver_waveform_fall) == ("bent:rise", "bent:fall")
    # a pin's driver_waveform covers both edges ahead of the cell's own
    assert (both["D"].driver_waveform_rise, both["D"].driver_waveform_fall) == ("line", "line")
    assert (both["CLK"].driver_waveform_rise, both["CLK"].driver_waveform_fall) == ("bent:rise", "bent:fall")
    plain_pins = read_cell(WAVEFORMS, "plain_dff").pins
    assert plain_pins["D"].driver_waveform_rise is None and plain_pins["D"].driver_waveform_fall is None


def test_kit_waveforms(sky130_header, ihp_header):
    assert ihp_header.driver_waveforms == {}
    ramp = sky130_header.driver_waveforms["ramp"]
    assert len(ramp.slews) == 8 and ramp.voltages == (0, 0.5, 1)
    assert ramp.rows[0] == pytest.approx((0, 8.3333333e-12, 16.666667e-12), rel=1e-12, abs=0)
    assert read_cell(SKY130_TT, "sky130_fd_sc_hd__dfxtp_1").pins["D"].driver_waveform_fall == "ramp"

    header = read_header(ASAP7_SEQ)
    print(f"asap7 groups: {', '.join(str(name) for name in header.driver_waveforms)}")
    rise = header.driver_waveforms["PreDriver20.5:rise"]
    assert header.time_unit == "1ps" and len(rise.slews) == 7 and len(rise.voltages) == 17
    assert rise.slews[-1] == pytest.approx(320e-12, rel=1e-12, abs=0)
    assert rise.rows[-1][-1] == pytest.approx(426e-12, rel=1e-12, abs=0)
    pins = read_cell(ASAP7_SEQ, "DFFHQNx1_ASAP7_75t_R").pins
    for pin in ("CLK", "D"):
        assert (pins[pin].driver_waveform_rise, pins[pin].driver_waveform_fall) == ("PreDriver20.5:rise", "PreDriver20.5:fall")
