# Threshold and derate arithmetic

import pytest

from eclink.char.thresholds import Thresholds
from eclink.errors import EclinkError

HEADER = {
    "input_threshold_pct_rise": "50",
    "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50",
    "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "10",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "90",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "0.5",
}


def test_input_ramp_uses_derate_and_span():
    print("thresholds: ramp for index 0.1 ns, derate 0.5")
    thresholds = Thresholds.from_attributes(HEADER)

    # 10% to 90% takes index * derate, so the full ramp is that over 0.8
    assert thresholds.ramp_time(0.1, "rise") == pytest.approx(0.1 * 0.5 / 0.8)
    assert thresholds.ramp_time(0.1, "fall") == pytest.approx(0.1 * 0.5 / 0.6)


def test_output_transition_divides_by_derate():
    thresholds = Thresholds.from_attributes(HEADER)

    # A measured 30 ps between thresholds is a 60 ps table value at derate 0.5
    assert thresholds.transition(0.030) == pytest.approx(0.060)


def test_input_and_output_rules_are_inverse():
    thresholds = Thresholds.from_attributes(HEADER)
    index = 0.37
    measured = thresholds.ramp_time(index, "fall") * thresholds.slew_span("fall")
    assert thresholds.transition(measured) == pytest.approx(index)


def test_levels():
    thresholds = Thresholds.from_attributes(HEADER)
    assert thresholds.levels(1.8, "rise") == pytest.approx((0.18, 1.62))
    assert thresholds.input_level(1.8, "fall") == pytest.approx(0.9)


def test_missing_threshold_fails():
    header = dict(HEADER)
    del header["output_threshold_pct_fall"]
    with pytest.raises(EclinkError, match="output_threshold_pct_fall is missing"):
        Thresholds.from_attributes(header)


def test_garbled_threshold_fails():
    with pytest.raises(EclinkError, match="not a number"):
        Thresholds.from_attributes({**HEADER, "slew_lower_threshold_pct_rise": "2O"})


def test_reversed_slew_thresholds_fail():
    with pytest.raises(EclinkError, match="slew thresholds"):
        Thresholds.from_attributes({**HEADER, "slew_upper_threshold_pct_rise": "5"})


def test_derate_just_past_one_fails():
    with pytest.raises(EclinkError, match="slew_derate"):
        Thresholds.from_attributes({**HEADER, "slew_derate_from_library": "1.0001"})
