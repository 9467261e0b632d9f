# Chain path against ngspice

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import bounds
from ..char.arcs import FunctionError, combinational_arcs, three_state_arcs
from ..char.jobs import LEAD_NS, POWER_NODES, SETTLE_SHARE, format_number, ramp_points
from ..cores import job_count
from ..errors import EclinkError
from ..link.csm import find_cell, library_thresholds, load_library
from ..link.deck import (DECK_DIR, EDGES, MAX_STEP_NS, SETTLE_CONSTANTS, SETTLE_FLOOR_NS, STEP_NS, include_lines,
                         network_lines)
from ..link.model import DRIVER_NODE, Link, link_network, parse_lump, parse_wire
from ..link.spef import write_spef
from ..spice import fill_template, run_deck
from .path import (INPUT_PORT, OUTPUT_LOAD_PF, OUTPUT_PORT, PathError, compare_paths, other_edge, parse_report,
                   run_sta)

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "chain.tcl"
MODULE = "chain_path"
FIELDS = ["name", "stages", "link_after", "tx", "lump", "rx", "slew_ns"]
TIE_PORTS = {False: "tie0", True: "tie1"}

# A stage without a link settles within this time constant a stage, in ns
STAGE_CONSTANT_NS = 0.1

MEASURES = ("delay_rise", "delay_fall", "output_start", "output_first", "output_second")


@dataclass(frozen=True)
class Stage:
    """One cell of a chain: its input and output pin and the level of every other input."""

    cell: str
    input: str
    output: str
    ties: dict = field(default_factory=dict)

    def text(self):
        ties = " ".join(f"{pin}={int(level)}" for pin, level in self.ties.items())
        return f"{self.cell} {self.input} {self.output}" + (f" {ties}" if ties else "")


@dataclass(frozen=True)
class Chain:
    """Port a, a row of stages and port y, with at most one link between two stages."""

    name: str
    stages: tuple
    slew_ns: float
    link_after: int = 0
    link: Link = None

    def net(self, index):
        """Name of the net that stage index (from 1) drives."""
        return OUTPUT_PORT if index == len(self.stages) else f"n{index}"


def parse_stage(text, kit):
    """A stage from 'CELL IN OUT PIN=0 PIN=1'."""
    words = text.split()
    if len(words) < 3:
        raise PathError(f"stage {text.strip()!r} is not CELL INPUT OUTPUT [PIN=LEVEL ...]")
    ties = {}
    for word in words[3:]:
        pin, _, level = word.partition("=")
        if not pin or level not in ("0", "1") or pin in ties:
            raise PathError(f"stage {text.strip()!r}: {word!r} is not a new PIN=0 or PIN=1")
        ties[pin] = level == "1"
    try:
        cell = kit.full_name(words[0])
    except EclinkError as error:
        raise PathError(f"stage {text.strip()!r}: {error}") from None
    return Stage(cell, words[1], words[2], ties)


