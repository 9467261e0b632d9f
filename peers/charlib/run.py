#!/usr/bin/env python3
# CharLib peer run

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from eclink.liberty.model import Attribute, Comment, quote
from eclink.liberty.reader import parse_file
from eclink.liberty.writer import write_file

CORNER = "tt_025C_1v80"
PACKAGES = ["charlib==1.0.0", "PySpice==1.5"]

# Share of a straight ramp between the 20% and 80% slew thresholds
SLEW_SHARE = 0.6

# Hash seeds tried for CharLib's operand order
SEED_COUNT = 64

# Lines of a failed run kept in the report
TAIL_LINES = 12

# The CharLib command imports its runner before the function table, and the table needs that order
VECTOR_SCRIPT = """
import json, sys
import charlib.characterizer.run
from charlib.characterizer.functions import Function, registered_functions
out = {}
for cell, function in json.load(sys.stdin).items():
    pin, expression = function.split("=")
    candidate = Function(expression)
    for registered in registered_functions.values():
        if registered == candidate:
            candidate.stored_test_vectors = registered.test_vectors
    out[cell] = {"operands": candidate.operands, "vectors": candidate.test_vectors}
print(json.dumps(out))
"""

# The project environment has no YAML reader, so the peer's own reads the configuration
READ_SCRIPT = "import json, sys, yaml; print(json.dumps(yaml.safe_load(open(sys.argv[1]))))"


def say(text):
    print(f"peer: {text}", flush=True)


# Peer environment

def ensure_venv(venv):
    charlib = venv / "bin" / "charlib"
    if charlib.exists():
        return
    say(f"installing {' '.join(PACKAGES)} into {venv}")
    subprocess.run([sys.executable, "-m", "venv", str(venv)], check=True)
    subprocess.run([str(venv / "bin" / "pip"), "install", "--quiet", *PACKAGES], check=True)


# Cell function and test vectors

def evaluate(expression, values):
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(values))))


def timing_sense(expression, operands, pin):
    rises = falls = False
    others = [name for name in operands if name != pin]
    for code in range(2 ** len(others)):
        values = {name: (code >> k) & 1 for k, name in enumerate(others)}
        low = evaluate(expression, {**values, pin: 0})
        high = evaluate(expression, {**values, pin: 1})
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    return "positive_unate" if rises else "negative_unate"


def vector_faults(expression, operands, vectors):
    """Test vectors that do not move the output as they claim."""
    faults = []
    for vector in vectors:
        states = dict(zip(operands, vector[:-1]))
        before = {name: int(state[0]) for name, state in states.items()}
        after = {name: int(state[-1]) for name, state in states.items()}
        moving = [name for name, state in states.items() if len(state) > 1]
        claim = vector[-1]
        actual = f"{evaluate(expression, before)}{evaluate(expression, after)}"
        if len(moving) != 1 or claim != actual or actual[0] == actual[1]:
            faults.append(vector)
    return faults


def choose_seed(venv, cells):
    """CharLib maps its stored test vectors onto the operands in set order,
    which follows the string hash, so a seed is fixed for which every vector
    of every cell moves the output."""
    functions = {name: cell["functions"][0] for name, cell in cells.items()}
    for seed in range(SEED_COUNT):
        environment = dict(os.environ, PYTHONHASHSEED=str(seed))
        answer = subprocess.run(
            [str(venv / "bin" / "python"), "-c", VECTOR_SCRIPT], input=json.dumps(functions),
            capture_output=True, text=True, env=environment,
        )
        if answer.returncode != 0:
            raise SystemExit(f"peer: CharLib test vectors could not be read:\n{answer.stderr}")
        found = json.loads(answer.stdout)
        bad = {
            name: vector_faults(functions[name].split("=")[1], found[name]["operands"], found[name]["vectors"])
            for name in cells
        }
        if not any(bad.values()):
            return seed, found
    raise SystemExit(f"peer: no hash seed below {SEED_COUNT} gives CharLib valid test vectors")


# Configuration

def subckt_ports(netlist, cell):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"peer: {netlist} has no .subckt {cell}")


