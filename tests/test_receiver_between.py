# Receiver capacitance tables between grid points

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from eclink.char.flow import plan_cell
from eclink.char.receiver import KINDS, receiver_jobs, run_receiver_job
from eclink.char.shipped import ShippedLibrary
from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.liberty import parse_file, table_from_group

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
CORNER = "tt_025C_1v80"

# Share of each interval where the points lie, off the grid in both axes and in the last interval too
SHARE = 0.35

# The bound of a receiver capacitance against a direct run, in %
BOUND_PCT = 5.0


def between(index):
    return [low + SHARE * (high - low) for low, high in zip(index, index[1:])]


def written_tables(library, cell, pin):
    group = library.group("cell", cell).group("pin", pin).group("receiver_capacitance")
    assert group is not None, f"{cell} {pin} has no receiver_capacitance"
    return {kind: table_from_group(group.group(kind), library) for kind in KINDS}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """Every receiver table of the committed library at SHARE of every interval of both axes."""
    assert LIBRARY.exists(), f"{LIBRARY} is missing"
    kit = Kit()
    library = parse_file(LIBRARY)
    shipped = ShippedLibrary(kit.liberty(CORNER), [cell.name for cell in library.groups("cell")])
    root = tmp_path_factory.mktemp("receiver_between")
    jobs = []
    for cell in library.groups("cell"):
        plan = plan_cell(kit, shipped, cell.name, NETLISTS, ROOT / "grids", CORNER)
        written_pf = {(cell.name, pin.name): float(pin.attr("capacitance")) for pin in cell.groups("pin")
                      if pin.attr("three_state")}
        for job in receiver_jobs(plan, shipped, root, written_pf):
            tables = written_tables(library, cell.name, job.pin)
            first = tables[KINDS[0]]
            job.points = [(slew, load) for slew in between(first.index_1) for load in between(first.index_2)]
            jobs.append((job, tables))
    print(f"receiver between: {len(jobs)} pins, {sum(len(job.points) for job, _ in jobs)} points at {SHARE} of "
          f"every interval, one ngspice run a pin")
    thresholds = shipped.thresholds

    def one(item):
        job, tables = item
        results = run_receiver_job(job, thresholds, kit.corner(CORNER), kit.spice_models, shipped.vdd)
        found = []
        for (slew, load), values in results.items():
            for kind in KINDS:
                written = tables[kind].lookup(slew, load)
                found.append((job.cell, job.pin, kind, slew, load, written, values[kind]))
        return found

    with ThreadPoolExecutor(max_workers=available_cores()) as pool:
        return [row for found in pool.map(one, jobs) for row in found]


def error_pct(row):
    *_, written, simulated = row
    return 100 * (written / simulated - 1)


def test_every_receiver_table_between_grid_points(rows):
    misses = {}
    for row in rows:
        if abs(error_pct(row)) > BOUND_PCT:
            misses.setdefault((row[0], row[1], row[2]), []).append(row)
    tables = {(row[0], row[1], row[2]) for row in rows}
    for key, found in sorted(misses.items()):
        worst = max(found, key=lambda row: abs(error_pct(row)))
        print(f"receiver between: {key[0]} {key[1]} {key[2]}: {len(found)} points miss, worst at {worst[3]:.4g} ns and "
              f"{worst[4] * 1000:.4g} fF: table {worst[5] * 1000:.3f} fF against {worst[6] * 1000:.3f} fF "
              f"({error_pct(worst):+.2f}%)")
    worst = max(rows, key=lambda row: abs(error_pct(row)))
    print(f"receiver between: {len(misses)} of {len(tables)} tables miss {BOUND_PCT}%; worst {worst[0]} {worst[1]} "
          f"{worst[2]} {error_pct(worst):+.2f}%")
    assert not misses, sorted(misses)
