# Current-source driver

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..char.arcs import combinational_arcs, three_state_arcs
from ..char.jobs import LEAD_NS, POWER_NODES, format_number, single_ramp_points
from ..char.thresholds import NAMES, Thresholds
from ..errors import EclinkError
from ..kit import Corner
from ..liberty import parse_file
from ..outputs import quiet
from ..spice import fill_template, run_deck
from ..units import library_value
from . import driver
from .solver import EDGES, RCNetwork, check_edge, solve

DECK_DIR = Path(__file__).parent / "decks"

LEVELS = 19
DEFAULT_SLEW_NS = 0.1
DEFAULT_LOAD_PF = 0.1

# Table, solver and playback time step, in seconds. A tenth of this step
# moves buf_8 delays by under 0.001%, lumped or through a 50-segment link.
TABLE_STEP = 1e-12

# Held-output run length after the input ramp ends
HOLD_TAIL_NS = 1.0

# Share of the planned stop time by which the data may end early
STOP_SHARE = 1e-6

# Longer tails to try, in turn, when a held output has not settled (mux2_4 needs more than 1 ns)
LONGER_TAILS_NS = (2.0, 4.0)

# Settling: over the last tenth of a run, every level's current moves less
# than this share of the largest current in the table
SETTLE_WINDOW = 0.1
SETTLE_SHARE = 1e-3

# Cout fit: grid loads nearest the load, golden-section steps, refusal
FIT_LOADS = 3
SEARCH_STEPS = 40
FIT_LIMIT = 0.05

TABLE_KEYS = (
    "times", "levels", "currents", "vdd", "input_crossing", "slew_ns", "edge", "input_edge",
    "cell", "arc", "state", "netlist", "deck", "cout", "fit_loads", "fit_errors",
)


class CsmError(EclinkError):
    pass


# Library, cell and arc lookup

def load_library(path):
    path = Path(path)
    if not path.is_file():
        raise CsmError(f"library {path} does not exist")
    from ..liberty.table import check_shapes

    # Refuse a bad table anywhere, as merge does, even one that no run reads
    library = parse_file(path)
    check_shapes(library)
    return library


def find_cell(library, name):
    try:
        return driver.find_cell(library, name)
    except driver.DriverError as error:
        raise CsmError(str(error)) from None


def split_arc(arc_name):
    try:
        return list(driver.split_arc(arc_name))
    except driver.DriverError as error:
        raise CsmError(str(error)) from None


def find_timing(cell, related, pin_name):
    pin = cell.group("pin", pin_name)
    if pin is None or pin.attr("direction") != "output":
        raise CsmError(f"{cell.name} has no output pin {pin_name}")
    timings = [
        timing for timing in pin.groups("timing")
        if timing.attr("related_pin") == related and timing.attr("timing_type") in (None, "combinational")
    ]
    if not timings:
        raise CsmError(f"{cell.name} has no combinational arc {related}:{pin_name}")
    try:
        return pin, driver.slowest_timing(cell, timings, f"{related}:{pin_name}")
    except EclinkError as error:
        raise CsmError(str(error)) from None


def delay_table(library, cell, timing, arc_name, edge):
    """The delay table of an edge, on the load beside a three-state output as driver.arc_table gives it."""
    group = timing.group(f"cell_{edge}")
    if group is None:
        raise CsmError(f"{cell.name} {timing.attr('related_pin')} has no cell_{edge} table")
    template = library.group("lu_table_template", group.name)
    variables = (template.attr("variable_1"), template.attr("variable_2")) if template else None
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise CsmError(f"{cell.name} cell_{edge}: template {group.name} is not indexed by input slew, then load")
    try:
        return driver.arc_table(library, cell, timing, arc_name, f"cell_{edge}")
    except driver.DriverError as error:
        raise CsmError(str(error)) from None


def library_thresholds(library):
    values = {name: library.attr(name) for name in NAMES if library.attr(name) is not None}
    return Thresholds.from_attributes(values, source=library.filename or "library")


def state_name(state):
    """Name of a sensitising state, as the deck, the driver and OpenSTA give it: its when string, or none."""
    return state.when() or "none"


