# Ring oscillator prediction

import math
from dataclasses import dataclass
from pathlib import Path

from ..char.arcs import Function
from ..errors import EclinkError
from ..liberty import table_from_group
from ..link.csm import find_cell, library_thresholds
from ..link.csm import arc_setup, load_library
from ..link.evaluate import EDGES, Receiver
from ..link.waveform import Waveform
from ..outputs import quiet
from .stage import settle_stage
from ..link.model import Link, no_wire, parse_lump, parse_wire

# Slew fixed point: start in ns, iteration count, relative change that ends it
START_SLEW_NS = 0.1
SLEW_ITERATIONS = 10
SLEW_TOLERANCE = 1e-3


LINK_KEYS = ("tx", "lump", "rx")
SLEW_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class RingError(EclinkError):
    pass



# Link of every stage

@dataclass(frozen=True)
class RingLink:
    tx: object
    lump_f: float
    rx: object

    @property
    def total_capacitance(self):
        return self.tx.capacitance + self.lump_f + self.rx.capacitance

    @property
    def text(self):
        parts = [f"tx={self.tx.layer}:{self.tx.length_um:g}u", f"lump={self.lump_f * 1e15:g}f"]
        if self.rx.length_um > 0:
            parts.append(f"rx={self.rx.layer}:{self.rx.length_um:g}u")
        return ",".join(parts)

    def same(self, other):
        """Equal wires and an equal lump, whatever the spelling of the numbers."""
        def close(first, second):
            return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-21)

        wires = all(
            mine.layer == theirs.layer and close(mine.length_um, theirs.length_um)
            and close(mine.width_um, theirs.width_um)
            for mine, theirs in ((self.tx, other.tx), (self.rx, other.rx))
        )
        return wires and close(self.lump_f, other.lump_f)

    def stage_link(self, cell, arc, pin, slew_ns):
        return Link(cell, arc, self.tx, self.lump_f, self.rx, cell, pin, slew_ns)


def parse_ring_link(text, tlef):
    """tx=LAYER:LENGTH[:WIDTH],lump=C[,rx=LAYER:LENGTH[:WIDTH]], for example tx=met3:200u,lump=20f."""
    fields = {}
    for part in str(text).split(","):
        key, sign, value = part.strip().partition("=")
        key = key.strip()
        if not sign or not value.strip():
            raise RingError(f"link {text!r}: {part.strip()!r} is not KEY=VALUE")
        if key not in LINK_KEYS:
            raise RingError(f"link {text!r}: unknown key {key!r} (keys: {', '.join(LINK_KEYS)})")
        if key in fields:
            raise RingError(f"link {text!r}: {key} is given twice")
        fields[key] = value.strip()
    missing = [key for key in ("tx", "lump") if key not in fields]
    if missing:
        raise RingError(f"link {text!r}: no {' and no '.join(missing)}")

    try:
        tx = parse_wire(fields["tx"], tlef)
        lump = parse_lump(fields["lump"])
        rx = parse_wire(fields["rx"], tlef) if "rx" in fields else no_wire(tlef, tx.layer)
    except EclinkError as error:
        raise RingError(f"link {text!r}: {error}") from None
    return RingLink(tx, lump, rx)


def check_stage_count(count):
    if not isinstance(count, int) or count < 3:
        raise RingError(f"stage count {count!r} is not a whole number of at least 3")
    if count % 2 == 0:
        raise RingError(f"stage count {count} is even, and a ring of inverting stages needs an odd count")
    return count


def parse_stages(text):
    """Odd stage counts from a comma-separated list such as 21,41."""
    counts = []
    for part in str(text).split(","):
        word = part.strip()
        if not word.isdigit():
            raise RingError(f"stage count {word!r} in {text!r} is not a whole number")
        count = check_stage_count(int(word))
        if count in counts:
            raise RingError(f"stage count {count} is given twice")
        counts.append(count)
    return counts


def ring_period(stages, rise, fall):
    """Period of stages inverting stages, each passing one rise and one fall."""
    if stages < 1 or not (rise > 0 and fall > 0):
        raise RingError(f"a period needs stages and positive delays, not {stages}, {rise!r} and {fall!r}")
    return stages * (rise + fall)


# Stage cell

@dataclass(frozen=True)
class StageCell:
    cell: str
    input: str
    output: str
    tables: dict

    @property
    def arc(self):
        return f"{self.input}:{self.output}"


