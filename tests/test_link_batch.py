# Link decks of many links

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from eclink import bounds
from eclink.kit import Corner, Kit
from eclink.link import deck as link_deck_module
from eclink.link.deck import (FIGURES, LinkBatches, batch_deck, check_batch, link_deck, link_row, logged_figures, run_groups,
                              row_tags)
from eclink.link.model import Link, LinkError, parse_lump, parse_wire
from eclink.link.points import Point, PointsError, evaluate_points
from eclink.link.waveform import Waveform

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "link_batch"
CORNER = Corner.parse("tt_025C_1v80")
LIMIT_S = bounds.LINK_BATCH_PS * 1e-12


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def make_link(kit, tx, lump, rx, driver="buf_8", arc="A:X", receiver="nand3_2", pin="A", slew=0.1):
    return Link(kit.full_name(driver), arc, parse_wire(tx, kit.tlef), parse_lump(lump), parse_wire(rx, kit.tlef),
                kit.full_name(receiver), pin, slew)


def row_of(kit, link, name="", state=0):
    return link_row(link, kit, LIBRARY, CORNER, NETLISTS, state=state, name=name)


def figures(value, **changes):
    found = {figure: value for figure in FIGURES}
    found.update(changes)
    return found


# Deck text

def test_batch_deck_gives_each_link_its_own_instance(kit):
    print("batch: two buf_8 links in one deck, each with its own source, driver, wires, receiver and measures")
    short = row_of(kit, make_link(kit, "met2:200u", "20f", "met2:200u"), "short")
    long = row_of(kit, make_link(kit, "met2:2000u", "50f", "met2:200u", receiver="clkinv_4"), "long")
    deck = batch_deck([short, long], kit, CORNER)
    lines = deck.splitlines()
    assert lines[0] == "* eclink link deck: sky130_fd_sc_hd__buf_8 A:X, state none, 2 links"

    # Check the instances of each link
    for tag, receiver in (("_1", "vdd vdd 0 0 vdd vdd rcv_y_1 sky130_fd_sc_hd__nand3_2"),
                          ("_2", "0 0 vdd vdd rcv_y_2 sky130_fd_sc_hd__clkinv_4")):
        assert f"xdrv{tag} in{tag} 0 0 vdd vdd drv{tag} sky130_fd_sc_hd__buf_8" in lines
        assert f"xrcv{tag} rcv{tag} {receiver}" in lines
        assert sum(line.startswith(f"bin{tag} in{tag} 0 v=v(sel) < 0.5 ? pwl(time, 0, 0, ") for line in lines) == 1
        resistors = [line for line in lines if line[:1] == "r" and line.split()[0].endswith(tag)]
        assert len(resistors) == 40
    assert sum(line.startswith(".include") for line in lines) == 3

    # Check two transients, each to the later stop of its half, and each link's measures at its own times
    trans = [line for line in lines if line.startswith("tran ")]
    assert trans == [f"tran 0.01n {max(short.plan.first_stop, long.plan.first_stop):.9g}n 0 0.005n",
                     f"tran 0.01n {max(short.plan.second_stop, long.plan.second_stop):.9g}n 0 0.005n"]
    switch = lines.index("alter vsel 1")
    for tag, row in (("_1", short), ("_2", long)):
        fall = next(number for number, line in enumerate(lines) if line.startswith(f"meas tran delay_fall{tag} "))
        assert f"trig v(in{tag})" in lines[fall] and f"targ v(rcv{tag})" in lines[fall]
        assert f"td={row.plan.first:.9g}n" in lines[fall] and fall > switch
        first = next(line for line in lines if line.startswith(f"meas tran level_first{tag} "))
        assert first.endswith(f"at={row.plan.first_stop - 0.01:.9g}n")
        settle = next(line for line in lines if line.startswith(f"meas tran level_second{tag} "))
        assert settle.endswith(f"at={row.plan.second_stop - 0.01:.9g}n")
    assert short.plan.stop != long.plan.stop


