#!/usr/bin/env python3
# CharLib and eclink side by side

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from eclink.char.flow import Runner, pincap_results, plan_cell
from eclink.char.grids import grid_points, point_key
from eclink.char.shipped import ShippedLibrary
from eclink.cores import available_cores, jobs_argument
from eclink.kit import Corner, Kit

DELAY_LINE = re.compile(r"^Running delay ")
CAPACITANCE_LINE = re.compile(r"^Running input_capacitance ")
WRITTEN_LINE = re.compile(r"^Results written to (\S+)")

# Every CharLib process runs with this string hash seed. CharLib orders a function's inputs by iterating a set of
# their names and lays the stored vectors of a function that it recognises (AOI22) over that order, so with a random
# seed it can hold a side input of a22oi_1 at a level that blocks the arc, and its measure fails.
HASH_SEED = "0"
SEED_LIMIT = 4294967295


def ngspice_version(command, env=None):
    """The version line of an ngspice, run as a program or through a Python snippet."""
    output = subprocess.run(command, capture_output=True, text=True, env=env, timeout=120).stdout
    found = re.search(r"ngspice-?\s*(\d+(?:\.\d+)?)", output)
    if not found:
        raise SystemExit(f"peer: no ngspice version in the output of {' '.join(command)}")
    return found.group(1)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def hash_seed(text):
    """A PYTHONHASHSEED value that fixes string hashing; 'random' and anything else fail."""
    if text is None or not re.fullmatch(r"[0-9]+", str(text)) or int(text) > SEED_LIMIT:
        raise SystemExit(f"peer: hash seed {text!r} is not a whole number from 0 to {SEED_LIMIT}")
    return str(int(text))


def run_charlib(python, folder, log, seed=HASH_SEED):
    """One CharLib run on one cell; counts its simulations from its own lines."""
    environment = {**os.environ, "PYTHONHASHSEED": hash_seed(seed)}
    with open(log, "w") as handle:
        status = subprocess.run([python, str(Path(__file__).resolve().parent.parent / "peer" / "charlib_run.py"),
                                 str(folder)], stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    text = Path(log).read_text()
    delays = sum(1 for line in text.splitlines() if DELAY_LINE.match(line))
    capacitances = sum(1 for line in text.splitlines() if CAPACITANCE_LINE.match(line))
    written = [match.group(1) for match in map(WRITTEN_LINE.match, text.splitlines()) if match]
    return folder.name, status, delays, capacitances, written


def charlib_phase(python, config_dir, log_dir, jobs):
    folders = sorted(path for path in Path(config_dir).iterdir() if (path / "charlib.yml").exists())
    if not folders:
        raise SystemExit(f"peer: no CharLib configuration under {config_dir}; run scripts/peer_config.py")
    log_dir.mkdir(parents=True, exist_ok=True)

    # Start the cell with the most side states first
    folders.sort(key=lambda folder: -len(json.loads(
        (folder / "charlib.yml").read_text().split("\n", 1)[1])["cells"].popitem()[1]["inputs"]))
    print(f"peer: CharLib on {len(folders)} cells, {jobs} at once, hash seed {hash_seed(HASH_SEED)}")
    cpu, started = children_cpu(), time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_charlib, python, folder, log_dir / f"{folder.name}.log") for folder in folders]
        results = []
        for future in futures:
            name, status, delays, capacitances, written = future.result()
            print(f"peer:   CharLib {name}: exit {status}, {delays} delay and {capacitances} capacitance simulations "
                  f"after {time.time() - started:.0f} s")
            results.append({"cell": name, "exit": status, "delay_runs": delays,
                            "capacitance_runs": capacitances, "library": written[0] if written else None})
    return results, time.time() - started, children_cpu() - cpu