def transition_table(library, cell, timing, edge):
    group = timing.group(f"{edge}_transition")
    if group is None:
        raise RingError(f"{cell.name} has no {edge}_transition table")
    template = library.group("lu_table_template", group.name)
    variables = (template.attr("variable_1"), template.attr("variable_2")) if template else None
    if variables != SLEW_VARIABLES:
        raise RingError(f"{cell.name} {edge}_transition: template {group.name} is not indexed by input slew, then load")
    return table_from_group(group, library)


def stage_cell(library, kit, name):
    """The stage cell with its transition tables; a cell that is not a single inversion is an error."""
    try:
        cell = find_cell(library, name)
        full = kit.full_name(cell.name)
    except EclinkError as error:
        raise RingError(f"stage {name}: {error}") from None

    # Check for one input, one output and an inverting function
    pins = cell.groups("pin")
    inputs = [pin for pin in pins if pin.attr("direction") == "input"]
    outputs = [pin for pin in pins if pin.attr("direction") in ("output", "inout")]
    if len(inputs) != 1 or len(outputs) != 1:
        raise RingError(f"stage {name} has {len(inputs)} inputs and {len(outputs)} outputs, not one of each")
    source, output = inputs[0].name, outputs[0]
    function = output.attr("function")
    try:
        parsed = Function(function) if function else None
        inverting = (
            parsed is not None and parsed.inputs == [source] and not output.attr("three_state")
            and parsed.evaluate({source: False}) and not parsed.evaluate({source: True})
        )
    except EclinkError:
        inverting = False
    if not inverting:
        raise RingError(f"stage {name} is not inverting: function {function!r} of {output.name} is not !{source}")

    timings = [timing for timing in output.groups("timing") if timing.attr("related_pin") == source]
    if len(timings) != 1:
        raise RingError(f"stage {name} has {len(timings)} timing groups from {source} to {output.name}, not one")
    tables = {edge: transition_table(library, cell, timings[0], edge) for edge in EDGES}
    return StageCell(full, source, output.name, tables)


def index_span(tables, axis):
    """Smallest first and largest last value that every table's index of an axis holds."""
    indices = [getattr(table, axis) for table in tables]
    return max(index[0] for index in indices), min(index[-1] for index in indices)


def check_start_slew(stage, receiver, start_ns):
    """Refuse a start slew outside the stage's transition tables and its input's receiver tables, before any lookup."""
    low, high = index_span([*stage.tables.values(), *receiver.tables.values()], "index_1")
    if not start_ns > 0:
        raise RingError(f"--slew-start {start_ns:g} ns is not positive")
    if not low <= start_ns <= high:
        raise RingError(f"--slew-start {start_ns:g} ns is outside the slew index of {stage.cell} {stage.arc} "
                        f"({low:g} to {high:g} ns)")


def check_stage_load(stage, link, loads_pf):
    """Refuse a stage load, the link and the next stage's input, above the stage's transition tables."""
    low, high = index_span(stage.tables.values(), "index_2")
    worst = max(loads_pf.values())
    if not worst <= high:
        raise RingError(
            f"--link {link.text}: the wires and the lump ({link.total_capacitance * 1e12:g} pF) and the input of the "
            f"next stage load each stage with up to {worst:g} pF, above the load index of {stage.cell} {stage.arc} "
            f"({low:g} to {high:g} pF)"
        )


# Slew fixed point

@dataclass(frozen=True)
class Slews:
    rise: float
    fall: float
    iterations: int


def settled_slews(tables, loads_pf, start_ns=START_SLEW_NS, limit=SLEW_ITERATIONS, tolerance=SLEW_TOLERANCE):
    """Input slews in ns of a ring of one inverting cell.

    A rising input is the output rise that a falling input caused in the
    stage before, so rise = rise_transition(fall, C) and
    fall = fall_transition(rise, C).
    """
    if not start_ns > 0:
        raise RingError(f"start slew {start_ns!r} ns is not positive")
    if limit < 1:
        raise RingError(f"an iteration limit of {limit} allows no iteration")
    rise = fall = float(start_ns)
    for count in range(1, limit + 1):
        try:
            following = (
                tables["rise"].lookup(fall, loads_pf["rise"]),
                tables["fall"].lookup(rise, loads_pf["fall"]),
            )
        except EclinkError as error:
            raise RingError(f"input slew iteration {count} of at most {limit}: {error}") from None
        if not all(value > 0 for value in following):
            raise RingError(f"input slew iteration {count} of at most {limit} gives a slew that is not positive")
        changes = (abs(following[0] / rise - 1.0), abs(following[1] / fall - 1.0))
        rise, fall = following
        if max(changes) < tolerance:
            return Slews(rise, fall, count)
    raise RingError(
        f"the input slews do not settle within {limit} iterations from {start_ns:g} ns: the last step moved them by "
        f"{100 * changes[0]:.3f}% (rise) and {100 * changes[1]:.3f}% (fall), and each must move less than "
        f"{100 * tolerance:g}%"
    )