def test_deck_of_one_link_keeps_plain_names(kit):
    print("batch: a deck of one link names its nodes and measures without an ending")
    deck, plan, _ = link_deck(make_link(kit, "met2:400u", "50f", "met2:100u"), kit, LIBRARY, CORNER, NETLISTS)
    assert row_tags(1) == [""] and row_tags(3) == ["_1", "_2", "_3"]
    assert "xdrv in 0 0 vdd vdd drv sky130_fd_sc_hd__buf_8" in deck
    assert "meas tran delay_rise trig v(in)" in deck
    assert "_1" not in deck
    assert f"tran 0.01n {plan.first_stop:.9g}n 0 0.005n" in deck
    assert f"tran 0.01n {plan.second_stop:.9g}n 0 0.005n" in deck


def test_source_holds_its_last_level_past_the_end(kit):
    print("batch: every input source ends flat after the run, for a straight ramp and for traced edges")
    link = make_link(kit, "met3:200u", "20f", "met3:0u", driver="clkinv_4", arc="A:Y", receiver="clkinv_4")
    inputs = {"rise": Waveform("rise", (0.0, 0.05, 0.17), (0.0, 0.3, 1.0)),
              "fall": Waveform("fall", (0.0, 0.04, 0.15), (0.0, 0.6, 1.0))}
    head = "bin in 0 v=v(sel) < 0.5 ? "
    for given in (None, inputs):
        deck, plan, _ = link_deck(link, kit, LIBRARY, CORNER, NETLISTS, inputs=given)
        source = next(line for line in deck.splitlines() if line.startswith(head))
        rise, fall = source[len(head):].split(" : ")
        for text, stop, level in ((rise, plan.first_stop, 1.8), (fall, plan.second_stop, 0.0)):
            values = [float(word) for word in text[len("pwl(time, "):-1].split(", ")]
            times, levels = values[0::2], values[1::2]
            print(f"batch: last points {list(zip(times[-2:], levels[-2:]))}, stop {stop:g} ns")
            assert times[-1] > stop * 1e-9 and levels[-1] == levels[-2] == level
            assert levels[0] == 1.8 - level
            assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_batch_deck_refuses_other_drivers_and_nothing(kit):
    print("batch: links of two driver arcs or two states, and no link, must fail")
    buf = row_of(kit, make_link(kit, "met2:200u", "20f", "met2:200u"))
    inverter = row_of(kit, make_link(kit, "met2:200u", "20f", "met2:200u", driver="clkinv_4", arc="A:Y"))
    with pytest.raises(LinkError, match="share a driver arc and state"):
        batch_deck([buf, inverter], kit, CORNER)
    mux = make_link(kit, "met2:200u", "20f", "met2:200u", driver="mux2_4", arc="A0:X")
    with pytest.raises(LinkError, match="share a driver arc and state"):
        batch_deck([row_of(kit, mux, state=0), row_of(kit, mux, state=1)], kit, CORNER)
    with pytest.raises(LinkError, match="at least one link"):
        batch_deck([], kit, CORNER)


# Decks of many links

def test_batches_one_deck_an_arc_and_state(kit, tmp_path):
    print("batch: three buf_8 links, one clkinv_4 link and two mux2_4 links of two states make four decks")
    links = [
        make_link(kit, "met2:200u", "20f", "met2:200u"),
        make_link(kit, "met2:200u", "10f", "met2:0u", driver="clkinv_4", arc="A:Y"),
        make_link(kit, "met2:400u", "20f", "met2:200u"),
        make_link(kit, "met2:300u", "20f", "met2:200u", driver="mux2_4", arc="A0:X"),
        make_link(kit, "met2:900u", "20f", "met2:200u"),
        make_link(kit, "met2:600u", "20f", "met2:200u", driver="mux2_4", arc="A0:X"),
    ]
    batches = LinkBatches(links, kit, LIBRARY, CORNER, tmp_path, NETLISTS)
    shown = [(batch.setup.short, batch.state, batch.indices) for batch in batches.batches]
    print(f"batch: {shown}")
    assert shown == [("buf_8", 0, (0, 2, 4)), ("mux2_4", 0, (3, 5)), ("mux2_4", 1, (3, 5)), ("clkinv_4", 0, (1,))]
    assert len({batch.folder for batch in batches.batches}) == 4


