# Delay job decks and failures

import math
from pathlib import Path

import pytest

from eclink.char.arcs import SideState
from eclink.char.jobs import DelayJob, delay_deck, job_rows, ramp_points, run_delay_job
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
        run_delay_job(item, THRESHOLDS, CORNER, str(kit.models), 1.8)


def test_rc_stand_in_matches_hand_calculation(tmp_path):
    print("jobs: RC stand-in against the step-response figures")
    kit = Kit()
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    load = 0.01
    item = job(CASES / "rc_cell.spice", "sky130_fd_sc_hd__buf_8", ports, [(0.001, load)], tmp_path,
               positive=True, pin="X")
    result = run_delay_job(item, THRESHOLDS, CORNER, str(kit.models), 1.8)[(0.001, load)]

    # A near step into 1 kohm and 20 fF: 50% at RC ln 2, 20% to 80% in RC ln 4
    tau = 1e3 * 20e-15 * 1e9
    assert result["cell_rise"] == pytest.approx(tau * math.log(2), rel=0.02)
    assert result["cell_fall"] == pytest.approx(tau * math.log(2), rel=0.02)
    assert result["rise_transition"] == pytest.approx(tau * math.log(4), rel=0.02)
    assert result["fall_transition"] == pytest.approx(tau * math.log(4), rel=0.02)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(EclinkError, match="failed"):
        run_deck("* bad deck\nr1 in\n.control\ntran 1n 2n\n.endc\n.end\n", tmp_path, expected=["x"])
