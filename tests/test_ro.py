# Ring oscillator rules

import re
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink import bounds
from eclink.char.jobs import format_number
from eclink.cli import main
from eclink.kit import Kit
from eclink.liberty import Table, parse_file
from eclink.link.csm import arc_setup, library_thresholds
from eclink.link.deck import MAX_STEP_NS
from eclink.ro.measured import matching_rows, read_measured
from eclink.ro.predict import (SLEW_ITERATIONS, SLEW_TOLERANCE, RingError, parse_ring_link, parse_stages,
                               ring_period, settled_slews, stage_cell)
from eclink.ro.ring import (MEAN_PERIODS, MEASURED_PERIODS, PERIOD_AGREEMENT, RUN_PERIODS, STEP_LIMIT, RingRow,
                            RingRun, mean_period, ring_deck, ring_misses, run_ring)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CASES = ROOT / "tests" / "cases" / "ro"
LINK = "tx=met3:200u,lump=20f"

# Synthetic transition tables, linear in slew and load: value = offset + gain * slew + 1.0 * load
SLEWS = [0.001, 0.01, 0.1, 1.0, 10.0, 1000.0]
LOADS = [0.001, 0.01, 0.1, 1.0]


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def linear_table(offset, gain):
    return Table(SLEWS, LOADS, [[offset + gain * slew + load for load in LOADS] for slew in SLEWS])


# Period

def test_period_by_hand():
    print("ro: 21 stages at 110 ps rise and 105 ps fall give 21 x 215 ps = 4.515 ns")
    assert ring_period(21, 110e-12, 105e-12) == pytest.approx(4.515e-9, rel=1e-12)
    assert ring_period(41, 110e-12, 105e-12) == pytest.approx(41 * 215e-12, rel=1e-12)
    with pytest.raises(RingError, match="positive"):
        ring_period(21, 110e-12, 0.0)


# Slew fixed point

def test_fixed_point_converges():
    tables = {"rise": linear_table(0.02, 0.2), "fall": linear_table(0.01, 0.1)}
    loads = {"rise": 0.05, "fall": 0.04}

    # Solve rise = 0.07 + 0.2 fall and fall = 0.05 + 0.1 rise
    rise = (0.07 + 0.2 * 0.05) / (1 - 0.2 * 0.1)
    fall = 0.05 + 0.1 * rise
    slews = settled_slews(tables, loads)
    print(f"ro: fixed point rise {slews.rise:.6f} ns, fall {slews.fall:.6f} ns after {slews.iterations} iterations, "
          f"by hand {rise:.6f} and {fall:.6f} ns")
    assert slews.rise == pytest.approx(rise, rel=2 * SLEW_TOLERANCE)
    assert slews.fall == pytest.approx(fall, rel=2 * SLEW_TOLERANCE)
    assert slews.iterations <= SLEW_ITERATIONS

    # Swapped tables settle elsewhere, so a swapped edge is seen
    swapped = settled_slews({"rise": tables["fall"], "fall": tables["rise"]}, loads)
    assert swapped.rise != pytest.approx(rise, rel=0.05)


def test_expanding_map_fails_and_names_the_count():
    tables = {"rise": linear_table(0.0, 2.0), "fall": linear_table(0.0, 2.0)}
    loads = {"rise": 0.001, "fall": 0.001}
    print(f"ro: slews that double at every step, which cannot settle within {SLEW_ITERATIONS} iterations")
    with pytest.raises(RingError, match=f"within {SLEW_ITERATIONS} iterations"):
        settled_slews(tables, loads)


def test_iteration_count_just_past_the_limit():
    tables = {"rise": linear_table(0.02, 0.5), "fall": linear_table(0.01, 0.5)}
    loads = {"rise": 0.05, "fall": 0.04}
    needed = settled_slews(tables, loads, limit=50).iterations
    print(f"ro: a slow map settles in {needed} iterations, and a limit of {needed - 1} must refuse it")
    assert needed > 3
    assert settled_slews(tables, loads, limit=needed).iterations == needed
    with pytest.raises(RingError, match=f"within {needed - 1} iterations"):
        settled_slews(tables, loads, limit=needed - 1)