# Prediction

@dataclass
class Prediction:
    stage: StageCell
    link: RingLink
    loads_pf: dict
    slews: Slews
    run_slews: dict
    delays: dict
    library: str
    passes: int = 0
    run_dir: str = ""
    waveforms: dict = None
    couts: dict = None

    def period(self, stages):
        """Predicted period in seconds."""
        return ring_period(stages, self.delays["rise"], self.delays["fall"])


def predict(library_path, kit, cell, link, netlist_dir="build/extracted", run_root="build/ro/run",
            start_ns=START_SLEW_NS, progress=quiet):
    library = load_library(library_path)
    stage = stage_cell(library, kit, cell)

    # Settle the ramp slews at the stage's whole load, for the first pass
    progress(f"ro: table slews of {kit.short_name(stage.cell)} {stage.arc}")
    receiver = Receiver(library, stage.cell, stage.input)
    check_start_slew(stage, receiver, start_ns)
    loads = {edge: (link.total_capacitance + receiver.swing(edge, start_ns)) * 1e12 for edge in EDGES}
    check_stage_load(stage, link, loads)
    slews = settled_slews(stage.tables, loads, start_ns=start_ns)

    # Drive each stage with the waveform that the stage before gives, until it repeats
    setup = arc_setup(library_path, kit, stage.cell, stage.arc, netlist_dir)
    thresholds = library_thresholds(library)
    start = {edge: Waveform.ramp(edge, thresholds.ramp_time(getattr(slews, edge), edge)) for edge in EDGES}
    folder = Path(run_root) / f"stage_{kit.short_name(stage.cell)}_{link_folder(link)}"
    try:
        settled = settle_stage(setup, kit, library, link, start, folder, progress=progress)
    except EclinkError as error:
        raise RingError(str(error)) from None
    return Prediction(stage, link, loads, slews, settled.slews, settled.delays, str(library_path), settled.iterations,
                      str(folder), settled.waveforms, settled.couts)


def link_folder(link):
    """Folder name of a ring link, such as met3_200u_20f."""
    parts = [f"{link.tx.layer}_{link.tx.length_um:g}u", f"{link.lump_f * 1e15:g}f"]
    if link.rx.length_um > 0:
        parts.append(f"{link.rx.layer}_{link.rx.length_um:g}u")
    return "_".join(parts).replace(".", "p")


def format_prediction(prediction, counts):
    link, slews = prediction.link, prediction.slews
    rx = link.rx.text() if link.rx.length_um > 0 else "none"
    lines = [
        f"ro: {prediction.stage.cell} {prediction.stage.arc} from {prediction.library}, link tx {link.tx.text()}, "
        f"lump {link.lump_f * 1e15:g} fF, rx {rx}",
        f"stage load: {prediction.loads_pf['rise']:.5f} pF (input rising), {prediction.loads_pf['fall']:.5f} pF "
        f"(input falling), of which wire and lump {link.total_capacitance * 1e12:.5f} pF",
        f"first pass: ramps at the settled table slews, rise {slews.rise:.5f} ns, fall {slews.fall:.5f} ns, after "
        f"{slews.iterations} iterations",
        f"stage driven by its own waveform: settled after {prediction.passes} passes in {prediction.run_dir}",
    ]
    for edge in EDGES:
        lines.append(
            f"stage delay, next input {edge}: {prediction.delays[edge] * 1e12:.2f} ps "
            f"(that input's slew {prediction.run_slews[edge]:.5f} ns)"
        )
    lines.append(f"{'stages':>6} {'period (ns)':>12} {'frequency (MHz)':>16}")
    for count in counts:
        period = prediction.period(count)
        lines.append(f"{count:>6} {period * 1e9:>12.4f} {1e-6 / period:>16.2f}")
    return "\n".join(lines)
