# Characterisation flow

import csv
import itertools
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from tqdm import tqdm

from .. import bounds
from ..cores import job_count
from ..errors import EclinkError
from ..extract.runner import subckt_header
from ..outputs import check_folder
from . import grids as grid_rules
from .arcs import Function, combinational_arcs, sense_groups, three_state_arcs
from .grids import own_load_index, point_key
from .jobs import (DISABLE_SHARE, PULL_OHMS, DelayJob, PinCapJob, job_rows, load_groups, run_delay_job,
                   run_pincap_job)
from .leakage import GMIN, LeakageJob, leakage_states, power_unit, run_leakage_job
from .receiver import KINDS as RECEIVER_KINDS, ReceiverJob, capacitance_state, receiver_jobs, receiver_tables, run_receiver_job
from .shipped import ShippedLibrary
from .writer import cell_group, library_group, number as written_number, write_library

# Job mode of each timing type
MODES = {"combinational": "combinational", "three_state_enable": "enable", "three_state_disable": "disable"}

# Fewest and most rows (slew values) a delay job
MIN_ROWS = 4
MAX_ROWS = 24

# Longest quiet spell of the progress lines, in seconds
PROGRESS_SECONDS = 60

# Phases that run after the grids, in their order, and the progress names of the grid passes
LATER_PHASES = ("pin capacitance", "receiver", "leakage")
GRID_PHASES = {"grid": "grid and check points"}

# Accuracy bound that the tables must hold between grid points
BOUND = bounds.TABLE

# Columns of a miss report, written in place of the Liberty file of a cell that misses
MISS_FIELDS = ("cell", "arc", "table", "slew_ns", "load_pf", "table_ns", "ngspice_ns", "allowed_ns", "error_pct")


@dataclass
class CellPlan:
    name: str
    netlist: Path
    ports: list
    pins: dict
    arcs: list
    grids: dict
    grid_source: str
    # Kit's own capacitance in pF of each three-state output whose tables take the kit's load index
    kit_output_pf: dict = field(default_factory=dict)
    # Capacitance in pF that the kit's load index of each three-state output counts: the kit's own, or 0
    kit_index_pf: dict = field(default_factory=dict)
    # Committed or refined receiver grid of each input, {pin: (index_1, index_2)}
    receiver_grids: dict = field(default_factory=dict)


@dataclass
class CharResult:
    written: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    reported: list = field(default_factory=list)
    jobs: int = 0
    points: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    cores: int = 1

    def summary(self):
        reports = f"{len(self.reported)} miss reports, " if self.reported else ""
        return (
            f"char: {len(self.written)} cells written, {reports}{len(self.failed)} failed, "
            f"{self.jobs} jobs, {self.points} points, {self.wall_seconds:.0f} s on {self.cores} cores"
        )

    def failures(self):
        """One line a failed cell, CELL: reason."""
        return [f"{cell}: {reason}" for cell, reason in sorted(self.failed.items())]


def check_netlist(netlist, cell, ports):
    """Refuse a netlist that is not one .subckt of the cell, closed by one .ends, with the kit's ports in their order.

    The decks connect the cell by position, so a netlist that fails here would only fail later inside every
    ngspice run.
    """
    if not netlist.is_file():
        raise EclinkError(f"cell {cell} has no extracted netlist {netlist}; run eclink extract first")
    try:
        lines = netlist.read_text(errors="replace").splitlines()
    except OSError as error:
        raise EclinkError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    try:
        _, _, words = subckt_header(lines, cell)
    except EclinkError as error:
        raise EclinkError(f"{netlist}: {error}") from None
    found = [word for word in words if "=" not in word]
    if found != list(ports):
        raise EclinkError(
            f"{netlist}: the ports of {cell} are {' '.join(found) or 'none'}, not the kit's {' '.join(ports)}; "
            "run eclink extract again"
        )