def test_slew_leaving_the_table_fails():
    tables = {"rise": linear_table(0.0, 2.0), "fall": linear_table(0.0, 2.0)}
    print("ro: a start slew beyond the table's slew index")
    with pytest.raises(RingError, match="iteration 1 of at most"):
        settled_slews(tables, {"rise": 0.001, "fall": 0.001}, start_ns=2000.0)
    with pytest.raises(RingError, match="not positive"):
        settled_slews(tables, {"rise": 0.001, "fall": 0.001}, start_ns=0.0)


# Ring deck

def test_ring_deck_places_every_stage(kit):
    setup = arc_setup(LIBRARY, kit, "clkinv_4", "A:Y", CASES)
    link = parse_ring_link(LINK, kit.tlef)
    deck, stop_ns = ring_deck(setup, link, 7, 1e-9, kit)
    lines = deck.splitlines()
    print(f"ro: 7-stage deck of {len(lines)} lines, {stop_ns:g} ns")
    assert lines[0].startswith("* eclink ring deck")
    assert stop_ns == pytest.approx(RUN_PERIODS * 1.0)
    assert len([line for line in lines if line.startswith("xs")]) == 7
    assert len([line for line in lines if line.startswith("xl")]) == 7
    assert len([line for line in lines if re.match(r"r\d+ ", line)]) == 20
    assert "xl6 d6 n0 ring_link" in lines
    levels = [line for line in lines if line.startswith(".ic")]
    assert levels == [f".ic v(n{index})={'1.8' if index % 2 == 0 else '0'}" for index in range(7)]
    assert len([line for line in lines if line.startswith("meas tran cross")]) == MEASURED_PERIODS + 1
    assert all("v(n0)" in line for line in lines if line.startswith("meas tran cross"))
    assert "save v(n0)" in lines


def test_ring_run_length_just_past_the_limit(kit):
    setup = arc_setup(LIBRARY, kit, "clkinv_4", "A:Y", CASES)
    link = parse_ring_link(LINK, kit.tlef)
    longest = STEP_LIMIT * MAX_STEP_NS * 1e-9 / RUN_PERIODS
    print(f"ro: a predicted period of {longest * 1e9:g} ns fills the {STEP_LIMIT} step limit")
    ring_deck(setup, link, 21, longest * (1 - 1e-6), kit)
    with pytest.raises(RingError, match=f"more than {STEP_LIMIT} time steps"):
        ring_deck(setup, link, 21, longest * (1 + 1e-6), kit)


def test_run_holds_the_last_crossing_of_a_ring_at_the_bound():
    slowest = 1 / (1 - bounds.RING.percent / 100)
    last = (MEASURED_PERIODS + 0.5) * slowest
    print(f"ro: a ring {slowest:.4f} times slower than predicted crosses for the last measured time at "
          f"{last:.3f} predicted periods, in a run of {RUN_PERIODS}")
    assert last <= RUN_PERIODS - 0.5
    assert last > RUN_PERIODS - 1


def test_spare_periods_of_a_run():
    run = RingRun(21, 1e-9, (), 1.0, "a", last_crossing=5.6e-9, stop=RUN_PERIODS * 1e-9)
    print(f"ro: last crossing at 5.6 of {RUN_PERIODS} predicted periods leaves {run.spare_periods:.3f}")
    assert run.spare_periods == pytest.approx(RUN_PERIODS - 5.6)
    for missing in (RingRun(21, 1e-9, (), 1.0, "b"), RingRun(21, 1e-9, (), 1.0, "c", last_crossing=8.6e-9),
                    RingRun(21, 1e-9, (), 1.0, "d", last_crossing=8.6e-9, stop=0.0)):
        with pytest.raises(RingError, match=f"ring run {missing.run_dir} holds no run length or last crossing"):
            missing.spare_periods


