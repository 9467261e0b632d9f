# Driver side states and the switched receiver

import math
from types import SimpleNamespace

import pytest

from eclink.char.arcs import SideState
from eclink.errors import EclinkError
from eclink.link import evaluate
from eclink.link.csm import ArcSetup, CsmError, slowest_states
from eclink.link.deck import slowest_runs
from eclink.link.evaluate import DriverCache
from eclink.link.model import LinkError
from eclink.link.solver import RampDriver, RCNetwork, SolverError, simulate

VDD = 1.8
OHMS = 1000.0
SMALL_F = 1e-12
LARGE_F = 3e-12


# Slowest state of each edge

def runs_of(delays):
    """Deck runs named s0, s1, ... with a slew of their own."""
    return [
        (f"s{index}", {"rise": rise, "fall": fall, "slew_rise": 0.1 + index, "slew_fall": 0.2 + index})
        for index, (rise, fall) in enumerate(delays)
    ]


def test_slowest_states_each_edge_on_its_own():
    print("states: rise slowest in state 1, fall in state 0, then the list reversed")
    delays = [{"rise": 1.0, "fall": 2.0}, {"rise": 1.5, "fall": 1.2}]
    assert slowest_states(delays) == {"rise": 1, "fall": 0}
    assert slowest_states(delays[::-1]) == {"rise": 0, "fall": 1}


def test_slowest_states_of_three():
    print("states: the slowest of three in the middle and at the end")
    delays = [{"rise": 1.0, "fall": 1.0}, {"rise": 3.0, "fall": 2.0}, {"rise": 2.0, "fall": 2.5}]
    assert slowest_states(delays) == {"rise": 1, "fall": 2}


def test_slowest_states_just_past_equal():
    print("states: a delay larger by 1e-12 ns is taken, in both orders")
    delays = [{"rise": 1.0, "fall": 1.0 + 1e-12}, {"rise": 1.0 + 1e-12, "fall": 1.0}]
    assert slowest_states(delays) == {"rise": 1, "fall": 0}
    assert slowest_states(delays[::-1]) == {"rise": 0, "fall": 1}


def test_slowest_states_equal_takes_first():
    print("states: equal delays take the first state")
    assert slowest_states([{"rise": 1.0, "fall": 2.0}] * 3) == {"rise": 0, "fall": 0}
    delays = [{"rise": 1.0, "fall": 1.0}, {"rise": 2.0, "fall": 2.0}, {"rise": 2.0, "fall": 2.0}]
    assert slowest_states(delays) == {"rise": 1, "fall": 1}


def test_slowest_states_one_state():
    print("states: one state is its own slowest")
    assert slowest_states([{"rise": 0.3, "fall": 0.2}]) == {"rise": 0, "fall": 0}


def test_slowest_states_empty_fails():
    print("states: no state must fail")
    with pytest.raises(CsmError, match="no state delays"):
        slowest_states([])


@pytest.mark.parametrize("delays", [
    [{"rise": math.nan, "fall": 1.0}, {"rise": 1.0, "fall": 1.0}],
    [{"rise": 1.0, "fall": 1.0}, {"rise": math.nan, "fall": 1.0}],
    [{"rise": 1.0, "fall": 1.0}, {"rise": 1.0}],
], ids=["nan first", "nan second", "missing edge"])
def test_slowest_states_garbled_fails(delays):
    print(f"states: garbled delays {delays} must fail")
    with pytest.raises(EclinkError):
        slowest_states(delays)


def test_slowest_runs_each_edge_on_its_own():
    print("states: deck runs give each edge the delay, slew and name of its slowest state")
    runs = runs_of([(1.0, 2.0), (1.5, 1.2)])
    result = slowest_runs(runs)
    assert result == {
        "rise": 1.5, "slew_rise": 1.1, "state_rise": "s1",
        "fall": 2.0, "slew_fall": 0.2, "state_fall": "s0",
    }

    # Check the reverse order
    result = slowest_runs(runs[::-1])
    assert (result["state_rise"], result["slew_rise"]) == ("s1", 1.1)
    assert (result["state_fall"], result["slew_fall"]) == ("s0", 0.2)


def test_slowest_runs_equal_takes_first():
    print("states: equal deck delays take the first run")
    result = slowest_runs(runs_of([(1.0, 1.0), (1.0, 1.0)]))
    assert (result["state_rise"], result["state_fall"]) == ("s0", "s0")
    assert (result["slew_rise"], result["slew_fall"]) == (0.1, 0.2)


def test_slowest_runs_just_past_equal():
    print("states: a deck delay larger by 1e-18 s is taken")
    result = slowest_runs(runs_of([(1e-10, 1e-10 + 1e-18), (1e-10 + 1e-18, 1e-10)]))
    assert (result["state_rise"], result["state_fall"]) == ("s1", "s0")


def test_slowest_runs_empty_fails():
    print("states: no deck run must fail")
    with pytest.raises(LinkError, match="no state runs"):
        slowest_runs([])


