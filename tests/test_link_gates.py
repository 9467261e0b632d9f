# Link gates on the fresh library

from pathlib import Path

import pytest

from eclink import bounds
from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.anchor import sta_link_delays
from eclink.link.deck import run_link_deck
from eclink.link.equation import evaluate
from eclink.link.evaluate import DriverCache, csm_delay, csm_link
from eclink.link.model import Link, parse_lump, parse_wire
from eclink.link.reduce import reduced_delay
from eclink.link.points import (CLASS_SET, UNSEEN, equation_class_misses, evaluate_points, link_gate_misses,
                                read_points, reduced_class_misses, worst, write_results)
from eclink.pending import read_rows

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "ecl_tt.lib"
OUT = ROOT / "build" / "link"


@pytest.fixture(scope="module")
def setting():
    assert LIBRARY.exists(), f"{LIBRARY} was not built; run make lib before the link gates"
    kit = Kit()
    library = parse_file(LIBRARY)
    corner = library.attr("default_operating_conditions")
    cache = DriverCache(str(LIBRARY), kit, run_root=OUT / "run")
    return kit, library, corner, cache


@pytest.fixture(scope="module")
def results(setting):
    kit, library, corner, cache = setting
    points = read_points(ROOT / "tests" / "cases" / "link_points.csv", kit)
    print(f"link gates: {len(points)} points, deck, current-source delay, equation (1), reduced delay and OpenSTA")
    rows = evaluate_points(
        points, str(LIBRARY), kit, cache, OUT / "run", jobs=available_cores(),
        equation=lambda link, path, edge: evaluate(link, library, edge),
        deck=lambda link, kit, path, run_dir: run_link_deck(link, kit, str(LIBRARY), corner, run_dir),
        csm=lambda link, path, cache, edge: csm_link(link, library, cache, edge),
        reduced=lambda link, path, edge: reduced_delay(link, library, edge),
        anchor=lambda link, run_dir: sta_link_delays(link, kit, str(LIBRARY), run_dir),
    )
    path = write_results(rows, OUT / "points_all.csv")
    print(path.read_text())
    return rows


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
    decks = {place: run_link_deck(link, kit, str(LIBRARY), corner, tmp_path / place) for place, link in links.items()}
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