def read_chains(path, kit):
    """Chains from a CSV file; a garbled row is an error naming its line."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} does not exist")
    chains = []
    with path.open(newline="") as handle:
        rows = (line for line in handle if not line.startswith("#"))
        reader = csv.DictReader(rows)
        if reader.fieldnames != FIELDS:
            raise PathError(f"{path}: the header is {reader.fieldnames}, not {FIELDS}")
        for number, row in enumerate(reader, start=2):
            if None in row or any(row[name] is None or not row[name].strip() for name in ("name", "stages", "link_after",
                                                                                          "slew_ns")):
                raise PathError(f"{path}: row {number - 1}: the row does not have {len(FIELDS)} fields with a name, "
                                f"stages, link_after and slew_ns")
            try:
                chains.append(chain_from_row(row, kit))
            except (EclinkError, ValueError) as error:
                raise PathError(f"{path}: row {number - 1} ({row['name']}): {error}") from None
    names = [chain.name for chain in chains]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PathError(f"{path}: chain names {repeated} are repeated")
    if not chains:
        raise PathError(f"{path}: no chain")
    return chains


def chain_from_row(row, kit):
    stages = tuple(parse_stage(text, kit) for text in row["stages"].split(";"))
    slew = float(row["slew_ns"])
    if not (math.isfinite(slew) and slew > 0):
        raise PathError(f"slew {row['slew_ns']!r} ns is not positive")
    after = int(row["link_after"])
    wires = [row[name].strip() for name in ("tx", "lump", "rx")]
    if after == 0:
        if any(wires):
            raise PathError("tx, lump and rx are given without a link_after")
        return Chain(row["name"], stages, slew)
    if not 1 <= after < len(stages):
        raise PathError(f"link_after {after} is not between two of the {len(stages)} stages")
    if not all(wires):
        raise PathError("a link needs tx, lump and rx")
    driver, receiver = stages[after - 1], stages[after]
    link = Link(driver.cell, f"{driver.input}:{driver.output}", parse_wire(wires[0], kit.tlef), parse_lump(wires[1]),
                parse_wire(wires[2], kit.tlef), receiver.cell, receiver.input, slew)
    return Chain(row["name"], stages, slew, after, link)


# Cells of the chain, read from the library

@dataclass(frozen=True)
class StageCell:
    stage: Stage
    ports: list
    netlist: Path
    positive: bool
    input_pf: float


def stage_sense(cell, stage):
    """True where the stage's output follows its input, False where it inverts; an unsensitised stage fails."""
    inputs = [group.name for group in cell.groups("pin") if group.attr("direction") == "input"]
    pin = cell.group("pin", stage.output)
    if stage.input not in inputs:
        raise PathError(f"{cell.name}: {stage.input} is not an input")
    if pin is None or pin.attr("direction") not in ("output", "inout") or not pin.attr("function"):
        raise PathError(f"{cell.name}: {stage.output} is not an output with a function")
    others = sorted(set(inputs) - {stage.input})
    if sorted(stage.ties) != others:
        raise PathError(f"{cell.name} {stage.input}: the tied pins are {sorted(stage.ties)}, not {others}")
    try:
        if pin.attr("three_state"):
            arcs = three_state_arcs(pin.attr("function"), pin.attr("three_state"), stage.output, inputs)
        else:
            arcs = combinational_arcs(pin.attr("function"), stage.output, inputs)
    except FunctionError as error:
        raise PathError(f"{cell.name}: {error}") from None
    for arc in arcs:
        if arc.related_pin != stage.input or arc.timing_type != "combinational":
            continue
        for state in arc.states:
            if all(stage.ties[name] == level for name, level in state.values.items()):
                return state.positive
    raise PathError(f"{cell.name}: {stage.text()} does not carry {stage.input} to an enabled {stage.output}")


def stage_cells(chain, kit, library, netlist_dir):
    cells = []
    for stage in chain.stages:
        try:
            cell = find_cell(library, stage.cell)
        except EclinkError as error:
            raise PathError(f"chain {chain.name}: {error}") from None
        positive = stage_sense(cell, stage)
        capacitance = cell.group("pin", stage.input).attr("capacitance")
        if capacitance is None:
            raise PathError(f"chain {chain.name}: {stage.cell} {stage.input} has no capacitance")
        netlist = Path(netlist_dir) / f"{stage.cell}.spice"
        if not netlist.is_file():
            raise PathError(f"cell {stage.cell} has no extracted netlist {netlist}; run eclink extract first")
        cells.append(StageCell(stage, kit.ports(stage.cell), netlist, positive, float(capacitance)))
    return cells


def output_edge(cells, input_edge):
    """Edge at y for an edge at a."""
    edge = input_edge
    for cell in cells:
        edge = edge if cell.positive else other_edge(edge)
    return edge


# OpenSTA inputs

