# Grid interpolation and refinement rules

import json

import pytest

from eclink.char import grids
from eclink.bounds import Bound
from eclink.char.grids import GridError, bilinear, check_midpoints, error_ratios, split

BOUND = Bound(percent=5.0, picoseconds=2.0)

# Corners all differ and the surface is not a plane
INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.05, 0.2]
VALUES = {
    (0.1, 0.01): 0.10, (0.1, 0.05): 0.20, (0.1, 0.2): 0.55,
    (0.3, 0.01): 0.14, (0.3, 0.05): 0.26, (0.3, 0.2): 0.70,
    (0.7, 0.01): 0.25, (0.7, 0.05): 0.40, (0.7, 0.2): 0.95,
}


def test_bilinear_on_and_off_grid():
    print("grids: bilinear on a 3 by 3 table")
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.3, 0.05) == pytest.approx(0.26)

    # Off the grid in both axes, first interval
    u, v = (0.2 - 0.1) / 0.2, (0.03 - 0.01) / 0.04
    expected = 0.10 * (1 - u) * (1 - v) + 0.14 * u * (1 - v) + 0.20 * (1 - u) * v + 0.26 * u * v
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.2, 0.03) == pytest.approx(expected)

    # Last interval in both axes
    u, v = (0.6 - 0.3) / 0.4, (0.15 - 0.05) / 0.15
    expected = 0.26 * (1 - u) * (1 - v) + 0.40 * u * (1 - v) + 0.70 * (1 - u) * v + 0.95 * u * v
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.6, 0.15) == pytest.approx(expected)

    # Axes are not interchangeable
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.7, 0.01) == pytest.approx(0.25)


@pytest.mark.parametrize("point", [(0.09, 0.05), (0.71, 0.05), (0.3, 0.009), (0.3, 0.21)])
def test_bilinear_outside_fails(point):
    with pytest.raises(GridError):
        bilinear(INDEX_1, INDEX_2, VALUES, *point)


def one_table(value):
    return {name: value for name in grids.TABLES}


def check_one(reference, share):
    """A 2 by 2 grid of 100 ps whose centre simulates at reference ns."""
    index_1, index_2 = [0.1, 0.3], [0.01, 0.05]
    table = {(x, y): 0.1 for x in index_1 for y in index_2}
    centre = (0.2, 0.03)
    return check_midpoints(index_1, index_2, one_table(table), one_table({centre: reference}), BOUND, share)


def test_midpoint_just_past_half_bound_misses():
    print("grids: half bound is 2.5% of the simulated value")
    # Table 100 ps, allowed 2.5% of the reference
    assert check_one(0.1 / (1 - 0.0251), 0.5)
    assert not check_one(0.1 / (1 - 0.0249), 0.5)


def test_midpoint_just_past_full_bound_misses():
    assert check_one(0.1 / (1 - 0.0501), 1.0)
    assert not check_one(0.1 / (1 - 0.0499), 1.0)


def test_picosecond_floor():
    index_1, index_2 = [0.1, 0.3], [0.01, 0.05]
    table = {(x, y): 0.010 for x in index_1 for y in index_2}
    inside = one_table({(0.2, 0.03): 0.0119})
    outside = one_table({(0.2, 0.03): 0.0121})
    assert not check_midpoints(index_1, index_2, one_table(table), inside, BOUND)
    assert check_midpoints(index_1, index_2, one_table(table), outside, BOUND)


def test_axis_misses_split_their_own_axis():
    index_1, index_2 = [0.1, 0.3, 0.7], [0.01, 0.05, 0.2]
    slew_miss = [("cell_rise", 0.5, 0.05, 0.0, 0.0, 0.0)]
    load_miss = [("cell_rise", 0.3, 0.125, 0.0, 0.0, 0.0)]
    assert split(index_1, index_2, slew_miss) == ([0.1, 0.3, 0.5, 0.7], index_2)
    assert split(index_1, index_2, load_miss) == (index_1, [0.01, 0.05, 0.125, 0.2])


@pytest.mark.parametrize("slew_ratio, load_ratio, expected", [(0.9, 0.3, "slew"), (0.3, 0.9, "load")])
def test_centre_miss_splits_the_worse_axis(slew_ratio, load_ratio, expected):
    index_1, index_2 = [0.1, 0.3], [0.01, 0.05]
    ratios = {(0.2, 0.01): slew_ratio, (0.2, 0.05): slew_ratio / 2, (0.1, 0.03): load_ratio, (0.3, 0.03): 0.0}
    new_1, new_2 = split(index_1, index_2, [("cell_rise", 0.2, 0.03, 0.0, 0.0, 0.0)], ratios)
    if expected == "slew":
        assert (new_1, new_2) == ([0.1, 0.2, 0.3], index_2)
    else:
        assert (new_1, new_2) == (index_1, [0.01, 0.03, 0.05])