def plan_cell(kit, shipped, cell, netlist_dir, grid_dir, corner):
    netlist = Path(netlist_dir) / f"{cell}.spice"
    group = shipped.cell(cell)
    ports = kit.ports(cell)
    check_netlist(netlist, cell, ports)

    # Read pin directions and functions from the kit
    pins = {}
    for pin in group.groups("pin"):
        pins[pin.name] = {
            "direction": pin.attr("direction"),
            "function": pin.attr("function"),
            "three_state": pin.attr("three_state"),
            "power": pin.attr("related_power_pin") or kit.power,
            "ground": pin.attr("related_ground_pin") or kit.ground,
        }
    inputs = [name for name, info in pins.items() if info["direction"] == "input"]
    arcs = []
    for name, info in pins.items():
        if info["direction"] in ("output", "inout") and info["function"]:
            if info["three_state"]:
                arcs += three_state_arcs(info["function"], info["three_state"], name, inputs)
            else:
                arcs += combinational_arcs(info["function"], name, inputs)
    if not arcs:
        raise EclinkError(f"cell {cell}: no output pin with a function")

    # Take the committed grid, else the kit's index values
    committed = grid_rules.load_grid(grid_dir, corner, cell) or {}
    grids, kit_pf = {}, {}
    counted = {
        name: float(group.group("pin", name).attr("capacitance") or 0.0) if kit.settings["index_counts_output"] else 0.0
        for name, info in pins.items() if info["three_state"]
    }
    source = "committed" if committed else "kit"
    for arc in arcs:
        if arc.key in committed:
            grids[arc.key] = (committed[arc.key]["index_1"], committed[arc.key]["index_2"])
            continue
        indices = shipped.arc_indices(cell, arc.pin, arc.related_pin, arc.timing_type)
        if indices is None:
            raise EclinkError(f"cell {cell}: no grid for arc {arc.key}, committed or in the kit")
        grids[arc.key] = indices
        if pins[arc.pin]["three_state"]:
            kit_pf[arc.key] = counted[arc.pin]
        if committed:
            source = "mixed"
    receivers = grid_rules.load_receiver_grids(grid_dir, corner, cell)
    return CellPlan(cell, netlist, ports, pins, arcs, grids, source, kit_pf, counted, receivers)


def move_kit_grids(plans, output_pf):
    """Give the arcs into a three-state output that start from the kit's index this project's own load index."""
    for plan in plans:
        for key, kit_pf in plan.kit_output_pf.items():
            arc = next(arc for arc in plan.arcs if arc.key == key)
            index_1, index_2 = plan.grids[key]
            plan.grids[key] = (index_1, own_load_index(index_2, kit_pf, output_pf.get((plan.name, arc.pin), 0.0)))
        plan.kit_output_pf = {}


def phase_rank(phase):
    """Order of the phases in the first line: pin capacitance, the grids, then the other later phases."""
    return LATER_PHASES.index(phase) + (1 if phase != LATER_PHASES[0] else 0) if phase in LATER_PHASES else 1


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


class Progress:
    """Jobs, points and time left of a whole characterisation run, over all of its phases.

    Phases are planned before the first job runs, so that the first line names the jobs of the run, and a phase
    drops the planned jobs of cells that failed or missed before it starts. A terminal gets a tqdm bar; any other stream gets
    plain lines, at every tenth of the jobs and after each quiet spell of PROGRESS_SECONDS. The time left scales the
    time so far by the cost of the jobs still to run against the cost of those done, so it needs one finished job.
    """

    def __init__(self, label, workers, stream=None, interval=None):
        self.label = label
        self.workers = workers
        self.stream = stream if stream is not None else sys.stderr
        self.interval = PROGRESS_SECONDS if interval is None else interval
        self.phases = {}
        self.done = 0
        self.points_done = 0
        self.cost_done = 0.0
        self.started = None
        self.spoken = 0.0
        self.lock = threading.Lock()
        self.bar = None
        self.stopped = threading.Event()
        self.ticker = None

    @property
    def total(self):
        return sum(jobs for jobs, _, _ in self.phases.values())

    @property
    def points(self):
        return sum(points for _, points, _ in self.phases.values())

    @property
    def cost(self):
        return sum(cost for _, _, cost in self.phases.values())

    def say(self, text):
        self.spoken = time.time()
        if self.bar is not None:
            self.bar.write(text, file=self.stream)
        else:
            print(text, file=self.stream, flush=True)

    def add(self, phase, jobs, points, cost):
        """Plan the jobs of a phase, or of a further refinement pass once the run has started."""
        if not (isinstance(jobs, int) and jobs >= 0 and isinstance(points, int) and points >= 0 and cost >= 0):
            raise EclinkError(f"progress of {self.label}: phase {phase} cannot plan {jobs!r} jobs, "
                              f"{points!r} points at cost {cost!r}")
        with self.lock:
            if phase in self.phases:
                raise EclinkError(f"progress of {self.label}: phase {phase} is planned twice")
            self.phases[phase] = (jobs, points, float(cost))
            if self.started is not None:
                self.say(f"{self.label}: {phase}, {counted(jobs, 'job')}, {counted(points, 'point')}, "
                         f"{counted(self.total, 'job')} in all")
                self._resize()

    def settle(self, phase, jobs, points, cost):
        """Replace the planned jobs of a phase by those that run, without the cells that have failed."""
        with self.lock:
            if phase not in self.phases:
                raise EclinkError(f"progress of {self.label}: phase {phase} was never planned")
            planned = self.phases[phase][0]
            if not 0 <= jobs <= planned:
                raise EclinkError(f"progress of {self.label}: phase {phase} runs {jobs} jobs, planned {planned}")
            self.phases[phase] = (jobs, points, float(cost))
            text = f"{self.label}: {phase}, {counted(jobs, 'job')}"
            if jobs < planned:
                text += f", {planned - jobs} left out with failed or missed cells, {counted(self.total, 'job')} in all"
            self.say(text)
            self._resize()

    def start(self, cells):
        """Write the first line, which names the whole run, once."""
        with self.lock:
            if self.started is not None:
                return
            self.started = time.time()
            parts = []
            for phase in sorted(self.phases, key=phase_rank):
                jobs, points, _ = self.phases[phase]
                shown = f" ({counted(points, 'point')})" if points else ""
                parts.append(f"{counted(jobs, 'job')} of {phase}{shown}")
            self.say(
                f"{self.label}: {counted(cells, 'cell')} on {counted(self.workers, 'core')}, "
                f"{counted(self.total, 'job')} and {counted(self.points, 'point')}: {', '.join(parts)}"
            )
            if getattr(self.stream, "isatty", lambda: False)():
                self.bar = tqdm(total=self.total, desc=self.label, unit="job", file=self.stream)
            elif self.total:
                self.ticker = threading.Thread(target=self._tick, daemon=True)
                self.ticker.start()

    def _resize(self):
        if self.bar is not None:
            self.bar.total = self.total
            self.bar.refresh()

    def line(self):
        elapsed = time.time() - self.started
        text = f"{self.label}: {self.done} of {self.total} jobs done after {elapsed / 60:.1f} min"
        if 0 < self.cost_done < self.cost:
            left = elapsed * (self.cost - self.cost_done) / self.cost_done
            text += f", about {left / 60:.1f} min left"
        elif not self.cost_done and self.done < self.total:
            text += ", time left known after the first job"
        return text

    def _tick(self):
        while not self.stopped.wait(max(1.0, self.spoken + self.interval - time.time())):
            with self.lock:
                if time.time() - self.spoken >= self.interval:
                    self.say(self.line())

    def update(self, points, cost):
        """Count one finished job, failed or not."""
        with self.lock:
            if self.started is None:
                raise EclinkError(f"progress of {self.label}: a job finished before the run started")
            if self.done >= self.total:
                raise EclinkError(f"progress of {self.label}: more jobs finished than the {self.total} planned")
            self.done += 1
            self.points_done += points
            self.cost_done += cost
            if self.bar is not None:
                self.bar.update(1)
            elif self.done * 10 // self.total != (self.done - 1) * 10 // self.total:
                self.say(self.line())

    def close(self):
        """Stop the lines; the last one repeats the job count of the end line."""
        self.stopped.set()
        with self.lock:
            if self.bar is not None:
                self.bar.close()
                self.bar = None
            if self.started is not None and self.done * 10 // max(1, self.total) != 10:
                self.say(self.line())


