# End of grid refinement

from types import SimpleNamespace

import pytest

import eclink.char.flow as flow
from eclink.char import grids as grid_rules

MISS = ("cell_rise", 0.15, 0.02, 0.100, 0.103, 0.0025)


class FakeRunner:
    """Stands in for the ngspice jobs: every simulate call succeeds."""

    def __init__(self):
        self.passes = 0

    def simulate(self, plans, wanted, label):
        self.passes += 1
        return {}


def setting(monkeypatch, tmp_path, half_misses, full_misses, values):
    """One cell and one arc whose midpoints always miss half the bound."""
    arc = SimpleNamespace(key="A:Y")
    plan = SimpleNamespace(name="sg13g2_inv_4", arcs=[arc], grids={"A:Y": ([0.1, 0.2], [0.01, 0.03])},
                           receiver_grids={})

    def arc_misses(runner, plan, arc, share, with_axes):
        return {}, (half_misses if share < 1 else full_misses)

    def split(index_1, index_2, misses, ratios=None):
        return list(range(values)), index_2

    monkeypatch.setattr(flow, "arc_misses", arc_misses)
    monkeypatch.setattr(grid_rules, "split", split)
    saved = []
    monkeypatch.setattr(grid_rules, "save_grid",
                        lambda folder, corner, cell, arcs, miss=None, receivers=None: saved.append((cell, miss is not None)))
    runner = FakeRunner()
    failed = flow.refine_grids(runner, [plan], tmp_path, "typ_1p20V_25C")
    return failed, saved, runner


def test_last_pass_within_the_whole_bound_keeps_the_grid(monkeypatch, tmp_path):
    print("refine: misses of half the bound after the last pass, none of the whole bound: grid kept")
    failed, saved, runner = setting(monkeypatch, tmp_path, [MISS], [], values=4)
    assert failed == {} and saved == [("sg13g2_inv_4", False)]
    assert runner.passes == grid_rules.MAX_PASSES + 1


def test_last_pass_past_the_whole_bound_fails(monkeypatch, tmp_path):
    print("refine: a miss of the whole bound after the last pass fails the cell")
    failed, saved, _ = setting(monkeypatch, tmp_path, [MISS], [MISS], values=4)
    assert "did not converge" in failed["sg13g2_inv_4"]

    # Keep the last grids with their miss, so that CI can run the miss again
    assert saved == [("sg13g2_inv_4", True)]


@pytest.mark.parametrize("full, outcome", [([], "kept"), ([MISS], "failed")])
def test_too_many_values_checks_the_whole_bound(monkeypatch, tmp_path, full, outcome):
    print(f"refine: a split past {grid_rules.MAX_VALUES} values, whole bound {'met' if not full else 'missed'}")
    failed, saved, runner = setting(monkeypatch, tmp_path, [MISS], full, values=grid_rules.MAX_VALUES + 1)
    assert runner.passes == 1
    if outcome == "kept":
        assert failed == {} and saved == [("sg13g2_inv_4", False)]
    else:
        assert "more than 16 index values" in failed["sg13g2_inv_4"] and saved == [("sg13g2_inv_4", True)]
