# Bench pieces

import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from overt.bench import FALL, RISE, Thresholds, Wave
from overt.errors import ConfigError, HeaderError
from overt.kits.base import pdk_root
from overt.kits.liberty_header import read_cell, read_header


def thresholds(lower=0.2, upper=0.8, derate=1.0, middle=0.5):
    return Thresholds(middle, middle, middle, middle, lower, upper, 1 - upper, 1 - lower, derate)


def test_ramp_spans_the_slew_thresholds():
    # 100 ps between 20 and 80 % is a full ramp of 100 / 0.6 ps
    assert thresholds().ramp(100e-12, RISE) == pytest.approx(166.667e-12, rel=1e-5, abs=0)
    assert thresholds().ramp(100e-12, FALL) == pytest.approx(166.667e-12, rel=1e-5, abs=0)
    assert thresholds(0.1, 0.9).ramp(100e-12, RISE) == pytest.approx(125e-12, rel=1e-12, abs=0)
    # a derate of one half means the table slew is twice the threshold time
    assert thresholds(derate=0.5).ramp(100e-12, RISE) == pytest.approx(83.333e-12, rel=1e-5, abs=0)


def test_wave_crosses_its_threshold_at_the_stated_time():
    vdd = 1.8
    for middle in (0.5, 0.3):
        levels = thresholds(middle=middle)
        points = np.array(Wave(0).add(1e-9, 100e-12, 1).add(3e-9, 200e-12, 0).points(levels, vdd))
        rising = points[1:3]
        falling = points[3:5]
        at_rise = np.interp(middle * vdd, rising[:, 1], rising[:, 0])
        at_fall = np.interp(middle * vdd, falling[::-1, 1], falling[::-1, 0])
        print(f"threshold {middle}: crossings at {at_rise:.4g} s and {at_fall:.4g} s")
        assert at_rise == pytest.approx(1e-9, abs=1e-18)
        assert at_fall == pytest.approx(3e-9, abs=1e-18)
        # slew between 20 and 80 % of the rising edge
        lower = np.interp(0.2 * vdd, rising[:, 1], rising[:, 0])
        upper = np.interp(0.8 * vdd, rising[:, 1], rising[:, 0])
        assert upper - lower == pytest.approx(100e-12, rel=1e-9, abs=0)


def test_wave_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        Wave(0).add(1e-9, 1e-9, 1).add(1.5e-9, 1e-9, 0).points(thresholds(), 1.0)


def test_wave_skips_an_edge_to_the_same_level():
    points = Wave(1).add(1e-9, 100e-12, 1).points(thresholds(), 1.2)
    assert points == [(0.0, 1.2)]
    assert Wave(1).add(1e-9, 100e-12, 0).level_at(2e-9) == 0


# Driver waveforms

CASES = Path(__file__).parent / "cases/header"
WAVEFORMS = CASES / "driver_waveform.lib"
ASAP7_SEQ = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
SKY130_TT = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VDD = 1.2
# below the index of 10, 40 and 160 ps, between its first two slews, in its last interval and past its end
SLEWS = [4e-12, 25e-12, 100e-12, 250e-12]


@pytest.fixture(scope="module")
def header():
    return read_header(WAVEFORMS)


def levels_of(header, cell):
    return Thresholds.from_header(header, read_cell(WAVEFORMS, cell))


def one_edge(levels, edge, at, slew):
    """(times, volts) of a single edge of a wave that crosses the input threshold at at."""
    points = np.array(Wave(1 - edge).add(at, slew, edge).points(levels, VDD)[1:])
    return points[:, 0], points[:, 1]


def crossing(times, volts, level):
    """Time at which a monotonic edge passes a level, interpolated between its points."""
    order = np.argsort(volts)
    return np.interp(level, volts[order], times[order])


def drawn_by_signoff(header, name, levels, edge, at, slew):
    """The edge the way the sign-off tool draws it: the row of the nearest slew, scaled in time so that its slew
    thresholds lie slew x derate apart and shifted so that it crosses the input threshold at at."""
    waveform = header.driver_waveforms[name]
    row = np.array(waveform.rows[int(np.argmin(np.abs(np.array(waveform.slews) - slew)))])
    travelled = np.array(waveform.voltages)
    first, second = (level if edge == RISE else 1 - level for level in levels.slew_levels(edge))
    scale = slew * levels.derate / (np.interp(second, travelled, row) - np.interp(first, travelled, row))
    middle = levels.input_level(edge) if edge == RISE else 1 - levels.input_level(edge)
    times = at + (row - np.interp(middle, travelled, row)) * scale
    return times, (travelled if edge == RISE else 1 - travelled) * VDD


