# Link deck

import math
from dataclasses import dataclass
from pathlib import Path

from ..char.arcs import combinational_arcs, three_state_arcs
from ..char.jobs import LEAD_NS, POWER_NODES, SETTLE_SHARE, format_number, ramp_points
from ..errors import EclinkError
from ..kit import Corner
from ..outputs import quiet
from ..spice import fill_template, run_deck
from ..char.receiver import capacitance_state
from .csm import arc_setup, find_cell, load_library
from .model import DRIVER_NODE, SEGMENTS, LinkError, link_network
from .waveform import pair_points

DECK_DIR = Path(__file__).parent / "decks"

EDGES = ("rise", "fall")
MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "level_start", "level_first", "level_second")

# Time step and largest time step of the transient, in ns
STEP_NS = 0.01
MAX_STEP_NS = 0.005

# Settling after an input edge: both ramps, a floor for the cell delays and
# a number of time constants of the whole link
SETTLE_FLOOR_NS = 1.0
SETTLE_CONSTANTS = 8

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

    def port_nodes(self, pin_node, output_nodes=None):
        nodes = {output: f"rcv_{output.lower()}" for output in self.outputs}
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


def network_lines(network):
    """Element lines of the RC network, from the same pi segments as the solver."""
    lines = []
    for index, (first, second, ohms) in enumerate(network.resistors, start=1):
        lines.append(fill_template(DECK_DIR / "link_element.sp", {
            "name": f"r{index}", "nodes": f"{first} {second}", "value": format_number(ohms),
        }).rstrip("\n"))
    nodes = [(node, farads) for node, farads in network.capacitance.items() if farads > 0]
    for index, (node, farads) in enumerate(nodes, start=1):
        lines.append(fill_template(DECK_DIR / "link_element.sp", {
            "name": f"c{index}", "nodes": f"{node} 0", "value": format_number(farads),
        }).rstrip("\n"))
    return lines


def deck_values(link, kit, corner, driver, receiver, plan, ramps, output_nodes=None):
    """Template values of the link and path decks but for their edge measures.

    output_nodes maps receiver outputs to deck nodes; any other output gets
    a node of its own.
    """
    vdd = corner.vdd

    # Build the wires and the two instances
    network, receiver_node = link_network(link, 0.0)
    netlists = list(dict.fromkeys(path.resolve() for path in (driver.netlist, receiver.netlist)))
    instances = {
        "driver_instance": ("xdrv", driver.port_nodes(DRIVER_NODE), driver.cell),
        "receiver_instance": ("xrcv", receiver.port_nodes(receiver_node, output_nodes), receiver.cell),
    }

    values = {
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
        "models": kit.models,
        "process": corner.process,
        "includes": "\n".join(
            fill_template(DECK_DIR / "link_include.sp", {"netlist": path}).rstrip("\n") for path in netlists
        ),
        "temp": format_number(corner.temp),
        "vdd": format_number(vdd),
        "points": ramp_points(vdd, plan.first, ramps[0], plan.second, ramps[1]),
        "network": "\n".join(network_lines(network)),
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


def link_deck(link, kit, library_path, corner, netlist_dir="build/extracted", state=0, inputs=None):
    """Deck text, run plan and expected levels of one link, the driver at one sensitising state.

    The input is the library's straight ramp at the link's slew, or with
    inputs, a Waveform of each input edge ({"rise": ..., "fall": ...}).
    """
    if isinstance(corner, str):
        corner = Corner.parse(corner)
    if not link.slew_ns > 0:
        raise LinkError(f"input slew {link.slew_ns!r} ns is not positive")
    library = load_library(library_path)
    try:
        driver = arc_setup(library_path, kit, link.driver, link.arc, netlist_dir, state=state)
    except EclinkError as error:
        raise LinkError(f"driver {link.driver} {link.arc}: {error}") from None
    if driver.corner.name != corner.name:
        raise LinkError(f"{library_path} is characterised at {driver.corner.name}, not at {corner.name}")
    receiver = receiver_setup(library, kit, link.receiver, link.receiver_pin, netlist_dir)
    thresholds, vdd = driver.thresholds, corner.vdd

    # Order the receiver pin edges by the input rise, then fall, that cause them
    halves = ["rise", "fall"] if driver.state.positive else ["fall", "rise"]
    input_edge = {edge: driver.input_edge(edge) for edge in EDGES}

    # Size each half from the driver and the whole link
    total_pf = link.total_capacitance * 1e12 + receiver.capacitance_pf
    wire_kohm = link.wire_resistance * 1e-3
    if inputs is None:
        ramps = [thresholds.ramp_time(link.slew_ns, edge) for edge in EDGES]
    else:
        ramps = [inputs[edge].duration_ns for edge in EDGES]
    constants = [(driver_kohm(driver.tables[edge], link.slew_ns) + wire_kohm) * total_pf for edge in halves]
    plan = run_plan(ramps, constants)
    edge_start = {halves[0]: plan.first, halves[1]: plan.second}

    values = deck_values(link, kit, corner, driver, receiver, plan, ramps)
    if inputs is not None:
        values["points"] = pair_points(inputs["rise"], inputs["fall"], vdd, plan.first, plan.second)
    for edge in EDGES:
        low, high = thresholds.levels(vdd, edge)
        values.update({
            f"{edge}_input_level": format_number(thresholds.input_level(vdd, input_edge[edge])),
            f"{edge}_input_edge": input_edge[edge],
            f"{edge}_level": format_number(thresholds.input_level(vdd, edge)),
            f"{edge}_from": format_number(edge_start[edge]),
            f"{edge}_low": format_number(low),
            f"{edge}_high": format_number(high),
        })
    deck = fill_template(DECK_DIR / "link.sp", values)

    # Expect the pin low before a rise, high after it, and back at the end
    start = 0.0 if halves[0] == "rise" else vdd
    targets = {"level_start": start, "level_first": vdd - start, "level_second": start}
    return deck, plan, targets


def run_state_deck(link, kit, library_path, corner, run_dir, netlist_dir="build/extracted", state=0, inputs=None):
    """Delays and pin transitions in seconds of one driver state."""
    if isinstance(corner, str):
        corner = Corner.parse(corner)
    deck, plan, targets = link_deck(link, kit, library_path, corner, netlist_dir, state=state, inputs=inputs)
    # Say when the run was cut, which is the likely cause of a failure
    try:
        measures = run_deck(deck, run_dir, expected=MEASURES, name="link")
        check_levels(measures, targets, corner.vdd, run_dir)
    except EclinkError as error:
        if plan.capped:
            raise type(error)(f"{error}; each half of the run was cut at {HALF_STEP_LIMIT} time steps") from None
        raise
    return {
        "rise": measures["delay_rise"],
        "fall": measures["delay_fall"],
        "slew_rise": measures["slew_rise"],
        "slew_fall": measures["slew_fall"],
    }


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
