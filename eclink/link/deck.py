# Link deck

import math
import time
from dataclasses import dataclass
from pathlib import Path

from ..char.arcs import combinational_arcs, three_state_arcs
from ..char.jobs import LEAD_NS, POWER_NODES, SETTLE_SHARE, format_number, ramp_points, single_ramp_points
from .. import bounds
from ..errors import EclinkError
from ..kit import Corner
from ..outputs import quiet
from ..spice import fill_template, parse_measures, run_deck
from ..char.receiver import capacitance_state
from .csm import arc_setup, find_cell, load_library
from .model import DRIVER_NODE, SEGMENTS, LinkError, link_network

DECK_DIR = Path(__file__).parent / "decks"

EDGES = ("rise", "fall")
FIGURES = ("rise", "fall", "slew_rise", "slew_fall")
MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "level_start", "level_first", "level_turn",
            "level_second")

# Time step and largest time step of the transient, in ns
STEP_NS = 0.01
MAX_STEP_NS = 0.005

# Settling after an input edge: both ramps, a floor for the cell delays and
# a number of time constants of the whole link
SETTLE_FLOOR_NS = 1.0
SETTLE_CONSTANTS = 8

# A deck of many links holds those whose runs end within this ratio of the shortest of them
RUN_RATIO = 2.0

# Each half of the run is cut at this many of the largest time steps. A link
# that needs longer is still run, and its measures or the settle check fail.
HALF_STEP_LIMIT = 10000


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str
    state: object
    ports: list
    outputs: list
    netlist: Path
    capacitance_pf: float

    def port_nodes(self, pin_node, output_nodes=None, tag=""):
        nodes = {output: f"rcv_{output.lower()}{tag}" for output in self.outputs}
        nodes.update(output_nodes or {})
        nodes.update({name: "vdd" if level else "0" for name, level in self.state.values.items()})
        nodes[self.pin] = pin_node
        return instance_nodes(self.cell, self.ports, nodes)


@dataclass(frozen=True)
class RunPlan:
    first: float
    second: float
    stop: float
    capped: bool

    # A link deck runs each half in a transient of its own, with its edge at first
    @property
    def first_stop(self):
        return self.second

    @property
    def second_stop(self):
        return self.first + self.stop - self.second


def instance_nodes(cell, ports, nodes):
    missing = [port for port in ports if port not in nodes and port not in POWER_NODES]
    if missing:
        raise LinkError(f"{cell}: no level for port {', '.join(missing)}")
    return " ".join(nodes[port] if port in nodes else POWER_NODES[port] for port in ports)


def receiver_setup(library, kit, cell_name, pin_name, netlist_dir):
    """Receiver cell with its other inputs at the state of the pin's capacitance measurement."""
    try:
        cell = find_cell(library, cell_name)
        full = kit.full_name(cell.name)
    except EclinkError as error:
        raise LinkError(f"receiver {cell_name}: {error}") from None
    pin = cell.group("pin", pin_name)
    if pin is None or pin.attr("direction") != "input":
        raise LinkError(f"receiver pin {pin_name} is not an input of {cell.name}")
    capacitance = pin.attr("capacitance")
    if capacitance is None:
        raise LinkError(f"receiver pin {cell.name} {pin_name} has no capacitance")

    # Tie the other inputs as the pin's capacitance was measured
    inputs = [group.name for group in cell.groups("pin") if group.attr("direction") == "input"]
    outputs = [group for group in cell.groups("pin") if group.attr("direction") in ("output", "inout")]
    arcs = []
    for output in outputs:
        function = output.attr("function")
        if not function:
            continue
        if output.attr("three_state"):
            arcs += three_state_arcs(function, output.attr("three_state"), output.name, inputs)
        else:
            arcs += combinational_arcs(function, output.name, inputs)
    wanted = capacitance_state(arcs, pin_name, inputs)
    states = [state for arc in arcs if arc.related_pin == pin_name for state in arc.states if state.values == wanted]
    if not states:
        raise LinkError(f"receiver pin {cell.name} {pin_name} reaches no output")
    state = states[0]

    netlist = Path(netlist_dir) / f"{full}.spice"
    if not netlist.is_file():
        raise LinkError(f"cell {full} has no extracted netlist {netlist}; run eclink extract first")
    return Receiver(
        cell=full, pin=pin_name, state=state, ports=kit.ports(full), outputs=[output.name for output in outputs],
        netlist=netlist, capacitance_pf=float(capacitance),
    )


