# Transients stopped at their end time

from eclink.spice import end_times, failure_lines

DECK = """* two transients
.control
tran 10p 37.966n 0 5p
meas tran d1 find v(out) at=37.9n
tran 10p 24.66n 0 5p
.endc
"""

STOP = """r0_d1_0             =  7.4e-11 targ=  7.0e-10 trig=  6.3e-10
doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 6.25e-24: trouble with node "vsupply#branch"

tran simulation(s) aborted
r1_d1_0             =  2.4e-10 targ=  1.1e-09 trig=  8.9e-10
"""


def test_end_times_of_a_deck():
    print("spice: the end time of each transient, with SPICE suffixes")
    ends = end_times(DECK)
    assert len(ends) == 2
    assert abs(ends[0] - 37.966e-9) < 1e-18 and abs(ends[1] - 24.66e-9) < 1e-18


def test_stop_at_an_end_time_passes():
    print("spice: a time step too small at a transient's end time loses no point")
    for time in ("3.7966e-08", "2.466e-08"):
        assert failure_lines(STOP.format(time=time), end_times(DECK)) == []


def test_stop_before_an_end_time_fails():
    print("spice: a stop at a breakpoint inside a transient fails, with its aborted line")
    found = failure_lines(STOP.format(time="2.4793e-08"), end_times(DECK))
    assert len(found) == 2 and "2.4793e-08" in found[0] and "aborted" in found[1]


def test_stop_just_past_the_tolerance_fails():
    print("spice: a stop 2e-9 of the end time away is not at the end")
    time = f"{37.966e-9 * (1 + 2e-9):.12e}"
    assert len(failure_lines(STOP.format(time=time), end_times(DECK))) == 2


def test_stop_without_end_times_fails():
    print("spice: with no transient in the deck, every stop fails")
    assert len(failure_lines(STOP.format(time="3.7966e-08"), [])) == 2


def test_garbled_stop_line_fails():
    print("spice: a stop line whose time does not parse still fails")
    text = STOP.format(time="3.79x6e-08")
    assert failure_lines(text, end_times(DECK))


def test_aborted_line_far_from_the_stop_fails():
    print("spice: an aborted line that does not follow an end-time stop fails")
    text = STOP.format(time="3.7966e-08") + "\n".join(["x"] * 6) + "\ntran simulation(s) aborted\n"
    assert failure_lines(text, end_times(DECK)) == ["tran simulation(s) aborted"]


def fake_runs(monkeypatch, outcomes):
    """Stand in for ngspice: each call takes the next outcome, and the decks are kept."""
    import eclink.spice as spice

    decks = []

    def run_once(deck_text, run_dir, expected, name):
        decks.append((deck_text, str(run_dir)))
        return outcomes[len(decks) - 1]

    monkeypatch.setattr(spice, "run_once", run_once)
    return decks


def test_smaller_steps_cuts_each_largest_step():
    from eclink.spice import smaller_steps

    print("spice: the retry deck has 0.8 of each largest step and the rest unchanged")
    text = smaller_steps(DECK)
    assert "tran 10p 37.966n 0 4e-12" in text and "tran 10p 24.66n 0 4e-12" in text
    assert "meas tran d1 find v(out) at=37.9n" in text
    assert smaller_steps("tran 1p 2n\n") == "tran 1p 2n\n"


def test_stop_inside_a_run_is_run_again(monkeypatch, tmp_path):
    from eclink.spice import run_deck

    print("spice: a stop inside a transient runs once more with smaller steps")
    stop = "doAnalyses: TRAN:  Timestep too small; time = 2.4793e-08, timestep = 6.25e-24"
    decks = fake_runs(monkeypatch, [({}, [stop]), ({"d1": 1.0}, [])])
    assert run_deck(DECK, tmp_path, ["d1"]) == {"d1": 1.0}
    assert len(decks) == 2 and decks[1][1].endswith("retry") and "0 4e-12" in decks[1][0]


def test_second_stop_fails(monkeypatch, tmp_path):
    import pytest

    from eclink.errors import SpiceError
    from eclink.spice import run_deck

    print("spice: a retry that stops again fails and names both runs")
    stop = "doAnalyses: TRAN:  Timestep too small; time = 2.4793e-08, timestep = 6.25e-24"
    fake_runs(monkeypatch, [({}, [stop]), ({}, [stop])])
    with pytest.raises(SpiceError, match="first run.*retry with a smaller step"):
        run_deck(DECK, tmp_path, ["d1"])


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    import pytest

    from eclink.errors import SpiceError
    from eclink.spice import run_deck

    print("spice: a singular matrix fails at once")
    decks = fake_runs(monkeypatch, [({}, ["singular matrix"])])
    with pytest.raises(SpiceError, match="singular matrix"):
        run_deck(DECK, tmp_path, ["d1"])
    assert len(decks) == 1