@dataclass
class ArcSetup:
    cell: str
    short: str
    related: str
    pin: str
    state: object
    ports: list
    netlist: Path
    thresholds: Thresholds
    corner: Corner
    tables: dict
    states: list = field(default_factory=list)
    own_pf: float = 0.0

    @property
    def arc(self):
        return f"{self.related}:{self.pin}"

    @property
    def vdd(self):
        return self.corner.vdd

    def for_state(self, index):
        """The same arc with the side inputs at sensitising state index."""
        if not 0 <= index < len(self.states):
            raise CsmError(f"{self.cell} {self.arc} has {len(self.states)} sensitising states, not a state {index}")
        return replace(self, state=self.states[index])

    def state_text(self):
        return state_name(self.state)

    def state_index(self, text):
        """Index of the sensitising state whose state_text is text."""
        names = [state_name(state) for state in self.states]
        if names.count(text) != 1:
            raise CsmError(f"{self.cell} {self.arc} has {names.count(text)} sensitising states {text!r}, not one; "
                           f"its states are {', '.join(names)}")
        return names.index(text)

    def input_edge(self, edge):
        """Input edge that moves the output along edge."""
        return edge if self.state.positive else ("fall" if edge == "rise" else "rise")

    def port_nodes(self, out_node, in_node="in"):
        nodes = []
        for port in self.ports:
            if port == self.related:
                nodes.append(in_node)
            elif port == self.pin:
                nodes.append(out_node)
            elif port in self.state.values:
                nodes.append("vdd" if self.state.values[port] else "0")
            elif port in POWER_NODES:
                nodes.append(POWER_NODES[port])
            else:
                raise CsmError(f"{self.cell}: port {port} is neither the input, the output, a side input nor a supply")
        return " ".join(nodes)


def arc_setup(library_path, kit, cell_name, arc_name, netlist_dir, state=0):
    """Driver arc at one of its sensitising side states, by default the first."""
    library = load_library(library_path)
    cell = find_cell(library, cell_name)
    related, pin_name = split_arc(arc_name)
    pin, timing = find_timing(cell, related, pin_name)

    # List the side states that sensitise the arc
    inputs = [group.name for group in cell.groups("pin") if group.attr("direction") == "input"]
    function = pin.attr("function")
    if not function:
        raise CsmError(f"{cell.name} pin {pin_name} has no function")
    if pin.attr("three_state"):
        arcs = three_state_arcs(function, pin.attr("three_state"), pin_name, inputs)
    else:
        arcs = combinational_arcs(function, pin_name, inputs)
    arcs = [arc for arc in arcs if arc.related_pin == related and arc.timing_type == "combinational"]
    if not arcs or not arcs[0].states:
        raise CsmError(f"{cell.name} function {function!r} gives no sensitising state for {arc_name}")

    # Take the corner from the library header
    conditions = library.group("operating_conditions")
    corner_name = library.attr("default_operating_conditions")
    if conditions is None or corner_name is None:
        raise CsmError(f"{library_path}: no operating_conditions or default_operating_conditions")
    corner = Corner.parse(corner_name)
    voltage = float(conditions.attr("voltage"))
    if abs(voltage - corner.vdd) > 1e-6:
        raise CsmError(f"{library_path}: operating voltage {voltage} V is not that of corner {corner_name}")

    # Read the tables into a three-state output on the load beside it
    try:
        own_pf = driver.own_capacitance(cell, pin_name)
    except driver.DriverError as error:
        raise CsmError(str(error)) from None

    full = kit.full_name(cell.name)
    netlist = Path(netlist_dir) / f"{full}.spice"
    if not netlist.is_file():
        raise CsmError(f"cell {full} has no extracted netlist {netlist}; run eclink extract first")
    setup = ArcSetup(
        cell=full, short=kit.short_name(full), related=related, pin=pin_name, state=arcs[0].states[0],
        ports=kit.ports(full), netlist=netlist, thresholds=library_thresholds(library), corner=corner,
        tables={edge: delay_table(library, cell, timing, arc_name, edge) for edge in EDGES}, states=list(arcs[0].states),
        own_pf=own_pf,
    )
    return setup.for_state(state)


# Current table