def driver_kohm(table, slew_ns):
    """Driver resistance from the delay slope over the last two loads of its table, in kohm."""
    loads = table.index_2
    if len(loads) < 2:
        raise LinkError(f"delay table {table.kind} has fewer than two loads")
    try:
        slope = (table.lookup(slew_ns, loads[-1]) - table.lookup(slew_ns, loads[-2])) / (loads[-1] - loads[-2])
    except EclinkError as error:
        raise LinkError(f"driver table at slew {slew_ns:g} ns: {error}") from None
    return slope / math.log(2)


def run_plan(ramps, constants):
    """Times of the two input edges and the end of the run, in ns.

    ramps and constants hold the input ramp and the time constant of the
    link for the first and the second half of the run.
    """
    limit = HALF_STEP_LIMIT * MAX_STEP_NS
    halves = [2 * ramp + SETTLE_FLOOR_NS + SETTLE_CONSTANTS * constant for ramp, constant in zip(ramps, constants)]
    capped = any(half > limit for half in halves)
    halves = [half if half <= limit else limit for half in halves]
    first = LEAD_NS
    second = first + halves[0]
    return RunPlan(first, second, second + halves[1], capped)


def check_levels(measures, targets, vdd, run_dir):
    """The receiver pin must sit within SETTLE_SHARE of its rail before each edge and at the end."""
    for name, target in targets.items():
        value = measures[name]
        if abs(value - target) > SETTLE_SHARE * vdd:
            raise LinkError(
                f"link deck {run_dir}: receiver pin at {value:.4f} V for {name}, not within "
                f"{SETTLE_SHARE:.0%} of {target:g} V"
            )
    for name in MEASURES[:4]:
        if not measures[name] > 0:
            raise LinkError(f"link deck {run_dir}: {name} is {measures[name]:g} s, not positive")


def network_lines(network, tag=""):
    """Element lines of the RC network, from the same pi segments as the solver."""
    lines = []
    for index, (first, second, ohms) in enumerate(network.resistors, start=1):
        lines.append(fill_template(DECK_DIR / "link_element.sp", {
            "name": f"r{index}{tag}", "nodes": f"{first}{tag} {second}{tag}", "value": format_number(ohms),
        }).rstrip("\n"))
    nodes = [(node, farads) for node, farads in network.capacitance.items() if farads > 0]
    for index, (node, farads) in enumerate(nodes, start=1):
        lines.append(fill_template(DECK_DIR / "link_element.sp", {
            "name": f"c{index}{tag}", "nodes": f"{node}{tag} 0", "value": format_number(farads),
        }).rstrip("\n"))
    return lines


def include_lines(netlists):
    paths = dict.fromkeys(Path(path).resolve() for path in netlists)
    return "\n".join(fill_template(DECK_DIR / "link_include.sp", {"netlist": path}).rstrip("\n") for path in paths)


def deck_values(link, kit, corner, driver, receiver, plan, ramps, output_nodes=None, tag=""):
    """Template values of the link and path decks but for their edge measures.

    output_nodes maps receiver outputs to deck nodes; any other output gets
    a node of its own. tag ends the name of every node and element of the
    link, so that several links can share one deck.
    """
    vdd = corner.vdd

    # Build the wires and the two instances
    network, receiver_node = link_network(link, 0.0)
    receiver_node += tag
    instances = {
        "driver_instance": (f"xdrv{tag}", driver.port_nodes(DRIVER_NODE + tag, f"in{tag}"), driver.cell),
        "receiver_instance": (f"xrcv{tag}", receiver.port_nodes(receiver_node, output_nodes, tag), receiver.cell),
    }

    values = {
        "tag": tag,
        "driver": driver.cell,
        "arc": link.arc,
        "tx": link.tx.text(),
        "lump": format_number(link.lump_f),
        "rx": link.rx.text(),
        "receiver": receiver.cell,
        "receiver_pin": receiver.pin,
        "slew": format_number(link.slew_ns),
        "segments": SEGMENTS,
        "receiver_node": receiver_node,
        **kit.model_values(corner),
        "includes": include_lines([driver.netlist, receiver.netlist]),
        "temp": format_number(corner.temp),
        "vdd": format_number(vdd),
        "points": ramp_points(vdd, plan.first, ramps[0], plan.second, ramps[1]),
        "network": "\n".join(network_lines(network, tag)),
        "step": f"{format_number(STEP_NS)}n",
        "max_step": f"{format_number(MAX_STEP_NS)}n",
        "first": format_number(plan.first),
        "second": format_number(plan.second),
        "stop": format_number(plan.stop),
        "settle": format_number(plan.stop - 0.01),
    }
    for key, (name, nodes, cell) in instances.items():
        element = fill_template(DECK_DIR / "link_element.sp", {"name": name, "nodes": nodes, "value": cell})
        values[key] = element.rstrip("\n")
    return values


