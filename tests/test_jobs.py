# Delay job decks and failures

import math
from pathlib import Path

import pytest

from eclink.char.arcs import SideState
from eclink.char.jobs import DelayJob, delay_deck, job_rows, load_groups, ramp_points, run_delay_job
from eclink.char.thresholds import Thresholds
from eclink.errors import EclinkError
from eclink.kit import Corner, Kit
from eclink.spice import run_deck

CASES = Path(__file__).parent / "cases" / "char"
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
CORNER = Corner.parse("tt_025C_1v80")
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def job(netlist, cell, ports, points, run_dir, positive=False, pin="Y"):
    return DelayJob(cell, netlist, "A", pin, SideState({}, positive), points, ports, run_dir)


def test_rows_group_points_by_slew():
    rows = job_rows([(0.2, 0.01), (0.1, 0.02), (0.2, 0.005), (0.1, 0.01)])
    assert rows == [(0.1, [0.01, 0.02]), (0.2, [0.005, 0.01])]


def test_ramp_points_hit_the_thresholds():
    points = [float(value) for value in ramp_points(1.8, 0.1, 0.5, 5.0, 0.25).split()]
    times, levels = points[0::2], points[1::2]
    assert times == sorted(times)
    assert levels[times.index(0.1e-9)] == 0.0
    assert levels[times.index(pytest.approx(0.6e-9, rel=1e-9))] == pytest.approx(1.8)


def test_deck_for_a_falling_output(tmp_path):
    print("jobs: deck text for an inverting arc")
    item = job(CASES / "stuck_cell.spice", "sky130_fd_sc_hd__clkinv_4", PORTS, [(0.1, 0.01)], tmp_path)
    deck, expected, rows = delay_deck(item, THRESHOLDS, CORNER, "models.lib", 1.8)
    assert deck.startswith("* eclink delay and transition job")
    assert "x0 in 0 0 vdd vdd out0 sky130_fd_sc_hd__clkinv_4" in deck
    assert "targ v(out0) val=0.9 fall=1" in deck
    assert "trig v(out0) val=1.44 fall=1 targ v(out0) val=0.36 fall=1" in deck
    assert "alter cload0 = 1e-14" in deck
    assert len(expected) == 6


def test_measure_that_cannot_trigger_fails_the_job(tmp_path):
    print("jobs: a cell whose output never moves must fail")
    kit = Kit()
    item = job(CASES / "stuck_cell.spice", "sky130_fd_sc_hd__clkinv_4", PORTS, [(0.1, 0.01)], tmp_path)
    with pytest.raises(EclinkError, match="failed"):
        run_delay_job(item, THRESHOLDS, CORNER, kit.spice_models, 1.8)


def test_rc_stand_in_matches_hand_calculation(tmp_path):
    print("jobs: RC stand-in against the step-response figures")
    kit = Kit()
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    load = 0.01
    item = job(CASES / "rc_cell.spice", "sky130_fd_sc_hd__buf_8", ports, [(0.001, load)], tmp_path,
               positive=True, pin="X")
    result = run_delay_job(item, THRESHOLDS, CORNER, kit.spice_models, 1.8)[(0.001, load)]

    # A near step into 1 kohm and 20 fF: 50% at RC ln 2, 20% to 80% in RC ln 4
    tau = 1e3 * 20e-15 * 1e9
    assert result["cell_rise"] == pytest.approx(tau * math.log(2), rel=0.02)
    assert result["cell_fall"] == pytest.approx(tau * math.log(2), rel=0.02)
    assert result["rise_transition"] == pytest.approx(tau * math.log(4), rel=0.02)
    assert result["fall_transition"] == pytest.approx(tau * math.log(4), rel=0.02)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(EclinkError, match="failed"):
        run_deck("* bad deck\nr1 in\n.control\ntran 1n 2n\n.endc\n.end\n", tmp_path, expected=["x"])


def test_deck_of_several_side_states(tmp_path):
    print("jobs: one copy a side state, each measured on its own edge, no early stop")
    ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    states = [SideState({"B": False}, False), SideState({"B": True}, True)]
    item = DelayJob("sky130_fd_sc_hd__clkinv_4", CASES / "stuck_cell.spice", "A", "Y", states[0], [(0.1, 0.01)], ports,
                    tmp_path, states=states)
    deck, expected, _ = delay_deck(item, THRESHOLDS, CORNER, "models.lib", 1.8)
    assert "x0 in 0 0 0 vdd vdd out0" in deck and "x1 in vdd 0 0 vdd vdd out1" in deck
    assert "stop when" not in deck
    assert "r0_d1_0 trig v(in) val=0.9 rise=1 targ v(out0) val=0.9 fall=1" in deck
    assert "r0_d1_1 trig v(in) val=0.9 rise=1 targ v(out1) val=0.9 rise=1" in deck
    assert len(expected) == 12


def test_several_side_states_take_one_point(tmp_path):
    states = [SideState({}, False), SideState({}, True)]
    item = DelayJob("sky130_fd_sc_hd__clkinv_4", CASES / "stuck_cell.spice", "A", "Y", states[0],
                    [(0.1, 0.01), (0.1, 0.02)], PORTS, tmp_path, states=states)
    with pytest.raises(EclinkError, match="one slew and one load"):
        delay_deck(item, THRESHOLDS, CORNER, "models.lib", 1.8)


def test_load_groups_cut_at_the_middle_load():
    print("jobs: the smaller loads of each row in a transient of their own")
    rows = [(0.1, [0.001, 0.01, 0.1, 1.0]), (0.2, [0.005, 0.05, 0.5])]
    small, large = load_groups(rows)
    assert small == [(0.1, [0.001, 0.01]), (0.2, [0.005, 0.05])]
    assert large == [(0.1, [0.1, 1.0]), (0.2, [0.5])]


def test_load_groups_keep_a_row_on_one_side_whole():
    rows = [(0.1, [0.001, 0.002]), (0.2, [0.5, 1.0])]
    assert load_groups(rows) == [[(0.1, [0.001, 0.002])], [(0.2, [0.5, 1.0])]]
    assert load_groups([(0.1, [0.01])]) == [[(0.1, [0.01])]]
    assert sorted(point for group in load_groups(rows) for slew, loads in group for point in loads) == [0.001, 0.002, 0.5, 1.0]