def eclink_phase(kit, corner_name, grid_dir, netlist_dir, run_root, jobs, cells):
    """eclink's delay, transition and pin capacitance runs on the same grid points, without its checks."""
    corner = Corner.parse(corner_name)
    shipped = ShippedLibrary(kit.liberty(corner_name), cells)
    plans = [plan_cell(kit, shipped, cell, netlist_dir, grid_dir, corner_name) for cell in cells]
    runner = Runner(shipped, corner, str(kit.models), shipped.vdd, jobs, run_root)
    wanted = {}
    for plan in plans:
        for arc in plan.arcs:
            index_1, index_2 = plan.grids[arc.key]
            wanted[(plan.name, arc.key)] = [(point_key(x), point_key(y)) for x, y in grid_points(index_1, index_2)]
    print(f"peer: eclink on {len(cells)} cells, {runner.workers} at once")
    cpu, started = children_cpu(), time.time()
    failed = runner.simulate(plans, wanted, "peer")
    capacitances = pincap_results(runner, plans, failed)
    wall, used = time.time() - started, children_cpu() - cpu
    if failed:
        raise SystemExit("peer: eclink runs failed\n" + "\n".join(f"{cell}: {reason}" for cell, reason in failed.items()))
    state_points = sum(len(runner.cache[key]) for key in runner.cache)
    return {"state_points": state_points, "edge_points": 2 * state_points,
            "capacitance_jobs": len(capacitances)}, wall, used


def main():
    parser = argparse.ArgumentParser(description="time CharLib and eclink on the same cells and grid points")
    parser.add_argument("--peer-python", required=True, help="the Python of the peer venv")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("-j", "--jobs", type=jobs_argument, default=available_cores())
    parser.add_argument("-o", "--out", default="build/peer")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    kit = Kit()
    cells = [kit.full_name(cell) for cell in arguments.cells.split(",")]
    if not os.environ.get("NGSPICE_LIBRARY_PATH"):
        raise SystemExit("peer: NGSPICE_LIBRARY_PATH does not name the ngspice library of the peer")

    # Name each tool's ngspice
    peer_version = ngspice_version([arguments.peer_python, "-c", (
        "from PySpice.Spice.NgSpice.Shared import NgSpiceShared; "
        "print('ngspice-' + str(NgSpiceShared.new_instance().ngspice_version))")])
    package = subprocess.run(["dpkg-query", "-W", "-f", "${Version}", "libngspice0"], capture_output=True, text=True)
    if package.returncode == 0:
        peer_version += f" (libngspice0 {package.stdout.strip()})"
    own_version = ngspice_version(["ngspice", "-v"])

    peer, peer_wall, peer_cpu = charlib_phase(arguments.peer_python, out / "config", out / "logs", arguments.jobs)
    failed = [row["cell"] for row in peer if row["exit"] != 0 or not row["library"]]
    own, own_wall, own_cpu = eclink_phase(kit, arguments.corner, out / "grids", arguments.netlists,
                                          out / "run", arguments.jobs, cells)

    peer_points = sum(row["delay_runs"] for row in peer if row["cell"] not in failed)
    report = {
        "cores": arguments.jobs,
        "cells": [kit.short_name(cell) for cell in cells],
        "charlib": {"ngspice": peer_version, "hash_seed": int(HASH_SEED),
                    "wall_s": round(peer_wall, 1), "cpu_s": round(peer_cpu, 1),
                    "edge_points": peer_points, "cells": peer, "failed": failed,
                    "points_per_cpu_s": round(peer_points / peer_cpu, 4) if peer_cpu else None},
        "eclink": {"ngspice": own_version, "wall_s": round(own_wall, 1), "cpu_s": round(own_cpu, 1), **own,
                   "points_per_cpu_s": round(own["edge_points"] / own_cpu, 4) if own_cpu else None},
    }
    if peer_cpu and own_cpu:
        report["ratio"] = round(report["eclink"]["points_per_cpu_s"] / report["charlib"]["points_per_cpu_s"], 2)
    (out / "bench.json").write_text(json.dumps(report, indent=2) + "\n")
    for tool in ("charlib", "eclink"):
        row = report[tool]
        print(f"peer: {tool:8s} ngspice {row['ngspice']:>5}  {row['edge_points']:5d} edge points  "
              f"wall {row['wall_s']:8.1f} s  CPU {row['cpu_s']:8.1f} s  {row['points_per_cpu_s']} points a CPU-second")
    if failed:
        sys.exit(f"peer: CharLib failed on {', '.join(failed)}; see {out / 'logs'}")
    print(f"peer: eclink over CharLib, points a CPU-second: {report.get('ratio')}")


if __name__ == "__main__":
    main()
