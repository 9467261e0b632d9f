# Link gates on the committed library

import csv
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from eclink import bounds
from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.sta.anchor import sta_link_delays
from eclink.link.deck import LinkBatches, check_batch, logged_figures, run_state_deck
from eclink.link.equation import evaluate
from eclink.link.evaluate import DriverCache, csm_delay, csm_link
from eclink.link.model import Link, parse_lump, parse_wire
from eclink.link.reduce import reduced_delay
from eclink.link.points import (CLASS_SET, UNSEEN, equation_class_misses, evaluate_points, link_gate_misses,
                                read_points, reduced_class_misses, sta_misses, worst, write_results)
from eclink.pending import read_rows

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
POINTS = ROOT / "tests" / "cases" / "link_points.csv"
OUT = ROOT / "build" / "link"

# Rows held to their own single-link decks: three drivers, the last with three side states
ALONE = ("statement_example", "clkinv_long", "a22oi_long_to_clkinv")

# Rows whose OpenSTA default figure is held to the timed-path bound against their deck
STA_HELD = (("mux_s_to_mux_s", "rise"),)

# Row of the command-line run, whose decks serve as the last row's own
COMMAND_ROW = "a22oi_long_to_clkinv"
COMMAND_DECK = OUT / "command" / "deck"


def command_arguments(name):
    """eclink link arguments of one row of the points file."""
    with POINTS.open(newline="") as handle:
        row = next(row for row in csv.DictReader(handle) if row["name"] == name)
    return [
        "link", "--driver", row["driver"], "--arc", row["arc"], "--tx", row["tx"], "--lump", row["lump"],
        "--rx", row["rx"], "--load", row["load"], "--slew", row["slew_ns"], "--lib", str(LIBRARY),
        "--netlists", str(NETLISTS), "--deck", str(COMMAND_DECK),
    ]


@pytest.fixture(scope="module")
def setting():
    assert LIBRARY.exists(), f"{LIBRARY} is missing"
    kit = Kit()
    library = parse_file(LIBRARY)
    corner = library.attr("default_operating_conditions")
    cache = DriverCache(str(LIBRARY), kit, netlist_dir=NETLISTS, run_root=OUT / "run")
    return kit, library, corner, cache


@pytest.fixture(scope="module")
def gate(setting):
    kit, library, corner, cache = setting
    points = read_points(POINTS, kit)
    print(f"link gates: {len(points)} points, deck, current-source delay, equation (1), reduced delay and OpenSTA")

    # Start one command-line run with its deck beside the gate
    shutil.rmtree(COMMAND_DECK.parent, ignore_errors=True)
    COMMAND_DECK.parent.mkdir(parents=True)
    arguments = command_arguments(COMMAND_ROW)
    print(f"link gates: eclink {' '.join(arguments)}")
    with (COMMAND_DECK.parent / "stdout.txt").open("w") as stdout, (COMMAND_DECK.parent / "stderr.txt").open("w") as stderr:
        child = subprocess.Popen([sys.executable, "-m", "eclink.cli", *arguments], cwd=ROOT, stdin=subprocess.DEVNULL,
                                 stdout=stdout, stderr=stderr)

    # Run one deck a driver arc and state, and the models of every point
    decks = LinkBatches([point.link for point in points], kit, str(LIBRARY), corner, OUT / "run", netlist_dir=NETLISTS,
                        names=[point.name for point in points], progress=print)
    print(f"link gates: {len(decks.batches)} link decks, one a driver arc, state and run length")
    rows = evaluate_points(
        points, str(LIBRARY), kit, cache, OUT / "run", jobs=available_cores(),
        equation=lambda link, path, edge: evaluate(link, library, edge),
        deck=decks,
        csm=lambda link, path, cache, edge: csm_link(link, library, cache, edge),
        reduced=lambda link, path, edge: reduced_delay(link, library, edge),
        anchor=lambda link, run_dir, states: sta_link_delays(link, kit, str(LIBRARY), run_dir, states,
                                                            netlist_dir=NETLISTS),
    )
    path = write_results(rows, OUT / "points_all.csv")
    print(path.read_text())

    # Report the time of each kind of ngspice run
    for kind, seconds in (("link decks", decks.seconds), ("held-output runs", cache.held_seconds),
                          ("driver state runs", cache.state_seconds)):
        print(f"link gates: {len(seconds)} {kind}, {sum(seconds.values()):.1f} s in all, "
              f"longest {max(seconds.values(), default=0.0):.1f} s")

    # Wait for the command-line run
    status = child.wait()
    command = SimpleNamespace(
        status=status,
        report=(COMMAND_DECK.parent / "stdout.txt").read_text().splitlines(),
        steps=(COMMAND_DECK.parent / "stderr.txt").read_text().splitlines(),
    )
    print("\n".join(f"link gates: command step {line}" for line in command.steps))
    return SimpleNamespace(points=points, rows=rows, decks=decks, command=command)