def test_centre_miss_without_axis_points_splits_both():
    assert split([0.1, 0.3], [0.01, 0.05], [("cell_rise", 0.2, 0.03, 0.0, 0.0, 0.0)]) == (
        [0.1, 0.2, 0.3], [0.01, 0.03, 0.05]
    )


def test_error_ratios_take_the_worst_table():
    index_1, index_2 = [0.1, 0.3], [0.01, 0.05]
    table = {(x, y): 0.1 for x in index_1 for y in index_2}
    simulated = one_table({(0.2, 0.03): 0.1})
    simulated["cell_fall"] = {(0.2, 0.03): 0.105}
    tables = one_table(table)
    ratios = error_ratios(index_1, index_2, tables, simulated, BOUND)
    assert ratios[(0.2, 0.03)] == pytest.approx(0.005 / (0.05 * 0.105))


def test_grid_file_round_trip_and_garbled(tmp_path):
    grids.save_grid(tmp_path, "tt_025C_1v80", "cell", {"A:Y": ([0.1, 0.2], [0.01, 0.02])})
    assert grids.load_grid(tmp_path, "tt_025C_1v80", "cell")["A:Y"]["index_2"] == [0.01, 0.02]

    path = grids.grid_path(tmp_path, "tt_025C_1v80", "cell")
    path.write_text(json.dumps({"arcs": {"A:Y": {"index_1": [0.2, 0.1], "index_2": [0.01, 0.02]}}}))
    with pytest.raises(GridError, match="rising"):
        grids.load_grid(tmp_path, "tt_025C_1v80", "cell")

    path.write_text("{not json")
    with pytest.raises(GridError, match="not a grid file"):
        grids.load_grid(tmp_path, "tt_025C_1v80", "cell")


def test_count_limits():
    assert grids.MAX_PASSES == 3
    assert grids.MAX_VALUES == 16


def test_saved_miss_is_written_and_read_back(tmp_path):
    print("grids: a failed refinement keeps its grids and names its miss")
    path = grids.save_grid(tmp_path, "typ_1p20V_25C", "cell", {"A:Y": ([0.1, 0.2], [0.01, 0.02])}, miss="arc A:Y: 2 points")
    assert json.loads(path.read_text())["miss"] == "arc A:Y: 2 points"
    assert grids.load_grid(tmp_path, "typ_1p20V_25C", "cell")["A:Y"]["index_1"] == [0.1, 0.2]


# Receiver grids

def test_receiver_grids_round_trip(tmp_path):
    from eclink.char.grids import load_receiver_grids, save_grid

    arcs = {"A:Y": ([0.01, 0.1], [0.001, 0.01])}
    receivers = {"A": ([0.01, 0.05, 0.1], [0.001, 0.01])}
    save_grid(tmp_path, "tt_025C_1v80", "cell", arcs, receivers=receivers)
    print(f"grids: receivers written and read back {load_receiver_grids(tmp_path, 'tt_025C_1v80', 'cell')}")
    assert load_receiver_grids(tmp_path, "tt_025C_1v80", "cell") == {"A": ([0.01, 0.05, 0.1], [0.001, 0.01])}
    assert load_receiver_grids(tmp_path, "tt_025C_1v80", "none") == {}


@pytest.mark.parametrize("receivers", ['{"A": {"index_1": [0.1, 0.01], "index_2": [1, 2]}}',
                                       '{"A": {"index_1": [0.1]}}', '["A"]'])
def test_garbled_receiver_grid_fails(tmp_path, receivers):
    from eclink.char.grids import GridError, load_receiver_grids

    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    (folder / "cell.json").write_text('{"arcs": {}, "receivers": ' + receivers + '}')
    print(f"grids: receiver grid {receivers} must fail")
    with pytest.raises(GridError):
        load_receiver_grids(tmp_path, "tt_025C_1v80", "cell")


@pytest.mark.parametrize("middle, misses", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)])
def test_receiver_midpoint_just_past_the_bound(middle, misses):
    from types import SimpleNamespace

    from eclink.char.flow import receiver_misses
    from eclink.char.receiver import KINDS

    # Every table is 1 fF on the grid, so the midpoint interpolates to 1 fF against its own run
    grid = ([0.1, 0.2], [0.01, 0.02])
    results = {(x, y): {kind: 0.001 for kind in KINDS} for x in grid[0] for y in grid[1]}
    results[(0.15, 0.015)] = {kind: (0.001 / middle if kind == KINDS[2] else 0.001) for kind in KINDS}
    job = SimpleNamespace(grid=grid, results=results)
    found, ratios = receiver_misses(job, 1.0)
    print(f"grids: receiver midpoint run at 1/{middle} of the table: {len(found)} misses, ratio {ratios}")
    assert len(found) == misses
    assert all(miss[0] == KINDS[2] for miss in found)