class Runner:
    """Runs delay jobs on a pool of threads, each one ngspice process."""

    def __init__(self, shipped, corner, models, vdd, jobs, run_root):
        self.shipped = shipped
        self.corner = corner
        self.models = models
        self.vdd = vdd
        self.workers = job_count(jobs)
        self.run_root = Path(run_root)
        self.cache = {}
        self.result = None
        self.progress = Progress("char", self.workers)
        self.output_pf = {}

    def simulate(self, plans, wanted, label):
        """Simulate the wanted points of every arc state that are not cached.

        wanted: {(cell, arc key): [(slew, load), ...]}. Returns {cell: error}.
        """
        jobs = self.plan(plans, wanted, label)
        self.progress.start(len(plans))
        return self.run(jobs)

    def plan(self, plans, wanted, label, count=True):
        """Delay jobs of the wanted points that are not cached, counted into the run as a phase.

        count=False plans the same phase again with as many jobs, without counting them twice.
        """
        pieces = []
        for plan in plans:
            for arc in plan.arcs:
                points = wanted.get((plan.name, arc.key), [])
                for number, state in enumerate(arc.states):
                    cached = self.cache.setdefault((plan.name, arc.key, number), {})
                    fresh = sorted({point for point in points if point not in cached})
                    for group, rows in enumerate(load_groups(job_rows(fresh)) if fresh else []):
                        pieces.append((plan, arc, number, state, group, rows))

        # Cut the rows into jobs: enough jobs to keep every worker busy and to keep
        # the tail short, but at least MIN_ROWS rows a job, because each job loads
        # the models again (about 6 s)
        total_rows = sum(len(rows) for *_, rows in pieces)
        size = min(MAX_ROWS, max(MIN_ROWS, math.ceil(total_rows / (4 * self.workers))))
        jobs = []
        for plan, arc, number, state, group, rows in pieces:
            for start in range(0, len(rows), size):
                chunk = rows[start:start + size]
                folder = f"{arc.related_pin}_{arc.pin}_{MODES[arc.timing_type]}_s{number}_{label}_l{group}_r{start}"
                points = [(slew, load) for slew, loads in chunk for load in loads]
                jobs.append((plan, arc, number, DelayJob(
                    plan.name, plan.netlist, arc.related_pin, arc.pin, state, points, plan.ports,
                    self.run_root / plan.name / folder, name=folder, mode=MODES[arc.timing_type],
                )))

        # Start the longest jobs first
        jobs.sort(key=lambda item: -job_cost(item[3]))

        # Count the pass into the run before its first job
        phase = GRID_PHASES.get(label) or f"refine pass {label.removeprefix('refine')}"
        if count:
            self.progress.add(phase, len(jobs), sum(len(job.points) for *_, job in jobs),
                              sum(job_cost(job) for *_, job in jobs))
        return phase, jobs

    def run(self, planned, failed=None):
        """Run planned delay jobs but those of failed cells; returns {cell: error}.

        Each job's copies take the written capacitance of a three-state output off their load index.
        """
        phase, jobs = planned
        failed = failed or {}
        if any(plan.name in failed for plan, *_ in jobs):
            jobs = [item for item in jobs if item[0].name not in failed]
            settle_phase(self, phase, [job for *_, job in jobs])
        for plan, arc, _, job in jobs:
            job.output_pf = self.output_pf.get((plan.name, arc.pin), 0.0)
        costs = {id(job): job_cost(job) for *_, job in jobs}

        errors = {}
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {
                pool.submit(run_delay_job, job, self.shipped.thresholds, self.corner, self.models, self.vdd): (plan, arc, number, job)
                for plan, arc, number, job in jobs
            }
            for future in as_completed(futures):
                plan, arc, number, job = futures[future]
                self.progress.update(len(job.points), costs[id(job)])
                try:
                    results = future.result()
                except EclinkError as error:
                    errors.setdefault(plan.name, str(error))
                    continue
                self.cache[(plan.name, arc.key, number)].update(results)
                if self.result:
                    self.result.transients += len({slew for slew, _ in job.points})
        return errors

    def tables(self, plan, arc, points, states=None):
        """Slowest value over the side states (all, or the numbers in states) at each point, for every table
        that a state gives."""
        tables = {}
        for point in points:
            found = {}
            for number in (range(len(arc.states)) if states is None else states):
                for name, value in self.cache[(plan.name, arc.key, number)][point].items():
                    found.setdefault(name, []).append(value)
            for name, values in found.items():
                tables.setdefault(name, {})[point] = max(values)
        for name, values in tables.items():
            if len(values) != len(points):
                raise EclinkError(f"{plan.name} arc {arc.key}: table {name} is not filled at every point")
        return tables