def fake_batches(kit, tmp_path, monkeypatch, delays):
    """Batches of two mux2_4 links whose runs give delays[state][link] for both edges and slews."""
    def run_rows(rows, kit, corner, run_dir):
        state = rows[0].driver.states.index(rows[0].driver.state)
        return [figures(value) for value in delays[state]]

    monkeypatch.setattr(link_deck_module, "run_rows", run_rows)
    links = [make_link(kit, f"met2:{length}u", "20f", "met2:200u", driver="mux2_4", arc="A0:X") for length in (300, 600)]
    return LinkBatches(links, kit, LIBRARY, CORNER, tmp_path, NETLISTS, names=["first", "second"])


@pytest.mark.parametrize("delays, slowest", [
    ([[1e-10, 2e-10], [1.5e-10, 1e-10]], [1, 0]),
    ([[1.5e-10, 1e-10], [1e-10, 2e-10]], [0, 1]),
], ids=["second state slower first", "first state slower first"])
def test_batches_take_each_links_slowest_state(kit, tmp_path, monkeypatch, delays, slowest):
    print(f"batch: state delays {delays} give the slowest states {slowest}")
    batches = fake_batches(kit, tmp_path, monkeypatch, delays)
    for batch in batches.batches:
        batches.run(batch)
    states = [name for name, _ in batches.state_runs(0)]
    for index, result in enumerate(batches.results()):
        assert result["rise"] == delays[slowest[index]][index]
        assert result["state_rise"] == states[slowest[index]]
    assert len(batches.seconds) == 2


def test_batches_missing_state_fails(kit, tmp_path, monkeypatch):
    print("batch: results before the second state's deck has run must fail")
    batches = fake_batches(kit, tmp_path, monkeypatch, [[1e-10, 1e-10], [1e-10, 1e-10]])
    batches.run(batches.batches[0])
    with pytest.raises(LinkError, match="first: no deck ran for driver state 2 of 2"):
        batches.results()


def test_batches_refuse_wrong_names_and_drivers(kit, tmp_path):
    print("batch: a name count that does not match and an unknown driver arc must fail")
    link = make_link(kit, "met2:200u", "20f", "met2:200u")
    with pytest.raises(LinkError, match="2 names for 1 links"):
        LinkBatches([link], kit, LIBRARY, CORNER, tmp_path, NETLISTS, names=["one", "two"])
    with pytest.raises(LinkError, match="driver sky130_fd_sc_hd__buf_8 A:Y"):
        LinkBatches([make_link(kit, "met2:200u", "20f", "met2:200u", arc="A:Y")], kit, LIBRARY, CORNER, tmp_path,
                    NETLISTS)


def test_points_refuse_decks_of_other_links(kit, tmp_path):
    print("batch: decks set up for other links than the points must fail")
    points = [Point("unseen", "one", make_link(kit, "met2:200u", "20f", "met2:200u"))]
    decks = SimpleNamespace(links=[make_link(kit, "met2:300u", "20f", "met2:200u")])
    with pytest.raises(PointsError, match="other links"):
        evaluate_points(points, LIBRARY, kit, None, tmp_path, deck=decks)



def test_points_time_openSTA_at_the_deck_states(kit, tmp_path):
    print("batch: OpenSTA of a point is asked for at the driver state of each edge that its deck reports")
    link = make_link(kit, "met2:400u", "10f", "met2:100u", driver="mux2_4", arc="S:X", receiver="mux2_4", pin="S")
    decks = SimpleNamespace(links=[link], batches=[], run=None, results=lambda: [
        {"rise": 344e-12, "fall": 422e-12, "state_rise": "A0&!A1", "state_fall": "!A0&A1"}])
    asked = []

    def anchor(link, run_dir, states):
        asked.append(states)
        return {"default": {"rise": 346e-12, "fall": 418e-12}, "dmp_ceff_two_pole": None}

    rows = evaluate_points(
        [Point("unseen", "mux", link)], LIBRARY, kit, None, tmp_path, deck=decks,
        equation=lambda link, library, edge: SimpleNamespace(total=300e-12, rdr_kohm=1.0),
        csm=lambda link, library, cache, edge: 340e-12, anchor=anchor,
    )
    assert asked == [{"rise": "A0&!A1", "fall": "!A0&A1"}]
    assert [(row.edge, row.deck_state, row.sta) for row in rows] == [
        ("rise", "A0&!A1", 346e-12), ("fall", "!A0&A1", 418e-12)]


