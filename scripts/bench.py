#!/usr/bin/env python3
# Characterisation benchmark

import argparse
import re
import shutil
import time
from pathlib import Path

from eclink.char.flow import characterise
from eclink.cores import available_cores, jobs_argument
from eclink.kit import Kit
from eclink.spice import run_deck

TRANSIENT = re.compile(r"Transient analysis time\s*=\s*([0-9.eE+-]+)")


def model_load_seconds(kit, cell, run_dir):
    """Wall time of a deck that loads the models and solves one operating point."""
    deck = (
        f"* model loading time\n.lib \"{kit.models}\" tt\n.include \"{(Path('build/extracted') / (cell + '.spice')).resolve()}\"\n"
        f"vsupply vdd 0 1.8\nx1 vdd 0 0 vdd vdd out {cell}\n.control\nop\n.endc\n.end\n"
    )
    started = time.time()
    run_deck(deck, run_dir, name="load")
    return time.time() - started


def main():
    parser = argparse.ArgumentParser(description="time eclink char on the committed grids")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cells", required=True)
    parser.add_argument("-j", "--jobs", type=jobs_argument, default=available_cores())
    parser.add_argument("--out", default="build/bench")
    arguments = parser.parse_args()

    kit = Kit()
    out = Path(arguments.out)
    shutil.rmtree(out, ignore_errors=True)
    cells = arguments.cells.split(",")
    print("bench: timing the model load")
    load = model_load_seconds(kit, kit.full_name(cells[0]), out / "load")

    print(f"bench: characterising {len(cells)} cells on {arguments.jobs} cores")
    result = characterise(
        kit, arguments.corner, out / "cells", cells=cells, jobs=arguments.jobs, run_root=out / "run"
    )
    if result.failed:
        raise SystemExit("bench: characterisation failed\n" + "\n".join([result.summary(), *result.failures()]))

    # Sum the bare transient time of every job
    logs = list((out / "run").rglob("*.log"))
    transient = 0.0
    for log in logs:
        found = TRANSIENT.findall(log.read_text())
        if not found:
            raise SystemExit(f"bench: {log} reports no transient analysis time")
        transient += float(found[-1])

    limit = (result.jobs * load + transient) / result.cores

    rows = [
        ("cells", len(cells)),
        ("jobs", result.jobs),
        ("points", result.points),
        ("transients", result.transients),
        ("cores", result.cores),
        ("wall time (s)", f"{result.wall_seconds:.1f}"),
        ("ngspice CPU time (s)", f"{result.cpu_seconds:.1f}"),
        ("model load a job (s)", f"{load:.2f}"),
        ("bare transient time (s)", f"{transient:.1f}"),
        ("limit (s)", f"{limit:.1f}"),
        ("wall time over limit", f"{result.wall_seconds / limit:.2f}"),
    ]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"{name:<{width}}  {value}")


if __name__ == "__main__":
    main()
