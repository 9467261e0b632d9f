# Slews and loads of link and ro against the library's index

import importlib
from pathlib import Path

import pytest

from eclink.errors import EclinkError
from eclink.liberty import parse_file, table_from_group
from eclink.link.driver import EDGES, delay_table, find_cell, find_timing
from eclink.link.evaluate import Receiver
from cli_runs import last_error_line, run

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
DRIVER = "sky130_fd_sc_hd__buf_8"
STAGE = "sky130_fd_sc_hd__clkinv_4"

# The module itself, because eclink.ro.predict names the function in the package
PREDICT = importlib.import_module("eclink.ro.predict")


def delay_tables(cell, arc):
    library = parse_file(LIBRARY)
    group = find_cell(library, cell)
    timing = find_timing(group, arc)
    return [delay_table(library, group, timing, arc, edge) for edge in EDGES]


def span(tables, axis):
    indices = [getattr(table, axis) for table in tables]
    return max(index[0] for index in indices), min(index[-1] for index in indices)


# Index of buf_8 A:X, the driver of every link below
SLEWS = span(delay_tables(DRIVER, "A:X"), "index_1")
LOADS = span(delay_tables(DRIVER, "A:X"), "index_2")
SLEW_TEXT = f"the slew index of {DRIVER} A:X ({SLEWS[0]:g} to {SLEWS[1]:g} ns)"
LOAD_TEXT = f"the load index of {DRIVER} A:X ({LOADS[0]:g} to {LOADS[1]:g} pF)"


@pytest.fixture
def stub_link(tmp_path, monkeypatch):
    """Stand-in for the link report, which records the links that the checks let through."""
    monkeypatch.chdir(tmp_path)
    taken = []

    def link_command(kit, library_path, driver, arc, tx, lump, rx, load, slew, **options):
        taken.append((tx, lump, rx, slew))
        return "link: stand-in report"

    monkeypatch.setattr("eclink.sta.link_report.link_command", link_command)
    return taken


def link(tx="met2:400u", lump="50f", slew="0.1", rx=None):
    arguments = ["link", "--driver", "buf_8", "--tx", tx, "--lump", lump, "--load", "nand3_2:A", "--slew", slew,
                 "--lib", LIBRARY]
    return run(arguments + (["--rx", rx] if rx else []), "ranges")


# Slew of link

def test_link_slew_far_outside_is_refused(stub_link):
    assert last_error_line(link(slew="1e9")) == f"--slew 1e+09 ns is outside {SLEW_TEXT}"
    assert stub_link == []


@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_link_slew_just_past_the_index_is_refused(stub_link, factor):
    slew = SLEWS[0] * factor if factor < 1 else SLEWS[1] * factor
    print(f"ranges: slew {slew:g} ns, just past the index {SLEWS}")
    assert last_error_line(link(slew=repr(slew))) == f"--slew {slew:g} ns is outside {SLEW_TEXT}"
    assert stub_link == []


def test_link_slew_at_the_ends_of_the_index_is_taken(stub_link):
    for slew in SLEWS:
        assert link(slew=repr(slew)).exit_code == 0
    assert [item[3] for item in stub_link] == [repr(slew) for slew in SLEWS]


def test_link_slew_past_the_receiver_index_is_taken(stub_link):
    print("ranges: a slew inside the driver's index but past the receiver's is left to the model")
    library = parse_file(LIBRARY)
    receiver = Receiver(library, "sky130_fd_sc_hd__nand3_2", "A")
    last = min(table.index_1[-1] for table in receiver.tables.values())
    assert last < SLEWS[1], "the receiver's slew index must end before the driver's for this case"
    assert link(slew=repr(SLEWS[1])).exit_code == 0
    assert len(stub_link) == 1


@pytest.mark.parametrize("slew, shown", [
    ("abc", "--slew: 'abc' is not a number with an optional SPICE suffix"),
    ("0", "--slew '0' is not positive"),
    ("-0.1", "--slew '-0.1' is not positive"),
])
def test_link_garbled_slew_is_refused(stub_link, slew, shown):
    assert last_error_line(link(slew=slew)) == shown
    assert stub_link == []


# Wires and lump of link

def test_link_lump_far_outside_is_refused(stub_link):
    message = last_error_line(link(lump="1e9f"))
    assert message.startswith("--tx met2:400u, --lump 1e9f: the wires and the lump total ")
    assert message.endswith(f" pF, above {LOAD_TEXT}")
    assert stub_link == []


@pytest.mark.parametrize("option, named", [
    ("tx", "--tx met2:1meg, --lump 50f"),
    ("rx", "--tx met2:400u, --lump 50f, --rx met2:1meg"),
])
def test_link_wire_far_outside_is_refused(stub_link, option, named):
    message = last_error_line(link(**{option: "met2:1meg"}))
    assert message.startswith(f"{named}: the wires and the lump total ")
    assert message.endswith(f" pF, above {LOAD_TEXT}")
    assert stub_link == []


