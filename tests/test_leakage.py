# State-dependent leakage: states, decks, values and the library groups

from pathlib import Path

import pytest

from eclink.char.leakage import (LeakageError, LeakageJob, leakage_number, leakage_states, mean_leakage, parse_when,
                                 power_unit, run_leakage_job)
from eclink.char.writer import leakage_groups
from eclink.kit import Kit
from eclink.liberty import parse_text

CASES = Path(__file__).parent / "cases" / "leakage"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture(scope="module")
def corner():
    return Kit("sky130A").corner("tt_025C_1v80")


def kit_cell(whens):
    groups = "".join(f'leakage_power () {{ value : 1.0 ; when : "{when}" ; }}\n' for when in whens)
    library = parse_text(f'library (x) {{ cell (c) {{ {groups} }} }}\n')
    return library.group("cell", "c")


def test_states_follow_the_kit_order():
    whens = ["!A&B", "!A&!B", "A&B", "A&!B"]
    states = leakage_states(["A", "B"], "c", kit_cell(whens))
    print(f"leakage: states {[when for when, _ in states]}")
    assert [when for when, _ in states] == whens
    assert states[0][1] == {"A": False, "B": True}


def test_states_without_kit_groups_count_up():
    states = leakage_states(["A", "B"], "c", kit_cell([]))
    assert [when for when, _ in states] == ["!A&!B", "!A&B", "A&!B", "A&B"]


@pytest.mark.parametrize("whens, message", [
    (["!A&B", "!A&!B", "A&D", "A&!B"], "names 'D', which is not an input"),
    (["!A&B", "!A&!B", "A", "A&!B"], "leaves out the input B"),
    (["!A&B", "!A&!B", "A&A", "A&!B"], "names A twice"),
    (["!A&B", "!A&!B", "A&B", "A&B"], "repeats a state"),
    (["!A&B", "!A&!B", "A&B"], "3 leakage states, not all 4"),
])
def test_when_that_does_not_match_the_inputs_fails(whens, message):
    with pytest.raises(LeakageError, match=message):
        leakage_states(["A", "B"], "c", kit_cell(whens))


def test_parse_when():
    assert parse_when('"!A1&A2"', ["A1", "A2"], "c") == {"A1": False, "A2": True}


@pytest.mark.parametrize("values", [[1.0, 4.0, 10.0], [10.0, 4.0, 1.0]])
def test_mean_of_unequal_states_in_both_orders(values):
    assert mean_leakage(values) == 5.0


def test_mean_of_nothing_fails():
    with pytest.raises(LeakageError):
        mean_leakage([])


@pytest.mark.parametrize("text, watts", [("1nW", 1e-9), ('"1pW"', 1e-12), ("10uW", 1e-5), ("1W", 1.0)])
def test_power_unit(text, watts):
    assert power_unit(text) == pytest.approx(watts, rel=1e-12)


@pytest.mark.parametrize("text", [None, "1nA", "nW", "1 kW"])
def test_garbled_power_unit_fails(text):
    with pytest.raises(LeakageError):
        power_unit(text)


def test_number_keeps_six_digits_without_exponent():
    assert leakage_number(0.0000191909123) == "0.0000191909"
    assert leakage_number(247.17312) == "247.173"
    with pytest.raises(LeakageError):
        leakage_number(0.0)


def test_groups_in_the_kit_order_with_their_mean():
    items = leakage_groups(1e-9, [("!A", 3e-12), ("A", 1e-12)])
    assert items[0].name == "cell_leakage_power" and items[0].value == "0.00200000"
    assert [group.attr("when") for group in items[1:]] == ["!A", "A"]
    assert [group.attr("value") for group in items[1:]] == ["0.00300000", "0.00100000"]


def job(netlist, states, run_dir, inputs=("A", "B")):
    return LeakageJob(Path(netlist).stem, CASES / netlist, PORTS if len(inputs) == 2 else [p for p in PORTS if p != "B"],
                      list(inputs), ["Y"], states, run_dir)


def test_operating_points_by_hand(corner, tmp_path):
    """1 nS from the supply for each input high, and 1 Gohm: 1.8 V x 1.8 nA x (1 + inputs high)."""
    states = leakage_states(["A", "B"], "sense", kit_cell(["A&B", "!A&!B", "A&!B", "!A&B"]))
    results = run_leakage_job(job("sense.spice", states, tmp_path), corner, CASES / "models.lib", 1.8)
    print(f"leakage: {results}")
    expected = {"A&B": 3, "!A&!B": 1, "A&!B": 2, "!A&B": 2}
    assert [when for when, _ in results] == ["A&B", "!A&!B", "A&!B", "!A&B"]
    for when, watts in results:
        assert watts == pytest.approx(expected[when] * 1.8 * 1.8e-9, rel=1e-6)


def test_operating_point_that_fails_names_its_run_folder(corner, tmp_path):
    """Two sources in parallel: gmin stepping, source stepping and the transient operating point all fail."""
    states = leakage_states(["A"], "shorted", kit_cell([]))
    with pytest.raises(LeakageError, match=f"failed in {tmp_path}"):
        run_leakage_job(job("shorted.spice", states, tmp_path, inputs=("A",)), corner, CASES / "models.lib", 1.8)


