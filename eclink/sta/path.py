# Timed path against ngspice

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import bounds, children, result_table
from ..char.jobs import POWER_NODES, SETTLE_SHARE, format_number
from ..cores import job_count
from ..errors import EclinkError
from ..link.csm import arc_setup, load_library
from ..link.deck import (DECK_DIR, EDGES, HALF_STEP_LIMIT, check_levels, deck_values, driver_kohm, receiver_setup,
                        run_plan)
from ..link.spef import write_spef
from ..spice import fill_template, run_deck

READ_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "read.tcl"
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "path.tcl"
LIMITS_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "limits.tcl"

MODULE = "link_path"
NET = "link"
DRIVER_INSTANCE = "udrv"
RECEIVER_INSTANCE = "urcv"
INPUT_PORT = "a"
OUTPUT_PORT = "y"

# Load on y in pF, the same in OpenSTA and ngspice
OUTPUT_LOAD_PF = 0.010

MEASURES = (
    "delay_rise", "delay_fall", "slew_rise", "slew_fall", "level_start", "level_first", "level_second",
    "output_start", "output_first", "output_second",
)

EDGE_MARKS = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+\.\d+"
REPORT_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S.*?)\s*$")
ARRIVAL_ROW = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
SECTION_ROW = re.compile(r"^eclink path (\w+)$")
FIXED_ROWS = {
    f"Startpoint: {INPUT_PORT} (input port)",
    f"Endpoint: {OUTPUT_PORT} (output port)",
    "Path Group: unconstrained",
    "Path Type: max",
    "Cap Slew Delay Time Description",
    "(Path is unconstrained)",
}


class PathError(EclinkError):
    pass


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def output_edge(input_edge, driver_positive, receiver_positive):
    """Edge at y for an edge at a, through a driver and a receiver of the given senses."""
    if input_edge not in EDGES:
        raise PathError(f"edge {input_edge!r} is neither rise nor fall")
    return input_edge if driver_positive == receiver_positive else other_edge(input_edge)


# Cells of the path

@dataclass(frozen=True)
class PathCells:
    driver: object
    receiver: object
    output: str

    def output_edge(self, input_edge):
        return output_edge(input_edge, self.driver.state.positive, self.receiver.state.positive)

    def driver_pins(self):
        pins = {self.driver.related: INPUT_PORT, self.driver.pin: NET}
        pins.update({pin: tie(level) for pin, level in self.driver.state.values.items()})
        return ordered(self.driver.ports, pins, self.driver.cell)

    def receiver_pins(self):
        pins = {self.receiver.pin: NET, self.output: OUTPUT_PORT}
        pins.update({pin: tie(level) for pin, level in self.receiver.state.values.items()})
        return ordered(self.receiver.ports, pins, self.receiver.cell)


def tie(level):
    return "1'b1" if level else "1'b0"


def ordered(ports, pins, cell):
    """Signal pins in the order of the cell ports, without the supplies."""
    signals = [port for port in ports if port not in POWER_NODES]
    missing = [port for port in signals if port not in pins]
    if missing:
        raise PathError(f"{cell}: no connection for port {', '.join(missing)}")
    return {port: pins[port] for port in signals}


def path_cells(link, kit, library_path, netlist_dir):
    library = load_library(library_path)
    try:
        driver = arc_setup(library_path, kit, link.driver, link.arc, netlist_dir)
        receiver = receiver_setup(library, kit, link.receiver, link.receiver_pin, netlist_dir)
    except EclinkError as error:
        raise PathError(f"path {link.driver} {link.arc} to {link.receiver} {link.receiver_pin}: {error}") from None
    if len(receiver.outputs) != 1:
        raise PathError(f"receiver {receiver.cell} has {len(receiver.outputs)} outputs, and the path needs exactly one")
    return PathCells(driver, receiver, receiver.outputs[0])


# OpenSTA inputs