def wanted_points(plans, with_axes):
    wanted = {}
    for plan in plans:
        for arc in plan.arcs:
            index_1, index_2 = plan.grids[arc.key]
            points = grid_rules.grid_points(index_1, index_2) + grid_rules.centre_points(index_1, index_2)
            if with_axes:
                points += grid_rules.axis_points(index_1, index_2)
            wanted[(plan.name, arc.key)] = [(point_key(x), point_key(y)) for x, y in points]
    return wanted


def arc_misses(runner, plan, arc, share, with_axes):
    index_1, index_2 = plan.grids[arc.key]
    keyed_1 = [point_key(value) for value in index_1]
    keyed_2 = [point_key(value) for value in index_2]
    grid = [(x, y) for x in keyed_1 for y in keyed_2]
    between = [(point_key(x), point_key(y)) for x, y in grid_rules.centre_points(index_1, index_2)]
    if with_axes:
        between += [(point_key(x), point_key(y)) for x, y in grid_rules.axis_points(index_1, index_2)]
    # Check each timing group that the arc is written as
    misses, ratios = [], {}
    for _, states in sense_groups(arc):
        tables = runner.tables(plan, arc, grid, states)
        simulated = runner.tables(plan, arc, between, states)
        misses += grid_rules.check_midpoints(keyed_1, keyed_2, tables, simulated, BOUND, share)
        for point, ratio in grid_rules.error_ratios(keyed_1, keyed_2, tables, simulated, BOUND).items():
            ratios[point] = max(ratios.get(point, 0.0), ratio)
    return ratios, misses


def miss_rows(plan, arc, misses):
    """Report rows of the points of an arc that miss the bound, each with its error in % of ngspice."""
    rows = []
    for name, slew, load, estimate, reference, allowed in misses:
        rows.append({
            "cell": plan.name, "arc": arc.key, "table": name, "slew_ns": f"{slew:g}", "load_pf": f"{load:g}",
            "table_ns": f"{estimate:.6g}", "ngspice_ns": f"{reference:.6g}", "allowed_ns": f"{allowed:.6g}",
            "error_pct": f"{100 * (estimate - reference) / abs(reference):+.3f}",
        })
    return rows


def write_miss_report(path, rows):
    # Write beside the report and rename it into place, so that a stopped run leaves no half of it
    path = Path(path)
    partial = path.with_name(f".{path.name}.partial")
    try:
        with partial.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=MISS_FIELDS)
            writer.writeheader()
            writer.writerows(rows)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def describe_misses(arc, misses):
    worst = max(misses, key=lambda miss: abs(miss[3] - miss[4]) / miss[5])
    name, slew, load, estimate, reference, allowed = worst
    return (
        f"arc {arc.key}: {len(misses)} points between grid points miss the bound, worst {name} at "
        f"slew {slew:g} ns load {load:g} pF: table {estimate * 1000:.2f} ps against ngspice "
        f"{reference * 1000:.2f} ps (allowed {allowed * 1000:.2f} ps)"
    )


