# Link deck

from pathlib import Path

import pytest

from eclink.char.jobs import SETTLE_SHARE
from eclink.errors import EclinkError, SpiceError
from eclink.kit import Corner, Kit
from eclink.liberty import parse_file, table_from_group
from eclink.link.deck import (HALF_STEP_LIMIT, MAX_STEP_NS, MEASURES, SETTLE_CONSTANTS, SETTLE_FLOOR_NS,
                              check_levels, link_deck, receiver_setup, run_link_deck, run_plan)
from eclink.link.model import Link, LinkError, parse_lump, parse_wire
from eclink.spice import parse_measures

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "link"
CORNER = Corner.parse("tt_025C_1v80")
VDD = CORNER.vdd
SLEW = 0.1

# Deck against the library table with no wire
TABLE_LIMIT = 0.05


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def make_link(kit, tx, lump, rx, receiver="nand3_2", pin="A", driver="buf_8", arc="A:X", slew=SLEW):
    return Link(driver, arc, parse_wire(tx, kit.tlef), parse_lump(lump), parse_wire(rx, kit.tlef), receiver, pin, slew)


def run(link, kit, run_dir, library=LIBRARY):
    return run_link_deck(link, kit, library, CORNER, run_dir, netlist_dir=NETLISTS)


def cell_group(library, name):
    return next(cell for cell in library.groups("cell") if cell.name == f"sky130_fd_sc_hd__{name}")


def levels_of(run_dir):
    measures = parse_measures((Path(run_dir) / "link.log").read_text())
    return {name: measures[name] for name in MEASURES if name.startswith("level")}


# Simulated links

def test_example_link(kit, tmp_path):
    link = make_link(kit, "met2:400u", "50f", "met2:100u")
    print("link deck: buf_8 A:X, met2:400u, 50f, met2:100u into nand3_2 A at 0.1 ns")
    result = run(link, kit, tmp_path)
    print(f"link deck: rise {result['rise'] * 1e9:.4f} ns, fall {result['fall'] * 1e9:.4f} ns, "
          f"slew rise {result['slew_rise'] * 1e9:.4f} ns, slew fall {result['slew_fall'] * 1e9:.4f} ns")
    for edge in ("rise", "fall"):
        assert 0.1e-9 < result[edge] < 1e-9
        assert result[f"slew_{edge}"] > 0

    # Check the settled levels in the log as well
    levels = levels_of(tmp_path)
    assert abs(levels["level_start"]) <= SETTLE_SHARE * VDD
    assert abs(levels["level_first"] - VDD) <= SETTLE_SHARE * VDD
    assert abs(levels["level_second"]) <= SETTLE_SHARE * VDD


def test_lumped_link_matches_library(kit, library, tmp_path):
    link = make_link(kit, "met2:0u", "50f", "met2:0u")
    pin_pf = float(cell_group(library, "nand3_2").group("pin", "A").attr("capacitance"))
    load_pf = 0.05 + pin_pf
    timing = cell_group(library, "buf_8").group("pin", "X").groups("timing")[0]
    table = {edge: table_from_group(timing.group(f"cell_{edge}"), library).lookup(SLEW, load_pf) for edge in ("rise", "fall")}
    print(f"link deck: no wire, 50f, against buf_8 at {load_pf:.6f} pF")
    result = run(link, kit, tmp_path)
    for edge in ("rise", "fall"):
        deck_ns = result[edge] * 1e9
        print(f"link deck: {edge} {deck_ns:.5f} ns, table {table[edge]:.5f} ns, {100 * (deck_ns / table[edge] - 1):+.2f}%")
        assert deck_ns == pytest.approx(table[edge], rel=TABLE_LIMIT)

    # Rise and fall differ by more than the limit, so a swapped edge fails
    assert result["rise"] * 1e9 != pytest.approx(table["fall"], rel=TABLE_LIMIT)
    assert result["fall"] * 1e9 != pytest.approx(table["rise"], rel=TABLE_LIMIT)


def test_endless_measure_fails(kit, tmp_path):
    # Write 1 F with a suffix, because a bare lump is refused and a bare F would read as femto
    link = make_link(kit, "met2:400u", "1e15f", "met2:100u")
    print("link deck: a 1 F lump, whose measures cannot end")
    with pytest.raises(SpiceError, match=str(tmp_path)):
        run(link, kit, tmp_path)


# Refused links

def test_output_as_receiver_pin_fails(kit, tmp_path):
    print("link deck: nand3_2 Y as the receiver pin")
    with pytest.raises(LinkError, match="not an input"):
        run(make_link(kit, "met2:400u", "50f", "met2:100u", pin="Y"), kit, tmp_path)
    assert not (tmp_path / "link.sp").exists()


