# Ring oscillator deck

import csv
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import bounds, result_table
from ..char.jobs import format_number
from ..cores import job_count
from ..errors import EclinkError
from ..link.csm import arc_setup
from ..link.deck import DECK_DIR as LINK_DECK_DIR
from ..link.deck import MAX_STEP_NS, STEP_NS, instance_nodes, network_lines
from ..link.model import DRIVER_NODE, SEGMENTS, link_network
from ..outputs import quiet
from ..spice import fill_template, run_deck
from .predict import RingError, check_stage_count, link_folder, parse_ring_link

DECK_DIR = Path(__file__).parent / "decks"

# Periods measured at n0 and the last of them averaged. A ring started from alternate levels
# oscillates at its own period from its first period on, so only the first is left out of the mean.
MEASURED_PERIODS = 5
MEAN_PERIODS = 4

# Predicted periods run. The last measured rise of n0 comes about MEASURED_PERIODS + 1/2 ring periods
# after the start, and a ring that still meets the 10% ring bound can be 1/0.9 times slower than
# predicted, which puts that rise at 6.11 predicted periods and leaves 0.89 of a period of the run to spare.
RUN_PERIODS = 7

# Largest share by which the last two periods may differ
PERIOD_AGREEMENT = 0.01

# Longest run, in largest time steps
STEP_LIMIT = 100000

LINK_SUBCIRCUIT = "ring_link"


def crossing_names():
    return [f"cross{index}" for index in range(1, MEASURED_PERIODS + 2)]


def element(name, nodes, value):
    return fill_template(LINK_DECK_DIR / "link_element.sp", {"name": name, "nodes": nodes, "value": value}).rstrip("\n")


def ring_deck(setup, link, stages, period_s, kit):
    """Deck text of the ring and its run length in ns, for a predicted period in seconds."""
    check_stage_count(stages)
    if not (math.isfinite(period_s) and period_s > 0):
        raise RingError(f"predicted period {period_s!r} s is not positive")
    stop_ns = RUN_PERIODS * period_s * 1e9
    if stop_ns / MAX_STEP_NS > STEP_LIMIT:
        raise RingError(
            f"a {stages}-stage ring run of {RUN_PERIODS} predicted periods needs more than {STEP_LIMIT} time steps "
            f"of {MAX_STEP_NS:g} ns"
        )
    vdd = setup.vdd

    # Build one link subcircuit, without the receiver pin
    network, receiver = link_network(link, 0.0)
    joined = receiver == DRIVER_NODE
    ports = [DRIVER_NODE] if joined else [DRIVER_NODE, receiver]

    # Place the stages and the links around the ring
    inputs = [f"n{index}" for index in range(stages)]
    outputs = [inputs[(index + 1) % stages] if joined else f"d{index}" for index in range(stages)]
    lines = []
    for index in range(stages):
        nodes = instance_nodes(setup.cell, setup.ports, {setup.related: inputs[index], setup.pin: outputs[index]})
        lines.append(element(f"xs{index}", nodes, setup.cell))
        ends = outputs[index] if joined else f"{outputs[index]} {inputs[(index + 1) % stages]}"
        lines.append(element(f"xl{index}", ends, LINK_SUBCIRCUIT))

    # Start from alternate levels, so that n0 and the last input are both high
    levels = [f".ic v({node})={format_number(vdd if index % 2 == 0 else 0.0)}" for index, node in enumerate(inputs)]

    half = format_number(setup.thresholds.input_level(vdd, "rise"))
    measures = [
        f"meas tran {name} when v({inputs[0]})={half} rise={index}"
        for index, name in enumerate(crossing_names(), start=1)
    ]
    deck = fill_template(DECK_DIR / "ring.sp", {
        "stages": stages,
        "cell": setup.cell,
        "arc": setup.arc,
        "link": link.text,
        "last": stages - 1,
        "periods": RUN_PERIODS,
        "segments": SEGMENTS,
        **kit.model_values(setup.corner),
        "netlist": setup.netlist.resolve(),
        "temp": format_number(setup.corner.temp),
        "vdd": format_number(vdd),
        "link_ports": " ".join(ports),
        "network": "\n".join(network_lines(network)),
        "instances": "\n".join(lines),
        "levels": "\n".join(levels),
        "step": f"{format_number(STEP_NS)}n",
        "stop": format_number(stop_ns),
        "max_step": f"{format_number(MAX_STEP_NS)}n",
        "measures": "\n".join(measures),
        "probe": inputs[0],
    })
    return deck, stop_ns


@dataclass(frozen=True)
class RingRun:
    stages: int
    period: float
    periods: tuple
    seconds: float
    run_dir: Path
    last_crossing: float = math.nan
    stop: float = math.nan

    @property
    def spare_periods(self):
        """Run time after the last measured crossing, in predicted periods."""
        if not (math.isfinite(self.stop) and self.stop > 0 and math.isfinite(self.last_crossing)):
            raise RingError(f"ring run {self.run_dir} holds no run length or last crossing")
        return (self.stop - self.last_crossing) * RUN_PERIODS / self.stop


def mean_period(crossings, run_dir):
    """Mean of the last periods in seconds, from rising crossing times at one input."""
    if len(crossings) < MEAN_PERIODS + 1:
        raise RingError(f"ring deck {run_dir}: fewer than {MEAN_PERIODS + 1} crossings")
    periods = [second - first for first, second in zip(crossings, crossings[1:])]
    if not all(math.isfinite(period) and period > 0 for period in periods):
        raise RingError(f"ring deck {run_dir}: the crossing times do not increase")
    if abs(periods[-1] - periods[-2]) > PERIOD_AGREEMENT * periods[-2]:
        raise RingError(
            f"ring deck {run_dir} has not settled: its last two periods differ by more than {PERIOD_AGREEMENT:.0%}"
        )
    return (crossings[-1] - crossings[-1 - MEAN_PERIODS]) / MEAN_PERIODS, tuple(periods)