def test_dead_ring_fails_and_names_the_run(kit, tmp_path):
    setup = arc_setup(LIBRARY, kit, "clkinv_4", "A:Y", CASES)
    link = parse_ring_link(LINK, kit.tlef)
    run_dir = tmp_path / "dead"
    print("ro: a 5-stage ring of a resistor stand-in for clkinv_4, which cannot switch")
    with pytest.raises(RingError, match=f"ring deck {re.escape(str(run_dir))} does not oscillate"):
        run_ring(setup, link, 5, 1e-9, kit, run_dir)
    assert (run_dir / "ring.log").is_file()


def test_period_agreement_just_past_the_limit():
    base = 5e-9
    print(f"ro: last two periods {PERIOD_AGREEMENT:.0%} apart pass, a little more fails, longer or shorter last")
    steady = [index * base for index in range(1, 10)]
    period, periods = mean_period(steady, "steady")
    assert period == pytest.approx(base)
    assert len(periods) == 8

    for factor in (1 + 0.99 * PERIOD_AGREEMENT, 1 - 0.99 * PERIOD_AGREEMENT):
        crossings = steady[:-1] + [steady[-2] + base * factor]
        mean, _ = mean_period(crossings, "near")
        assert mean == pytest.approx(base * (MEAN_PERIODS - 1 + factor) / MEAN_PERIODS)
    for factor in (1 + 1.01 * PERIOD_AGREEMENT, 1 - 1.01 * PERIOD_AGREEMENT):
        crossings = steady[:-1] + [steady[-2] + base * factor]
        with pytest.raises(RingError, match="ring deck past has not settled"):
            mean_period(crossings, "past")

    with pytest.raises(RingError, match="do not increase"):
        mean_period(steady[:-1] + [steady[-2]], "flat")
    with pytest.raises(RingError, match="fewer than"):
        mean_period(steady[:MEAN_PERIODS], "short")


def test_ring_bound_rows_in_both_orders():
    print(f"ro: {bounds.RING.percent:g}% ring bound, just inside and just past, above and below")
    rows = [
        RingRow(21, 5.49, 5.0, 1.0, "a"), RingRow(21, 4.51, 5.0, 1.0, "b"),
        RingRow(41, 11.01, 10.0, 1.0, "c"), RingRow(41, 8.99, 10.0, 1.0, "d"),
    ]
    assert [row.run_dir for row in ring_misses(rows)] == ["c", "d"]
    assert rows[0].error == pytest.approx(0.098)


# Measured frequencies

def test_measured_file(kit):
    path = CASES / "frequencies.csv"
    rows = read_measured(path)
    print(f"ro: {len(rows)} rows in {path.name}")
    assert [(row.stages, row.frequency_hz, row.line) for row in rows] == [
        (21, 1.953e8, 3), (41, 1.0005e8, 4), (21, 1.62e8, 5),
    ]
    link = parse_ring_link(LINK, kit.tlef)
    found = matching_rows(rows, path, [21, 41], link, kit.tlef)
    assert {count: row.line for count, row in found.items()} == {21: 3, 41: 4}
    assert matching_rows(rows, path, [41], link, kit.tlef)[41].frequency_hz == 1.0005e8


@pytest.mark.parametrize("name, line, message", [
    ("garbled_header.csv", 2, "header"),
    ("garbled_frequency.csv", 4, "frequency"),
    ("missing_field.csv", 4, "expected 3 fields"),
])
def test_garbled_measured_file_names_the_line(name, line, message):
    path = CASES / name
    print(f"ro: {name} must fail at line {line}")
    with pytest.raises(RingError, match=f"{re.escape(str(path))}:{line}: .*{message}"):
        read_measured(path)


def test_garbled_link_in_measured_file_names_the_line(kit):
    path = CASES / "garbled_link.csv"
    rows = read_measured(path)
    print("ro: a measured row whose link has no lump")
    with pytest.raises(RingError, match=f"{re.escape(str(path))}:4: .*no lump"):
        matching_rows(rows, path, [21, 41], parse_ring_link(LINK, kit.tlef), kit.tlef)


