# Own disable check: comparison rules

import pytest

from eclink.char.check import CheckError, CheckRow, check_points, worst


def row(table_ns, ngspice_ns, name="cell_rise"):
    return CheckRow(name, 0.1, 0.01, "on the grid", table_ns, ngspice_ns)


def test_bound_just_past_percentage():
    print("check: 5% of 100 ps is allowed, a hair more is not")
    assert row(0.1049, 0.1).passed
    assert not row(0.1051, 0.1).passed


def test_bound_just_past_picosecond_floor():
    assert row(0.0119, 0.010).passed
    assert not row(0.0121, 0.010).passed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_both_orders(order):
    small = row(0.101, 0.1, "cell_rise")
    large = row(0.104, 0.1, "cell_fall")
    rows = [small, large] if order == 0 else [large, small]
    assert worst(rows) is large


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError):
        worst([])


def test_points_middle_and_between():
    points = check_points([0.1, 0.2, 0.4], [0.01, 0.02, 0.04])
    assert points[0] == (0.2, 0.02, "on the grid")
    assert points[1][:2] == pytest.approx((0.3, 0.03))


def test_points_of_a_one_value_index_fail():
    with pytest.raises(CheckError):
        check_points([0.1], [0.01, 0.02])