def test_port_without_a_place_fails(corner, tmp_path):
    states = leakage_states(["A"], "sense", kit_cell([]))
    bad = LeakageJob("sense", CASES / "sense.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"],
                     states, tmp_path)
    with pytest.raises(LeakageError, match="port B has no place"):
        run_leakage_job(bad, corner, CASES / "models.lib", 1.8)


# Library edits and diff keep the groups

def leakage_of(library, cell):
    group = library.group("cell", cell)
    return group.attr("cell_leakage_power"), [(item.attr("when"), item.attr("value"))
                                              for item in group.groups("leakage_power")]


def test_scale_by_a_leakage_factor_and_back(tmp_path):
    from eclink.liberty import parse_file
    from eclink.liberty.scale import scale_file

    source = CASES / "inv_a.lib"
    print(scale_file(source, tmp_path / "once.lib", leakage="1.05"))
    once = parse_file(tmp_path / "once.lib")
    mean, states = leakage_of(once, "leak_inv")
    assert mean == "0.0086410485" and states == [("A", "0.017052630"), ("!A", "0.00022948590")]

    # The delay table and the capacitance are not leakage
    assert once.group("cell", "leak_inv").group("pin", "A").attr("capacitance") == "0.0017"
    timing = once.group("cell", "leak_inv").group("pin", "Y").groups("timing")[0]
    assert timing.group("cell_rise").complex("values") == [["0.0162406"]]

    scale_file(tmp_path / "once.lib", tmp_path / "back.lib", leakage="1/1.05")
    assert leakage_of(parse_file(tmp_path / "back.lib"), "leak_inv") == leakage_of(parse_file(source), "leak_inv")


def test_merge_and_subset_keep_the_groups(tmp_path):
    from eclink.liberty import parse_file
    from eclink.liberty.edit import merge_files, subset_file

    merge_files([CASES / "inv_a.lib", CASES / "nand_b.lib"], tmp_path / "merged.lib")
    merged = parse_file(tmp_path / "merged.lib")
    for name, source in (("leak_inv", "inv_a.lib"), ("leak_nand", "nand_b.lib")):
        assert leakage_of(merged, name) == leakage_of(parse_file(CASES / source), name)
    subset_file(tmp_path / "merged.lib", ["leak_nand"], tmp_path / "subset.lib")
    assert leakage_of(parse_file(tmp_path / "subset.lib"), "leak_nand") == leakage_of(merged, "leak_nand")


def test_diff_sets_the_states_side_by_side(tmp_path):
    from eclink.liberty.diff import diff_files

    # The same NAND with the kit's term order and one state 10% higher
    text = (CASES / "nand_b.lib").read_text().replace('"B&!A"', '"!A&B"').replace("value : 0.004 ;", "value : 0.0044 ;")
    other = tmp_path / "kit.lib"
    other.write_text(text)
    report = diff_files(other, CASES / "nand_b.lib")
    print(report)
    assert "leakage_power\n  4 points in 4 tables" in report
    assert "worst +10.000% at leak_nand / leakage_power when A&B" in report
    assert "0 only in one file" in report


# Operating points that are not settled states

def one_input_job(netlist, run_dir):
    states = leakage_states(["A"], Path(netlist).stem, kit_cell([]))
    return job(netlist, states, run_dir, inputs=("A",))


def test_node_just_inside_the_rail_margin(corner, tmp_path):
    results = run_leakage_job(one_input_job("lifted_inside.spice", tmp_path), corner, CASES / "models.lib", 1.8)
    print(f"leakage: a node at 1.049 vdd passes, {results}")
    assert len(results) == 2


def test_node_just_past_the_rail_margin_fails(corner, tmp_path):
    with pytest.raises(LeakageError, match=r"holds node xcell.x at 1.8918 V, outside the rails .* run "):
        run_leakage_job(one_input_job("lifted_outside.spice", tmp_path), corner, CASES / "models.lib", 1.8)


def test_gmin_carried_node_fails(corner, tmp_path):
    """1 A into a reverse-biased diode: ngspice returns 1e18 V on that node and a plausible supply current."""
    with pytest.raises(LeakageError, match=f"holds node xcell.n1 at 1e\\+18 V.*run {tmp_path}"):
        run_leakage_job(one_input_job("stiff.spice", tmp_path), corner, CASES / "models.lib", 1.8)


@pytest.mark.parametrize("text, message", [
    ("eclink state 0\nx = 1.0\n", "of 2 states are not all in the log"),
    ("eclink state 1\nx = 1.0\neclink state 0\nx = 1.0\n", "out of order"),
    ("eclink state 0\neclink state 1\nx = 1.0\n", "not all in the log"),
])
def test_garbled_node_log_fails(text, message):
    from eclink.char.leakage import node_levels

    with pytest.raises(LeakageError, match=message):
        node_levels(text, 2)