@dataclass
class CurrentTable:
    """Current into the output node against time (columns) and output voltage (rows)."""

    edge: str
    input_edge: str
    times: np.ndarray
    levels: np.ndarray
    currents: np.ndarray
    vdd: float
    input_crossing: float
    slew_ns: float
    cell: str = ""
    arc: str = ""
    state: str = ""
    netlist: str = ""
    deck: str = ""
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.levels = np.asarray(self.levels, dtype=float)
        self.currents = np.asarray(self.currents, dtype=float)
        check_edge(self.edge)
        if self.currents.shape != (len(self.levels), len(self.times)) or len(self.times) < 2 or len(self.levels) < 2:
            raise CsmError(f"current table of {self.currents.shape} does not match {len(self.levels)} levels by {len(self.times)} times")
        if not np.all(np.isfinite(self.currents)):
            raise CsmError("current table holds values that are not finite")
        for name, axis in (("time", self.times), ("level", self.levels)):
            spacing = np.diff(axis)
            if not np.all(spacing > 0) or np.ptp(spacing) > 1e-6 * spacing[0]:
                raise CsmError(f"current table {name} axis is not evenly spaced and increasing")
        self.time_spacing = float(self.times[1] - self.times[0])
        self.level_spacing = float(self.levels[1] - self.levels[0])
        self.rows = self.currents.tolist()

    def current(self, time, volts):
        """Bilinear current and its slope in volts; time is held at the ends, voltage extrapolated."""
        place = (time - self.times[0]) / self.time_spacing
        place = min(max(place, 0.0), len(self.times) - 1.0)
        column = min(int(place), len(self.times) - 2)
        within = place - column

        height = (volts - self.levels[0]) / self.level_spacing
        row = min(max(int(math.floor(height)), 0), len(self.levels) - 2)
        above = height - row

        lower, upper = self.rows[row], self.rows[row + 1]
        low = lower[column] + within * (lower[column + 1] - lower[column])
        high = upper[column] + within * (upper[column + 1] - upper[column])
        return low + above * (high - low), (high - low) / self.level_spacing

    def peak(self):
        return float(np.abs(self.currents).max())

    def save(self, path, cout, fit_loads=(), fit_errors=()):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez(
            path, times=self.times, levels=self.levels, currents=self.currents, vdd=self.vdd,
            input_crossing=self.input_crossing, slew_ns=self.slew_ns, edge=self.edge, input_edge=self.input_edge,
            cell=self.cell, arc=self.arc, state=self.state, netlist=self.netlist, deck=self.deck, cout=cout,
            fit_loads=np.asarray(fit_loads, dtype=float), fit_errors=np.asarray(fit_errors, dtype=float),
        )
        return path

    def playback_rows(self):
        """Levels and rows of the playback file, with one guard row beyond each rail.

        table2D leaves its output unchanged when the voltage leaves the
        table, so the guard rows extend the table by one level step with
        the same linear extrapolation that the solver uses.
        """
        levels = [self.levels[0] - self.level_spacing] + self.levels.tolist() + [self.levels[-1] + self.level_spacing]
        below = 2 * self.currents[0] - self.currents[1]
        above = 2 * self.currents[-1] - self.currents[-2]
        return levels, [below.tolist()] + self.rows + [above.tolist()]

    def write_playback(self, path):
        """Table file of the XSPICE table2D model: x is time, y is the output voltage."""
        levels, rows = self.playback_rows()
        lines = [
            "* x count", str(len(self.times)),
            "* y count", str(len(levels)),
            "* x values (s)", " ".join(format_number(time) for time in self.times),
            "* y values (V)", " ".join(format_number(level) for level in levels),
            "* current into the output (A), one row a y value",
        ]
        lines += [" ".join(format_number(value) for value in row) for row in rows]
        Path(path).write_text("\n".join(lines) + "\n")
        return levels[0], levels[-1]


def load_table(path):
    """Current table and its Cout in farads from a stored file."""
    path = Path(path)
    if not path.is_file():
        raise CsmError(f"current table {path} does not exist")
    try:
        with np.load(path, allow_pickle=False) as stored:
            missing = [key for key in TABLE_KEYS if key not in stored.files]
            if missing:
                raise CsmError(f"current table {path} lacks {', '.join(missing)}")
            values = {key: stored[key] for key in TABLE_KEYS}
    except (OSError, ValueError) as error:
        raise CsmError(f"current table {path} cannot be read: {error}") from None
    table = CurrentTable(
        edge=str(values["edge"]), input_edge=str(values["input_edge"]), times=values["times"],
        levels=values["levels"], currents=values["currents"], vdd=float(values["vdd"]),
        input_crossing=float(values["input_crossing"]), slew_ns=float(values["slew_ns"]),
        cell=str(values["cell"]), arc=str(values["arc"]), state=str(values["state"]),
        netlist=str(values["netlist"]), deck=str(values["deck"]),
        extra={"fit_loads": values["fit_loads"].tolist(), "fit_errors": values["fit_errors"].tolist()},
    )
    return table, float(values["cout"])


