# Timing groups of each sense

import pytest

from eclink.char.arcs import combinational_arcs, sense_groups
from eclink.errors import EclinkError
from eclink.liberty.reader import parse_text
from eclink.link.driver import slowest_timing

TEMPLATE = 'index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("{a}, {b}", "{c}, {d}");'


def timing_text(sense, numbers):
    tables = "".join(f"{kind} (\"del_1_2_2\") {{ {TEMPLATE.format(**dict(zip('abcd', numbers)))} }}"
                     for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    return f'timing () {{ related_pin : "S"; timing_sense : "{sense}"; timing_type : "combinational"; {tables} }}'


def cell_with(*timings):
    text = f'library (x) {{ cell (c) {{ pin (X) {{ direction : "output"; {"".join(timings)} }} }} }}'
    return parse_text(text).group("cell", "c")


def test_mux_select_is_two_groups():
    arc = next(arc for arc in combinational_arcs("(A0&!S) | (A1&S)", "X", ["A0", "A1", "S"]) if arc.related_pin == "S")
    groups = sense_groups(arc)
    print(f"sense groups: mux select states {[state.values for state in arc.states]} as {groups}")
    assert [sense for sense, _ in groups] == ["positive_unate", "negative_unate"]
    positive = [arc.states[number].values for number in groups[0][1]]
    negative = [arc.states[number].values for number in groups[1][1]]
    assert positive == [{"A0": False, "A1": True}] and negative == [{"A0": True, "A1": False}]


def test_unate_arc_is_one_group():
    arc = combinational_arcs("!(A&B&C)", "Y", ["A", "B", "C"])[0]
    print(f"sense groups: nand3 A as {sense_groups(arc)}")
    assert sense_groups(arc) == [("negative_unate", [0])]


@pytest.mark.parametrize("first, second", [((1, 5, 3, 7), (2, 4, 6, 8)), ((2, 4, 6, 8), (1, 5, 3, 7))])
def test_slowest_of_the_two_senses_in_both_orders(first, second):
    cell = cell_with(timing_text("positive_unate", first), timing_text("negative_unate", second))
    timings = cell.group("pin", "X").groups("timing")
    merged = slowest_timing(cell, timings, "S:X")
    from eclink.liberty import table_from_group
    table = table_from_group(merged.group("cell_rise"))
    print(f"sense groups: slowest of {first} and {second} is {table.values}")
    assert table.values == [[2.0, 5.0], [6.0, 8.0]]
    assert merged.attr("timing_sense") == "non_unate"


def test_two_groups_of_one_sense_fail():
    cell = cell_with(timing_text("positive_unate", (1, 2, 3, 4)), timing_text("positive_unate", (1, 2, 3, 4)))
    with pytest.raises(EclinkError, match="senses"):
        slowest_timing(cell, cell.group("pin", "X").groups("timing"), "S:X")


def test_writer_gives_one_timing_group_a_sense():
    from eclink.char.writer import cell_group
    from eclink.liberty import Group

    arc = next(arc for arc in combinational_arcs("(A0&!S) | (A1&S)", "X", ["A0", "A1", "S"]) if arc.related_pin == "S")
    point = (0.1, 0.01)
    groups = [("positive_unate", {"cell_rise": {point: 0.25}}), ("negative_unate", {"cell_rise": {point: 0.30}})]
    pins = {"S": {"direction": "input"}, "X": {"direction": "output", "function": "(A0&!S) | (A1&S)",
                                                   "three_state": None}}
    group = cell_group("c", 1.0, Group.new("cell", ["c"]), pins, [arc], {arc.key: ([0.1], [0.01], groups)}, {})
    timings = group.group("pin", "X").groups("timing")
    written = [(timing.attr("timing_sense"), timing.group("cell_rise").complex("values")) for timing in timings]
    print(f"sense groups: written {written}")
    assert written == [("positive_unate", [['0.250000']]), ("negative_unate", [['0.300000']])]
