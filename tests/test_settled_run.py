# Held-output runs with longer tails

import pytest

from eclink.link import csm


def fake_runs(monkeypatch, settles_at):
    tails = []

    def run(setup, kit, slew_ns, run_dir, tail_ns, inputs=None):
        tails.append(tail_ns)
        if settles_at is None or tail_ns < settles_at:
            raise csm.CsmError(f"held-output run x: the current at 1.8 V does not settle (tail {tail_ns})")
        return {"tail": tail_ns}

    monkeypatch.setattr(csm, "held_output_run", run)
    return tails


def test_longer_tail_is_tried_when_a_level_does_not_settle(monkeypatch):
    print("settled run: 1 ns fails, 2 ns settles")
    tails = fake_runs(monkeypatch, 2.0)
    assert csm.settled_run(None, None, 0.1, "run") == {"tail": 2.0}
    assert tails == [1.0, 2.0]


def test_every_tail_failing_fails(monkeypatch):
    tails = fake_runs(monkeypatch, None)
    with pytest.raises(csm.CsmError, match="does not settle"):
        csm.settled_run(None, None, 0.1, "run")
    assert tails == [1.0, 2.0, 4.0]


def test_other_errors_are_not_retried(monkeypatch):
    calls = []

    def run(setup, kit, slew_ns, run_dir, tail_ns, inputs=None):
        calls.append(tail_ns)
        raise csm.CsmError("ngspice run failed")

    monkeypatch.setattr(csm, "held_output_run", run)
    with pytest.raises(csm.CsmError, match="ngspice run failed"):
        csm.settled_run(None, None, 0.1, "run")
    assert calls == [1.0]