@pytest.mark.parametrize("delays", [
    [(math.nan, 1.0), (1.0, 1.0)],
    [(1.0, 1.0), (1.0, math.nan)],
], ids=["nan first", "nan second"])
def test_slowest_runs_garbled_fails(delays):
    print(f"states: garbled deck delays {delays} must fail")
    with pytest.raises(EclinkError):
        slowest_runs(runs_of(delays))


def test_slowest_runs_missing_measure_fails():
    print("states: a run without its slew must fail")
    runs = runs_of([(1.0, 2.0), (1.5, 1.2)])
    del runs[1][1]["slew_rise"]
    with pytest.raises(EclinkError):
        slowest_runs(runs)


# Sensitising state of a driver arc

def arc_of(states):
    return ArcSetup(
        cell="sky130_fd_sc_hd__a22oi_1", short="a22oi_1", related="A1", pin="Y", state=states[0], ports=[],
        netlist=None, thresholds=None, corner=None, tables={}, states=states,
    )


def test_for_state_limits():
    print("states: for_state takes each state and refuses -1 and one past the last")
    states = [SideState({"A2": True, "B1": False}, positive=False), SideState({"A2": True, "B1": True}, positive=False)]
    setup = arc_of(states)
    assert setup.for_state(0).state is states[0]
    assert setup.for_state(1).state is states[1]
    assert setup.for_state(1).states == states
    assert setup.state is states[0]
    assert setup.for_state(1).state_text() == "A2&B1"
    for index in (-1, 2):
        with pytest.raises(CsmError, match=f"has 2 sensitising states, not a state {index}"):
            setup.for_state(index)


def test_state_text_of_no_side_input():
    print("states: a state with no side input reads none")
    assert arc_of([SideState({}, positive=True)]).state_text() == "none"


# Cached choice of the slowest state

def fake_cache(monkeypatch, delays):
    """A driver cache whose arc has len(delays) states and whose state runs give delays."""
    calls = []

    def state_delays(setup, kit, slew_ns, load_pf, run_dir):
        calls.append((slew_ns, load_pf))
        return delays

    monkeypatch.setattr(evaluate, "state_delays", state_delays)
    cache = DriverCache("unused.lib", kit=None, run_root="unused")
    setup = SimpleNamespace(states=list(range(len(delays))), short="a22oi_1", related="A1", pin="Y")
    cache.entries[("setup", "a22oi_1", "A1:Y")] = setup
    return cache, calls


def test_cache_slowest_picks_and_keeps(monkeypatch):
    print("states: the cache picks each edge's slowest state and runs once a slew and load")
    delays = [{"rise": 0.2, "fall": 0.4}, {"rise": 0.3, "fall": 0.1}]
    cache, calls = fake_cache(monkeypatch, delays)
    states, found, _ = cache.slowest("a22oi_1", "A1:Y", 0.1, 0.05)
    assert states == {"rise": 1, "fall": 0}
    assert found == delays
    cache.slowest("a22oi_1", "A1:Y", 0.1, 0.05)
    assert len(calls) == 1

    # Check that another load runs again
    cache.slowest("a22oi_1", "A1:Y", 0.1, 0.06)
    assert calls == [(0.1, 0.05), (0.1, 0.06)]
    assert len(cache.state_seconds) == 2 and all(seconds >= 0 for seconds in cache.state_seconds.values())


def test_cache_times_each_held_output_run_once(monkeypatch):
    print("states: the cache times one held-output run a state and slew, and none for a repeat")
    runs = []

    def settled_run(setup, kit, slew_ns, folder):
        runs.append(folder)
        return {"rise": None, "fall": None}

    monkeypatch.setattr(evaluate, "settled_run", settled_run)
    cache, _ = fake_cache(monkeypatch, [{"rise": 0.2, "fall": 0.4}, {"rise": 0.3, "fall": 0.1}])
    setup = cache.entries[("setup", "a22oi_1", "A1:Y")]
    setup.for_state = lambda state: SimpleNamespace(short="a22oi_1", related="A1", pin="Y", states=setup.states,
                                                    state_text=lambda: f"s{state}")
    for state in (0, 1, 0):
        cache.get("a22oi_1", "A1:Y", 0.1, state)
    assert len(runs) == 2
    assert list(cache.held_seconds) == runs


def test_cache_slowest_of_one_state(monkeypatch):
    print("states: an arc of one state needs no state runs")
    cache, calls = fake_cache(monkeypatch, [{"rise": 0.2, "fall": 0.4}])
    states, found, _ = cache.slowest("a22oi_1", "A1:Y", 0.1, 0.05)
    assert states == {"rise": 0, "fall": 0}
    assert found == [] and calls == []


# Switched receiver capacitance

def one_node(farads=SMALL_F):
    network = RCNetwork()
    network.add_capacitor("out", farads)
    return network