# Batched against single-link figures

def test_check_batch_limit():
    print(f"batch: differences just inside and just past {bounds.LINK_BATCH_PS:g} ps")
    single = [("none", figures(1e-10))]
    inside = [("none", figures(1e-10, slew_fall=1e-10 + 0.999 * LIMIT_S))]
    gap, state, figure = check_batch(inside, single)
    assert figure == "slew_fall" and gap == pytest.approx(0.999 * LIMIT_S)
    for figure in FIGURES:
        past = [("none", figures(1e-10, **{figure: 1e-10 - 1.001 * LIMIT_S}))]
        with pytest.raises(LinkError, match=f"batched {figure} differs"):
            check_batch(past, single)


@pytest.mark.parametrize("order", [1, -1], ids=["larger second", "larger first"])
def test_check_batch_takes_the_largest(order):
    print("batch: the largest difference over states and figures, in both orders")
    single = [("A", figures(1e-10)), ("B", figures(1e-10))]
    batched = [("A", figures(1e-10, rise=1e-10 + 0.002e-12)), ("B", figures(1e-10, fall=1e-10 - 0.005e-12))][::order]
    gap, state, figure = check_batch(batched, single[::order])
    assert (state, figure) == ("B", "fall") and gap == pytest.approx(0.005e-12)


@pytest.mark.parametrize("batched, single, message", [
    ([], [], "batched states"),
    ([("A", figures(1e-10))], [("B", figures(1e-10))], "batched states"),
    ([("A", figures(1e-10))], [("A", figures(1e-10)), ("B", figures(1e-10))], "batched states"),
    ([("A", figures(math.nan))], [("A", figures(1e-10))], "rise is nan"),
    ([("A", figures(1e-10))], [("A", {"rise": 1e-10})], "fall is"),
], ids=["empty", "other state", "fewer states", "not a number", "missing figure"])
def test_check_batch_garbled_fails(batched, single, message):
    print(f"batch: garbled figures must fail ({message})")
    with pytest.raises(LinkError, match=message):
        check_batch(batched, single)


def test_logged_figures(tmp_path):
    print("batch: figures from a deck log, and a missing or garbled log")
    with pytest.raises(LinkError, match="does not exist"):
        logged_figures(tmp_path)

    # Copy each case in as the deck's log, whose name the ignore list of the tree keeps out
    (tmp_path / "link.log").write_text((CASES / "complete_log.txt").read_text())
    found = logged_figures(tmp_path)
    assert found == {"rise": 1.904935e-10, "fall": 1.929251e-10, "slew_rise": 1.528471e-10, "slew_fall": 8.031474e-11}
    (tmp_path / "link.log").write_text((CASES / "garbled_log.txt").read_text())
    with pytest.raises(LinkError, match="has no delay_fall, slew_fall"):
        logged_figures(tmp_path)


def test_run_groups_cut_at_twice_the_shortest():
    print("batch: links grouped by run length, a group ending within twice its shortest run")
    stops = {0: 3.0, 1: 6.0, 2: 6.0 * 1.0001, 3: 25.0, 4: 13.0}
    assert run_groups(stops) == [[0, 1], [2], [3, 4]]

    # Order of the links does not change the groups
    reordered = dict(reversed(list(stops.items())))
    assert run_groups(reordered) == [[0, 1], [2], [3, 4]]
    assert run_groups({5: 4.0}) == [[5]]


@pytest.mark.parametrize("stops", [{0: 0.0}, {0: float("nan")}, {0: -1.0, 1: 2.0}])
def test_run_groups_refuse_a_garbled_length(stops):
    print(f"batch: run lengths {stops} must fail")
    with pytest.raises(LinkError, match="not positive"):
        run_groups(stops)