def refine_grids(runner, plans, grid_dir, corner_name):
    failed = {}
    active = list(plans)
    for number in range(1, grid_rules.MAX_PASSES + 2):
        errors = runner.simulate(active, wanted_points(active, with_axes=True), f"refine{number}")
        failed.update(errors)
        active = [plan for plan in active if plan.name not in failed]
        again = []
        for plan in active:
            changed = False
            for arc in plan.arcs:
                ratios, misses = arc_misses(runner, plan, arc, grid_rules.REFINE_SHARE, with_axes=True)
                if not misses:
                    continue
                index_1, index_2 = plan.grids[arc.key]
                new_1, new_2 = grid_rules.split(
                    [point_key(value) for value in index_1], [point_key(value) for value in index_2], misses, ratios
                )
                last = number > grid_rules.MAX_PASSES
                if last or len(new_1) > grid_rules.MAX_VALUES or len(new_2) > grid_rules.MAX_VALUES:
                    # Keep the grid when every midpoint meets the whole bound, else fail the cell
                    _, over = arc_misses(runner, plan, arc, 1.0, with_axes=True)
                    if not over:
                        continue
                    reason = ("refinement did not converge: " if last
                              else f"refinement needs more than {grid_rules.MAX_VALUES} index values: ")
                    failed[plan.name] = reason + describe_misses(arc, over)

                    # Keep the last simulated grids, so that the miss can be run again on them
                    grid_rules.save_grid(grid_dir, corner_name, plan.name, plan.grids, miss=failed[plan.name],
                                         receivers=plan.receiver_grids)
                    break
                plan.grids[arc.key] = (new_1, new_2)
                changed = True
            if plan.name not in failed and changed:
                again.append(plan)
        for plan in active:
            if plan.name not in failed and plan not in again:
                grid_rules.save_grid(grid_dir, corner_name, plan.name, plan.grids, receivers=plan.receiver_grids)
        active = again
        if not active:
            break
    return failed


def refinement_points(index_1, index_2):
    """Grid points, centres and axis midpoints, keyed as the grids are."""
    points = grid_rules.grid_points(index_1, index_2) + grid_rules.centre_points(index_1, index_2)
    points += grid_rules.axis_points(index_1, index_2)
    return sorted({(point_key(x), point_key(y)) for x, y in points})


def receiver_misses(job, share):
    """Misses and error ratios of a finished receiver job between its grid points."""
    index_1, index_2 = job.grid
    keyed_1 = [point_key(value) for value in index_1]
    keyed_2 = [point_key(value) for value in index_2]
    grid = set(grid_rules.grid_points(keyed_1, keyed_2))
    tables = {kind: {point: job.results[point][kind] for point in grid} for kind in RECEIVER_KINDS}
    simulated = {kind: {point: values[kind] for point, values in job.results.items() if point not in grid}
                 for kind in RECEIVER_KINDS}
    misses = grid_rules.check_midpoints(keyed_1, keyed_2, tables, simulated, bounds.RECEIVER, share, RECEIVER_KINDS)
    ratios = grid_rules.error_ratios(keyed_1, keyed_2, tables, simulated, bounds.RECEIVER, RECEIVER_KINDS)
    return misses, ratios


def refine_receivers(runner, plans, grid_dir, corner_name, failed):
    """Refine each input's receiver grid as the delay grids: split the intervals whose midpoints miss half the
    bound, for at most MAX_PASSES passes and MAX_VALUES values an index, then write the grids."""
    active = [plan for plan in plans if plan.name not in failed]
    for number in range(1, grid_rules.MAX_PASSES + 2):
        jobs = []
        for plan in active:
            try:
                jobs += receiver_jobs(plan, runner.shipped, runner.run_root, runner.output_pf, refinement_points,
                                      label=f"_refine{number}")
            except EclinkError as error:
                failed.setdefault(plan.name, str(error))
        jobs = [job for job in jobs if job.cell not in failed]
        if not jobs:
            break
        runner.progress.add(f"receiver refine pass {number}", len(jobs), sum(len(job.points) for job in jobs),
                            sum(job_cost(job) for job in jobs))
        done = run_receiver_jobs(runner, jobs, failed)
        again = set()
        plans_by_name = {plan.name: plan for plan in active}
        for job in done:
            if job.cell in failed:
                continue
            plan = plans_by_name[job.cell]
            misses, ratios = receiver_misses(job, grid_rules.REFINE_SHARE)
            index_1, index_2 = job.grid
            plan.receiver_grids[job.pin] = (list(index_1), list(index_2))
            if not misses:
                continue
            new_1, new_2 = grid_rules.split([point_key(value) for value in index_1],
                                            [point_key(value) for value in index_2], misses, ratios)
            if number > grid_rules.MAX_PASSES or len(new_1) > grid_rules.MAX_VALUES or len(new_2) > grid_rules.MAX_VALUES:
                # Keep the grid when every midpoint meets the whole bound, else fail the cell
                over, _ = receiver_misses(job, 1.0)
                if over:
                    worst = max(over, key=lambda miss: abs(miss[3] - miss[4]) / miss[5])
                    failed[plan.name] = (f"receiver refinement of pin {job.pin} did not meet the bound: {len(over)} "
                                         f"points miss, worst {worst[0]} at slew {worst[1]:g} ns load {worst[2]:g} pF")
                continue
            plan.receiver_grids[job.pin] = (new_1, new_2)
            again.add(plan.name)
        for plan in active:
            if plan.name not in failed:
                grid_rules.save_grid(grid_dir, corner_name, plan.name, plan.grids, receivers=plan.receiver_grids)
        active = [plan for plan in active if plan.name in again and plan.name not in failed]
        if not active:
            break
    return failed