@pytest.mark.parametrize("edge, name", [(RISE, "bent:rise"), (FALL, "bent:fall")])
@pytest.mark.parametrize("slew", SLEWS)
def test_curved_edge_crosses_its_thresholds_where_signoff_does(header, edge, name, slew):
    levels = levels_of(header, "curved_dff")
    times, volts = one_edge(levels, edge, 1e-9, slew)
    lower, upper = (level * VDD for level in sorted(levels.slew_levels(edge)))
    apart = abs(crossing(times, volts, upper) - crossing(times, volts, lower))
    middle = crossing(times, volts, levels.input_level(edge) * VDD)
    print(f"{name} at {slew * 1e12:g} ps: {len(times)} points over {(times[-1] - times[0]) * 1e12:.4f} ps, "
          f"threshold crossed at {middle * 1e9:.9f} ns, slew thresholds {apart * 1e12:.6f} ps apart")
    assert middle == pytest.approx(1e-9, abs=1e-18)
    assert apart == pytest.approx(slew * levels.derate, rel=1e-9, abs=0)
    assert times[-1] - times[0] == pytest.approx(levels.ramp(slew, edge), rel=1e-12, abs=0)

    # the same points as the nearest row of the library scaled
    expected_times, expected_volts = drawn_by_signoff(header, name, levels, edge, 1e-9, slew)
    assert times == pytest.approx(expected_times, abs=1e-18)
    assert volts == pytest.approx(expected_volts, abs=1e-12)


def test_curved_thresholds_of_the_test_header(header):
    levels = levels_of(header, "curved_dff")
    assert np.ravel(levels.rise_shape) == pytest.approx(np.ravel([(0, 0), (1 / 6, 0.2), (1 / 3, 0.5), (2 / 3, 0.9), (1, 1)]), abs=1e-9)
    assert np.ravel(levels.fall_shape) == pytest.approx(np.ravel([(0, 0), (3 / 8, 0.1), (5 / 8, 0.6), (1, 1)]), abs=1e-9)
    assert levels.input_level(RISE) == 0.55 and levels.input_level(FALL) == 0.45
    # 55 % lies at 1/3 + (0.05 / 0.4) / 3 of the rising edge, 55 % travelled at 3/8 + (0.45 / 0.5) / 4 of the falling one
    assert levels.crossing_share(RISE) == pytest.approx(1 / 3 + 0.05 / 0.4 / 3, abs=1e-9)
    assert levels.crossing_share(FALL) == pytest.approx(3 / 8 + 0.45 / 0.5 / 4, abs=1e-9)
    # 15 to 95 % of the rise is 1/8 to 5/6 of its time, 20 to 80 % travelled of the fall is 0.425 to 0.8125
    assert levels.ramp(10e-12, RISE) == pytest.approx(10e-12 * 0.6 / (5 / 6 - 1 / 8), rel=1e-12, abs=0)
    assert levels.ramp(10e-12, FALL) == pytest.approx(10e-12 * 0.6 / (0.8125 - 0.425), rel=1e-12, abs=0)


def test_cell_attributes_name_the_waveform_of_pins_that_name_none(header):
    assert levels_of(header, "cell_named_dff") == levels_of(header, "curved_dff")


def test_the_default_waveform_drives_a_cell_that_names_none(header):
    levels = levels_of(header, "plain_dff")
    assert levels.rise_shape == levels.fall_shape
    assert np.ravel(levels.rise_shape) == pytest.approx(np.ravel([(0, 0), (0.6, 0.3), (1, 1)]), abs=1e-9)
    assert Thresholds.from_header(header) == levels


def test_longest_ramp_takes_the_slower_edge_in_either_order(header):
    levels = levels_of(header, "curved_dff")
    swapped = replace(levels, rise_shape=levels.fall_shape, fall_shape=levels.rise_shape)
    for own in (levels, swapped):
        rise, fall = own.ramp(50e-12, RISE), own.ramp(50e-12, FALL)
        print(f"rise {rise * 1e12:.4f} ps, fall {fall * 1e12:.4f} ps")
        assert rise != fall
        assert own.longest_ramp(50e-12) == max(rise, fall)


def pwl_text(levels):
    return Wave(0).add(1e-9, 30e-12, 1).add(2e-9, 80e-12, 0).pwl(levels, VDD)


