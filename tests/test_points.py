# Link point rules

from pathlib import Path

import pytest

from eclink import bounds
from eclink.kit import Kit
from eclink.link.points import (Point, PointsError, Result, equation_class_misses, link_gate_misses, read_points,
                                reduced_class_misses, sta_misses, worst)

CASES = Path(__file__).parent / "cases"


def test_committed_points_read():
    points = read_points(CASES / "link_points.csv", Kit())
    sets = {point.set for point in points}
    print(f"points: {len(points)} link points")
    assert sets == {"fit", "unseen", "unseen2"}
    assert any(point.name == "statement_example" and point.set == "unseen" for point in points)

    # The unseen2 rows hold links with no wire resistance at all and one with a zero-length driver-side wire only
    second = [point.link for point in points if point.set == "unseen2"]
    assert any(link.wire_resistance == 0 for link in second)
    assert any(link.tx.length_um == 0 and link.rx.length_um > 0 for link in second)


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", "met9"),
    ("bad_set.csv", "is not one of fit, unseen, unseen2"),
    ("short_row.csv", "filled fields"),
])
def test_garbled_points_fail(name, message):
    with pytest.raises(PointsError, match=message):
        read_points(CASES / "points" / name, Kit())


def test_missing_points_fail(tmp_path):
    with pytest.raises(PointsError, match="does not exist"):
        read_points(tmp_path / "none.csv", Kit())


def result(deck_ps, csm_ps, equation_ps=None, ratio=0.5, chosen="unseen", name="x", edge="rise", reduced_ps=None,
           shield=None, sta_ps=None):
    point = Point(chosen, name, None)
    equation_ps = csm_ps if equation_ps is None else equation_ps
    reduced = None if reduced_ps is None else reduced_ps * 1e-12
    sta = None if sta_ps is None else sta_ps * 1e-12
    return Result(point, edge, deck_ps * 1e-12, csm_ps * 1e-12, equation_ps * 1e-12, ratio, reduced=reduced,
                  shield=shield, sta=sta)


def test_link_bound_just_past_percentage():
    print("points: 5% of 200 ps is 10 ps")
    assert not link_gate_misses([result(200.0, 209.9)])
    assert link_gate_misses([result(200.0, 210.1)])


def test_link_bound_just_past_picosecond_floor():
    assert not link_gate_misses([result(20.0, 21.9)])
    assert link_gate_misses([result(20.0, 22.1)])


def test_fit_rows_are_not_gated():
    assert not link_gate_misses([result(200.0, 260.0, chosen="fit")])


def test_unseen2_rows_are_gated_for_the_current_source():
    assert link_gate_misses([result(200.0, 210.1, chosen="unseen2")])


def test_equation_class_bound_inside_only():
    print("points: the class holds shielding ratios at or above", bounds.SHIELD_CLASS)
    inside = result(200.0, 200.0, 220.1, chosen="unseen2", shield=bounds.SHIELD_CLASS)
    outside = result(200.0, 200.0, 260.0, chosen="unseen2", shield=bounds.SHIELD_CLASS * 0.999)
    assert equation_class_misses([inside]) == [inside]
    assert equation_class_misses([outside]) == []
    assert not equation_class_misses([result(200.0, 200.0, 219.9, chosen="unseen2", shield=0.9)])


def test_reduced_class_bound_just_past_each_limit():
    inside = result(200.0, 200.0, reduced_ps=179.9, chosen="unseen2", shield=bounds.SHIELD_CLASS)
    assert reduced_class_misses([inside]) == [inside]
    assert not reduced_class_misses([result(200.0, 200.0, reduced_ps=180.1, chosen="unseen2", shield=0.8)])
    print("points: below 40 ps the class floor of 4 ps holds")
    assert not reduced_class_misses([result(30.0, 30.0, reduced_ps=33.9, chosen="unseen2", shield=0.8)])
    assert reduced_class_misses([result(30.0, 30.0, reduced_ps=34.1, chosen="unseen2", shield=0.8)])


def test_classes_are_judged_on_unseen2_only():
    for chosen in ("fit", "unseen"):
        row = result(200.0, 200.0, 260.0, chosen=chosen, reduced_ps=140.0, shield=0.9)
        assert not equation_class_misses([row]) and not reduced_class_misses([row])


def test_class_without_shielding_ratio_fails():
    with pytest.raises(PointsError, match="no shielding ratio"):
        equation_class_misses([result(200.0, 200.0, 260.0, chosen="unseen2")])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    small = result(200.0, 203.0, name="small")
    large = result(200.0, 194.0, name="large")
    rows = [small, large] if order == 0 else [large, small]
    assert worst(rows, lambda row: row.csm_ratio()).point.name == "large"


def test_worst_of_nothing_fails():
    with pytest.raises(PointsError):
        worst([], lambda row: row.csm_ratio())


def test_sta_bound_just_past_ten_percent():
    print("points: OpenSTA held to 10% of a 300 ps deck delay, 30 ps")
    held = [("x", "rise")]
    assert not sta_misses([result(300.0, 300.0, sta_ps=270.1)], held)
    assert sta_misses([result(300.0, 300.0, sta_ps=269.9)], held)
    assert sta_misses([result(300.0, 300.0, sta_ps=330.1)], held)
    print("points: below 200 ps the timed-path bound has no picosecond floor")
    assert sta_misses([result(20.0, 20.0, sta_ps=22.1)], held)


def test_sta_bound_only_on_held_rows():
    rows = [result(300.0, 300.0, sta_ps=200.0, name="x", edge="fall"), result(300.0, 300.0, sta_ps=300.0, name="x")]
    assert not sta_misses(rows, [("x", "rise")])
    assert sta_misses(rows, [("x", "fall")]) == [rows[0]]


@pytest.mark.parametrize("rows, message", [
    ([], "0 results of x rise"),
    ([result(300.0, 300.0, sta_ps=300.0), result(300.0, 300.0, sta_ps=300.0)], "2 results of x rise"),
    ([result(300.0, 300.0)], "no OpenSTA figure"),
])
def test_sta_bound_without_its_row_fails(rows, message):
    with pytest.raises(PointsError, match=message):
        sta_misses(rows, [("x", "rise")])