def run_ring(setup, link, stages, period_s, kit, run_dir):
    """Simulated ring period from the deck, with the run's wall time."""
    run_dir = Path(run_dir)
    deck, stop_ns = ring_deck(setup, link, stages, period_s, kit)
    names = crossing_names()
    start = time.perf_counter()
    try:
        measures = run_deck(deck, run_dir, expected=names, name="ring")
    except EclinkError as error:
        raise RingError(
            f"ring deck {run_dir} does not oscillate within its run of {RUN_PERIODS} predicted periods: {error}"
        ) from None
    seconds = time.perf_counter() - start
    crossings = [measures[name] for name in names]
    period, periods = mean_period(crossings, run_dir)
    return RingRun(stages, period, periods, seconds, run_dir, crossings[-1], stop_ns * 1e-9)


def simulate_rings(prediction, kit, counts, run_root, netlist_dir="build/extracted", jobs=None, progress=quiet):
    """One ring run a stage count, one ngspice thread each, in parallel threads.

    By default as many rings run at once as there are stage counts, but no more than the cores this process may use.
    """
    workers = job_count(jobs, most=len(counts))
    stage = prediction.stage
    setup = arc_setup(prediction.library, kit, stage.cell, stage.arc, netlist_dir)
    run_root = Path(run_root)

    def one(count):
        folder = run_root / f"ring_{setup.short}_{count}_{link_folder(prediction.link)}"
        progress(f"ro: ring deck of {count} stages in {folder}")
        started = time.perf_counter()
        try:
            run = run_ring(setup, prediction.link, count, prediction.period(count), kit, folder)
        except EclinkError:
            progress(f"ro: ring deck of {count} stages failed after {time.perf_counter() - started:.0f} s")
            raise
        progress(f"ro: ring deck of {count} stages done after {run.seconds:.0f} s, period {run.period * 1e9:.4f} ns")
        return run

    progress(f"ro: {len(counts)} ring decks, {workers} at once")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, counts))


# Comparison

@dataclass(frozen=True)
class RingRow:
    stages: int
    predicted_ns: float
    simulated_ns: float
    run_seconds: float
    run_dir: str
    bound: bounds.Bound = bounds.RING
    name: str = ""
    link: str = ""

    @property
    def error(self):
        return (self.predicted_ns - self.simulated_ns) / self.simulated_ns

    @property
    def holds(self):
        return self.bound.holds(self.predicted_ns, self.simulated_ns)


def compare_rings(prediction, runs, names=None):
    """Predicted against simulated periods; names gives a case name to each stage count."""
    return [
        RingRow(run.stages, prediction.period(run.stages) * 1e9, run.period * 1e9, run.seconds, str(run.run_dir),
                name=(names or {}).get(run.stages, ""), link=prediction.link.text)
        for run in runs
    ]


def ring_misses(rows):
    return [row for row in rows if not row.holds]


TABLE_FIELDS = ["name", "link", "stages", "predicted_ns", "simulated_ns", "error_pct", "bound_pct", "ring_run_s", "run"]


def table_rows(rows):
    return [
        [row.name or "-", row.link or "-", str(row.stages), f"{row.predicted_ns:.4f}", f"{row.simulated_ns:.4f}",
         f"{100 * row.error:+.2f}", f"{row.bound.percent:g}", f"{row.run_seconds:.1f}", row.run_dir]
        for row in rows
    ]


# Ring cases

CASE_FIELDS = ["name", "stage", "stages", "link"]


@dataclass(frozen=True)
class RingCase:
    name: str
    stage: str
    stages: int
    link: object

    @property
    def key(self):
        """Cases with the same stage cell and link share one prediction."""
        return (self.stage, self.link.text)


def read_ring_cases(path, tlef):
    """Ring cases from a CSV file; lines that begin with # are comments, and a garbled row fails with its line."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"ring cases {path} do not exist")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise RingError(f"{path} holds no ring case")
    rows = list(csv.reader([line for _, line in lines]))
    if rows[0] != CASE_FIELDS:
        raise RingError(f"{path}:{lines[0][0]}: the header is {rows[0]}, not {CASE_FIELDS}")
    cases, first_lines = [], {}
    for (number, _), row in zip(lines[1:], rows[1:]):
        if len(row) != len(CASE_FIELDS) or not all(field.strip() for field in row):
            raise RingError(f"{path}:{number}: the row does not have {len(CASE_FIELDS)} filled fields")
        name, stage, stages, link = (field.strip() for field in row)
        if name in first_lines:
            raise RingError(f"{path}:{number}: name {name} is used twice, first on line {first_lines[name]}")
        first_lines[name] = number
        if not stages.isdigit():
            raise RingError(f"{path}:{number}: stage count {stages!r} is not a whole number")
        try:
            cases.append(RingCase(name, stage, check_stage_count(int(stages)), parse_ring_link(link, tlef)))
        except EclinkError as error:
            raise RingError(f"{path}:{number}: {error}") from None
    if not cases:
        raise RingError(f"{path} holds no ring case")
    return cases


def write_table(rows, path):
    return result_table.write_table(TABLE_FIELDS, table_rows(rows), path)


def format_table(rows):
    return result_table.format_table(TABLE_FIELDS, table_rows(rows))