@pytest.fixture(scope="module")
def results(gate):
    return gate.rows


def pending_rows():
    return {key: reason for _, key, reason in read_rows((ROOT / "signoff" / "pending").read_text())}


def test_every_unseen_current_source_delay_within_bound(results):
    unseen = [row for row in results if row.point.set in UNSEEN]
    assert len(unseen) >= 20
    top = worst(unseen, lambda row: row.csm_ratio())
    print(f"link gates: worst unseen {top.point.name} {top.edge} {100 * top.csm_error:+.2f}%")
    misses = link_gate_misses(results)
    assert not misses, [(row.point.name, row.edge, f"{100 * row.csm_error:+.2f}%") for row in misses]


def test_every_row_has_the_reduced_delay_and_openSTA(results):
    """The four models and OpenSTA on every row; only a link with no wire resistance lacks the two-pole figure."""
    for row in results:
        assert row.reduced is not None and row.shield is not None and row.sta is not None, row.point.name
        if row.sta_two_pole is None:
            assert row.point.link.wire_resistance == 0, f"{row.point.name}: OpenSTA's two-pole calculator found no path"


def test_openSTA_default_on_held_rows_within_timed_path_bound(results):
    """OpenSTA with the link SPEF, timed at the deck's driver state, within 10% of the deck on the held rows."""
    misses = sta_misses(results, STA_HELD)
    for name, edge in STA_HELD:
        row = next(row for row in results if row.point.name == name and row.edge == edge)
        print(f"link gates: OpenSTA default {name} {edge} {row.sta * 1e12:.2f} ps against the deck's "
              f"{row.deck * 1e12:.2f} ps at {row.deck_state}, {100 * row.sta_error:+.2f}%")
    assert not misses, [(row.point.name, row.edge, f"{100 * row.sta_error:+.2f}%") for row in misses]


def test_reduced_class_figure_on_unseen2(results):
    """The reduced model inside its class, on the rows written after the class was chosen, within 10% or 4 ps."""
    inside = [row for row in results if row.point.set == CLASS_SET and row.in_class]
    assert inside, "no unseen2 row lies inside the class"
    top = worst(inside, lambda row: row.reduced_ratio())
    print(f"link gates: reduced class figure {100 * top.reduced_error:+.2f}% at {top.point.name} {top.edge}, "
          f"{len(inside)} of {len([row for row in results if row.point.set == CLASS_SET])} unseen2 rows inside")
    misses = reduced_class_misses(results)
    assert not misses, [(row.point.name, row.edge, f"{100 * row.reduced_error:+.2f}%") for row in misses]


def test_zero_resistance_rows_are_not_reduced(results):
    rows = [row for row in results if row.point.set == CLASS_SET and row.point.link.wire_resistance == 0]
    assert len(rows) >= 4
    for row in rows:
        assert row.shield == 1.0, row.point.name


def test_equation_class_figure_or_its_listed_miss(results):
    inside = [row for row in results if row.point.set == CLASS_SET and row.in_class]
    assert inside, "no unseen2 row lies inside the class of equation (1)"
    top = worst(inside, lambda row: row.equation_ratio())
    print(f"link gates: equation (1) class figure {100 * top.equation_error:+.2f}% at {top.point.name} {top.edge}")
    rows = pending_rows()
    if equation_class_misses(results):
        # The equation stands on the list by name with its measured error until it passes
        reason = rows.get("brief:model:equation_1_class", "")
        assert top.point.name in reason and f"{100 * top.equation_error:+.1f}" in reason, reason
    else:
        assert "brief:model:equation_1_class" not in rows, "the class figure passes, so its row must go"


def test_equation_outside_class_is_listed(results):
    outside = [row for row in results if row.point.set == CLASS_SET and not row.in_class]
    top = worst(outside, lambda row: abs(row.equation_error))
    print(f"link gates: equation (1) outside its class, worst {100 * top.equation_error:+.2f}% at {top.point.name}")
    reason = pending_rows().get("brief:model:equation_1_outside", "")
    assert top.point.name in reason and f"{100 * top.equation_error:+.1f}" in reason, reason