def path_verilog(driver_cell, driver_pins, receiver_cell, receiver_pins, module=MODULE):
    """Netlist of port a, the driver, the link net, the receiver and port y."""
    def connections(pins):
        return ", ".join(f".{pin}({signal})" for pin, signal in pins.items())

    for cell, pins in ((driver_cell, driver_pins), (receiver_cell, receiver_pins)):
        for signal in (INPUT_PORT, OUTPUT_PORT, NET):
            if list(pins.values()).count(signal) > 1:
                raise PathError(f"{cell}: {signal} is connected to more than one pin")
    if INPUT_PORT not in driver_pins.values() or NET not in driver_pins.values():
        raise PathError(f"driver {driver_cell} does not join {INPUT_PORT} to the {NET} net")
    if NET not in receiver_pins.values() or OUTPUT_PORT not in receiver_pins.values():
        raise PathError(f"receiver {receiver_cell} does not join the {NET} net to {OUTPUT_PORT}")
    receiver_pin = next(pin for pin, signal in receiver_pins.items() if signal == NET)
    return "\n".join([
        f"// Timed path: {driver_cell} drives the {NET} net into {receiver_cell} {receiver_pin}",
        f"module {module} ({INPUT_PORT}, {OUTPUT_PORT});",
        f"  input {INPUT_PORT};",
        f"  output {OUTPUT_PORT};",
        f"  wire {NET};",
        "",
        f"  {driver_cell} {DRIVER_INSTANCE} ({connections(driver_pins)});",
        f"  {receiver_cell} {RECEIVER_INSTANCE} ({connections(receiver_pins)});",
        "endmodule",
        "",
    ])


def write_sta_inputs(link, cells, folder):
    """Verilog and SPEF of the path in folder; returns both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "path.v"
    verilog.write_text(path_verilog(cells.driver.cell, cells.driver_pins(), cells.receiver.cell, cells.receiver_pins()))
    spef = write_spef(
        link, cells.receiver.capacitance_pf * 1e-12, folder / "link.spef", design=MODULE,
        driver_instance=DRIVER_INSTANCE, driver_pin=cells.driver.pin, receiver_instance=RECEIVER_INSTANCE, net=NET,
    )
    return verilog, spef


# OpenSTA run and report

def run_sta(library_path, verilog, spef, slew_ns, load_pf=OUTPUT_LOAD_PF, script=SCRIPT, extra=None):
    """Output of the path script; a non-zero exit or a line that warns or fails is an error."""
    sta = shutil.which("sta")
    if not sta:
        raise PathError("OpenSTA (sta) is not on PATH")
    if not Path(script).is_file():
        raise PathError(f"OpenSTA script {script} does not exist")
    environment = dict(
        os.environ, ECLINK_LIBERTY=str(library_path), ECLINK_VERILOG=str(verilog), ECLINK_SPEF=str(spef),
        ECLINK_DESIGN=MODULE, ECLINK_SLEW_NS=format_number(slew_ns), ECLINK_LOAD_PF=format_number(load_pf),
    )
    environment.update(extra or {})
    child = children.start(
        [sta, "-no_init", "-no_splash", "-exit", str(script)], env=environment, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    try:
        output = child.communicate()[0]
    finally:
        children.finish(child)
    children.check()
    if child.returncode != 0:
        raise PathError(f"sta exited with status {child.returncode} on {verilog}: {output.strip()[-300:]}")
    return output


def limit_violations(text):
    """Violator lines between the markers of the limits script; a missing marker is an error."""
    lines = text.splitlines()
    if "eclink limits begin" not in lines or "eclink limits end" not in lines:
        raise PathError("the OpenSTA limits report has no begin or end marker")
    inside = lines[lines.index("eclink limits begin") + 1:lines.index("eclink limits end")]
    return [line.strip() for line in inside if "VIOLATED" in line]


def pin_limit_violations(library_path, verilog, spef, slew_ns, load_pf=OUTPUT_LOAD_PF):
    """OpenSTA's max_slew and max_capacitance violators of a path, as report lines."""
    return limit_violations(run_sta(library_path, verilog, spef, slew_ns, load_pf, script=LIMITS_SCRIPT))


