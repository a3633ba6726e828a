# Bench pieces

import numpy as np
import pytest

from overt.bench import FALL, RISE, Thresholds, Wave


def thresholds(lower=0.2, upper=0.8, derate=1.0, middle=0.5):
    return Thresholds(middle, middle, middle, middle, lower, upper, 1 - upper, 1 - lower, derate)


def test_ramp_spans_the_slew_thresholds():
    # 100 ps between 20 and 80 % is a full ramp of 100 / 0.6 ps
    assert thresholds().ramp(100e-12, RISE) == pytest.approx(166.667e-12, rel=1e-5)
    assert thresholds().ramp(100e-12, FALL) == pytest.approx(166.667e-12, rel=1e-5)
    assert thresholds(0.1, 0.9).ramp(100e-12, RISE) == pytest.approx(125e-12)
    # a derate of one half means the table slew is twice the threshold time
    assert thresholds(derate=0.5).ramp(100e-12, RISE) == pytest.approx(83.333e-12, rel=1e-5)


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
        assert at_rise == pytest.approx(1e-9)
        assert at_fall == pytest.approx(3e-9)
        # slew between 20 and 80 % of the rising edge
        lower = np.interp(0.2 * vdd, rising[:, 1], rising[:, 0])
        upper = np.interp(0.8 * vdd, rising[:, 1], rising[:, 0])
        assert upper - lower == pytest.approx(100e-12)


def test_wave_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        Wave(0).add(1e-9, 1e-9, 1).add(1.5e-9, 1e-9, 0).points(thresholds(), 1.0)


def test_wave_skips_an_edge_to_the_same_level():
    points = Wave(1).add(1e-9, 100e-12, 1).points(thresholds(), 1.2)
    assert points == [(0.0, 1.2)]
    assert Wave(1).add(1e-9, 100e-12, 0).level_at(2e-9) == 0