def driver_off(three_state, inputs):
    """First input vector, counting up from all low, that turns the driver off."""
    function = Function(three_state)
    for levels in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, levels))
        if function.evaluate(values):
            return values
    raise EclinkError(f"three_state {three_state!r} is never true, so the driver cannot be turned off")


def signal_pins(plan):
    """Input and output pin names of a cell plan."""
    inputs = [name for name, info in plan.pins.items() if info["direction"] == "input"]
    outputs = [name for name, info in plan.pins.items() if info["direction"] in ("output", "inout")]
    return inputs, outputs


@cache
def device_count(netlist):
    try:
        return max(1, sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm"))
    except OSError:
        return 1


def job_cost(job):
    """Rough ngspice work of a job for the time left, in the unit of DelayJob.cost (a transient weighs ten points)."""
    if isinstance(job, DelayJob):
        return job.cost
    devices = device_count(job.netlist)
    if isinstance(job, ReceiverJob):
        return job.cost * devices
    if isinstance(job, PinCapJob):
        return (len(job.pins) + 10) * devices
    if isinstance(job, LeakageJob):
        return len(job.states) * devices
    raise EclinkError(f"no cost for a job of type {type(job).__name__}")


def settle_phase(runner, phase, jobs):
    runner.progress.settle(phase, len(jobs), sum(len(getattr(job, "points", ())) for job in jobs),
                           sum(job_cost(job) for job in jobs))


def cell_jobs(runner, jobs, run, failed, phase):
    """Run one job a cell on the runner's workers: {cell: result}; a failed job fails its cell."""
    settle_phase(runner, phase, jobs)
    results = {}
    with ThreadPoolExecutor(max_workers=runner.workers) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            runner.progress.update(0, job_cost(job))
            try:
                results[job.cell] = future.result()
            except EclinkError as error:
                failed.setdefault(job.cell, str(error))
    return results


def pincap_jobs(runner, plans, failed):
    jobs = []
    for plan in plans:
        if plan.name in failed:
            continue
        inputs, outputs = signal_pins(plan)
        sensitizing = {pin: capacitance_state(plan.arcs, pin, inputs) for pin in inputs}

        # Drive a three-state output itself, with its driver off
        driven = list(inputs)
        for pin in outputs:
            if plan.pins[pin]["three_state"]:
                sensitizing[pin] = driver_off(plan.pins[pin]["three_state"], inputs)
                driven.append(pin)
        jobs.append(PinCapJob(
            plan.name, plan.netlist, driven, sensitizing, plan.ports, outputs,
            runner.run_root / plan.name / "pincap", name="pincap",
        ))
    return jobs


def three_state_capacitances(plans, capacitances):
    """Written capacitance in pF of each three-state output: {(cell, pin): pF}.

    STA adds a three-state output's own capacitance to the load of the net that it drives, so the tables
    into that output, and the receiver tables with that output's load, take it off their load index.
    """
    found = {}
    for plan in plans:
        for pin, info in plan.pins.items():
            if info["three_state"] and pin in capacitances.get(plan.name, {}):
                rise, fall = capacitances[plan.name][pin]
                found[(plan.name, pin)] = float(written_number((rise + fall) / 2))
    return found


def pincap_results(runner, plans, failed):
    return cell_jobs(runner, pincap_jobs(runner, plans, failed), lambda job: run_pincap_job(
        job, runner.shipped.thresholds, runner.corner, runner.models, runner.vdd), failed, "pin capacitance")


def leakage_jobs(runner, plans, failed):
    jobs = []
    for plan in plans:
        if plan.name in failed:
            continue
        inputs, outputs = signal_pins(plan)
        try:
            functions = {name: plan.pins[name]["function"] for name in outputs if plan.pins[name].get("function")}
            states = leakage_states(inputs, plan.name, runner.shipped.cell(plan.name), functions)
        except EclinkError as error:
            failed.setdefault(plan.name, str(error))
            continue
        jobs.append(LeakageJob(plan.name, plan.netlist, plan.ports, inputs, outputs, states,
                               runner.run_root / plan.name / "leakage"))
    return jobs


def leakage_results(runner, plans, failed):
    """Leakage of every input state: {cell: [(when, watts)]}, one ngspice process a cell."""
    jobs = leakage_jobs(runner, plans, failed)
    return cell_jobs(runner, jobs, lambda job: run_leakage_job(job, runner.corner, runner.models, runner.vdd), failed,
                     "leakage")


def receiver_list(runner, plans, failed):
    jobs = []
    for plan in plans:
        if plan.name in failed:
            continue
        try:
            jobs += receiver_jobs(plan, runner.shipped, runner.run_root, runner.output_pf)
        except EclinkError as error:
            failed.setdefault(plan.name, str(error))
    return jobs


def receiver_results(runner, plans, failed):
    """Receiver capacitance tables of every input pin: {cell: {pin: (index_1, index_2, values)}}."""
    jobs = receiver_list(runner, plans, failed)
    jobs.sort(key=lambda job: -job.cost)
    settle_phase(runner, "receiver", jobs)
    results = {}
    for job in run_receiver_jobs(runner, jobs, failed):
        results.setdefault(job.cell, {})[job.pin] = receiver_tables(job)
        if runner.result:
            runner.result.transients += len({slew for slew, _ in job.points})
    return results


def run_receiver_jobs(runner, jobs, failed):
    """Run receiver jobs on the runner's workers; returns those that finished, and a failed job fails its cell."""
    done = []
    with ThreadPoolExecutor(max_workers=runner.workers) as pool:
        futures = {pool.submit(run_receiver_job, job, runner.shipped.thresholds, runner.corner, runner.models,
                               runner.vdd): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            runner.progress.update(len(job.points), job_cost(job))
            try:
                future.result()
            except EclinkError as error:
                failed.setdefault(job.cell, str(error))
                continue
            done.append(job)
    return done


def plan_later_phases(runner, plans):
    """Count the pin capacitance, receiver and leakage jobs into the run before the grids start.

    A cell that fails its plan here is left out of the later phases and fails again when its phase runs.
    """
    failed = {}
    for phase, build in zip(LATER_PHASES, (pincap_jobs, receiver_list, leakage_jobs)):
        jobs = build(runner, plans, failed)
        runner.progress.add(phase, len(jobs), sum(len(getattr(job, "points", ())) for job in jobs),
                            sum(job_cost(job) for job in jobs))


def three_state_comment(plan):
    """Definitions of the three-state measurements, written into the cell."""
    pins = [name for name, info in plan.pins.items() if info["three_state"]]
    if not pins:
        return None
    text = []
    for pin in pins:
        controls = sorted({arc.related_pin for arc in plan.arcs if arc.pin == pin and arc.timing_type != "combinational"})
        off = driver_off(plan.pins[pin]["three_state"], [n for n, i in plan.pins.items() if i["direction"] == "input"])
        off_text = ", ".join(f"{name}={int(level)}" for name, level in off.items())
        text.append(
            f"{pin}: three_state_enable from {', '.join(controls)} at its input threshold to {pin} at its output "
            f"threshold, with {pin} starting high impedance at the other rail. three_state_disable from the same "
            f"edge to {pin} moving {DISABLE_SHARE:.0%} of the swing away from its driven level, with {PULL_OHMS:.0f} ohm "
            f"from {pin} to the other rail beside the load. A disable drives no edge, so its rise_transition and "
            f"fall_transition are 0, as in the kit's library, and the slew at {pin} is that of the arcs that drive it. "
            f"The capacitance of {pin} is charge over swing with the driver off ({off_text}). STA adds it to the "
            f"load of the net that {pin} drives, so the load index of every table into {pin}, and of the receiver "
            f"tables of the inputs, is that total: the capacitor beside {pin} is the index less this capacitance."
        )
    return " ".join(text)


def characterise(kit, corner_name, out_dir, cells=None, netlist_dir="build/extracted", grid_dir="grids",
                 jobs=None, refine=False, run_root="build/run", report_misses=False):
    started = time.time()
    cpu_start = os.times()
    corner = kit.corner(corner_name)
    job_count(jobs)

    # Check the places to read and write before any run
    if Path(netlist_dir).exists() and not Path(netlist_dir).is_dir():
        raise EclinkError(f"netlist folder {netlist_dir} is not a folder")
    check_folder(out_dir, "output folder")
    check_folder(run_root, "run folder")
    if refine:
        check_folder(grid_dir, "grid folder")

    # Resolve the cells
    if cells:
        names = [kit.full_name(cell) for cell in cells]
    else:
        names = sorted(path.stem for path in Path(netlist_dir).glob(f"{kit.prefix}*.spice"))
        if not names:
            raise EclinkError(f"no extracted netlists in {netlist_dir}; run eclink extract first")

    shipped = ShippedLibrary(kit.liberty(corner_name), names)
    if abs(shipped.vdd - corner.vdd) > 1e-9 or abs(shipped.operating["temperature"] - corner.temp) > 1e-9:
        raise EclinkError(f"{shipped.path}: operating conditions do not match corner {corner_name}")

    plans = [plan_cell(kit, shipped, name, netlist_dir, grid_dir, corner_name) for name in names]
    runner = Runner(shipped, corner, kit.spice_models, shipped.vdd, jobs, Path(run_root) / "char" / corner_name)
    result = CharResult(cores=runner.workers)
    runner.result = result

    # Plan the phases, so that the first line names every job
    try:
        plan_later_phases(runner, plans)
        grid = None if refine else runner.plan(plans, wanted_points(plans, with_axes=False), "grid")
        runner.progress.start(len(plans))

        # Measure the pin capacitances first, because the tables into a three-state output count its own
        failed = {}
        capacitances = pincap_results(runner, plans, failed)
        result.transients += len(capacitances)
        runner.output_pf = three_state_capacitances(plans, capacitances)
        if any(plan.kit_output_pf for plan in plans):
            move_kit_grids(plans, runner.output_pf)
            if not refine:
                grid = runner.plan(plans, wanted_points(plans, with_axes=False), "grid", count=False)

        # Simulate grids and the points between them
        if refine:
            failed.update(refine_grids(runner, [plan for plan in plans if plan.name not in failed], grid_dir,
                                       corner_name))
            refine_receivers(runner, plans, grid_dir, corner_name, failed)
        else:
            failed.update(runner.run(grid, failed))
            missed = {}
            for plan in plans:
                if plan.name in failed:
                    continue
                for arc in plan.arcs:
                    _, misses = arc_misses(runner, plan, arc, 1.0, with_axes=False)
                    if misses and report_misses:
                        missed.setdefault(plan.name, []).extend(miss_rows(plan, arc, misses))
                    elif misses:
                        failed[plan.name] = describe_misses(arc, misses)
                        break

            # Write the report of a cell that misses in place of its Liberty file
            for name, rows in missed.items():
                check_folder(out_dir, "output folder").mkdir(parents=True, exist_ok=True)
                result.reported.append(write_miss_report(Path(out_dir) / f"{name}.misses.csv", rows))
                for row in rows:
                    print(f"char: {name} misses {row['arc']} {row['table']} at slew {row['slew_ns']} ns load "
                          f"{row['load_pf']} pF: table {row['table_ns']} ns against ngspice {row['ngspice_ns']} ns "
                          f"({row['error_pct']}%)")
            plans = [plan for plan in plans if plan.name not in missed]

        receivers = receiver_results(runner, plans, failed)
        leakages = leakage_results(runner, plans, failed)
    finally:
        runner.progress.close()
    result.jobs = runner.progress.done
    result.points = runner.progress.points_done
    unit = power_unit(shipped.library.attr("leakage_power_unit"))

    # Write one library a cell
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for plan in plans:
        if plan.name in failed:
            continue
        tables = {}
        for arc in plan.arcs:
            index_1, index_2 = plan.grids[arc.key]
            keyed_1 = [point_key(value) for value in index_1]
            keyed_2 = [point_key(value) for value in index_2]
            points = [(x, y) for x in keyed_1 for y in keyed_2]
            groups = [(sense, runner.tables(plan, arc, points, states)) for sense, states in sense_groups(arc)]
            tables[arc.key] = (keyed_1, keyed_2, groups)
        templates = {(len(index_1), len(index_2)) for index_1, index_2, _ in tables.values()}
        templates |= {(len(index_1), len(index_2)) for index_1, index_2, _ in receivers.get(plan.name, {}).values()}
        comment = (
            f"Generated by eclink char at {corner_name} from ngspice runs on the extracted netlist "
            f"{plan.netlist.name}. The header attributes are copied from the kit Liberty of the same "
            f"corner, and every table value, capacitance and leakage value comes from those runs, each at gmin "
            f"{GMIN:g} S. The leakage of a state is the supply current times the supply voltage at one DC operating "
            f"point, and the states stand in the order of the kit's own library."
        )
        library = library_group(f"eclink_{corner_name}", shipped, comment, templates)
        library.add(cell_group(
            plan.name, kit.area(plan.name), shipped.cell(plan.name), plan.pins, plan.arcs, tables,
            capacitances[plan.name], comment=three_state_comment(plan), receivers=receivers.get(plan.name),
            leakage=(unit, leakages[plan.name]),
        ))
        result.written.append(write_library(out / f"{plan.name}.lib", library))

    result.failed = failed
    cpu_end = os.times()
    result.cpu_seconds = (cpu_end.children_user + cpu_end.children_system) - (
        cpu_start.children_user + cpu_start.children_system
    )
    result.wall_seconds = time.time() - started
    return result
