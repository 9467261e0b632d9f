# Receiver capacitance against a constant-current drive

from pathlib import Path

import pytest

from eclink.char.flow import plan_cell
from eclink.char.receiver import KINDS, ReceiverError, current_drive, receiver_jobs, run_receiver_job
from eclink.char.shipped import ShippedLibrary
from eclink.kit import Corner, Kit

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def setting():
    kit = Kit()
    cell = kit.full_name("clkinv_4")
    assert (NETLISTS / f"{cell}.spice").is_file(), "run eclink extract before the receiver measurement test"
    shipped = ShippedLibrary(kit.liberty(CORNER), [cell])
    plan = plan_cell(kit, shipped, cell, NETLISTS, ROOT / "grids", CORNER)
    return kit, shipped, plan


@pytest.fixture(scope="module")
def both(setting, tmp_path_factory):
    kit, shipped, plan = setting
    corner = Corner.parse(CORNER)
    job = next(job for job in receiver_jobs(plan, shipped, tmp_path_factory.mktemp("ramp")) if job.pin == "A")

    # Take the middle slew and load of the pin's grid
    slews = sorted({slew for slew, _ in job.points})
    loads = sorted({load for _, load in job.points})
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    job.points = [(slew, load)]
    print(f"receiver: clkinv_4 A at slew {slew:g} ns and load {load:g} pF, ramp drive")
    ramp = run_receiver_job(job, shipped.thresholds, corner, kit.spice_models, shipped.vdd)[(slew, load)]
    swing = sum(ramp.values()) / len(ramp)
    print("receiver: constant-current drive")
    current = current_drive(
        job, slew, load, swing, shipped.thresholds, corner, kit.spice_models, shipped.vdd, tmp_path_factory.mktemp("current"),
    )
    for kind in KINDS:
        print(f"receiver: {kind} ramp {ramp[kind] * 1e3:.3f} fF, constant current {current[kind] * 1e3:.3f} fF")
    return job, ramp, current


@pytest.mark.parametrize("part", [1, 2])
def test_constant_current_agrees_within_half_the_edge_difference(both, part):
    _, ramp, current = both
    rise, fall = f"receiver_capacitance{part}_rise", f"receiver_capacitance{part}_fall"
    allowed = abs(ramp[rise] - ramp[fall]) / 2
    for kind in (rise, fall):
        print(f"receiver: {kind} differs by {abs(ramp[kind] - current[kind]) * 1e3:.3f} fF, allowed {allowed * 1e3:.3f} fF")
        assert abs(ramp[kind] - current[kind]) <= allowed


@pytest.mark.parametrize("part", [1, 2])
def test_swapped_edges_or_doubled_value_would_miss(both, part):
    _, ramp, current = both
    rise, fall = f"receiver_capacitance{part}_rise", f"receiver_capacitance{part}_fall"
    allowed = abs(ramp[rise] - ramp[fall]) / 2
    assert abs(ramp[fall] - current[rise]) > allowed and abs(ramp[rise] - current[fall]) > allowed
    for kind in (rise, fall):
        assert abs(2 * ramp[kind] - current[kind]) > allowed


def test_first_part_of_a_fall_is_below_the_pin_capacitance(both, setting):
    """A falling clkinv_4 input takes less charge before its threshold than over the whole swing."""
    _, ramp, _ = both
    _, shipped, plan = setting
    pin = shipped.cell(plan.name).group("pin", "A")
    kit_capacitance = float(pin.attr("capacitance"))
    print(f"receiver: fall part 1 {ramp['receiver_capacitance1_fall'] * 1e3:.3f} fF, kit pin {kit_capacitance * 1e3:.3f} fF")
    assert ramp["receiver_capacitance1_fall"] < 0.85 * kit_capacitance


def test_bad_drive_fails(both, setting, tmp_path):
    job, _, _ = both
    kit, shipped, _ = setting
    with pytest.raises(ReceiverError, match="positive"):
        current_drive(job, 0.0, 0.01, 0.01, shipped.thresholds, Corner.parse(CORNER), kit.spice_models, shipped.vdd, tmp_path)