def write_wrapper(path, cell, netlist, ties, used):
    ports = subckt_ports(netlist, cell)
    kept = [port for port in ports if port not in ties]
    unknown = [port for port in kept if port not in used]
    if unknown:
        raise SystemExit(f"peer: {cell} ports {unknown} are neither driven by CharLib nor tied")
    connections = [ties.get(port, port) for port in ports]
    path.write_text(
        f"* {cell} for CharLib with {', '.join(sorted(ties))} held at a rail\n"
        f".include \"{netlist.resolve()}\"\n"
        f".subckt {cell}_tied {' '.join(kept)}\n"
        f"xcell {' '.join(connections)} {cell}\n"
        f".ends\n"
    )


def read_grid(grid_dir, cell):
    path = grid_dir / f"{cell}.json"
    if not path.exists():
        raise SystemExit(f"peer: no grid {path}")
    arcs = json.loads(path.read_text())["arcs"]
    first = next(iter(arcs))
    others = [name for name, arc in arcs.items()
              if arc["index_1"] != arcs[first]["index_1"] or arc["index_2"] != arcs[first]["index_2"]]
    return first, arcs[first]["index_1"], arcs[first]["index_2"], others


def write_config(folder, settings, name, cell, models, slews, loads, results):
    folder.mkdir(parents=True, exist_ok=True)
    properties = {key: value for key, value in cell.items() if key != "ties"}
    properties.update(
        netlist=str((folder / f"{name}_tied.spice").resolve()),
        models=[f"{models} tt"],
        slews=[float(f"{slew / SLEW_SHARE:.9g}") for slew in slews],
        loads=[float(load) for load in loads],
    )
    config = {"settings": dict(settings, lib_name=name, results_dir=str(results.resolve())),
              "cells": {name: properties}}
    # JSON is valid YAML, and CharLib reads every *.yml file in the folder
    (folder / "charlib.yml").write_text(json.dumps(config, indent=2) + "\n")


# Runs

class Run:
    def __init__(self, name, folder, log, planned):
        self.name = name
        self.folder = folder
        self.log = log
        self.planned = planned
        self.status = None
        self.wall = 0.0
        self.cpu = 0.0
        self.simulations = 0
        self.library = None


def run_charlib(venv, run, seed):
    environment = dict(os.environ, PYTHONHASHSEED=str(seed), MPLBACKEND="Agg")
    started = time.time()
    with open(run.log, "w") as log:
        process = subprocess.Popen(
            [str(venv / "bin" / "charlib"), "run", str(run.folder)],
            stdout=log, stderr=subprocess.STDOUT, cwd=run.folder, env=environment,
        )
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.wall = time.time() - started
    run.cpu = usage.ru_utime + usage.ru_stime
    run.status = process.returncode
    text = run.log.read_text(errors="replace")
    run.simulations = len(re.findall(r"^Running (?:delay|input_capacitance) ", text, re.M))
    found = re.search(r"^Results written to (.+)$", text, re.M)
    if run.status == 0 and found:
        run.library = Path(found.group(1).strip())
    return run


def run_all(venv, runs, jobs, seed, stage):
    lock = threading.Lock()

    def one(run):
        finished = run_charlib(venv, run, seed)
        with lock:
            state = "ok" if finished.library else f"failed (exit {finished.status})"
            say(f"{stage} {run.name}: {state}, {finished.simulations} simulations, "
                f"{finished.wall:.0f} s wall, {finished.cpu:.0f} s CPU")
        return finished

    ordered = sorted(runs, key=lambda run: -run.planned)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, ordered))


def tail(log):
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-TAIL_LINES:]


# Library in eclink's names and slew index

