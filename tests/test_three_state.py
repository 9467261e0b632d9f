# Three-state arcs, worst-state pick and driver-off decks

from pathlib import Path

import pytest

from eclink.char.arcs import Arc, SideState, three_state_arcs
from eclink.char.flow import CellPlan, Runner, driver_off
from eclink.char.jobs import (DISABLE_REACH_SHARE, DISABLE_STOP_SHARE, DelayJob, PinCapJob, pincap_deck, reached,
                              run_delay_job)
from eclink.char.thresholds import Thresholds
from eclink.errors import EclinkError
from eclink.kit import Corner, Kit

CASES = Path(__file__).parent / "cases" / "char"
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
CORNER = Corner.parse("tt_025C_1v80")
PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


def test_ebufn_arcs():
    print("three-state: ebufn_2 arcs from (A) and three_state (TE_B)")
    arcs = {arc.key: arc for arc in three_state_arcs("(A)", "(TE_B)", "Z", ["A", "TE_B"])}
    assert set(arcs) == {"A:Z", "TE_B:Z:three_state_enable", "TE_B:Z:three_state_disable"}

    data = arcs["A:Z"]
    assert data.timing_sense == "positive_unate"
    assert [state.values for state in data.states] == [{"TE_B": False}]

    enable = arcs["TE_B:Z:three_state_enable"]
    assert enable.timing_sense == "negative_unate"
    assert {(state.values["A"], state.positive, state.edge_rises) for state in enable.states} == {
        (False, False, False), (True, True, False)
    }

    disable = arcs["TE_B:Z:three_state_disable"]
    assert disable.timing_sense == "positive_unate"
    assert {(state.values["A"], state.positive, state.edge_rises) for state in disable.states} == {
        (False, True, True), (True, False, True)
    }


def test_active_high_enable():
    arcs = {arc.key: arc for arc in three_state_arcs("(A)", "(!EN)", "Z", ["A", "EN"])}
    assert arcs["EN:Z:three_state_enable"].timing_sense == "positive_unate"
    assert arcs["EN:Z:three_state_disable"].timing_sense == "negative_unate"
    assert arcs["A:Z"].states[0].values == {"EN": True}


def test_unknown_control_fails():
    with pytest.raises(EclinkError, match="not an input"):
        three_state_arcs("(A)", "(OE)", "Z", ["A", "TE_B"])


def runner_with(values_by_state, names=("cell_rise",)):
    arc = Arc("A", "Y", [SideState({"B": False}, True), SideState({"B": True}, True)])
    plan = CellPlan("cell", Path("cell.spice"), [], {}, [arc], {}, "kit")
    runner = Runner(None, CORNER, "models", 1.8, 1, Path("run"))
    for number, values in enumerate(values_by_state):
        runner.cache[("cell", arc.key, number)] = {
            point: {name: value for name in names} for point, value in values.items()
        }
    return runner, plan, arc


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_worst_state_is_picked_in_both_orders(first, second):
    print(f"three-state: states at {first} and {second} ns")
    runner, plan, arc = runner_with([{(0.1, 0.01): first, (0.2, 0.01): 0.1}, {(0.1, 0.01): second, (0.2, 0.01): 0.4}])
    tables = runner.tables(plan, arc, [(0.1, 0.01), (0.2, 0.01)])
    assert tables["cell_rise"][(0.1, 0.01)] == max(first, second)
    assert tables["cell_rise"][(0.2, 0.01)] == 0.4


def test_states_that_give_other_tables_combine():
    arc = Arc("TE_B", "Z", [SideState({"A": False}, False, False), SideState({"A": True}, True, False)],
              timing_type="three_state_enable")
    plan = CellPlan("cell", Path("cell.spice"), [], {}, [arc], {}, "kit")
    runner = Runner(None, CORNER, "models", 1.8, 1, Path("run"))
    runner.cache[("cell", arc.key, 0)] = {(0.1, 0.01): {"cell_fall": 0.05, "fall_transition": 0.02}}
    runner.cache[("cell", arc.key, 1)] = {(0.1, 0.01): {"cell_rise": 0.06, "rise_transition": 0.03}}
    tables = runner.tables(plan, arc, [(0.1, 0.01)])
    assert set(tables) == {"cell_fall", "fall_transition", "cell_rise", "rise_transition"}


