# Timed path gate on the committed library

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from eclink import bounds
from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.model import Link, parse_lump, parse_wire
from eclink.link.points import read_points
from eclink.sta.path import (EDGES, PathError, compare_paths, evaluate_paths, format_table, limit_violations, path_cells,
                         path_misses, pin_limit_violations, run_path_deck, sta_delays, worst_row, write_table)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "path"

# The example link, two unseen buf_8 to nand3_2 links, and an inverting driver whose path does not invert
NAMES = ("statement_example", "wire_dominated_lump", "mixed_met3_met2", "clkinv_long")
EXAMPLE = ("met2:400u", "50f", "met2:100u")


@pytest.fixture(scope="module")
def setting():
    assert LIBRARY.exists(), f"{LIBRARY} is missing"
    kit = Kit()
    points = {point.name: point for point in read_points(ROOT / "tests" / "cases" / "link_points.csv", kit)}
    missing = [name for name in NAMES if name not in points]
    assert not missing, f"link points {missing} are not in the link points"
    assert all(points[name].set == "unseen" for name in NAMES)
    return kit, {name: points[name].link for name in NAMES}


def heavy_load_error(kit, link, folder):
    """The error of the example path with 0.2 pF on y, which cannot settle within the run, or None."""
    cells = path_cells(link, kit, LIBRARY, NETLISTS)
    try:
        run_path_deck(link, cells, kit, folder, load_pf=0.2)
    except PathError as error:
        return error
    return None


@pytest.fixture(scope="module")
def gate(setting, tmp_path_factory):
    """The path rows, with the heavy-load deck of the settle check run beside the path decks."""
    kit, links = setting
    print(f"path gate: {len(links)} paths, OpenSTA with the link SPEF and ngspice, one deck a thread, and the "
          f"example with 0.2 pF on y beside them")
    with ThreadPoolExecutor(max_workers=1) as pool:
        heavy = pool.submit(heavy_load_error, kit, links["statement_example"], tmp_path_factory.mktemp("heavy_load"))
        rows = evaluate_paths(links, LIBRARY, kit, OUT, netlist_dir=NETLISTS, jobs=available_cores())
    path = write_table(rows, OUT / "paths.csv")
    print(f"path gate: {path}")
    print(format_table(rows))
    return rows, heavy


@pytest.fixture(scope="module")
def rows(gate):
    return gate[0]


def test_statement_example_is_the_example_link(setting):
    kit, links = setting
    link = links["statement_example"]
    expected = Link(kit.full_name("buf_8"), "A:X", parse_wire(EXAMPLE[0], kit.tlef), parse_lump(EXAMPLE[1]),
                    parse_wire(EXAMPLE[2], kit.tlef), kit.full_name("nand3_2"), "A", 0.1)
    print("path gate: statement_example is buf_8 A:X, met2:400u, 50f, met2:100u into nand3_2 A at 0.1 ns")
    assert link == expected


def test_every_path_edge_within_bound(rows):
    assert [(row.link, row.edge) for row in rows] == [(name, edge) for name in NAMES for edge in EDGES]
    top = worst_row(rows)
    print(f"path gate: worst {top.link} {top.edge} {100 * top.error:+.2f}%, {top.ratio:.3f} of the bound")
    misses = path_misses(rows)
    assert not misses, [(row.link, row.edge, f"{100 * row.error:+.2f}%") for row in misses]


def test_edges_at_y(rows):
    print("path gate: buf_8 paths invert, the clkinv_4 path does not")
    for row in rows:
        inverting = row.link != "clkinv_long"
        assert row.output == ({"rise": "fall", "fall": "rise"}[row.edge] if inverting else row.edge)


def test_gate_catches_a_missing_wire(setting, rows, tmp_path):
    kit, links = setting
    link = links["wire_dominated_lump"]
    bare = Link(link.driver, link.arc, parse_wire("met2:0u", kit.tlef), 0.0, parse_wire("met2:0u", kit.tlef),
                link.receiver, link.receiver_pin, link.slew_ns)
    print("path gate: OpenSTA without the wire and lump of wire_dominated_lump, against its ngspice delays")
    cells = path_cells(bare, kit, LIBRARY, NETLISTS)
    sta = sta_delays(bare, cells, LIBRARY, tmp_path)
    spice = {row.edge: row.spice_ns for row in rows if row.link == "wire_dominated_lump"}
    faulted = compare_paths({"bare": sta}, {"bare": spice}, bound=bounds.PATH)
    print(format_table(faulted))
    assert len(path_misses(faulted)) == 2


def test_settle_check_catches_a_heavy_load(gate):
    error = gate[1].result()
    print(f"path gate: the example with 0.2 pF on y, which cannot settle within the run: {error}")
    assert isinstance(error, PathError) and "not within" in str(error)


def test_no_pin_limit_is_violated_on_the_paths(setting, rows):
    _, links = setting
    for name, link in links.items():
        folder = OUT / name
        violations = pin_limit_violations(LIBRARY, folder / "path.v", folder / "link.spef", link.slew_ns)
        print(f"path gate: {name}: {len(violations)} slew or capacitance violations")
        assert violations == []


def test_slew_past_the_written_limit_is_reported(setting, rows):
    _, links = setting
    link = links["statement_example"]
    library = parse_file(LIBRARY)
    cell = next(group for group in library.groups("cell") if group.name == link.driver)
    limit = float(cell.group("pin", link.arc.split(":")[0]).attr("max_transition"))
    folder = OUT / "statement_example"
    for slew, expected in ((0.999 * limit, 0), (1.02 * limit, 1)):
        violations = pin_limit_violations(LIBRARY, folder / "path.v", folder / "link.spef", slew)
        print(f"path gate: input slew {slew:g} ns against the written {limit:g} ns: {violations}")
        assert len(violations) == expected
        assert all("udrv/A" in line for line in violations)


def test_limits_report_without_markers_fails():
    with pytest.raises(PathError, match="marker"):
        limit_violations("max slew\nudrv/A 5.0 6.0 -1.0 (VIOLATED)\n")
    assert limit_violations("eclink limits begin\nudrv/A 5.0 6.0 -1.0 (VIOLATED)\neclink limits end\n") == [
        "udrv/A 5.0 6.0 -1.0 (VIOLATED)"
    ]
