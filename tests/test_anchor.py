# OpenSTA anchor of a link

from pathlib import Path

import pytest

from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.sta.anchor import CALCULATORS, AnchorError, NoPathError, receiver_arrivals, sta_link_delays
from eclink.link.driver import delay_table, find_cell, find_timing
from eclink.link.equation import receiver_capacitance
from eclink.link.model import Link, parse_lump, parse_wire

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "anchor"

# Driver state of both edges of a driver without side inputs
NO_SIDE = {"rise": "none", "fall": "none"}

# OpenSTA's output of the clkinv_long link with its default calculator, from sta/link.tcl on lib/ecl_tt.lib
REPORT = CASES / "clkinv_long_default.txt"


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def test_report_read():
    arrivals = receiver_arrivals(REPORT.read_text(), "urcv/A")
    print(f"anchor: clkinv_long arrivals at urcv/A {arrivals}")
    assert arrivals == {"rise": 0.2570, "fall": 0.2547}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("eclink path fall", "eclink path down"), "unknown or repeated"),
    (lambda text: text.split("eclink path fall")[0], "no path report for a fall"),
    (lambda text: text.replace("0.2570 ^ urcv/A", "0.2570 v urcv/A"), "passes urcv/A with a fall"),
    (lambda text: text.replace("0.2570 ^ urcv/A", "0.2570 ^ urcv/B"), "0 rows of urcv/A"),
    (lambda text: text.replace("(Path is unconstrained)", "(Path is garbled)", 1), "unparsed line"),
    (lambda text: "Warning: no timing\n" + text, "OpenSTA reports"),
])
def test_garbled_report_fails(change, message):
    with pytest.raises(AnchorError, match=message):
        receiver_arrivals(change(REPORT.read_text()), "urcv/A")


def test_no_path_is_its_own_error():
    text = "eclink path rise\nNo paths found.\neclink path fall\nNo paths found.\n"
    with pytest.raises(NoPathError):
        receiver_arrivals(text, "urcv/A")


def zero_link(kit):
    return Link("sky130_fd_sc_hd__buf_8", "A:X", parse_wire("met2:0u", kit.tlef), parse_lump("50f"),
                parse_wire("met2:0u", kit.tlef), "sky130_fd_sc_hd__nand3_2", "A", 0.1)


def test_zero_resistance_link_against_the_table(kit, tmp_path):
    """With no wire resistance OpenSTA's delay is the table delay at the lump and the pin capacitance."""
    link = zero_link(kit)
    delays = sta_link_delays(link, kit, str(LIBRARY), tmp_path, NO_SIDE, netlist_dir=NETLISTS)
    library = parse_file(LIBRARY)
    cell = find_cell(library, link.driver)
    timing = find_timing(cell, link.arc)
    for edge in ("rise", "fall"):
        load = 0.050 + receiver_capacitance(library, link.receiver, link.receiver_pin, edge)
        expected = delay_table(library, cell, timing, link.arc, edge).lookup(0.1, load) * 1e-9
        print(f"anchor: zero-resistance {edge} OpenSTA {delays['default'][edge] * 1e12:.2f} ps, "
              f"table at {load * 1e3:.3f} fF {expected * 1e12:.2f} ps")
        assert abs(delays["default"][edge] - expected) < 0.1e-12

    # OpenSTA's two-pole calculator finds no path through the zero-ohm resistor that joins the pins
    assert delays["dmp_ceff_two_pole"] is None
    assert (tmp_path / "sta_dmp_ceff_two_pole.txt").read_text().count("No paths found.") == 2


def test_resistive_link_has_both_calculators(kit, tmp_path):
    link = Link("sky130_fd_sc_hd__buf_8", "A:X", parse_wire("met2:2000u", kit.tlef), parse_lump("20f"),
                parse_wire("met2:0u", kit.tlef), "sky130_fd_sc_hd__nand3_2", "A", 0.1)
    delays = sta_link_delays(link, kit, str(LIBRARY), tmp_path, NO_SIDE, netlist_dir=NETLISTS)
    print(f"anchor: met2 2000 um, default {delays['default']}, two-pole {delays['dmp_ceff_two_pole']}")
    for edge in ("rise", "fall"):
        assert delays["dmp_ceff_two_pole"][edge] != delays["default"][edge]


def test_missing_library_fails(kit, tmp_path):
    with pytest.raises(AnchorError):
        sta_link_delays(zero_link(kit), kit, str(tmp_path / "none.lib"), tmp_path, NO_SIDE, netlist_dir=NETLISTS)


# Driver state of each edge

def mux_link(kit):
    return Link("sky130_fd_sc_hd__mux2_4", "S:X", parse_wire("met2:400u", kit.tlef), parse_lump("10f"),
                parse_wire("met2:100u", kit.tlef), "sky130_fd_sc_hd__mux2_4", "S", 0.1)


def tied(folder):
    """Side inputs of the driver in the OpenSTA netlist of folder."""
    line = next(line for line in (folder / "path.v").read_text().splitlines() if " udrv (" in line)
    return {pin: level for pin, level in (item.strip(" .);").split("(") for item in line.split("(", 1)[1].split(", "))
            if pin in ("A0", "A1")}


def test_each_edge_timed_at_its_state(kit, tmp_path):
    """mux2_4 S:X is written as two groups, one a state; OpenSTA times each edge at the state it is given."""
    link = mux_link(kit)
    first = sta_link_delays(link, kit, str(LIBRARY), tmp_path / "first", {"rise": "!A0&A1", "fall": "!A0&A1"},
                            netlist_dir=NETLISTS)
    second = sta_link_delays(link, kit, str(LIBRARY), tmp_path / "second", {"rise": "A0&!A1", "fall": "A0&!A1"},
                             netlist_dir=NETLISTS)
    assert tied(tmp_path / "first") == {"A0": "1'b0", "A1": "1'b1"}
    assert tied(tmp_path / "second") == {"A0": "1'b1", "A1": "1'b0"}
    for edge in ("rise", "fall"):
        print(f"anchor: mux2_4 S:X {edge} at !A0&A1 {first['default'][edge] * 1e12:.2f} ps, "
              f"at A0&!A1 {second['default'][edge] * 1e12:.2f} ps")
        assert abs(first["default"][edge] - second["default"][edge]) > 5e-12

    # Two states at once: each edge takes its own state's figure, each state in a folder of its own
    mixed = sta_link_delays(link, kit, str(LIBRARY), tmp_path / "mixed", {"rise": "A0&!A1", "fall": "!A0&A1"},
                            netlist_dir=NETLISTS)
    assert tied(tmp_path / "mixed" / "state1") == {"A0": "1'b1", "A1": "1'b0"}
    assert tied(tmp_path / "mixed" / "state0") == {"A0": "1'b0", "A1": "1'b1"}
    for name in CALCULATORS:
        assert mixed[name] == {"rise": second[name]["rise"], "fall": first[name]["fall"]}


@pytest.mark.parametrize("states, message", [
    ({"rise": "A0&!A1"}, "no driver state for the fall edge"),
    ({}, "no driver state for the rise and fall edge"),
    ({"rise": "A0&A1", "fall": "A0&!A1"}, "has 0 sensitising states 'A0&A1', not one"),
    ({"rise": "none", "fall": "none"}, "has 0 sensitising states 'none'"),
])
def test_wrong_driver_state_fails(kit, tmp_path, states, message):
    with pytest.raises(AnchorError, match=message):
        sta_link_delays(mux_link(kit), kit, str(LIBRARY), tmp_path, states, netlist_dir=NETLISTS)
