# Receiver slews past the table, and the max_transition check

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from eclink.errors import EclinkError
from eclink.liberty import parse_file
from eclink.link.evaluate import Receiver
from eclink.sta.link_report import max_transition, transition_check

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CELL, PIN = "sky130_fd_sc_hd__clkinv_4", "A"


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def test_slew_past_the_index_is_held_and_named(library):
    receiver = Receiver(library, CELL, PIN, hold_slew=True)
    table = receiver.tables["receiver_capacitance1_rise"]
    last, first = table.index_1[-1], table.index_1[0]
    print(f"receiver hold: slew index {first} to {last} ns")

    # Just past the last slew: the value at the last slew, and a note
    held = receiver.part(1, "rise", last * 1.001)
    assert held == receiver.part(1, "rise", last)
    assert receiver.held_text("rise") == ""
    receiver.part(1, "rise", last * 1.001)
    assert f"table's slew {last:g} ns" in receiver.held_text("rise")

    # Just within: no note
    receiver.part(1, "rise", last * 0.999)
    assert receiver.held_text("rise") == ""

    # Below the first slew: the first value
    assert receiver.part(2, "fall", first * 0.5) == receiver.part(2, "fall", first)
    receiver.part(2, "fall", first * 0.5)
    assert f"table's slew {first:g} ns" in receiver.held_text("fall")


def test_slew_past_the_index_fails_without_hold(library):
    print("receiver hold: without hold a slew past the index fails, as the ring model needs")
    receiver = Receiver(library, CELL, PIN)
    last = receiver.tables["receiver_capacitance1_rise"].index_1[-1]
    with pytest.raises(EclinkError, match="outside the index range"):
        receiver.part(1, "rise", last * 1.001)


def link_into(receiver=CELL, pin=PIN):
    return SimpleNamespace(receiver=receiver, receiver_pin=pin)


@pytest.mark.parametrize("slew, verdict", [(1.5005, "VIOLATED"), (1.5, "MET"), (1.4995, "MET")])
def test_max_transition_just_past(slew, verdict):
    line = transition_check(link_into(), "rise", slew, 1.5)
    print(f"max_transition: {line}")
    assert line.endswith(f"({verdict})")
    assert f"slack {1.5 - slew:+.4f} ns" in line


def test_max_transition_of_the_pin_else_the_library(library, tmp_path):
    print("max_transition: the pin's own value, else the library default")
    assert max_transition(library, CELL, PIN) == 1.5
    text = LIBRARY.read_text()

    # Own value of the first pin that has one
    edited = tmp_path / "edited.lib"
    edited.write_text(text.replace("max_transition : 1.5 ;", "max_transition : 0.75 ;", 1))
    found = parse_file(edited)
    values = [max_transition(found, cell.name, pin.name) for cell in found.groups("cell")
              for pin in cell.groups("pin") if pin.attr("direction") == "input"]
    assert values.count(0.75) == 1

    # Library default where no pin has one
    bare = tmp_path / "bare.lib"
    bare.write_text(re.sub(r"\n\s+max_transition : [^;]*;", "", text))
    found = parse_file(bare)
    assert found.attr("default_max_transition") is not None
    assert max_transition(found, CELL, PIN) == float(found.attr("default_max_transition"))


def test_no_limit_is_said(library):
    line = transition_check(link_into(), "fall", 0.2, None)
    print(f"max_transition: {line}")
    assert line.endswith("no max_transition in the library")


def test_garbled_max_transition_fails(library, tmp_path):
    print("max_transition: a value that is not a number must fail")
    edited = tmp_path / "garbled.lib"
    edited.write_text(LIBRARY.read_text().replace("max_transition : 1.5 ;", "max_transition : fast ;"))
    with pytest.raises(EclinkError, match="max_transition"):
        max_transition(parse_file(edited), CELL, PIN)