def chain_verilog(chain, cells):
    """Netlist of port a, the stages, their nets and port y, with a tie port for each level in use."""
    levels = sorted({level for stage in chain.stages for level in stage.ties.values()})
    ties = [TIE_PORTS[level] for level in levels]
    lines = [
        f"// Chain path {chain.name}: {' > '.join(stage.text() for stage in chain.stages)}",
        f"module {MODULE} ({', '.join([INPUT_PORT, OUTPUT_PORT] + ties)});",
        f"  input {', '.join([INPUT_PORT] + ties)};",
        f"  output {OUTPUT_PORT};",
    ]
    inner = [chain.net(index) for index in range(1, len(chain.stages))]
    if inner:
        lines.append(f"  wire {', '.join(inner)};")
    lines.append("")
    source = INPUT_PORT
    for index, cell in enumerate(cells, start=1):
        pins = {cell.stage.input: source, cell.stage.output: chain.net(index)}
        pins.update({pin: TIE_PORTS[level] for pin, level in cell.stage.ties.items()})
        signals = [port for port in cell.ports if port not in POWER_NODES]
        missing = [port for port in signals if port not in pins]
        if missing:
            raise PathError(f"{cell.stage.cell}: no connection for port {', '.join(missing)}")
        connections = ", ".join(f".{port}({pins[port]})" for port in signals)
        lines.append(f"  {cell.stage.cell} u{index} ({connections});")
        source = chain.net(index)
    lines += ["endmodule", ""]
    return "\n".join(lines)


def chain_sdc(chain, slew_ns, load_pf):
    levels = sorted({level for stage in chain.stages for level in stage.ties.values()})
    lines = [f"# Chain path {chain.name}: the input ramp, the load on y and the tied pins"]
    lines.append(f"set_input_transition {format_number(slew_ns)} [get_ports {INPUT_PORT}]")
    lines.append(f"set_load {format_number(load_pf)} [get_ports {OUTPUT_PORT}]")
    lines += [f"set_case_analysis {int(level)} [get_ports {TIE_PORTS[level]}]" for level in levels]
    return "\n".join(lines) + "\n"