def read_with_sta(library_path, script=READ_SCRIPT):
    """Read one Liberty file with OpenSTA; returns its cell count, and any warning or error fails."""
    sta = shutil.which("sta")
    if not sta:
        raise PathError("OpenSTA (sta) is not on PATH")
    if not Path(library_path).is_file():
        raise PathError(f"Liberty file {library_path} does not exist")
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)], env=dict(os.environ, ECLINK_LIBERTY=str(library_path)),
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    problems = [line.strip() for line in result.stdout.splitlines() if "Warning" in line or "Error" in line]
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or result.stdout.strip()[-300:]
        raise PathError(f"OpenSTA on {library_path}: status {result.returncode}: {shown}")
    counts = [line.split()[2] for line in result.stdout.splitlines() if line.startswith("eclink read ")]
    if len(counts) != 1:
        raise PathError(f"OpenSTA on {library_path}: no cell count in its output")
    return int(counts[0])


def report_sections(text):
    """Lines of each edge's report between the script's markers; a warning, a stray or missing report fails."""
    problems = [line.strip() for line in text.splitlines() if "Warning" in line or "Error" in line]
    if problems:
        raise PathError(f"OpenSTA reports: {'; '.join(problems[:3])}")

    # Split the output at the markers of the script
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = SECTION_ROW.match(line.strip())
        if match:
            current = match.group(1)
            if current not in EDGES or current in sections:
                raise PathError(f"line {number}: report marker {line.strip()!r} is unknown or repeated")
            sections[current] = []
        elif line.strip():
            if current is None:
                raise PathError(f"line {number}: {line.strip()!r} comes before any report")
            sections[current].append((number, line))
    missing = [edge for edge in EDGES if edge not in sections]
    if missing:
        raise PathError(f"no path report for a {' or '.join(missing)} input")
    return sections


def parse_report(text, outputs=None):
    """Arrival at y in ns for each input edge at a, from the two path reports.

    outputs maps each input edge to the edge expected at y. Any line that
    warns or fails, any line of no known form, and a missing or repeated
    report are errors.
    """
    sections = report_sections(text)
    return {edge: section_arrival(edge, sections[edge], outputs) for edge in EDGES}


def section_rows(edge, lines):
    """Rows of one path report, each description with its edge and time in ns, and its arrival times."""
    rows, arrivals = {}, []
    for number, line in lines:
        words = " ".join(line.split())
        row = REPORT_ROW.match(line)
        arrival = ARRIVAL_ROW.match(line)
        if words in FIXED_ROWS or set(words) == {"-"}:
            continue
        if arrival:
            arrivals.append(float(arrival.group(1)))
        elif row:
            if row.group(3) in rows:
                raise PathError(f"line {number}: {row.group(3)} appears twice in the {edge} report")
            rows[row.group(3)] = (EDGE_MARKS[row.group(2)], float(row.group(1).split()[-1]))
        else:
            raise PathError(f"line {number}: unparsed line {line.strip()!r} in the {edge} report")
    return rows, arrivals


def section_arrival(edge, lines, outputs):
    rows, arrivals = section_rows(edge, lines)
    start = rows.get(f"{INPUT_PORT} (in)")
    end = rows.get(f"{OUTPUT_PORT} (out)")
    if start is None or end is None or len(arrivals) != 1:
        raise PathError(f"the {edge} report does not run from {INPUT_PORT} to {OUTPUT_PORT} with one arrival time")
    if start[0] != edge:
        raise PathError(f"the {edge} report starts with a {start[0]} at {INPUT_PORT}")
    if outputs is not None and end[0] != outputs[edge]:
        raise PathError(f"the {edge} report ends with a {end[0]} at {OUTPUT_PORT}, not a {outputs[edge]}")
    if abs(end[1] - arrivals[0]) > 1e-9:
        raise PathError(f"the {edge} report gives {end[1]} ns at {OUTPUT_PORT} but an arrival time of {arrivals[0]} ns")
    return arrivals[0]