def test_unknown_cell_fails(kit, tmp_path):
    print("link deck: unknown receiver and driver cells")
    with pytest.raises(LinkError, match="nocell"):
        run(make_link(kit, "met2:400u", "50f", "met2:100u", receiver="nocell"), kit, tmp_path)
    with pytest.raises(LinkError, match="nocell"):
        run(make_link(kit, "met2:400u", "50f", "met2:100u", driver="nocell"), kit, tmp_path)


def test_missing_and_garbled_inputs_fail(kit, tmp_path):
    link = make_link(kit, "met2:400u", "50f", "met2:100u")
    print("link deck: missing netlists, missing and garbled library, garbled arc and wire")
    with pytest.raises(EclinkError, match="no extracted netlist"):
        run_link_deck(link, kit, LIBRARY, CORNER, tmp_path / "run", netlist_dir=tmp_path)
    with pytest.raises(EclinkError, match="does not exist"):
        run(link, kit, tmp_path / "run", library=tmp_path / "missing.lib")
    with pytest.raises(EclinkError, match="garbled.lib"):
        run(link, kit, tmp_path / "run", library=CASES / "garbled.lib")
    with pytest.raises(EclinkError, match="RELATED:PIN"):
        run(make_link(kit, "met2:400u", "50f", "met2:100u", arc="A-X"), kit, tmp_path / "run")
    with pytest.raises(EclinkError):
        parse_wire("met2:400q", kit.tlef)


def test_corner_must_match_library(kit, tmp_path):
    print("link deck: ff corner against the tt library")
    link = make_link(kit, "met2:400u", "50f", "met2:100u")
    with pytest.raises(LinkError, match="tt_025C_1v80"):
        link_deck(link, kit, LIBRARY, Corner.parse("ff_025C_1v80"), NETLISTS)


def test_slew_limits(kit):
    print("link deck: slews at and past the ends of the buf_8 table")
    link_deck(make_link(kit, "met2:400u", "50f", "met2:100u", slew=5.0), kit, LIBRARY, CORNER, NETLISTS)
    with pytest.raises(LinkError, match="slew"):
        link_deck(make_link(kit, "met2:400u", "50f", "met2:100u", slew=5.001), kit, LIBRARY, CORNER, NETLISTS)
    with pytest.raises(LinkError, match="not positive"):
        link_deck(make_link(kit, "met2:400u", "50f", "met2:100u", slew=0.0), kit, LIBRARY, CORNER, NETLISTS)


# Deck text and plan

def test_inverting_driver_edges(kit):
    print("link deck: clkinv_4 A:Y, the receiver pin rises on the falling input")
    link = make_link(kit, "met2:400u", "50f", "met2:100u", driver="clkinv_4", arc="A:Y")
    deck, plan, targets = link_deck(link, kit, LIBRARY, CORNER, NETLISTS)
    first = f"td={plan.first:.9g}n"
    lines = deck.splitlines()
    rise = next(line for line in lines if line.startswith("meas tran delay_rise"))
    fall = next(line for line in lines if line.startswith("meas tran delay_fall"))
    assert "trig v(in) val=0.9 fall=1" in rise and first in rise and "targ v(rcv) val=0.9 rise=1" in rise
    assert "trig v(in) val=0.9 rise=1" in fall and first in fall and "targ v(rcv) val=0.9 fall=1" in fall
    assert targets == {"level_start": VDD, "level_first": 0.0, "level_turn": 0.0, "level_second": VDD}

    # Measure the input fall, which raises the pin, after the second transient from the operating point
    transients = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    switch = lines.index("alter vsel 1")
    assert len(transients) == 2 and transients[0] < lines.index(fall) < switch < transients[1] < lines.index(rise)
    assert lines[transients[0]].split()[2] == f"{plan.first_stop:.9g}n"
    assert lines[transients[1]].split()[2] == f"{plan.second_stop:.9g}n"
    assert "xdrv in 0 0 vdd vdd drv sky130_fd_sc_hd__clkinv_4" in deck
    assert "xrcv rcv vdd vdd 0 0 vdd vdd rcv_y sky130_fd_sc_hd__nand3_2" in deck