def normalise(source, target, name, cell, slews, charlib_slews):
    library = parse_file(source)
    library.args = [f"charlib_{CORNER}"]
    library.items.insert(0, Comment.new(
        f"CharLib 1.0.0 run of {name} by peers/charlib/run.py. CharLib drives a ramp whose full "
        "swing takes the slew, so each slew was divided by 0.6 and index_1 is given again as "
        "the 20% to 80% time. Cell and pin names take the kit's case, timing_sense is added "
        "from the function, and the zero placeholders of rise_capacitance, fall_capacitance "
        "and output capacitance are left out."))
    expression = cell["functions"][0].split("=")[1]
    operands = cell["inputs"]
    index_map = {f"{value}": f"{slew:g}" for value, slew in zip(charlib_slews, slews)}

    def rewrite_index(group):
        for attribute in group.attributes("index_1"):
            values = [part.strip() for part in attribute.unquoted_args[0].split(",")]
            missing = [value for value in values if value not in index_map]
            if missing:
                raise SystemExit(f"peer: {source} index_1 values {missing} are not configured slews")
            attribute.args = [quote(", ".join(index_map[value] for value in values))]

    for template in library.groups("lu_table_template"):
        rewrite_index(template)
    for group in library.groups("cell"):
        group.args = [name]
        for pin in group.groups("pin"):
            for attribute in list(pin.attributes()):
                if attribute.name in ("rise_capacitance", "fall_capacitance"):
                    pin.remove(attribute)
                elif attribute.name == "capacitance" and pin.attr("direction") == "output":
                    pin.remove(attribute)
            for timing in pin.groups("timing"):
                related = timing.attr("related_pin")
                timing.add(Attribute.simple("timing_sense", quote(timing_sense(expression, operands, related))),
                           after=timing.attribute("related_pin"))
                for table in timing.groups():
                    rewrite_index(table)
    write_file(library, target)