@dataclass(frozen=True)
class LinkRow:
    """One link of a link deck, its driver at one sensitising state."""

    link: object
    name: str
    driver: object
    receiver: Receiver
    plan: RunPlan
    ramps: list
    halves: list
    targets: dict
    inputs: dict = None


def link_row(link, kit, library_path, corner, netlist_dir="build/extracted", state=0, inputs=None, name="",
             setup=None, library=None):
    """A link at one driver state, with its run plan and expected levels.

    The input is the library's straight ramp at the link's slew, or with
    inputs, a Waveform of each input edge ({"rise": ..., "fall": ...}).
    setup and library, when given, spare a reading of the library.
    """
    if isinstance(corner, str):
        corner = Corner.parse(corner)
    if not link.slew_ns > 0:
        raise LinkError(f"input slew {link.slew_ns!r} ns is not positive")
    library = load_library(library_path) if library is None else library
    try:
        driver = arc_setup(library_path, kit, link.driver, link.arc, netlist_dir, state=state) if setup is None \
            else setup.for_state(state)
    except EclinkError as error:
        raise LinkError(f"driver {link.driver} {link.arc}: {error}") from None
    if driver.corner.name != corner.name:
        raise LinkError(f"{library_path} is characterised at {driver.corner.name}, not at {corner.name}")
    receiver = receiver_setup(library, kit, link.receiver, link.receiver_pin, netlist_dir)
    thresholds = driver.thresholds

    # Order the receiver pin edges by the input rise, then fall, that cause them
    halves = ["rise", "fall"] if driver.state.positive else ["fall", "rise"]

    # Size each half from the driver and the whole link
    total_pf = link.total_capacitance * 1e12 + receiver.capacitance_pf
    wire_kohm = link.wire_resistance * 1e-3
    if inputs is None:
        ramps = [thresholds.ramp_time(link.slew_ns, edge) for edge in EDGES]
    else:
        ramps = [inputs[edge].duration_ns for edge in EDGES]
    constants = [(driver_kohm(driver.tables[edge], link.slew_ns) + wire_kohm) * total_pf for edge in halves]
    plan = run_plan(ramps, constants)

    # Expect the pin low before a rise and high after it, then the other way in the second transient
    start = 0.0 if halves[0] == "rise" else corner.vdd
    targets = {"level_start": start, "level_first": corner.vdd - start, "level_turn": corner.vdd - start,
               "level_second": start}
    return LinkRow(link, name, driver, receiver, plan, ramps, halves, targets, inputs)


def source_points(points, stop):
    """PWL pairs of a behavioural source, with the last level held past stop, because it extends its last segment."""
    words = points.split()
    words += [format_number((stop + 1.0) * 1e-9), words[-1]]
    return ", ".join(words)


def row_values(row, kit, corner, tag=""):
    """Template values of one link's instance, and of its edge measures by transient."""
    thresholds, vdd = row.driver.thresholds, corner.vdd
    plan = row.plan
    values = deck_values(row.link, kit, corner, row.driver, row.receiver, plan, row.ramps, tag=tag)
    values["label"] = f" {row.name}" if row.name else ""

    # Place the input rise and the input fall each at the start of its own transient
    if row.inputs is None:
        rise = single_ramp_points(vdd, plan.first, row.ramps[0], True)
        fall = single_ramp_points(vdd, plan.first, row.ramps[1], False)
    else:
        rise, fall = (row.inputs[edge].points(vdd, plan.first) for edge in EDGES)
    values["rise_points"] = source_points(rise, plan.first_stop)
    values["fall_points"] = source_points(fall, plan.second_stop)

    # Measure each receiver pin edge in the transient of the input edge that causes it
    measures = {}
    for number, (edge, stop, before, after) in enumerate((
        (row.halves[0], plan.first_stop, "level_start", "level_first"),
        (row.halves[1], plan.second_stop, "level_turn", "level_second"),
    )):
        input_edge = row.driver.input_edge(edge)
        low, high = thresholds.levels(vdd, edge)
        measures[number] = fill_template(DECK_DIR / "link_edge_measures.sp", {
            "edge": edge,
            "tag": tag,
            "input_level": format_number(thresholds.input_level(vdd, input_edge)),
            "input_edge": input_edge,
            "receiver_node": values["receiver_node"],
            "level": format_number(thresholds.input_level(vdd, edge)),
            "from": format_number(plan.first),
            "slew_from": format_number(low if edge == "rise" else high),
            "slew_to": format_number(high if edge == "rise" else low),
            "before": before,
            "after": after,
            "settle": format_number(stop - 0.01),
        }).rstrip("\n")
    return values, measures


