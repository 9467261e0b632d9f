# Table interpolation tests

import pytest

from eclink.liberty import (LibertyError, Table, TableRangeError, parse_text,
                            table_from_group)

# 3x3 table; the four corners 1, 4, 5, 20 all differ and the values are not
# a plane (nor bilinear over the whole grid).  Rows follow index_1, columns
# index_2.
I1 = [1.0, 2.0, 4.0]
I2 = [10.0, 20.0, 50.0]
V = [[1.0, 2.0, 4.0],
     [3.0, 7.0, 6.0],
     [5.0, 8.0, 20.0]]


@pytest.fixture
def table():
    return Table(I1, I2, V)


def test_exact_at_grid_points(table):
    for i, x1 in enumerate(I1):
        for j, x2 in enumerate(I2):
            assert table.lookup(x1, x2) == V[i][j]


def test_off_grid_both_axes(table):
    # first cell, centre: mean of 1, 2, 3, 7
    assert table.lookup(1.5, 15.0) == pytest.approx(3.25)
    # off-centre point in the first index_1 interval and the last index_2
    # interval: t = 0.25 along index_1, u = 2/3 along index_2
    #   row 1.0: 2 + (4 - 2) * 2/3 = 10/3;  row 2.0: 7 + (6 - 7) * 2/3 = 19/3
    #   0.75 * 10/3 + 0.25 * 19/3 = 49/12
    assert table.lookup(1.25, 40.0) == pytest.approx(49 / 12)
    # the same point on the transposed table must give something else
    transposed = Table(I2, I1, [list(c) for c in zip(*V)])
    assert transposed.lookup(40.0, 1.25) == pytest.approx(49 / 12)
    with pytest.raises(TableRangeError):
        table.lookup(40.0, 1.25)


def test_last_interval(table):
    # centre of the last cell: mean of 7, 6, 8, 20
    assert table.lookup(3.0, 35.0) == pytest.approx(10.25)
    # t = 0.75, u = 0.2 in the last cell:
    #   row 2.0: 7 + (6 - 7) * 0.2 = 6.8;  row 4.0: 8 + (20 - 8) * 0.2 = 10.4
    #   0.25 * 6.8 + 0.75 * 10.4 = 9.5
    assert table.lookup(3.5, 26.0) == pytest.approx(9.5)
    # on the last index of one axis, between points of the other
    assert table.lookup(4.0, 35.0) == pytest.approx(14.0)
    assert table.lookup(3.0, 50.0) == pytest.approx(13.0)
    assert table.lookup(4.0, 50.0) == 20.0


def test_along_one_axis_on_grid_lines(table):
    assert table.lookup(2.0, 15.0) == pytest.approx(5.0)
    assert table.lookup(1.5, 20.0) == pytest.approx(4.5)


@pytest.mark.parametrize("x1,x2", [
    (0.999, 15.0), (4.001, 15.0),     # index_1 below first, above last
    (1.5, 9.99), (1.5, 50.01),        # index_2 below first, above last
    (0.0, 0.0), (100.0, 100.0),
    (float("nan"), 15.0), (1.5, float("nan")),
])
def test_outside_range_raises(table, x1, x2):
    with pytest.raises(TableRangeError) as err:
        table.lookup(x1, x2)
    assert isinstance(err.value, LibertyError)
    assert isinstance(err.value, ValueError)


def test_two_dimensional_needs_both(table):
    with pytest.raises(TableRangeError):
        table.lookup(1.5)


def test_midpoints(table):
    assert table.midpoints() == [(1.5, 15.0), (1.5, 35.0),
                                 (3.0, 15.0), (3.0, 35.0)]
    got = [table.lookup(*p) for p in table.midpoints()]
    assert got == pytest.approx([3.25, 4.75, 5.75, 10.25])


# 5x4 table; the corners 1, 7, 17, 40 all differ and no plane or single
# bilinear surface passes through the grid.  The unequal sizes make a
# transposed table fail its shape check.
WIDE_1 = [1.0, 2.0, 4.0, 8.0, 16.0]
WIDE_2 = [10.0, 20.0, 50.0, 100.0]
WIDE = [[1.0, 2.0, 4.0, 7.0],
        [3.0, 5.0, 6.0, 10.0],
        [5.0, 8.0, 12.0, 15.0],
        [9.0, 11.0, 20.0, 24.0],
        [17.0, 19.0, 26.0, 40.0]]


@pytest.fixture
def wide():
    return Table(WIDE_1, WIDE_2, WIDE)