def test_lump_near_driver_is_faster(setting, tmp_path):
    """Moving the lump from the receiver end to the driver end of a fixed wire shortens the delay."""
    kit, library, corner, cache = setting
    links = {
        place: Link(
            kit.full_name("buf_8"), "A:X", parse_wire(tx, kit.tlef), parse_lump("200f"), parse_wire(rx, kit.tlef),
            kit.full_name("nand3_2"), "A", 0.1,
        )
        for place, tx, rx in (("near_receiver", "met2:1800u", "met2:200u"), ("near_driver", "met2:200u", "met2:1800u"))
    }
    places = list(links)
    batches = LinkBatches([links[place] for place in places], kit, str(LIBRARY), corner, tmp_path, netlist_dir=NETLISTS,
                          names=places, progress=print)
    for batch in batches.batches:
        batches.run(batch)
    decks = dict(zip(places, batches.results()))
    for edge in ("rise", "fall"):
        for name, delay in (
            ("ngspice", lambda place: decks[place][edge]),
            ("current source", lambda place: csm_delay(links[place], library, cache, edge)),
            ("equation (1)", lambda place: evaluate(links[place], library, edge).total),
            ("reduced", lambda place: reduced_delay(links[place], library, edge).delay),
        ):
            near, far = delay("near_driver"), delay("near_receiver")
            print(f"ordering: {name} {edge}: lump near the driver {near * 1e12:.1f} ps, near the receiver {far * 1e12:.1f} ps")
            assert near < far


def test_batched_decks_equal_single_link_decks(setting, gate, tmp_path):
    """A link's figures from its arc's deck are those of its own deck, every state, to 0.01 ps."""
    kit, library, corner, cache = setting
    names = [point.name for point in gate.points]
    assert gate.command.status == 0, gate.command.steps

    # Run the own decks of the rows that the command did not run
    def alone(name):
        index = names.index(name)
        states = [state for state, _ in gate.decks.state_runs(index)]
        if name == COMMAND_ROW:
            folders = [COMMAND_DECK / f"state{state}" for state in range(len(states))] if len(states) > 1 else [COMMAND_DECK]
            return [(state, logged_figures(folder)) for state, folder in zip(states, folders)]
        link = gate.points[index].link
        return [(state, run_state_deck(link, kit, str(LIBRARY), corner, tmp_path / name / f"state{number}",
                                       netlist_dir=NETLISTS, state=number))
                for number, state in enumerate(states)]

    with ThreadPoolExecutor(max_workers=available_cores()) as pool:
        singles = dict(zip(ALONE, pool.map(alone, ALONE)))
    drivers = {gate.points[names.index(name)].link.driver for name in ALONE}
    assert len(drivers) == len(ALONE) and max(len(runs) for runs in singles.values()) > 1

    for name in ALONE:
        batched = gate.decks.state_runs(names.index(name))
        for (state, first), (_, second) in zip(batched, singles[name]):
            shown = ", ".join(f"{figure} {first[figure] * 1e12:.4f} against {second[figure] * 1e12:.4f} ps"
                              for figure in first)
            print(f"link gates: {name} state {state}: {shown}")
        gap, state, figure = check_batch(batched, singles[name])
        print(f"link gates: {name} largest difference {gap * 1e12:.4f} ps ({figure}, state {state}), "
              f"limit {bounds.LINK_BATCH_PS:g} ps")


def test_command_line_progress(gate):
    """The steps of a real eclink link --deck run on standard error, and its report on standard output."""
    command = gate.command
    assert command.status == 0, command.steps
    assert command.report[0] == f"library: {LIBRARY}"
    assert command.report[-2].startswith("ngspice deck rise: ")
    assert command.report[-1].startswith("ngspice deck fall: ")
    assert not any(line in command.report for line in command.steps)
    assert not any(line.startswith("eclink:") for line in command.steps)
    assert command.steps[:2] == ["link: moments, pi model and effective capacitance", "link: equation (1)"]
    assert "link: solving the current-source delay, receiver pin rise" in command.steps
    assert any(line.startswith("link: 3 driver state runs of a22oi_1 A1:Y at 0.1 ns into ") for line in command.steps)
    assert any(line.startswith("link: held-output run of a22oi_1 A1:Y at 0.1 ns, driver state ") for line in command.steps)
    assert command.steps[-4:-1] == [
        f"link: deck run, driver state {state} of 3, in {COMMAND_DECK / f'state{state - 1}'}" for state in (1, 2, 3)
    ]
    assert command.steps[-1] == "link: OpenSTA on the link SPEF"