def row_tags(count):
    """Name endings of the links of a deck: none for a deck of one link, _1, _2, ... for more."""
    return [""] if count == 1 else [f"_{number}" for number in range(1, count + 1)]


def batch_deck(rows, kit, corner):
    """Deck text of links that share a driver arc and state, each an instance of its own in the same transients.

    Every link keeps its own input source and run plan, and each transient
    lasts until the latest of them ends.
    """
    if not rows:
        raise LinkError("a link deck needs at least one link")
    drivers = sorted({f"{row.driver.cell} {row.driver.arc} {row.driver.state_text()}" for row in rows})
    if len(drivers) > 1:
        raise LinkError(f"the links of one deck must share a driver arc and state, not {', '.join(drivers)}")
    instances, measures = [], {0: [], 1: []}
    for row, tag in zip(rows, row_tags(len(rows))):
        values, edges = row_values(row, kit, corner, tag)
        instances.append(fill_template(DECK_DIR / "link_instance.sp", values).rstrip("\n"))
        for number, text in edges.items():
            measures[number].append(text)
    first = rows[0]
    return fill_template(DECK_DIR / "link.sp", {
        "driver": first.driver.cell,
        "arc": first.driver.arc,
        "state": first.driver.state_text(),
        "links": "1 link" if len(rows) == 1 else f"{len(rows)} links",
        "segments": SEGMENTS,
        "first_stop": format_number(max(row.plan.first_stop for row in rows)),
        "second_stop": format_number(max(row.plan.second_stop for row in rows)),
        **kit.model_values(corner),
        "includes": include_lines(path for row in rows for path in (row.driver.netlist, row.receiver.netlist)),
        "temp": format_number(corner.temp),
        "vdd": format_number(corner.vdd),
        "instances": "\n\n".join(instances),
        "step": f"{format_number(STEP_NS)}n",
        "max_step": f"{format_number(MAX_STEP_NS)}n",
        "first_measures": "\n".join(measures[0]),
        "second_measures": "\n".join(measures[1]),
    })


def link_deck(link, kit, library_path, corner, netlist_dir="build/extracted", state=0, inputs=None):
    """Deck text, run plan and expected levels of one link, the driver at one sensitising state.

    The input is the library's straight ramp at the link's slew, or with
    inputs, a Waveform of each input edge ({"rise": ..., "fall": ...}).
    """
    if isinstance(corner, str):
        corner = Corner.parse(corner)
    row = link_row(link, kit, library_path, corner, netlist_dir, state=state, inputs=inputs)
    return batch_deck([row], kit, corner), row.plan, row.targets


def run_rows(rows, kit, corner, run_dir):
    """Delays and pin transitions in seconds of each link, from one deck of all of them."""
    if isinstance(corner, str):
        corner = Corner.parse(corner)
    deck = batch_deck(rows, kit, corner)
    tags = row_tags(len(rows))
    expected = [f"{name}{tag}" for tag in tags for name in MEASURES]

    # Say when a run was cut, which is the likely cause of a failure
    try:
        measures = run_deck(deck, run_dir, expected=expected, name="link")
        results = []
        for row, tag in zip(rows, tags):
            own = {name: measures[f"{name}{tag}"] for name in MEASURES}
            check_levels(own, row.targets, corner.vdd, run_dir if not tag else f"{run_dir} link{tag} {row.name}")
            results.append({
                "rise": own["delay_rise"],
                "fall": own["delay_fall"],
                "slew_rise": own["slew_rise"],
                "slew_fall": own["slew_fall"],
            })
    except EclinkError as error:
        capped = [row.name or "the link" for row in rows if row.plan.capped]
        if capped:
            raise type(error)(
                f"{error}; each half of the run of {', '.join(capped)} was cut at {HALF_STEP_LIMIT} time steps"
            ) from None
        raise
    return results