@pytest.mark.parametrize("cell", ["line_dff", "near_line_dff"])
def test_straight_waveform_writes_the_ramp_text(header, cell):
    levels = levels_of(header, cell)
    bare = Thresholds.from_header(replace(header, driver_waveforms={}))
    print(f"{cell}: {pwl_text(levels)}")
    assert levels.rise_shape is None and levels.fall_shape is None
    assert pwl_text(levels) == pwl_text(bare)


def test_a_line_just_past_the_tolerance_is_a_shape(header):
    levels = levels_of(header, "bent_line_dff")
    assert levels.rise_shape is not None
    assert pwl_text(levels) != pwl_text(Thresholds.from_header(replace(header, driver_waveforms={})))


def test_the_ramp_of_sky130_is_no_shape():
    kit_header = read_header(SKY130_TT)
    levels = Thresholds.from_header(kit_header, read_cell(SKY130_TT, "sky130_fd_sc_hd__dfxtp_1"))
    assert "ramp" in kit_header.driver_waveforms
    assert levels == Thresholds.from_header(replace(kit_header, driver_waveforms={}))


def test_asap7_flop_is_driven_with_its_predriver_waveform():
    levels = Thresholds.from_header(read_header(ASAP7_SEQ), read_cell(ASAP7_SEQ, "DFFHQNx1_ASAP7_75t_R"))
    print(f"crossing shares {levels.crossing_share(RISE):.6f} and {levels.crossing_share(FALL):.6f}")
    assert levels.rise_shape is not None and levels.rise_shape == levels.fall_shape
    # the 10 to 90 % times of the rows of 5 and 320 ps are 0.625 to 5.625 ps and 40 to 360 ps
    assert levels.ramp(5e-12, RISE) == pytest.approx(6.65625e-12, rel=1e-12, abs=0)
    assert levels.ramp(320e-12, FALL) == pytest.approx(426e-12, rel=1e-12, abs=0)


def test_rows_that_are_one_shape_within_the_tolerance_are_taken(header):
    assert np.ravel(levels_of(header, "close_rows_dff").rise_shape) == pytest.approx(np.ravel([(0, 0), (0.1, 0.2), (1, 1)]), abs=1e-9)


def refused_config(call, *fields):
    with pytest.raises(ConfigError) as caught:
        call()
    message = str(caught.value)
    print(message)
    assert "\n" not in message
    for field in fields:
        assert field in message, message


@pytest.mark.parametrize("cell, fields", [
    ("uneven_dff", ['normalized_driver_waveform "uneven"', "values row 2", "not row 1 scaled"]),
    ("far_rows_dff", ['normalized_driver_waveform "far_rows"', "values row 2", "not row 1 scaled"]),
    ("absent_dff", ["cell absent_dff", 'driver_waveform_rise = "absent"', "names no normalized_driver_waveform"]),
    ("mixed_dff", ["cell mixed_dff", "pin D", "driver_waveform_rise", '"line"', "pin CLK"]),
])
def test_unusable_waveform_is_refused(header, cell, fields):
    refused_config(lambda: levels_of(header, cell), WAVEFORMS.name, *fields)


GARBLED_GROUPS = [
    ("bad_waveform_row.lib", ['"short"', "values row 2 has 2 times"]),
    ("bad_waveform_rows.lib", ['"few"', "values has 2 rows"]),
    ("bad_waveform_voltages.lib", ['"backward"', 'index_2 = "0, 0.5, 0.5, 1" does not rise from 0 to 1']),
    ("bad_waveform_swing.lib", ['"partial"', 'index_2 = "0, 0.5, 0.9999" does not rise from 0 to 1']),
    ("bad_waveform_times.lib", ['"back_in_time"', 'values row 2 = "0, 8, 8" does not rise']),
    ("bad_waveform_slews.lib", ['"unsorted"', 'index_1 = "10, 10" is not a rising list']),
    ("bad_waveform_word.lib", ['"worded"', "values row 2", "is not a list of numbers"]),
    ("bad_waveform_twice.lib", ['driver_waveform_name "bent:rise" is given twice']),
    ("missing_waveform_values.lib", ['"empty"', "values is missing"]),
]


@pytest.mark.parametrize("file, fields", GARBLED_GROUPS, ids=[case[0] for case in GARBLED_GROUPS])
def test_garbled_waveform_group_is_refused(file, fields):
    with pytest.raises(HeaderError) as caught:
        read_header(CASES / file)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(f"{file}: ")
    for field in fields:
        assert field in message, message