def test_wide_exact_at_grid_points(wide):
    print("table: lookup at every grid point of a 5 by 4 table")
    for i, x1 in enumerate(WIDE_1):
        for j, x2 in enumerate(WIDE_2):
            assert wide.lookup(x1, x2) == WIDE[i][j], (x1, x2)
    with pytest.raises(LibertyError):
        Table(WIDE_2, WIDE_1, WIDE)


def test_wide_off_grid_both_axes(wide):
    print("table: 5 by 4 lookups between grid points on both axes")
    # centre of the cell 2..4 by 20..50: mean of 5, 6, 8, 12
    assert wide.lookup(3.0, 35.0) == pytest.approx(7.75)
    # t = 0.25 on 4..8, u = 1/3 on 20..50:
    #   row 4.0: 8 + (12 - 8) / 3 = 28/3;  row 8.0: 11 + (20 - 11) / 3 = 14
    #   0.75 * 28/3 + 0.25 * 14 = 10.5
    assert wide.lookup(5.0, 30.0) == pytest.approx(10.5)
    # the transposed table gives the same value with the arguments swapped
    transposed = Table(WIDE_2, WIDE_1, [list(c) for c in zip(*WIDE)])
    assert transposed.lookup(30.0, 5.0) == pytest.approx(10.5)
    with pytest.raises(TableRangeError):
        wide.lookup(30.0, 5.0)


def test_wide_last_interval(wide):
    print("table: 5 by 4 lookups in the last interval of each axis")
    # centre of the last cell: mean of 20, 24, 26, 40
    assert wide.lookup(12.0, 75.0) == pytest.approx(27.5)
    # t = 0.75 on 8..16, u = 0.8 on 50..100:
    #   row 8.0: 20 + (24 - 20) * 0.8 = 23.2;  row 16.0: 26 + (40 - 26) * 0.8 = 37.2
    #   0.25 * 23.2 + 0.75 * 37.2 = 33.7
    assert wide.lookup(14.0, 90.0) == pytest.approx(33.7)
    # last index_1 interval, first index_2 interval: mean of 9, 11, 17, 19
    assert wide.lookup(12.0, 15.0) == pytest.approx(14.0)
    # first index_1 interval, last index_2 interval: mean of 4, 7, 6, 10
    assert wide.lookup(1.5, 75.0) == pytest.approx(6.75)


def test_wide_on_the_last_index(wide):
    print("table: 5 by 4 lookups on the last index value of each axis")
    # on the last row, between loads: 26 + (40 - 26) * 0.5 and (17 + 19) / 2
    assert wide.lookup(16.0, 75.0) == pytest.approx(33.0)
    assert wide.lookup(16.0, 15.0) == pytest.approx(18.0)
    # on the last column, between slews: (24 + 40) / 2 and (7 + 10) / 2
    assert wide.lookup(12.0, 100.0) == pytest.approx(32.0)
    assert wide.lookup(1.5, 100.0) == pytest.approx(8.5)
    assert wide.lookup(16.0, 100.0) == 40.0


def test_one_dimensional_five_points():
    print("table: one-dimensional lookups on five points, last point included")
    t = Table(WIDE_1, [], [[row[2] for row in WIDE]])
    for x, value in zip(WIDE_1, [4.0, 6.0, 12.0, 20.0, 26.0]):
        assert t.lookup(x) == value, x
    # last interval 8..16 at t = 0.5 and 0.75: 20 + 6 * 0.5, 20 + 6 * 0.75
    assert t.lookup(12.0) == pytest.approx(23.0)
    assert t.lookup(14.0) == pytest.approx(24.5)


def test_one_dimensional():
    t = Table([0.0, 1.0, 3.0], [], [[2.0, 4.0, 0.0]])
    assert t.dimension == 1
    assert t.lookup(0.0) == 2.0
    assert t.lookup(1.0) == 4.0
    assert t.lookup(3.0) == 0.0
    assert t.lookup(0.5) == pytest.approx(3.0)
    assert t.lookup(2.5) == pytest.approx(1.0)   # last interval
    assert t.midpoints() == [(0.5,), (2.0,)]
    for x in (-0.001, 3.001):
        with pytest.raises(TableRangeError):
            t.lookup(x)


def test_scalar():
    t = Table([], [], [[0.25]])
    assert t.dimension == 0 and t.lookup() == 0.25 and t.midpoints() == []