def run_state_deck(link, kit, library_path, corner, run_dir, netlist_dir="build/extracted", state=0, inputs=None):
    """Delays and pin transitions in seconds of one driver state."""
    row = link_row(link, kit, library_path, corner, netlist_dir, state=state, inputs=inputs)
    return run_rows([row], kit, corner, run_dir)[0]


def slowest_runs(runs):
    """Delay and transition of the slowest state of each edge, with that state's name.

    runs: [(state name, measures)] in state order; of equal delays the first is taken.
    """
    if not runs:
        raise LinkError("no state runs to choose the slowest from")
    for name, measures in runs:
        for key in EDGES + tuple(f"slew_{edge}" for edge in EDGES):
            value = measures.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LinkError(f"state {name}: {key} {value!r} is not a number")
    result = {}
    for edge in EDGES:
        position = max(range(len(runs)), key=lambda index: (runs[index][1][edge], -index))
        name, measures = runs[position]
        result.update({edge: measures[edge], f"slew_{edge}": measures[f"slew_{edge}"], f"state_{edge}": name})
    return result


def run_link_deck(link, kit, library_path, corner, run_dir, netlist_dir="build/extracted", progress=quiet):
    """Delays from the driver input to the receiver pin and the pin transitions, in seconds.

    Every sensitising state of the driver arc is run, each in its own
    folder, and each edge takes the slowest, as the library's table does.
    """
    if isinstance(corner, str):
        corner = Corner.parse(corner)
    try:
        setup = arc_setup(library_path, kit, link.driver, link.arc, netlist_dir)
    except EclinkError as error:
        raise LinkError(f"driver {link.driver} {link.arc}: {error}") from None
    count = len(setup.states)
    runs = []
    for state in range(count):
        folder = Path(run_dir) if count == 1 else Path(run_dir) / f"state{state}"
        progress(f"link: deck run, driver state {state + 1} of {count}, in {folder}")
        measures = run_state_deck(link, kit, library_path, corner, folder, netlist_dir, state)
        runs.append((setup.for_state(state).state_text(), measures))
    return slowest_runs(runs)


def run_groups(stops, ratio=RUN_RATIO):
    """Links cut into groups of like run length: {index: stop} to [[index, ...], ...], shortest first.

    A group holds the links whose runs end within ratio times the shortest
    of them, so that no link steps on for long beside another's edges.
    """
    if not ratio > 1:
        raise LinkError(f"run ratio {ratio!r} is not above 1")
    groups = []
    for index in sorted(stops, key=lambda item: (stops[item], item)):
        stop = stops[index]
        if not (math.isfinite(stop) and stop > 0):
            raise LinkError(f"run length {stop!r} ns of link {index} is not positive")
        if groups and stop <= ratio * stops[groups[-1][0]]:
            groups[-1].append(index)
        else:
            groups.append([index])
    return [sorted(group) for group in groups]


@dataclass(frozen=True)
class DeckBatch:
    setup: object
    state: int
    indices: tuple
    folder: Path