def test_deck_network(kit):
    print("link deck: 20 pi segments a wire, the lump on j, no pin capacitance")
    link = make_link(kit, "met3:1000u", "100f", "met2:500u")
    deck, _, _ = link_deck(link, kit, LIBRARY, CORNER, NETLISTS)
    lines = deck.splitlines()
    resistors = [line.split() for line in lines if line[:1] == "r" and line.split()[0][1:].isdigit()]
    capacitors = [line.split() for line in lines if line[:1] == "c" and line.split()[0][1:].isdigit()]
    assert len(resistors) == 40 and len(capacitors) == 41
    assert sum(float(words[3]) for words in resistors) == pytest.approx(link.wire_resistance, rel=1e-8)
    assert sum(float(words[3]) for words in capacitors) == pytest.approx(link.total_capacitance, rel=1e-8)
    junction = next(float(words[3]) for words in capacitors if words[1] == "j")
    assert junction == pytest.approx(100e-15 + link.tx.capacitance / 40 + link.rx.capacitance / 40, rel=1e-8)


def test_receiver_side_states(kit, library):
    print("link deck: receiver side inputs at their first sensitising state")
    assert receiver_setup(library, kit, "nand3_2", "A", NETLISTS).state.values == {"B": True, "C": True}
    assert receiver_setup(library, kit, "mux2_4", "S", NETLISTS).state.values == {"A0": False, "A1": True}
    assert receiver_setup(library, kit, "a22oi_1", "B1", NETLISTS).state.values == {"A1": False, "A2": False, "B2": True}
    assert receiver_setup(library, kit, "ebufn_2", "TE_B", NETLISTS).state.values == {"A": False}


def test_run_plan_limit():
    limit = HALF_STEP_LIMIT * MAX_STEP_NS
    print(f"link deck: halves of the run cut at {limit:g} ns")
    below = (limit - 0.001 - SETTLE_FLOOR_NS) / SETTLE_CONSTANTS
    above = (limit + 0.001 - SETTLE_FLOOR_NS) / SETTLE_CONSTANTS
    plan = run_plan([0.0, 0.0], [below, below])
    assert not plan.capped and plan.second - plan.first == pytest.approx(limit - 0.001)
    for constants in ([above, below], [below, above]):
        plan = run_plan([0.0, 0.0], constants)
        halves = [plan.second - plan.first, plan.stop - plan.second]
        print(f"link deck: constants {constants[0]:.6f}, {constants[1]:.6f} ns give halves {halves[0]:.4f}, {halves[1]:.4f} ns")
        assert plan.capped
        assert max(halves) == pytest.approx(limit)
        assert min(halves) == pytest.approx(limit - 0.001)


def test_level_check_limits(tmp_path):
    print(f"link deck: levels just inside and just past {SETTLE_SHARE:.0%} of the swing")
    good = {"delay_rise": 1e-10, "delay_fall": 1e-10, "slew_rise": 1e-10, "slew_fall": 1e-10}
    targets = {"level_start": 0.0, "level_first": VDD, "level_second": 0.0}
    inside = 0.999 * SETTLE_SHARE * VDD
    past = 1.001 * SETTLE_SHARE * VDD
    check_levels({**good, "level_start": inside, "level_first": VDD - inside, "level_second": inside}, targets, VDD, tmp_path)
    for name in targets:
        levels = {"level_start": 0.0, "level_first": VDD, "level_second": 0.0}
        levels[name] += past if targets[name] == 0.0 else -past
        with pytest.raises(LinkError, match=name):
            check_levels({**good, **levels}, targets, VDD, tmp_path)
    with pytest.raises(LinkError, match="delay_fall"):
        check_levels({**good, "delay_fall": 0.0, "level_start": 0.0, "level_first": VDD, "level_second": 0.0},
                     targets, VDD, tmp_path)


def test_second_edge_does_not_depend_on_the_first_half(kit, tmp_path, monkeypatch):
    print("link deck: a first half twice as long leaves the second edge's figures as they were")
    from eclink.link import deck as deck_module

    link = make_link(kit, "met2:400u", "50f", "met2:100u", driver="clkinv_4", arc="A:Y")
    plain = run(link, kit, tmp_path / "plain")
    plan = deck_module.run_plan

    def longer(ramps, constants):
        found = plan(ramps, constants)
        return deck_module.RunPlan(found.first, found.first + 2 * (found.second - found.first),
                                   found.stop + (found.second - found.first), found.capped)

    monkeypatch.setattr(deck_module, "run_plan", longer)
    waited = run(link, kit, tmp_path / "waited")
    print(f"link deck: rise {plain['rise'] * 1e12:.4f} ps and {waited['rise'] * 1e12:.4f} ps, "
          f"fall {plain['fall'] * 1e12:.4f} ps and {waited['fall'] * 1e12:.4f} ps")

    # The input falls second and raises the inverter's output: its delay and slew stay
    assert waited["rise"] == plain["rise"] and waited["slew_rise"] == plain["slew_rise"]