def run(edge, first, second=None, shares=(0.8,), step=None):
    step = step or OHMS * min(first, second or first) / 1000
    switch = None if second is None else ("out", second - first)
    return simulate(one_node(first), RampDriver(OHMS, VDD, 0.0), edge, "out", step=step, shares=shares,
                    switch=switch)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("first, second", [(SMALL_F, LARGE_F), (LARGE_F, SMALL_F)], ids=["grows", "shrinks"])
def test_switch_at_the_threshold(edge, first, second):
    far = 0.8 if edge == "rise" else 0.2
    print(f"solver: step through 1 kohm, {first * 1e12:g} pF switching to {second * 1e12:g} pF at 50%, {edge}")
    solution = run(edge, first, second, shares=(far,))
    times = dict(solution.crossings)
    assert set(times) == {0.5, far}

    # Check the threshold on the first capacitance and the rest on the second
    middle = OHMS * first * math.log(2)
    rest = OHMS * second * math.log(0.5 / 0.2)
    print(f"solver: 50% at {times[0.5] * 1e12:.3f} ps against {middle * 1e12:.3f} ps, "
          f"then {(times[far] - times[0.5]) * 1e12:.3f} ps against {rest * 1e12:.3f} ps")
    assert solution.delay == pytest.approx(middle, rel=0.005)
    assert times[0.5] == solution.crossing
    assert times[far] - times[0.5] == pytest.approx(rest, rel=0.005)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_no_switch_follows_the_first_capacitance(edge):
    far = 0.8 if edge == "rise" else 0.2
    print(f"solver: without the switch the {far:.0%} level follows 1 pF, {edge}")
    times = dict(run(edge, SMALL_F, shares=(far,)).crossings)
    assert times[far] == pytest.approx(OHMS * SMALL_F * math.log(5), rel=0.005)
    assert times[far] - times[0.5] == pytest.approx(OHMS * SMALL_F * math.log(0.5 / 0.2), rel=0.005)


def test_switch_of_zero_changes_nothing():
    print("solver: a switch of 0 F gives the unswitched crossings")
    assert run("rise", SMALL_F, SMALL_F).crossings == run("rise", SMALL_F).crossings


def test_shares_are_returned():
    print("solver: levels 10%, 20%, 80% and 90% come back with the threshold, by hand")
    shares = (0.9, 0.1, 0.8, 0.2)
    times = dict(run("rise", SMALL_F, shares=shares).crossings)
    assert sorted(times) == [0.1, 0.2, 0.5, 0.8, 0.9]
    for share, time in times.items():
        assert time == pytest.approx(-OHMS * SMALL_F * math.log(1 - share), rel=0.005)

    # Check a level equal to the threshold and no levels at all
    assert [share for share, _ in run("rise", SMALL_F, shares=(0.5,)).crossings] == [0.5]
    assert [share for share, _ in run("rise", SMALL_F, shares=()).crossings] == [0.5]


def test_shares_before_the_threshold_keep_the_switch():
    print("solver: a 20% level below the threshold of a rise does not move the switch")
    times = dict(run("rise", SMALL_F, LARGE_F, shares=(0.2, 0.8)).crossings)
    assert times[0.2] == pytest.approx(OHMS * SMALL_F * math.log(1 / 0.8), rel=0.005)
    assert times[0.8] - times[0.5] == pytest.approx(OHMS * LARGE_F * math.log(2.5), rel=0.005)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, 1.0001, math.nan])
def test_share_outside_fails(share):
    print(f"solver: level {share} must fail")
    with pytest.raises(SolverError, match="is not a share of the swing"):
        run("rise", SMALL_F, shares=(0.8, share))


@pytest.mark.parametrize("share", [0.001, 0.999])
def test_share_just_inside_passes(share):
    print(f"solver: level {share} lies inside and is crossed")
    times = dict(run("rise", SMALL_F, shares=(share,)).crossings)
    assert times[share] == pytest.approx(-OHMS * SMALL_F * math.log(1 - share), rel=0.005)


def test_switch_on_unknown_node_fails():
    print("solver: a switch on a node outside the network must fail")
    with pytest.raises(SolverError, match="switched node nowhere is not in the network"):
        simulate(one_node(), RampDriver(OHMS, VDD, 0.0), "rise", "out", step=1e-15, shares=(0.8,),
                 switch=("nowhere", 1e-15))


@pytest.mark.parametrize("added", [-SMALL_F, -2 * SMALL_F])
def test_switch_leaving_no_capacitance_fails(added):
    print(f"solver: switching {added:g} F off 1 pF must fail")
    with pytest.raises(SolverError, match="leaves node out with no capacitance"):
        simulate(one_node(), RampDriver(OHMS, VDD, 0.0), "rise", "out", step=1e-15, shares=(0.8,),
                 switch=("out", added))


def test_switch_leaving_a_little_capacitance_passes():
    print("solver: switching 1 pF down to 0.5 pF is accepted")
    times = dict(run("rise", SMALL_F, SMALL_F / 2).crossings)
    assert times[0.8] - times[0.5] == pytest.approx(OHMS * SMALL_F / 2 * math.log(2.5), rel=0.005)