def write_sta_inputs(chain, cells, folder, load_pf=OUTPUT_LOAD_PF):
    """Verilog, SDC and, with a link, the link's SPEF of the chain in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "chain.v"
    verilog.write_text(chain_verilog(chain, cells))
    sdc = folder / "chain.sdc"
    sdc.write_text(chain_sdc(chain, chain.slew_ns, load_pf))
    spef = ""
    if chain.link is not None:
        after = chain.link_after
        spef = write_spef(
            chain.link, cells[after].input_pf * 1e-12, folder / "link.spef", design=MODULE,
            driver_instance=f"u{after}", driver_pin=chain.stages[after - 1].output, receiver_instance=f"u{after + 1}",
            net=chain.net(after),
        )
    return verilog, sdc, spef


def sta_delays(chain, cells, library_path, folder, load_pf=OUTPUT_LOAD_PF):
    """OpenSTA delays from a to y in ns for each input edge."""
    verilog, sdc, spef = write_sta_inputs(chain, cells, folder, load_pf)
    text = run_sta(library_path, verilog, spef, chain.slew_ns, load_pf, script=SCRIPT,
                   extra={"ECLINK_DESIGN": MODULE, "ECLINK_SDC": str(sdc)})
    (Path(folder) / "sta.txt").write_text(text)
    try:
        return parse_report(text, {edge: output_edge(cells, edge) for edge in EDGES})
    except PathError as error:
        raise PathError(f"{folder / 'sta.txt'}: {error}") from None


# ngspice deck of the same chain

def chain_deck(chain, cells, kit, corner, thresholds, load_pf=OUTPUT_LOAD_PF):
    """Deck text and expected levels at y, input rising first."""
    vdd = corner.vdd
    if not (math.isfinite(load_pf) and load_pf >= 0):
        raise PathError(f"output load {load_pf!r} pF is negative or not finite")

    # Size each half from the stages and the link's wire and capacitance
    ramps = [thresholds.ramp_time(chain.slew_ns, edge) for edge in EDGES]
    constant = STAGE_CONSTANT_NS * len(cells)
    network_text = ""
    if chain.link is not None:
        network, receiver_node = link_network(chain.link, 0.0)
        total_pf = chain.link.total_capacitance * 1e12 + cells[chain.link_after].input_pf
        constant += (chain.link.wire_resistance * 1e-3 + 10.0) * total_pf
        network_text = "\n".join(network_lines(network, "_link"))
    half = max(ramps) * 2 + SETTLE_FLOOR_NS + SETTLE_CONSTANTS * constant
    first = LEAD_NS
    second = first + half
    stop = second + half

    # Join the stages: each output drives the next input, through the link where there is one
    lines = []
    source = "a"
    for index, cell in enumerate(cells, start=1):
        output = chain.net(index).lower()
        if chain.link is not None and index == chain.link_after:
            output = f"{DRIVER_NODE}_link"
        pins = {cell.stage.input: source, cell.stage.output: output}
        pins.update({pin: "vdd" if level else "0" for pin, level in cell.stage.ties.items()})
        nodes = " ".join(pins[port] if port in pins else POWER_NODES[port] for port in cell.ports)
        lines.append(f"x{index} {nodes} {cell.stage.cell}")
        source = output
        if chain.link is not None and index == chain.link_after:
            source = f"{receiver_node}_link"

    values = {
        "name": chain.name,
        "stages": " > ".join(stage.text() for stage in chain.stages),
        **kit.model_values(corner),
        "includes": include_lines([cell.netlist for cell in cells]),
        "temp": format_number(corner.temp),
        "vdd": format_number(vdd),
        "points": ramp_points(vdd, first, ramps[0], second, ramps[1]),
        "instances": "\n".join(lines),
        "network": network_text,
        "load": format_number(load_pf * 1e-12),
        "step": f"{format_number(STEP_NS)}n",
        "max_step": f"{format_number(MAX_STEP_NS)}n",
        "first": format_number(first),
        "second": format_number(second),
        "stop": format_number(stop),
        "settle": format_number(stop - 0.01),
    }
    for edge, start in (("rise", first), ("fall", second)):
        output = output_edge(cells, edge)
        values.update({
            f"{edge}_input_level": format_number(thresholds.input_level(vdd, edge)),
            f"{edge}_output_level": format_number(thresholds.output_level(vdd, output)),
            f"{edge}_output_edge": output,
            f"{edge}_from": format_number(start),
        })
    low = 0.0 if output_edge(cells, "rise") == "rise" else vdd
    targets = {"output_start": low, "output_first": vdd - low, "output_second": low}
    return fill_template(DECK_DIR / "chain.sp", values), targets


def run_chain_deck(chain, cells, kit, corner, thresholds, run_dir, load_pf=OUTPUT_LOAD_PF):
    """ngspice delays from a to y in ns for each input edge; y must settle before each edge and at the end."""
    deck, targets = chain_deck(chain, cells, kit, corner, thresholds, load_pf)
    measures = run_deck(deck, run_dir, expected=MEASURES, name="chain")
    for name, target in targets.items():
        if abs(measures[name] - target) > SETTLE_SHARE * corner.vdd:
            raise PathError(f"chain deck {run_dir}: {OUTPUT_PORT} at {measures[name]:.4f} V for {name}, not within "
                            f"{SETTLE_SHARE:.0%} of {target:g} V")
    delays = {edge: measures[f"delay_{edge}"] * 1e9 for edge in EDGES}
    for edge, delay in delays.items():
        if not delay > 0:
            raise PathError(f"chain deck {run_dir}: the {edge} delay is {delay:g} ns, not positive")
    return delays


# Both tools on every chain

def evaluate_chains(chains, library_path, kit, run_root, netlist_dir="build/extracted", jobs=1,
                    load_pf=OUTPUT_LOAD_PF, bound=bounds.PATH):
    """Compared rows for chains, one ngspice deck a thread."""
    if not chains:
        raise PathError("no chain to time")
    library = load_library(library_path)
    thresholds = library_thresholds(library)
    corner = kit.corner(library.attr("default_operating_conditions"))
    run_root = Path(run_root)

    def one(chain):
        cells = stage_cells(chain, kit, library, netlist_dir)
        folder = run_root / chain.name
        sta = sta_delays(chain, cells, library_path, folder, load_pf)
        spice = run_chain_deck(chain, cells, kit, corner, thresholds, folder, load_pf)
        return sta, spice, {edge: output_edge(cells, edge) for edge in EDGES}

    with ThreadPoolExecutor(max_workers=job_count(jobs)) as pool:
        results = dict(zip([chain.name for chain in chains], pool.map(one, chains)))
    return compare_paths(
        {name: result[0] for name, result in results.items()},
        {name: result[1] for name, result in results.items()},
        {name: result[2] for name, result in results.items()},
        bound=bound,
    )