def test_table_missing_at_a_point_fails():
    runner, plan, arc = runner_with([{(0.1, 0.01): 0.2}, {(0.1, 0.01): 0.3}])
    runner.cache[("cell", arc.key, 1)][(0.2, 0.01)] = {"cell_fall": 0.1}
    runner.cache[("cell", arc.key, 0)][(0.2, 0.01)] = {"cell_fall": 0.1}
    with pytest.raises(EclinkError, match="not filled"):
        runner.tables(plan, arc, [(0.1, 0.01), (0.2, 0.01)])


def test_driver_off_vector():
    assert driver_off("(TE_B)", ["A", "TE_B"]) == {"A": False, "TE_B": True}
    assert driver_off("(!EN)", ["A", "EN"]) == {"A": False, "EN": False}
    with pytest.raises(EclinkError, match="never true"):
        driver_off("(TE_B&!TE_B)", ["A", "TE_B"])


def test_output_capacitance_deck_holds_driver_off(tmp_path):
    print("three-state: Z capacitance deck ties TE_B high")
    job = PinCapJob(
        "sky130_fd_sc_hd__ebufn_2", CASES / "stuck_ebufn.spice", ["A", "Z"],
        {"A": {"TE_B": False}, "Z": {"A": False, "TE_B": True}}, PORTS, ["Z"], tmp_path,
    )
    deck, expected = pincap_deck(job, THRESHOLDS, CORNER, "models.lib", 1.8)
    lines = [line for line in deck.splitlines() if line.startswith("x1 ")]
    assert lines == ["x1 0 vdd 0 0 vdd vdd in1 sky130_fd_sc_hd__ebufn_2"]
    assert "qr_1" in expected and "qf_1" in expected


def test_disable_measure_that_cannot_end_fails_the_job(tmp_path):
    print("three-state: a disable whose output never moves must fail")
    state = SideState({"A": False}, positive=True, edge_rises=True)
    job = DelayJob("sky130_fd_sc_hd__ebufn_2", CASES / "stuck_ebufn.spice", "TE_B", "Z", state,
                   [(0.1, 0.01)], PORTS, tmp_path, mode="disable")
    with pytest.raises(EclinkError, match="failed"):
        run_delay_job(job, THRESHOLDS, CORNER, Kit().spice_models, 1.8)


def test_enable_whose_hold_ends_early_fails(tmp_path, monkeypatch):
    print("three-state: an enable whose output is not yet at the other rail must fail")
    from eclink.char import jobs

    # Hold for about two time constants of 5 kohm and 100 fF, so the output is still 0.2 V off the rail
    monkeypatch.setattr(jobs, "hold_plan", lambda load: (
        "0 0 0.4e-9 0 0.43e-9 2e-4 1.4e-9 2e-4 1.43e-9 0", 1.5,
    ))
    netlist = Path(__file__).resolve().parents[1] / "build" / "extracted" / "sky130_fd_sc_hd__ebufn_2.spice"
    assert netlist.exists(), f"{netlist} was not extracted; run make lib first"
    state = SideState({"A": True}, positive=True, edge_rises=False)
    job = DelayJob("sky130_fd_sc_hd__ebufn_2", netlist, "TE_B", "Z", state, [(0.1, 0.1)], PORTS, tmp_path,
                   mode="enable")
    with pytest.raises(EclinkError, match="when the edge began"):
        run_delay_job(job, THRESHOLDS, CORNER, Kit().spice_models, 1.8)


@pytest.mark.parametrize("target", [0.0, 1.8])
def test_disable_reach_just_past_fails(target):
    print(f"three-state: a disabled output {DISABLE_REACH_SHARE:.0%} of the swing from {target} V passes, a little more fails")
    edge = DISABLE_REACH_SHARE * 1.8
    toward = 1.0 if target == 0.0 else -1.0
    assert reached(target + toward * edge * 0.999, target, DISABLE_REACH_SHARE, 1.8)
    assert not reached(target + toward * edge * 1.001, target, DISABLE_REACH_SHARE, 1.8)