class LinkBatches:
    """Link decks of many links: one deck a driver arc, side state and run length, with every such link in it.

    The device models then load once a deck instead of once a link and
    state. Each link keeps its own instance, source and run plan, so its
    figures are those of its own deck.
    """

    def __init__(self, links, kit, library_path, corner, run_root, netlist_dir="build/extracted", names=None,
                 progress=quiet):
        self.links = list(links)
        self.names = list(names) if names is not None else [f"link {number}" for number in range(1, len(self.links) + 1)]
        if len(self.names) != len(self.links):
            raise LinkError(f"{len(self.names)} names for {len(self.links)} links")
        self.kit = kit
        self.library_path = library_path
        self.corner = Corner.parse(corner) if isinstance(corner, str) else corner
        self.netlist_dir = netlist_dir
        self.progress = progress
        self.library = load_library(library_path)

        # Group the links by driver arc
        groups = {}
        for index, link in enumerate(self.links):
            groups.setdefault((link.driver, link.arc), []).append(index)
        self.setups = {}
        self.batches = []
        for (cell, arc), indices in groups.items():
            try:
                setup = arc_setup(library_path, kit, cell, arc, netlist_dir)
            except EclinkError as error:
                raise LinkError(f"driver {cell} {arc}: {error}") from None
            self.setups[(cell, arc)] = setup
            for state in range(len(setup.states)):
                stops = {index: link_row(self.links[index], kit, library_path, self.corner, netlist_dir, state=state,
                                         setup=setup, library=self.library).plan.stop for index in indices}
                groups = run_groups(stops)
                for number, group in enumerate(groups, start=1):
                    folder = Path(run_root) / f"deck_{setup.short}_{setup.related}_{setup.pin}_s{state}"
                    if len(groups) > 1:
                        folder = folder.with_name(f"{folder.name}_r{number}")
                    self.batches.append(DeckBatch(setup, state, tuple(group), folder))

        # Start the largest decks first
        self.batches.sort(key=lambda batch: -len(batch.indices))
        self.measures = {}
        self.seconds = {}

    def run(self, batch):
        """Run one deck and keep the figures of each of its links."""
        setup = batch.setup.for_state(batch.state)
        rows = [
            link_row(self.links[index], self.kit, self.library_path, self.corner, self.netlist_dir, state=batch.state,
                     name=self.names[index], setup=batch.setup, library=self.library)
            for index in batch.indices
        ]
        count = len(rows)
        self.progress(f"link: deck of {count} link{'s' if count > 1 else ''} of {setup.short} {setup.arc}, driver "
                      f"state {batch.state + 1} of {len(setup.states)}, in {batch.folder}")
        start = time.monotonic()
        results = run_rows(rows, self.kit, self.corner, batch.folder)
        self.seconds[batch.folder] = time.monotonic() - start
        for index, measures in zip(batch.indices, results):
            self.measures[(index, batch.state)] = measures

    def state_runs(self, index):
        """[(state name, measures)] of one link in state order; every state's deck must have run."""
        link = self.links[index]
        setup = self.setups[(link.driver, link.arc)]
        missing = [state for state in range(len(setup.states)) if (index, state) not in self.measures]
        if missing:
            shown = ", ".join(str(state + 1) for state in missing)
            raise LinkError(f"{self.names[index]}: no deck ran for driver state {shown} of {len(setup.states)}")
        return [(setup.for_state(state).state_text(), self.measures[(index, state)])
                for state in range(len(setup.states))]

    def results(self):
        """Slowest state of each edge of every link, in the order of the links."""
        return [slowest_runs(self.state_runs(index)) for index in range(len(self.links))]


def logged_figures(run_dir):
    """Delays and pin transitions in seconds of a single-link deck that has run, from its log."""
    log = Path(run_dir) / "link.log"
    if not log.is_file():
        raise LinkError(f"link deck log {log} does not exist")
    measures = parse_measures(log.read_text())
    missing = [name for name in MEASURES[:4] if name not in measures]
    if missing:
        raise LinkError(f"link deck log {log} has no {', '.join(missing)}")
    return {figure: measures[name] for figure, name in zip(FIGURES, MEASURES[:4])}


def check_batch(batched, single, limit_ps=bounds.LINK_BATCH_PS):
    """Largest difference between a link's figures from a deck of many links and from its own deck.

    Each is [(state name, figures)] in state order. Returns the difference
    in seconds with its state and figure, and fails past limit_ps.
    """
    if not batched or [name for name, _ in batched] != [name for name, _ in single]:
        raise LinkError(f"the batched states {[name for name, _ in batched]} are not the single-link deck's "
                        f"{[name for name, _ in single]}")
    worst = None
    for (state, first), (_, second) in zip(batched, single):
        for figure in FIGURES:
            values = (first.get(figure), second.get(figure))
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise LinkError(f"state {state}: {figure} is {values[0]!r} batched and {values[1]!r} alone")
            gap = abs(values[0] - values[1])
            if worst is None or gap > worst[0]:
                worst = (gap, state, figure)
    if worst[0] > limit_ps * 1e-12:
        raise LinkError(f"state {worst[1]}: the batched {worst[2]} differs from the single-link deck's by "
                        f"{worst[0] * 1e12:.4f} ps, past {limit_ps:g} ps")
    return worst