class CurrentSourceDriver:
    """Table current and Cout of each edge, for the solver."""

    def __init__(self, tables, couts):
        self.tables = dict(tables)
        self.couts = dict(couts)
        vdds = {table.vdd for table in self.tables.values()}
        if len(vdds) != 1:
            raise CsmError(f"current tables at {len(vdds)} supply voltages")
        self.vdd = vdds.pop()

    def table(self, edge):
        if edge not in self.tables:
            raise CsmError(f"no current table for the {edge} edge")
        return self.tables[edge]

    def start_level(self, edge):
        return 0.0 if edge == "rise" else self.vdd

    def capacitance(self, edge):
        return self.couts[edge]

    def time_step(self, edge):
        return self.table(edge).time_spacing

    def start_time(self, edge):
        return float(self.table(edge).times[0])

    def input_crossing(self, edge):
        return self.table(edge).input_crossing

    def current(self, edge, time, volts):
        return self.tables[edge].current(time, volts)


# Held-output run

def read_wrdata(path, names, stop):
    """Times and one row of currents a vector, from a wrdata file with one time column and a header."""
    path = Path(path)
    if not path.is_file():
        raise CsmError(f"held-output data {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["time"] + list(names):
        raise CsmError(f"held-output data {path}: the header is not time and the {len(names)} hold currents")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise CsmError(f"held-output data {path}:{number}: expected {len(names) + 1} numbers")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.diff(data[:, 0]) > 0) or data[0, 0] != 0:
        raise CsmError(f"held-output data {path}: times do not start at 0 and increase")
    # ngspice writes times to nine digits, so the last time may fall a few parts in 1e9 short
    if data[-1, 0] < stop * (1 - STOP_SHARE):
        raise CsmError(f"held-output data {path} is short: it ends at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return data[:, 0], data[:, 1:].T


def check_settled(times, currents, levels, name):
    """Raise when a level's current still moves over the last tenth of the run."""
    tail = times >= times[-1] * (1 - SETTLE_WINDOW)
    if tail.sum() < 2:
        raise CsmError(f"held-output run {name}: fewer than two time points in the last {SETTLE_WINDOW:.0%}")
    peak = float(np.abs(currents).max())
    if not peak > 0:
        raise CsmError(f"held-output run {name}: no current")
    moves = currents[:, tail].max(axis=1) - currents[:, tail].min(axis=1)
    worst = int(np.argmax(moves))
    if moves[worst] > SETTLE_SHARE * peak:
        raise CsmError(
            f"held-output run {name}: the current at {levels[worst]:.4g} V does not settle, it moves by "
            f"{moves[worst] / peak:.3%} of the peak over the last {SETTLE_WINDOW:.0%} of the run "
            f"(limit {SETTLE_SHARE:.1%})"
        )


def held_output_run(setup, kit, slew_ns, run_dir, tail_ns=HOLD_TAIL_NS, inputs=None):
    """Current tables of both output edges from one ngspice deck.

    The input is the library's straight ramp of slew_ns, or with inputs,
    a Waveform for each input edge ({"rise": ..., "fall": ...}).
    """
    thresholds, vdd = setup.thresholds, setup.vdd
    levels = np.linspace(0.0, vdd, LEVELS)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    # Remove data of an earlier run, which a failed run would leave behind
    for edge in EDGES:
        (run_dir / f"held_{edge}.txt").unlink(missing_ok=True)

    # Place one copy a level
    copies = []
    for index, level in enumerate(levels):
        copies.append(f"x{index} {setup.port_nodes(f'out{index}')} {setup.cell}")
        copies.append(f"vhold{index} out{index} 0 {format_number(level)}")
    names = [f"i(vhold{index})" for index in range(LEVELS)]

    # Plan one input edge an output edge
    plans, points = {}, {}
    for edge in EDGES:
        input_edge = setup.input_edge(edge)
        if inputs is None:
            ramp = thresholds.ramp_time(slew_ns, input_edge)
            share = thresholds.input_level(1.0, input_edge)
            crossing = LEAD_NS + ramp * (share if input_edge == "rise" else 1.0 - share)
            points[edge] = single_ramp_points(vdd, LEAD_NS, ramp, input_edge == "rise")
        else:
            waveform = inputs[input_edge]
            if waveform.edge != input_edge:
                raise CsmError(f"the {input_edge} input of {setup.cell} {setup.arc} was given a {waveform.edge} waveform")
            ramp = waveform.duration_ns
            crossing = LEAD_NS + waveform.crossing_ns(thresholds)
            points[edge] = waveform.points(vdd, LEAD_NS)
        stop = LEAD_NS + ramp + tail_ns
        plans[edge] = (input_edge, ramp, crossing * 1e-9, stop * 1e-9)

    values = {
        "cell": setup.cell,
        "arc": setup.arc,
        "slew": format_number(slew_ns),
        "state": setup.state_text(),
        "count": LEVELS,
        **kit.model_values(setup.corner),
        "netlist": setup.netlist.resolve(),
        "temp": format_number(setup.corner.temp),
        "vdd": format_number(vdd),
        "copies": "\n".join(copies),
        "step": format_number(TABLE_STEP),
        "vectors": " ".join(names),
    }
    for edge, (_, _, _, stop) in plans.items():
        values[f"{edge}_points"] = points[edge]
        values[f"{edge}_stop"] = format_number(stop)
    deck = fill_template(DECK_DIR / "held_output.sp", values)
    run_deck(deck, run_dir, name="held_output")

    # Read, check and resample each edge
    tables = {}
    for edge, (input_edge, _, crossing, stop) in plans.items():
        path = run_dir / f"held_{edge}.txt"
        times, currents = read_wrdata(path, names, stop)
        check_settled(times, currents, levels, str(path))
        count = int(math.floor(stop / TABLE_STEP + 1e-6))
        grid = np.arange(count + 1) * TABLE_STEP
        resampled = np.array([np.interp(grid, times, row) for row in currents])
        tables[edge] = CurrentTable(
            edge=edge, input_edge=input_edge, times=grid, levels=levels, currents=resampled, vdd=vdd,
            input_crossing=crossing, slew_ns=slew_ns, cell=setup.cell, arc=setup.arc,
            state=setup.state_text(), netlist=setup.netlist.name, deck="held_output.sp",
        )
    return tables


# Cout fit

def nearest_loads(loads, load, count=FIT_LOADS):
    """The count grid loads nearest load by ratio, in increasing order."""
    if not 3 <= count <= 5 or count > len(loads):
        raise CsmError(f"a fit over {count} of {len(loads)} grid loads is not possible (3 to 5)")
    if not (load > 0 and loads[0] <= load <= loads[-1]):
        raise CsmError(f"load {load:g} pF is outside the grid [{loads[0]:g}, {loads[-1]:g}] pF")
    ranked = sorted((value for value in loads if value > 0), key=lambda value: (abs(math.log(value / load)), value))
    if len(ranked) < count:
        raise CsmError(f"the grid has fewer than {count} positive loads")
    return sorted(ranked[:count])


def output_share(thresholds, edge):
    return thresholds.output_level(1.0, edge)


def model_delay_ns(table, cout, load_pf, share):
    network = RCNetwork()
    network.add_capacitor("out", load_pf * 1e-12)
    driver = CurrentSourceDriver({table.edge: table}, {table.edge: cout})
    return solve(network, driver, table.edge, "out", threshold=share) * 1e9


@dataclass(frozen=True)
class CoutFit:
    edge: str
    cout: float
    loads: tuple
    model_ns: tuple
    table_ns: tuple

    @property
    def errors(self):
        return tuple(model / table - 1.0 for model, table in zip(self.model_ns, self.table_ns))

    @property
    def worst(self):
        return max(abs(error) for error in self.errors)


def fit_cout(table, references, share, steps=SEARCH_STEPS, limit=FIT_LIMIT):
    """Cout in farads that minimises the worst relative delay error over {load pF: table ns}.

    The worst error is quasi-convex in Cout because every delay grows with
    it, so a golden-section search over [0, largest fit load] finds it.
    """
    loads = sorted(references)
    if any(not references[load] > 0 for load in loads):
        raise CsmError("a reference delay is not positive")

    def worst(cout):
        return max(abs(model_delay_ns(table, cout, load, share) / references[load] - 1.0) for load in loads)

    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    low, high = 0.0, loads[-1] * 1e-12
    first, second = high - ratio * (high - low), low + ratio * (high - low)
    first_worst, second_worst = worst(first), worst(second)
    for _ in range(steps):
        if first_worst <= second_worst:
            high, second, second_worst = second, first, first_worst
            first = high - ratio * (high - low)
            first_worst = worst(first)
        else:
            low, first, first_worst = first, second, second_worst
            second = low + ratio * (high - low)
            second_worst = worst(second)
    cout = first if first_worst <= second_worst else second

    fit = CoutFit(
        edge=table.edge, cout=cout, loads=tuple(loads),
        model_ns=tuple(model_delay_ns(table, cout, load, share) for load in loads),
        table_ns=tuple(references[load] for load in loads),
    )
    if fit.worst > limit:
        shown = ", ".join(f"{load:g} pF {100 * error:+.2f}%" for load, error in zip(fit.loads, fit.errors))
        raise CsmError(
            f"{table.cell} {table.arc} {table.edge}: the best Cout ({cout * 1e15:.3f} fF) leaves a worst error of "
            f"{fit.worst:.2%}, over the {limit:.1%} limit ({shown})"
        )
    return fit


# Playback

def playback(table, cout, load_pf, share, run_dir, name="csm_playback"):
    """Delay in ns of the table played back by an XSPICE table source into Cout and the load."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    table_file = f"{name}_table.txt"
    lowest, highest = table.write_playback(run_dir / table_file)
    rises = table.edge == "rise"
    deck = fill_template(DECK_DIR / "csm_playback.sp", {
        "cell": table.cell,
        "arc": table.arc,
        "edge": table.edge,
        "slew": format_number(table.slew_ns),
        "load": format_number(load_pf),
        "stop": format_number(float(table.times[-1])),
        "table": table_file,
        "cout": format_number(cout),
        "cload": format_number(load_pf * 1e-12),
        "start": format_number(0.0 if rises else table.vdd),
        "step": format_number(table.time_spacing),
        "level": format_number(share * table.vdd),
    })
    measures = run_deck(deck, run_dir, expected=["crossing", "lowest", "highest"], name=name)

    # Check that the output stayed within the table
    if measures["lowest"] < lowest or measures["highest"] > highest:
        raise CsmError(
            f"playback in {run_dir}: the output spans {measures['lowest']:.4g} V to {measures['highest']:.4g} V, "
            f"beyond the table ({lowest:.4g} V to {highest:.4g} V)"
        )
    return (measures["crossing"] - table.input_crossing) * 1e9


# Command

def table_name(setup, edge, slew_ns):
    return f"{setup.short}_{setup.related}_{setup.pin}_{edge}_{slew_ns:g}.npz"


@dataclass
class CsmResult:
    setup: ArcSetup
    tables: dict
    fits: dict
    paths: dict
    run_dir: Path


def settled_run(setup, kit, slew_ns, run_dir, tail_ns=HOLD_TAIL_NS, inputs=None):
    """A held-output run, repeated with the longer tails until every level settles."""
    tails = [tail_ns] + [tail for tail in LONGER_TAILS_NS if tail > tail_ns]
    for number, tail in enumerate(tails):
        try:
            return held_output_run(setup, kit, slew_ns, run_dir, tail_ns=tail, inputs=inputs)
        except CsmError as error:
            if "does not settle" not in str(error) or number == len(tails) - 1:
                raise


def build_driver(library, kit, cell, arc_name, slew_ns, load_pf=DEFAULT_LOAD_PF, netlist_dir="build/extracted",
                 run_root="build/run", table_dir="build/csm", tail_ns=HOLD_TAIL_NS, progress=quiet):
    """Held-output run, Cout fit and stored tables of both edges of an arc."""
    if not slew_ns > 0:
        raise CsmError(f"slew {slew_ns:g} ns is not positive")
    setup = arc_setup(library, kit, cell, arc_name, netlist_dir)
    run_dir = Path(run_root) / f"csm_{setup.short}_{setup.related}_{setup.pin}_{slew_ns:g}"
    progress(f"driver: held-output run of {setup.short} {setup.arc} at {slew_ns:g} ns in {run_dir}")
    tables = settled_run(setup, kit, slew_ns, run_dir, tail_ns=tail_ns)

    fits, paths = {}, {}
    for edge in EDGES:
        delays = setup.tables[edge]
        references = {load: delays.lookup(slew_ns, load) for load in nearest_loads(delays.index_2, load_pf)}
        shown = ", ".join(f"{load:g}" for load in references)
        progress(f"driver: Cout fit of the {edge} edge over the table delays at {shown} pF")
        fits[edge] = fit_cout(tables[edge], references, output_share(setup.thresholds, edge))
        paths[edge] = tables[edge].save(
            Path(table_dir) / table_name(setup, edge, slew_ns), fits[edge].cout, fits[edge].loads, fits[edge].errors,
        )
    return CsmResult(setup, tables, fits, paths, run_dir)


def csm_command(library, kit, cell, arc_name, slew=None, netlist_dir="build/extracted", run_root="build/run",
                load=None, table_dir="build/csm", progress=quiet):
    slew_ns = DEFAULT_SLEW_NS if slew is None else library_value(slew, 1e-9)
    load_pf = DEFAULT_LOAD_PF if load is None else library_value(load, 1e-12)
    result = build_driver(
        library, kit, cell, arc_name, slew_ns, load_pf, netlist_dir=netlist_dir, run_root=run_root, table_dir=table_dir,
        progress=progress,
    )
    setup = result.setup
    lines = [
        f"{setup.cell} {setup.arc} current-source driver at slew {slew_ns:g} ns, state {setup.state_text()}, "
        f"Cout fitted around {load_pf:g} pF",
        *filter(None, [driver.beside_note(setup.pin, setup.own_pf)]),
        f"{'edge':<5} {'input':<5} {'Cout (fF)':>10} {'load (pF)':>10} {'model (ns)':>11} {'table (ns)':>11} {'error (%)':>10}",
    ]
    for edge in EDGES:
        fit = result.fits[edge]
        for row, load in enumerate(fit.loads):
            head = f"{edge:<5} {setup.input_edge(edge):<5} {fit.cout * 1e15:10.3f}" if row == 0 else " " * 22
            lines.append(
                f"{head} {load:10.5g} {fit.model_ns[row]:11.5f} {fit.table_ns[row]:11.5f} {100 * fit.errors[row]:+10.2f}"
            )
    lines.append(f"held-output run: {result.run_dir / 'held_output.sp'}")
    lines += [f"{edge} table: {result.paths[edge]}" for edge in EDGES]
    return "\n".join(lines)


# Slowest side state

def state_delays(setup, kit, slew_ns, load_pf, run_dir):
    """Delays in ns of every sensitising state into a lumped load: [{edge: ns}] in state order.

    Every state is a copy of its own in one ngspice process, so that the models load once.
    """
    from ..char.jobs import DelayJob, run_delay_job

    job = DelayJob(
        setup.cell, setup.netlist, setup.related, setup.pin, setup.states[0], [(slew_ns, load_pf)], setup.ports,
        Path(run_dir), name="states", states=list(setup.states),
    )
    try:
        values = run_delay_job(job, setup.thresholds, setup.corner, kit.spice_models, setup.vdd)
    except EclinkError as error:
        raise CsmError(f"{setup.cell} {setup.arc} side states: {error}") from None
    return [{"rise": value["cell_rise"], "fall": value["cell_fall"]} for value in values]


def slowest_states(delays):
    """Index of the slowest state of each edge; of equal delays, the first."""
    if not delays:
        raise CsmError("no state delays to choose the slowest from")
    for index, values in enumerate(delays):
        for edge in EDGES:
            value = values.get(edge)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CsmError(f"state {index}: {edge} delay {value!r} is not a number")
    return {edge: max(range(len(delays)), key=lambda index: (delays[index][edge], -index)) for edge in EDGES}