@pytest.mark.parametrize("i1,i2,v", [
    ([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0]]),          # too few rows
    ([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0], [3.0]]),   # short row
    ([2.0, 1.0], [], [[1.0, 2.0]]),                  # decreasing index
    ([1.0, 1.0], [], [[1.0, 2.0]]),                  # repeated index
    ([1.0, 2.0], [], [[1.0], [2.0]]),                # 1-D written as rows
    ([], [1.0, 2.0], [[1.0, 2.0]]),                  # index_2 only
])
def test_bad_shapes(i1, i2, v):
    with pytest.raises(LibertyError):
        Table(i1, i2, v)


LIB = '''\
library (t) {
    lu_table_template ("del_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 4");
        index_2("10, 20, 50");
    }
    power_lut_template ("del_3_3") {
        variable_1 : input_transition_time;
        index_1("5, 6, 7");
    }
    cell (c) {
        pin (Y) {
            timing () {
                cell_rise ("del_3_3") {
                    values("1, 2, 4", \\
                        "3, 7, 6", \\
                        "5, 8, 20");
                }
                cell_fall ("del_3_3") {
                    index_2("10, 30, 50");
                    values("1, 2, 4", \\
                        "3, 7, 6", \\
                        "5, 8, 20");
                }
                rise_transition ("missing") {
                    values("1, 2");
                }
                fall_transition ("scalar") {
                    values("0.5");
                }
                rise_constraint ("del_3_3") {
                    values("1, 2, 4", \\
                        "3, 7, 0.5x");
                }
            }
            internal_power () {
                rise_power ("del_3_3") {
                    values("0.1, 0.2, 0.4");
                }
            }
        }
    }
}
'''


def test_table_from_group_with_template():
    lib = parse_text(LIB.replace("0.5x", "0.5"), "t.lib")
    pin = lib.group("cell", "c").group("pin", "Y")
    timing = pin.group("timing")
    rise = table_from_group(timing.group("cell_rise"), lib)
    assert rise.index_1 == I1 and rise.index_2 == I2 and rise.values == V
    assert rise.lookup(1.25, 40.0) == pytest.approx(49 / 12)
    # the group's own index_2 wins over the template's
    fall = table_from_group(timing.group("cell_fall"), lib)
    assert fall.index_1 == I1 and fall.index_2 == [10.0, 30.0, 50.0]
    # power tables use power_lut_template first
    power = table_from_group(pin.group("internal_power").group("rise_power"),
                             lib)
    assert power.index_1 == [5.0, 6.0, 7.0] and power.index_2 == []
    assert power.lookup(6.5) == pytest.approx(0.3)
    # scalar template
    assert table_from_group(timing.group("fall_transition")).lookup() == 0.5


def test_table_from_group_errors():
    lib = parse_text(LIB.replace("0.5x", "0.5"), "t.lib")
    timing = lib.group("cell", "c").group("pin", "Y").group("timing")
    with pytest.raises(LibertyError, match=r"^t\.lib:26: .*'missing'"):
        table_from_group(timing.group("rise_transition"), lib)
    with pytest.raises(LibertyError, match="no library given"):
        table_from_group(timing.group("cell_rise"))
    with pytest.raises(LibertyError, match=r"^t\.lib:32: .*3 rows of 3"):
        table_from_group(timing.group("rise_constraint"), lib)


def test_bad_value_in_table_is_a_read_error():
    with pytest.raises(LibertyError, match=r"^t\.lib:34: bad number '0\.5x'"):
        parse_text(LIB, "t.lib")


def test_range_error_names_the_table():
    lib = parse_text(LIB.replace("0.5x", "0.5"), "t.lib")
    rise = lib.group("cell", "c").group("pin", "Y").group("timing").group(
        "cell_rise")
    table = table_from_group(rise, lib)
    with pytest.raises(TableRangeError, match=r"^t\.lib:15: .*cell_rise.*index_2"):
        table.lookup(1.5, 60.0)


def test_to_attributes_round_trip():
    t = Table(I1, I2, V)
    from eclink.liberty import Group, write_text
    grp = Group.new("cell_rise", ["del_3_3"], t.to_attributes())
    lib = Group.new("library", ["x"], [grp])
    again = parse_text(write_text(lib))
    assert table_from_group(again.group("cell_rise")) == t


def test_range_message_names_both_ends_of_the_index():
    print("table: a lookup past a 3 by 3 table whose last two index values differ names the whole range")
    table = Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [[1, 2, 3], [4, 5, 6], [7, 8, 9]], kind="cell_rise")
    with pytest.raises(TableRangeError, match=r"index_1 = 5\.0 outside the index range \[0\.01, 1\.0\]"):
        table.lookup(5.0, 0.01)
    with pytest.raises(TableRangeError, match=r"index_2 = 0\.5 outside the index range \[0\.001, 0\.1\]"):
        table.lookup(0.5, 0.5)