def sta_delays(link, cells, library_path, folder, load_pf=OUTPUT_LOAD_PF):
    """OpenSTA delays from a to y in ns for each input edge."""
    verilog, spef = write_sta_inputs(link, cells, folder)
    text = run_sta(library_path, verilog, spef, link.slew_ns, load_pf)
    (Path(folder) / "sta.txt").write_text(text)
    try:
        return parse_report(text, {edge: cells.output_edge(edge) for edge in EDGES})
    except PathError as error:
        raise PathError(f"{folder / 'sta.txt'}: {error}") from None


# ngspice deck of the same path

def path_deck(link, cells, kit, load_pf=OUTPUT_LOAD_PF):
    """Deck text, run plan and expected levels of the path, input rising first."""
    driver, receiver = cells.driver, cells.receiver
    if not link.slew_ns > 0:
        raise PathError(f"input slew {link.slew_ns!r} ns is not positive")
    if not (math.isfinite(load_pf) and load_pf >= 0):
        raise PathError(f"output load {load_pf!r} pF is negative or not finite")
    corner, thresholds = driver.corner, driver.thresholds
    vdd = corner.vdd

    # Size each half from the driver and the whole link
    total_pf = link.total_capacitance * 1e12 + receiver.capacitance_pf
    wire_kohm = link.wire_resistance * 1e-3
    ramps = [thresholds.ramp_time(link.slew_ns, edge) for edge in EDGES]
    constants = [
        (driver_kohm(driver.tables[driver.input_edge(edge)], link.slew_ns) + wire_kohm) * total_pf for edge in EDGES
    ]
    plan = run_plan(ramps, constants)
    edge_start = {"rise": plan.first, "fall": plan.second}

    values = deck_values(link, kit, corner, driver, receiver, plan, ramps, {cells.output: OUTPUT_PORT})
    values["load"] = format_number(load_pf * 1e-12)
    for edge in EDGES:
        output = cells.output_edge(edge)
        low, high = thresholds.levels(vdd, output)
        values.update({
            f"{edge}_input_level": format_number(thresholds.input_level(vdd, edge)),
            f"{edge}_output_level": format_number(thresholds.output_level(vdd, output)),
            f"{edge}_output_edge": output,
            f"{edge}_slew_start": format_number(low if output == "rise" else high),
            f"{edge}_slew_end": format_number(high if output == "rise" else low),
            f"{edge}_from": format_number(edge_start[edge]),
        })
    deck = fill_template(DECK_DIR / "path.sp", values)

    # Expect the receiver pin and y at their rails before each edge and at the end
    pin_start = 0.0 if driver.state.positive else vdd
    output_start = 0.0 if cells.output_edge("rise") == "rise" else vdd
    targets = {
        "level_start": pin_start, "level_first": vdd - pin_start, "level_second": pin_start,
        "output_start": output_start, "output_first": vdd - output_start, "output_second": output_start,
    }
    return deck, plan, targets


def run_path_deck(link, cells, kit, run_dir, load_pf=OUTPUT_LOAD_PF):
    """ngspice delays from a to y in ns for each input edge."""
    deck, plan, targets = path_deck(link, cells, kit, load_pf)
    vdd = cells.driver.corner.vdd
    try:
        measures = run_deck(deck, run_dir, expected=MEASURES, name="path")
        check_levels(measures, {name: targets[name] for name in targets if name.startswith("level")}, vdd, run_dir)
        for name in ("output_start", "output_first", "output_second"):
            if abs(measures[name] - targets[name]) > SETTLE_SHARE * vdd:
                raise PathError(
                    f"path deck {run_dir}: {OUTPUT_PORT} at {measures[name]:.4f} V for {name}, not within "
                    f"{SETTLE_SHARE:.0%} of {targets[name]:g} V"
                )
    except EclinkError as error:
        # Say when the run was cut, which is the likely cause of a failure
        if plan.capped:
            raise PathError(f"{error}; each half of the run was cut at {HALF_STEP_LIMIT} time steps") from None
        raise
    return {edge: measures[f"delay_{edge}"] * 1e9 for edge in EDGES}