def main():
    parser = argparse.ArgumentParser(description="run CharLib on the sample cells as a peer")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="CharLib runs at once, one a cell")
    parser.add_argument("--cells", default=None, help="comma-separated short names (default: every configured cell)")
    parser.add_argument("--out", default="build/peer")
    parser.add_argument("--grids", default=f"grids/{CORNER}")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--probe-only", action="store_true", help="run one grid point a cell and stop")
    parser.add_argument("--bench", action="store_true", help="also time eclink char on the same cells first")
    arguments = parser.parse_args()

    os.chdir(ROOT)
    out = Path(arguments.out)
    venv = out / "venv"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.exists():
        raise SystemExit(f"peer: no models at {models}")
    ensure_venv(venv)
    answer = subprocess.run([str(venv / "bin" / "python"), "-c", READ_SCRIPT, str(HERE / "charlib.yml")],
                            capture_output=True, text=True, check=True)
    config = json.loads(answer.stdout)
    cells = config["cells"]
    if arguments.cells:
        wanted = [f"sky130_fd_sc_hd__{name}" for name in arguments.cells.split(",")]
        unknown = [name for name in wanted if name not in cells]
        if unknown:
            raise SystemExit(f"peer: cells {unknown} are not in peers/charlib/charlib.yml")
        cells = {name: cells[name] for name in wanted}
    lines = [f"CharLib peer run, {time.strftime('%Y-%m-%d %H:%M')}, {os.cpu_count()} cores on the machine, "
             f"affinity {sorted(os.sched_getaffinity(0))}, {arguments.jobs} jobs"]

    # Time eclink on the same cells and cores
    if arguments.bench:
        say(f"timing eclink char on {len(cells)} cells with {arguments.jobs} jobs")
        shutil.rmtree(out / "eclink_cells", ignore_errors=True)
        shutil.rmtree(out / "eclink_run", ignore_errors=True)
        before = os.times()
        started = time.time()
        answer = subprocess.run(
            [sys.executable, "-m", "eclink.cli", "char", "--corner", CORNER, "-o", str(out / "eclink_cells"),
             "-j", str(arguments.jobs), "--run-dir", str(out / "eclink_run"), "--cells", ",".join(cells)],
            capture_output=True, text=True,
        )
        wall = time.time() - started
        after = os.times()
        cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
        print(answer.stdout + answer.stderr, end="", flush=True)
        points = re.search(r"(\d+) points", answer.stdout)
        count = int(points.group(1)) if points else 0
        rate = f"{count / cpu:.3f}" if cpu else "none"
        lines.append(f"eclink char: exit {answer.returncode}, {count} points, {wall:.1f} s wall, "
                     f"{cpu:.1f} s CPU, {rate} points a CPU-second")
        lines.append(f"  {answer.stdout.strip().splitlines()[0] if answer.stdout.strip() else answer.stderr.strip()}")

    # Hash seed for valid test vectors
    seed, vectors = choose_seed(venv, cells)
    say(f"PYTHONHASHSEED={seed} gives CharLib valid test vectors for every cell")
    lines.append(f"PYTHONHASHSEED={seed}")

    # Configuration of every cell
    settings = config["settings"]
    plans = {}
    for name, cell in cells.items():
        first, slews, loads, others = read_grid(Path(arguments.grids), name)
        netlist = Path(arguments.netlists) / f"{name}.spice"
        if not netlist.exists():
            raise SystemExit(f"peer: no netlist {netlist}; run eclink extract first")
        folder = out / "config" / name
        probe = out / "probe" / name
        for place in (folder, probe):
            shutil.rmtree(place, ignore_errors=True)
            place.mkdir(parents=True)
        used = set(cell["inputs"]) | set(cell["outputs"]) | {"VPWR", "VGND"}
        for place in (folder, probe):
            write_wrapper(place / f"{name}_tied.spice", name, netlist, cell["ties"], used)
        write_config(folder, settings, name, cell, models, slews, loads, out / "results" / name)
        write_config(probe, settings, name, cell, models, slews[:1], loads[:1], out / "probe_results" / name)
        harnesses = len(vectors[name]["vectors"])
        plans[name] = (slews, loads, harnesses)
        note = f", other arcs on other grids: {', '.join(others)}" if others else ""
        say(f"{name}: grid of {first} ({len(slews)} slews, {len(loads)} loads), {harnesses} test vectors{note}")
        lines.append(f"{name}: grid of {first}, {len(slews)} x {len(loads)}, {harnesses} test vectors{note}")

    # Probe one grid point a cell
    logs = out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    probes = [Run(name, out / "probe" / name, logs / f"{name}.probe.log", plans[name][2]) for name in cells]
    probes = run_all(venv, probes, arguments.jobs, seed, "probe")
    passed = [run.name for run in probes if run.library]

    # Run the full grid where the probe wrote a library
    finals = []
    if not arguments.probe_only and passed:
        finals = [Run(name, out / "config" / name, logs / f"{name}.log",
                      len(plans[name][0]) * len(plans[name][1]) * plans[name][2]) for name in passed]
        finals = run_all(venv, finals, arguments.jobs, seed, "grid")

    # Report what ran and what failed
    for stage, runs in (("probe", probes), ("grid", finals)):
        for run in sorted(runs, key=lambda item: item.name):
            state = "library written" if run.library else f"failed, exit {run.status}"
            lines.append(f"{stage} {run.name}: {state}, {run.simulations} simulations, "
                         f"{run.wall:.1f} s wall, {run.cpu:.1f} s CPU, log {run.log}")
            if not run.library:
                lines += [f"    {line}" for line in tail(run.log)]
    total_cpu = sum(run.cpu for run in probes + finals)
    total_simulations = sum(run.simulations for run in probes + finals)
    if total_simulations:
        lines.append(f"CharLib: {total_simulations} simulations, {total_cpu:.1f} s CPU, "
                     f"{total_cpu / total_simulations:.2f} CPU-seconds a simulation")

    # Library in eclink's names
    written = []
    normalised = out / "cells"
    shutil.rmtree(normalised, ignore_errors=True)
    normalised.mkdir(parents=True)
    for run in finals:
        if run.library:
            slews, loads, _ = plans[run.name]
            charlib_slews = [float(f"{slew / SLEW_SHARE:.9g}") for slew in slews]
            target = normalised / f"{run.name}.lib"
            normalise(run.library, target, run.name, cells[run.name], slews, charlib_slews)
            written.append(str(target))
    merged = out / "charlib.lib"
    merged.unlink(missing_ok=True)
    if written:
        subprocess.run([sys.executable, "-m", "eclink.cli", "merge", *sorted(written), "-o", str(merged)], check=True)
        lines.append(f"merged library: {merged}")
    else:
        lines.append("merged library: none, CharLib wrote no library")

    report = out / "report.txt"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    say(f"report written to {report}")
    failed = [run.name for run in probes + finals if not run.library]
    if failed:
        say(f"CharLib failed on {', '.join(sorted(set(failed)))}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