def test_disable_stops_past_the_far_slew_threshold():
    print("three-state: a disable run ends, and is checked, past 80% of the swing")
    assert 1.0 - DISABLE_REACH_SHARE > 0.8
    assert DISABLE_STOP_SHARE < DISABLE_REACH_SHARE


# Load index of a three-state output

def test_capacitor_is_the_index_less_the_written_capacitance():
    from eclink.char.jobs import load_lines

    print("three-state: capacitors of 4.881 fF and 10 fF indices beside an output of 4.381 fF")
    lines = load_lines([0.004881, 0.01], 0.004381).splitlines()
    assert lines == ["alter cload0 = 5e-16", "alter cload1 = 5.619e-15"]
    assert load_lines([0.01], 0.0) == "alter cload0 = 1e-14"


@pytest.mark.parametrize("load, fails", [(0.004381, False), (0.0043809, True)])
def test_index_just_below_the_written_capacitance_fails(load, fails):
    from eclink.char.jobs import JobError, load_lines

    print(f"three-state: load index {load} pF beside a written 0.004381 pF fails: {fails}")
    if fails:
        with pytest.raises(JobError, match="below the written capacitance"):
            load_lines([0.01, load], 0.004381)
    else:
        assert load_lines([load], 0.004381) == "alter cload0 = 0"


def test_kit_index_takes_the_own_capacitance():
    from eclink.char.flow import own_load_index

    print("three-state: the kit's 3.2537 fF index with its 2.754 fF output is 4.8807 fF with 4.381 fF")
    assert own_load_index([0.0032537, 0.128191], 0.002754, 0.004381) == pytest.approx([0.0048807, 0.129818])


def test_written_capacitance_of_each_three_state_output():
    from eclink.char.flow import three_state_capacitances

    plan = CellPlan("cell", Path("x.spice"), PORTS, {
        "A": {"direction": "input", "three_state": None},
        "Z": {"direction": "output", "three_state": "(TE_B)"},
    }, [], {}, "kit")
    found = three_state_capacitances([plan], {"cell": {"A": (0.002, 0.002), "Z": (0.0043804, 0.0043815)}})
    print(f"three-state: written capacitances {found}")
    assert found == {("cell", "Z"): 0.004381}


@pytest.mark.parametrize("template, text, zero", [
    ("scalar", 'values("0.000000")', True),
    ("scalar", 'values("0.000100")', False),
    ("scalar", 'values("0, 0")', False),
    ("del_1_1_1", 'values("0")', False),
])
def test_disable_transition_must_be_a_scalar_zero(template, text, zero):
    from eclink.char.check import zero_transition
    from eclink.liberty.reader import parse_text

    library = parse_text(f'library (x) {{ cell (c) {{ pin (Z) {{ timing () {{ rise_transition ("{template}") {{ {text} ; }} '
                         f'}} }} }} }}')
    group = library.group("cell", "c").group("pin", "Z").groups("timing")[0].group("rise_transition")
    print(f"three-state: disable transition {template} {text} is a scalar zero: {zero}")
    assert zero_transition(group) == zero


def test_writer_gives_a_disable_scalar_zero_transitions():
    from eclink.char.writer import cell_group
    from eclink.liberty import Group

    arcs = three_state_arcs("(A)", "(TE_B)", "Z", ["A", "TE_B"])
    disable = next(arc for arc in arcs if arc.timing_type == "three_state_disable")
    values = {"cell_rise": {(0.1, 0.01): 0.05}, "cell_fall": {(0.1, 0.01): 0.06}}
    pins = {"TE_B": {"direction": "input"}, "Z": {"direction": "output", "function": "(A)", "three_state": "(TE_B)"}}
    group = cell_group("c", 1.0, Group.new("cell", ["c"]), pins, [disable],
                       {disable.key: ([0.1], [0.01], [("positive_unate", values)])}, {})
    timing = group.group("pin", "Z").groups("timing")[0]
    kinds = [(table.kind, table.name) for table in timing.groups()]
    print(f"three-state: written disable tables {kinds}")
    assert ("rise_transition", "scalar") in kinds and ("fall_transition", "scalar") in kinds