# Comparison

@dataclass(frozen=True)
class PathRow:
    link: str
    edge: str
    output: str
    sta_ns: float
    spice_ns: float
    bound: bounds.Bound = bounds.PATH

    @property
    def error(self):
        return (self.sta_ns - self.spice_ns) / self.spice_ns

    @property
    def ratio(self):
        """Error over its allowed error; above 1 misses the bound."""
        return abs(self.sta_ns - self.spice_ns) / self.bound.allowed(self.spice_ns)

    @property
    def holds(self):
        return self.ratio <= 1.0


def compare_paths(sta, spice, outputs=None, bound=bounds.PATH):
    """Rows of OpenSTA against ngspice, a link and an input edge a row.

    sta and spice map each link name to its delays in ns by input edge, and
    outputs, when given, to the edge at y by input edge.
    """
    if not sta:
        raise PathError("no path to compare")
    if set(sta) != set(spice):
        raise PathError(f"OpenSTA has links {sorted(sta)} and ngspice {sorted(spice)}")
    rows = []
    for name in sta:
        for edge in EDGES:
            pair = []
            for tool, delays in (("OpenSTA", sta[name]), ("ngspice", spice[name])):
                value = delays.get(edge)
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise PathError(f"{name}: the {tool} {edge} delay {value!r} ns is missing or not positive")
                pair.append(float(value))
            output = outputs[name][edge] if outputs else ""
            rows.append(PathRow(name, edge, output, pair[0], pair[1], bound))
    return rows


def worst_row(rows):
    """The row with the largest error over its bound; no row is an error."""
    if not rows:
        raise PathError("no path row to pick the worst from")
    return max(rows, key=lambda row: row.ratio)


def path_misses(rows):
    return [row for row in rows if not row.holds]


TABLE_FIELDS = ["link", "edge", "y_edge", "opensta_ns", "ngspice_ns", "error_pct", "bound_pct", "over_bound"]


def table_rows(rows):
    return [
        [row.link, row.edge, row.output, f"{row.sta_ns:.4f}", f"{row.spice_ns:.4f}", f"{100 * row.error:+.2f}",
         f"{100 * row.bound.allowed(row.spice_ns) / row.spice_ns:.2f}", f"{row.ratio:.3f}"]
        for row in rows
    ]


def write_table(rows, path):
    return result_table.write_table(TABLE_FIELDS, table_rows(rows), path)


def format_table(rows):
    return result_table.format_table(TABLE_FIELDS, table_rows(rows))


# Both tools on every link

def evaluate_paths(links, library_path, kit, run_root, netlist_dir="build/extracted", jobs=1, load_pf=OUTPUT_LOAD_PF):
    """Compared rows for links, a mapping of names to links, one ngspice deck a thread."""
    run_root = Path(run_root)

    def one(name):
        link = links[name]
        folder = run_root / name
        cells = path_cells(link, kit, library_path, netlist_dir)
        sta = sta_delays(link, cells, library_path, folder, load_pf)
        spice = run_path_deck(link, cells, kit, folder, load_pf)
        return sta, spice, {edge: cells.output_edge(edge) for edge in EDGES}

    names = list(links)
    if not names:
        raise PathError("no link to time")
    with ThreadPoolExecutor(max_workers=job_count(jobs)) as pool:
        results = dict(zip(names, pool.map(one, names)))
    return compare_paths(
        {name: result[0] for name, result in results.items()},
        {name: result[1] for name, result in results.items()},
        {name: result[2] for name, result in results.items()},
    )