@pytest.mark.parametrize("factor, taken", [(0.999, True), (1.001, False)])
def test_link_lump_at_the_end_of_the_index(stub_link, factor, taken):
    lump = f"{LOADS[1] * 1e3 * factor:.12g}f"
    print(f"ranges: lump {lump} alone against the last load {LOADS[1]:g} pF")
    result = link(tx="met2:0u", lump=lump)
    if taken:
        assert result.exit_code == 0, result.output
        assert stub_link == [("met2:0u", lump, None, "0.1")]
    else:
        assert last_error_line(result).startswith(f"--tx met2:0u, --lump {lump}: the wires and the lump total ")
        assert stub_link == []


def test_link_garbled_lump_is_refused(stub_link):
    assert "has no SPICE suffix or unit" in last_error_line(link(lump="50"))
    assert "'5x0f'" in last_error_line(link(lump="5x0f"))
    assert stub_link == []


# Start slew and load of ro

def stage_tables():
    library = parse_file(LIBRARY)
    group = find_cell(library, STAGE)
    timing = find_timing(group, "A:Y")
    tables = [table_from_group(timing.group(f"{edge}_transition"), library) for edge in EDGES]
    return tables, Receiver(library, STAGE, "A")


TRANSITIONS, STAGE_RECEIVER = stage_tables()
STAGE_SLEWS = span([*TRANSITIONS, *STAGE_RECEIVER.tables.values()], "index_1")
STAGE_LOADS = span(TRANSITIONS, "index_2")


@pytest.fixture
def stub_stage(tmp_path, monkeypatch):
    """Stand-in for the slew iteration of the stage, so that a ring that passes the checks ends there."""
    def settled_slews(*arguments, **options):
        raise EclinkError("stand-in: the checks let the ring through")

    monkeypatch.setattr(PREDICT, "settled_slews", settled_slews)
    return tmp_path


def ring(folder, link_text="tx=met3:200u,lump=20f", start=None):
    arguments = ["ro", "--stage", "clkinv_4", "--stages", "21", "--link", link_text, "--lib", LIBRARY,
                 "--netlists", NETLISTS, "--run-dir", folder / "ro"]
    return run(arguments + (["--slew-start", start] if start is not None else []), "ranges")


PASSED = "stand-in: the checks let the ring through"


@pytest.mark.parametrize("start", ["0", "-0.1", "0p", "nan"])
def test_ro_start_slew_not_positive_is_refused(stub_stage, start):
    value = float("nan") if start == "nan" else (0.0 if start == "0p" else float(start))
    assert last_error_line(ring(stub_stage, start=start)) == f"--slew-start {value:g} ns is not positive"


@pytest.mark.parametrize("start", ["1e9", "just below", "just above"])
def test_ro_start_slew_outside_is_refused(stub_stage, start):
    value = {"1e9": 1e9, "just below": STAGE_SLEWS[0] * 0.999, "just above": STAGE_SLEWS[1] * 1.001}[start]
    print(f"ranges: start slew {value:g} ns against {STAGE_SLEWS}")
    assert last_error_line(ring(stub_stage, start=repr(value))) == (
        f"--slew-start {value:g} ns is outside the slew index of {STAGE} A:Y "
        f"({STAGE_SLEWS[0]:g} to {STAGE_SLEWS[1]:g} ns)")


def test_ro_start_slew_at_the_ends_is_taken(stub_stage):
    for value in STAGE_SLEWS:
        assert last_error_line(ring(stub_stage, start=repr(value))) == PASSED


def test_ro_garbled_start_slew_is_refused(stub_stage):
    assert "'abc'" in last_error_line(ring(stub_stage, start="abc"))


def test_ro_link_load_at_the_end_of_the_index(stub_stage):
    print("ranges: the wires and the lump plus the next stage's input against the last load of the stage")
    pin = max(STAGE_RECEIVER.swing(edge, 0.1) for edge in EDGES) * 1e12
    room = STAGE_LOADS[1] - pin
    inside = f"tx=met3:0u,lump={room * 1e3 * 0.999:.12g}f"
    assert last_error_line(ring(stub_stage, inside)) == PASSED
    outside = f"tx=met3:0u,lump={room * 1e3 * 1.001:.12g}f"
    message = last_error_line(ring(stub_stage, outside))
    assert message.startswith("--link tx=met3:0u,lump=")
    assert message.endswith(f"above the load index of {STAGE} A:Y ({STAGE_LOADS[0]:g} to {STAGE_LOADS[1]:g} pF)")


def test_ro_link_load_far_outside_is_refused(stub_stage):
    message = last_error_line(ring(stub_stage, "tx=met3:200u,lump=1e9f"))
    assert message.startswith("--link tx=met3:200u,lump=1e+09f: the wires and the lump (")
    assert "above the load index of" in message