def test_missing_measured_file_fails(tmp_path):
    print("ro: a measured file that does not exist, and an empty one")
    with pytest.raises(RingError, match="do not exist"):
        read_measured(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing\n")
    with pytest.raises(RingError, match=f"{re.escape(str(empty))}:1: no header"):
        read_measured(empty)


# Refused inputs

def test_stage_counts():
    print("ro: odd stage counts pass, even, small, repeated and non-numeric ones fail")
    assert parse_stages("21,41") == [21, 41]
    assert parse_stages(" 3 ") == [3]
    for text, message in (("21,40", "40 is even"), ("1", "at least 3"), ("21,21", "twice"), ("21,x", "whole number"),
                          ("21.0", "whole number"), ("", "whole number")):
        with pytest.raises(RingError, match=message):
            parse_stages(text)


def test_stage_cell_must_invert(kit, library):
    stage = stage_cell(library, kit, "clkinv_4")
    print(f"ro: clkinv_4 is {stage.arc}, buf_8, nand3_2 and ebufn_2 are refused")
    assert (stage.cell, stage.arc) == ("sky130_fd_sc_hd__clkinv_4", "A:Y")
    with pytest.raises(RingError, match="buf_8 is not inverting"):
        stage_cell(library, kit, "buf_8")
    for name in ("nand3_2", "ebufn_2"):
        with pytest.raises(RingError, match=f"{name} has 2 inputs|{name} has 3 inputs"):
            stage_cell(library, kit, name)
    with pytest.raises(RingError, match="nocell"):
        stage_cell(library, kit, "nocell")


def test_link_text(kit):
    link = parse_ring_link(LINK, kit.tlef)
    print(f"ro: {LINK} reads as {link.text}")
    assert (link.tx.layer, link.rx.length_um) == ("met3", 0.0)
    assert (link.tx.length_um, link.lump_f) == (pytest.approx(200.0), pytest.approx(20e-15))
    assert link.text == LINK
    assert parse_ring_link("tx=met3:200um, lump=0.02p", kit.tlef).same(link)
    assert not parse_ring_link("tx=met3:200u,lump=20f,rx=met3:10u", kit.tlef).same(link)
    assert not parse_ring_link("tx=met2:200u,lump=20f", kit.tlef).same(link)
    for text, message in (
        ("tx=met3:200u", "no lump"), ("lump=20f", "no tx"), ("tx=met3,lump=20f", "LAYER:LENGTH"),
        ("tx=met3:200u,lump=20f,cap=3f", "unknown key"), ("tx=met3:200u,lump=20f,lump=30f", "twice"),
        ("tx=met3:2o0u,lump=20f", "not a number"), ("tx=met3:200u,lump", "KEY=VALUE"),
        ("tx=nolayer:200u,lump=20f", "nolayer"),
        ("tx=met3:200u,lump=-20f", "negative"),
    ):
        with pytest.raises(RingError, match=message):
            parse_ring_link(text, kit.tlef)


@pytest.mark.parametrize("arguments, message", [
    (["--stage", "clkinv_4", "--stages", "21,40", "--link", LINK], "40 is even"),
    (["--stage", "buf_8", "--stages", "21,41", "--link", LINK], "not inverting"),
    (["--stage", "clkinv_4", "--stages", "21,41", "--link", "tx=met3:200u"], "no lump"),
    (["--stage", "clkinv_4", "--stages", "21", "--link", LINK, "--lib", "nolib.lib"], "nolib.lib does not exist"),
    (["--stage", "clkinv_4", "--stages", "21", "--link", LINK, "--measured", str(CASES / "garbled_header.csv")],
     "garbled_header.csv:2"),
])
def test_cli_refuses(arguments, message, tmp_path):
    print(f"ro: eclink ro {' '.join(arguments)}")
    result = CliRunner().invoke(main, ["ro", "--lib", str(LIBRARY), "--run-dir", str(tmp_path)] + arguments)
    assert result.exit_code == 1, result.output
    assert message in result.output
    assert not (tmp_path / "run").exists()
