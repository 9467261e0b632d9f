# Yosys mapping onto eclink libraries

import itertools
import json
import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ..char.arcs import Function, FunctionError
from ..errors import EclinkError
from ..liberty import parse_file

ROOT = Path(__file__).resolve().parents[2]
SCRIPTS = ROOT / "synth"
DESIGNS = ROOT / "tests" / "cases" / "synth"
MAX_CELL_INPUTS = 6
LOG_TAIL = 15
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
KEYWORDS = frozenset("""
    always and assign begin buf bufif0 bufif1 case casex casez cmos deassign default defparam
    disable edge else end endcase endfunction endmodule endprimitive endspecify endtable endtask
    event for force forever fork function highz0 highz1 if ifnone initial inout input integer join
    large macromodule medium module nand negedge nmos nor not notif0 notif1 or output parameter
    pmos posedge primitive pull0 pull1 pulldown pullup rcmos real realtime reg release repeat
    rnmos rpmos rtran rtranif0 rtranif1 scalared small specify specparam strong0 strong1 supply0
    supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg vectored wait
    wand weak0 weak1 while wire wor xnor xor logic bit byte int
""".split())


class MappingError(EclinkError):
    pass


@dataclass(frozen=True)
class Gate:
    ports: tuple
    text: str
    rule: object

    def evaluate(self, levels):
        return bool(self.rule(*levels))


# Yosys internal gates with the port order of their simulation models
GATES = {
    "NOT": Gate(("A",), "!A", lambda a: not a),
    "BUF": Gate(("A",), "A", lambda a: a),
    "AND": Gate(("A", "B"), "A&B", lambda a, b: a and b),
    "NAND": Gate(("A", "B"), "!(A&B)", lambda a, b: not (a and b)),
    "OR": Gate(("A", "B"), "A|B", lambda a, b: a or b),
    "NOR": Gate(("A", "B"), "!(A|B)", lambda a, b: not (a or b)),
    "XOR": Gate(("A", "B"), "A^B", lambda a, b: a != b),
    "XNOR": Gate(("A", "B"), "!(A^B)", lambda a, b: a == b),
    "ANDNOT": Gate(("A", "B"), "A&!B", lambda a, b: a and not b),
    "ORNOT": Gate(("A", "B"), "A|!B", lambda a, b: a or not b),
    "MUX": Gate(("A", "B", "S"), "S?B:A", lambda a, b, s: b if s else a),
    "NMUX": Gate(("A", "B", "S"), "!(S?B:A)", lambda a, b, s: not (b if s else a)),
    "AOI3": Gate(("A", "B", "C"), "!((A&B)|C)", lambda a, b, c: not ((a and b) or c)),
    "OAI3": Gate(("A", "B", "C"), "!((A|B)&C)", lambda a, b, c: not ((a or b) and c)),
    "AOI4": Gate(("A", "B", "C", "D"), "!((A&B)|(C&D))", lambda a, b, c, d: not ((a and b) or (c and d))),
    "OAI4": Gate(("A", "B", "C", "D"), "!((A|B)&(C|D))", lambda a, b, c, d: not ((a or b) and (c or d))),
}

# Gates that abc -g accepts, and those that make a complete set with NOT and constants
ABC_GATES = ("AND", "NAND", "OR", "NOR", "XOR", "XNOR", "ANDNOT", "ORNOT",
             "MUX", "NMUX", "AOI3", "OAI3", "AOI4", "OAI4")
NONLINEAR = frozenset(ABC_GATES) - {"XOR", "XNOR"}


def verilog_name(name):
    return f"\\{name} " if name in KEYWORDS else name


def yosys_type(gate):
    return f"$_{gate}_"


def gate_of(cell_type):
    match = re.fullmatch(r"\$_([A-Z0-9]+)_", cell_type)
    return match.group(1) if match and match.group(1) in GATES else None


# Library cells

@dataclass(frozen=True)
class CellOutput:
    cell: str
    pin: str
    inputs: tuple
    function: Function
    three_state: Function | None
    area: float

    @property
    def live(self):
        used = set(self.function.inputs)
        if self.three_state is not None:
            used |= set(self.three_state.inputs)
        return tuple(pin for pin in self.inputs if pin in used)

    def table(self):
        rows = {}
        for levels in itertools.product((False, True), repeat=len(self.live)):
            values = dict(zip(self.live, levels))
            disabled = self.three_state is not None and self.three_state.evaluate(values)
            rows[levels] = (self.function.evaluate(values), disabled)
        return rows


@dataclass
class Library:
    path: Path
    name: str
    outputs: list
    pins: dict
    ties: dict
    skipped: dict

    @property
    def label(self):
        return self.path.name


def _pin_names(pin):
    return [name.strip() for arg in pin.args for name in arg.split(",") if name.strip()]


def _function(text, path, cell, pin, inputs, what):
    try:
        function = Function(text)
    except FunctionError as error:
        raise MappingError(f"{path}: cell {cell} pin {pin}: {what}: {error}") from None
    unknown = [name for name in function.inputs if name not in inputs]
    if unknown:
        raise MappingError(f"{path}: cell {cell} pin {pin}: {what} {text!r} names "
                           f"{', '.join(unknown)}, not an input of the cell")
    return function


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"library {path} does not exist")
    root = parse_file(path)
    if root.kind != "library":
        raise MappingError(f"{path}: top group is {root.kind}, not library")
    cells = root.groups("cell")
    if not cells:
        raise MappingError(f"{path}: library {root.name} has no cells")

    outputs, pins, ties, skipped = [], {}, {}, {}
    for cell in cells:
        name = cell.name
        if not name or not NAME.fullmatch(name):
            raise MappingError(f"{path}: cell name {name!r} is not a Verilog name")

        # Leave out what a combinational map cannot use
        if (cell.attr("dont_use") or "").lower() == "true":
            skipped[name] = "dont_use"
            continue
        sequential = [kind for kind in ("ff", "latch", "ff_bank", "latch_bank", "statetable")
                      if cell.groups(kind)]
        if sequential:
            skipped[name] = f"sequential ({sequential[0]})"
            continue
        if cell.groups("bus") or cell.groups("bundle"):
            raise MappingError(f"{path}: cell {name} has bus or bundle pins, which the mapping does not read")

        # Sort the pins by direction
        inputs, driven = [], []
        for pin in cell.groups("pin"):
            direction = pin.attr("direction")
            for pin_name in _pin_names(pin):
                if not NAME.fullmatch(pin_name):
                    raise MappingError(f"{path}: cell {name} pin {pin_name!r} is not a Verilog name")
                if direction == "input":
                    inputs.append(pin_name)
                elif direction in ("output", "inout"):
                    driven.append((pin_name, pin))
                else:
                    raise MappingError(f"{path}: cell {name} pin {pin_name} has direction {direction!r}")
        if not driven:
            skipped[name] = "no output pin"
            continue
        missing = [pin_name for pin_name, pin in driven if pin.attr("function") is None]
        if missing:
            skipped[name] = f"output {', '.join(missing)} without a function"
            continue
        if len(inputs) > MAX_CELL_INPUTS:
            raise MappingError(f"{path}: cell {name} has {len(inputs)} inputs, "
                               f"more than the {MAX_CELL_INPUTS} that the gate search covers")

        area_text = cell.attr("area")
        try:
            area = float(area_text) if area_text is not None else 0.0
        except ValueError:
            raise MappingError(f"{path}: cell {name} area {area_text!r} is not a number") from None

        # Keep tie cells apart from the gate cells
        pins[name] = (tuple(inputs), tuple(pin_name for pin_name, _pin in driven))
        for pin_name, pin in driven:
            function = _function(pin.attr("function"), path, name, pin_name, inputs, "function")
            three_text = pin.attr("three_state")
            three_state = None
            if three_text is not None:
                three_state = _function(three_text, path, name, pin_name, inputs, "three_state")
            if not inputs and three_state is None:
                ties.setdefault(function.evaluate({}), []).append((area, name, pin_name))
                continue
            outputs.append(CellOutput(name, pin_name, tuple(inputs), function, three_state, area))

    # Take the smallest tie cell of each level
    ties = {level: min(choices)[1:] for level, choices in ties.items()}
    return Library(path, root.name, outputs, pins, ties, skipped)


# Realisations of gates by cells with tied and joined inputs

@dataclass(frozen=True)
class Realisation:
    gate: str
    cell: str
    pin: str
    connections: tuple
    three_state: bool
    area: float

    @property
    def ties(self):
        return sum(1 for _pin, source in self.connections if source in ("0", "1"))

    @property
    def joins(self):
        sources = Counter(source for _pin, source in self.connections if source not in ("0", "1"))
        return sum(count - 1 for count in sources.values())

    @property
    def cost(self):
        # Plain cells first, then ties before joins, so that no input carries two pin loads
        return (self.three_state, self.joins, self.ties, self.area, self.cell, self.pin, self.connections)

    def instance(self):
        ports = [f".{verilog_name(pin)}(1'b{source})" if source in ("0", "1")
                 else f".{verilog_name(pin)}({source})" for pin, source in self.connections]
        ports.append(f".{verilog_name(self.pin)}(Y)")
        return f"{verilog_name(self.cell)} _TECHMAP_REPLACE_ ({', '.join(ports)});"


def search(output, gate):
    """Every way of tying and joining the cell inputs so that the output computes the gate."""
    spec = GATES[gate]
    vectors = list(itertools.product((False, True), repeat=len(spec.ports)))
    expected = [spec.evaluate(vector) for vector in vectors]
    table = output.table()
    live = output.live
    found = []
    for sources in itertools.product(("0", "1") + spec.ports, repeat=len(live)):
        if not set(spec.ports) <= set(sources):
            continue
        for vector, want in zip(vectors, expected):
            levels = dict(zip(spec.ports, vector))
            key = tuple(source == "1" if source in ("0", "1") else levels[source] for source in sources)
            value, disabled = table[key]
            if disabled or value != want:
                break
        else:
            # Tie low the inputs that the function ignores
            chosen = dict(zip(live, sources))
            connections = tuple((pin, chosen.get(pin, "0")) for pin in output.inputs)
            found.append(Realisation(gate, output.cell, output.pin, connections,
                                     output.three_state is not None, output.area))
    return found


@dataclass
class Realisations:
    library: Library
    by_gate: dict
    by_output: dict

    @property
    def gates(self):
        return frozenset(self.by_gate)

    @property
    def complete(self):
        return "NOT" in self.by_gate and bool(NONLINEAR & self.gates)

    def best(self, gate):
        choices = self.by_gate.get(gate)
        if not choices:
            realised = ", ".join(sorted(self.by_gate)) or "none"
            raise MappingError(f"{self.library.label}: no cell realises {gate} ({GATES[gate].text}); "
                               f"the cells realise {realised}")
        return choices[0]


def realise(library, outputs=None):
    outputs = library.outputs if outputs is None else outputs
    by_gate, by_output = {}, {}
    for output in outputs:
        gates = set()
        for gate in GATES:
            found = search(output, gate)
            if found:
                gates.add(gate)
                by_gate.setdefault(gate, []).extend(found)
        if not gates:
            three = f" with three_state {output.three_state.text!r}" if output.three_state else ""
            raise MappingError(f"{library.label}: cell {output.cell} pin {output.pin} function "
                               f"{output.function.text!r}{three} realises no gate type "
                               f"({', '.join(GATES)}) by tying or joining its inputs")
        by_output[(output.cell, output.pin)] = frozenset(gates)
    for choices in by_gate.values():
        choices.sort(key=lambda realisation: realisation.cost)
    return Realisations(library, by_gate, by_output)


def techmap_text(realisations, gates):
    lines = [f"// Gates onto {realisations.library.label}"]
    for gate in sorted(gates):
        best = realisations.best(gate)
        ports = GATES[gate].ports
        lines += [
            "",
            f'(* techmap_celltype = "{yosys_type(gate)}" *)',
            f"module map_{gate.lower()} ({', '.join(f'input {port}' for port in ports)}, output Y);",
            f"    {best.instance()}",
            "endmodule",
        ]
    return "\n".join(lines) + "\n"


# Behavioural models for the proof

def verilog_expression(node):
    kind = node[0]
    if kind == "name":
        return verilog_name(node[1])
    if kind == "const":
        return "1'b1" if node[1] else "1'b0"
    if kind == "not":
        return f"~{verilog_expression(node[1])}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog_expression(node[1])} {symbol} {verilog_expression(node[2])})"


def models_text(library):
    lines = [f"// Cell models from the functions of {library.label}"]
    drivers = {}
    for output in library.outputs:
        value = verilog_expression(output.function.tree)
        if output.three_state is not None:
            value = f"{verilog_expression(output.three_state.tree)} ? 1'bz : {value}"
        drivers.setdefault(output.cell, []).append((output.pin, value))
    for level, (cell, pin) in library.ties.items():
        drivers.setdefault(cell, []).append((pin, "1'b1" if level else "1'b0"))
    for cell, assigns in drivers.items():
        inputs, outputs = library.pins[cell]
        ports = [f"input {verilog_name(pin)}" for pin in inputs] + [f"output {verilog_name(pin)}" for pin in outputs]
        lines += ["", f"module {verilog_name(cell)} ({', '.join(ports)});"]
        lines += [f"    assign {verilog_name(pin)} = {value};" for pin, value in assigns]
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Route choice

def abc_can_map(library, realisations):
    """ABC maps straight onto the library when it holds an inverter, a
    two-input cell of a non-linear gate and at least three cell classes."""
    plain = [output for output in library.outputs
             if output.three_state is None and len(library.pins[output.cell][1]) == 1]

    def direct(output, gates):
        return any(realisation.ties == 0 and realisation.joins == 0
                   for gate in gates for realisation in realisations.by_gate.get(gate, ())
                   if (realisation.cell, realisation.pin) == (output.cell, output.pin))

    inverter = any(len(output.inputs) == 1 and direct(output, ["NOT"]) for output in plain)
    two_input = any(len(output.inputs) == 2 and direct(output, NONLINEAR) for output in plain)
    classes = {(len(output.inputs), tuple(sorted(output.table().items()))) for output in plain}
    return inverter and two_input and len(classes) >= 3


# Yosys runs

def fill(name, **values):
    template = Template((SCRIPTS / name).read_text())
    return template.substitute({key: str(value) for key, value in values.items()})


def log_tail(path, count=LOG_TAIL):
    if not path.exists():
        return "    (no log)"
    lines = path.read_text(errors="replace").splitlines()
    return "\n".join("    " + line for line in lines[-count:])


def run_yosys(script_text, script_path, what):
    script_path.write_text(script_text)
    log = script_path.with_suffix(".log")
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    try:
        with open(log, "w") as output:
            status = subprocess.run(["yosys", "-s", script_path.name], cwd=script_path.parent,
                                    env=environment, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    if status != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines()
                  if line.startswith("ERROR") or "model found: FAIL" in line]
        shown = "".join(f"\n    {line}" for line in errors[:3])
        raise MappingError(f"{what}: yosys exited with status {status}{shown}\n"
                           f"last lines of {log}:\n{log_tail(log)}")
    return log


def top_module(json_path, top):
    modules = json.loads(json_path.read_text())["modules"]
    if top not in modules:
        raise MappingError(f"{json_path}: no module {top}")
    return modules[top]


def cell_types(module):
    return Counter(cell["type"] for cell in module["cells"].values())


@dataclass
class MappingResult:
    library: Path
    design: Path
    top: str
    route: str
    gate_types: tuple
    gates: dict
    cells: dict
    constants: int
    ties: str
    netlist: Path
    proof: str
    proofs: tuple = field(default_factory=tuple)

    def line(self):
        gates = ",".join(f"{gate}:{count}" for gate, count in sorted(self.gates.items())) or "-"
        cells = " ".join(f"{cell}={count}" for cell, count in sorted(self.cells.items())) or "none"
        return (f"{self.library.name}: {self.top} route={self.route} gates={gates} "
                f"cells={sum(self.cells.values())} ({cells}) constants={self.constants} proof={self.proof}")


def needed_gates_error(realisations, top, needed):
    gates = sorted(needed)
    named = ", ".join(f"{gate_of(cell) or cell} ({cell})" for cell in gates)
    realised = ", ".join(sorted(realisations.gates)) or "no gate"
    complete = "" if realisations.complete else ", not a complete set"
    return MappingError(f"{realisations.library.label} cannot realise {top}: the design needs {named}, "
                        f"which no cell realises; the cells realise {realised}{complete}")


def check_netlist(library, module, top):
    constants = 0
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in library.pins:
            raise MappingError(f"{library.label}: {top} cell {name} is {kind}, not a cell of the library")
        inputs, outputs = library.pins[kind]
        connected = cell["connections"]
        unknown = sorted(set(connected) - set(inputs) - set(outputs))
        if unknown:
            raise MappingError(f"{library.label}: {top} cell {name} ({kind}) has no pin {', '.join(unknown)}")
        for pin in inputs:
            bits = connected.get(pin)
            if not bits or any(bit in ("x", "z") for bit in bits):
                raise MappingError(f"{library.label}: {top} cell {name} ({kind}) input {pin} is not driven")
            constants += sum(1 for bit in bits if bit in ("0", "1"))
    return constants


def prove(library, design, top, netlist, out_dir, readers=("models", "liberty")):
    """Prove the netlist equal to the RTL with the generated cell models and
    again with the models that Yosys reads from the Liberty functions."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    library = library if isinstance(library, Library) else read_library(library)
    models = out_dir / "models.v"
    models.write_text(models_text(library))

    # Check the interface of every instance
    check = fill("check.ys", library=library.path.resolve(), netlist=Path(netlist).resolve(), top=top)
    run_yosys(check, out_dir / "check.ys", f"{library.label}: {top} interface check")

    # Prove against each set of models
    methods = []
    commands = {"models": f"read_verilog {models.resolve()}",
                "liberty": f"read_liberty {library.path.resolve()}"}
    for label in readers:
        cells = commands[label]
        script = fill("prove.ys", design=Path(design).resolve(), top=top, cells=cells,
                      netlist=Path(netlist).resolve(), tribuf=(SCRIPTS / "tribuf.v").resolve())
        what = f"{library.label}: {top} proof with {label}"
        log = run_yosys(script, out_dir / f"prove_{label}.ys", what)
        if PROOF_PASSED not in log.read_text(errors="replace"):
            raise MappingError(f"{what}: no proof result in {log}:\n{log_tail(log)}")
        methods.append(f"sat miter ({label})")
    return tuple(methods)


def map_design(library_path, design_path, top, out_dir, route="auto"):
    library_path, design_path, out_dir = Path(library_path), Path(design_path), Path(out_dir)
    if not design_path.is_file():
        raise MappingError(f"design {design_path} does not exist")
    if route not in ("auto", "liberty", "gates"):
        raise MappingError(f"route {route!r} is not auto, liberty or gates")
    out_dir.mkdir(parents=True, exist_ok=True)
    library = read_library(library_path)
    realisations = realise(library)
    gates = realisations.gates
    if route == "auto":
        route = "liberty" if abc_can_map(library, realisations) else "gates"

    # Fill the map script
    abc_gates = tuple(gate for gate in ABC_GATES if gate in gates)
    if route == "liberty":
        three_state = sorted({output.cell for output in library.outputs if output.three_state is not None})
        abc = " ".join([f"abc -liberty {library_path.resolve()}", *(f"-dont_use {cell}" for cell in three_state)])
        gate_types = ()
    elif realisations.complete:
        abc = f"abc -g {','.join(abc_gates)}"
        gate_types = ("NOT",) + abc_gates + (("BUF",) if "BUF" in gates else ())
    else:
        abc = f"# no abc, the cells realise {', '.join(sorted(gates)) or 'no gate'} only"
        gate_types = tuple(sorted(gates))
    buffers = "insbuf" if "BUF" in gates else "# no buffer gate, port-to-port nets stay wires"
    if library.ties:
        options = [f"-{'hi' if level else 'lo'}cell {cell} {pin}"
                   for level, (cell, pin) in sorted(library.ties.items(), reverse=True)]
        ties = f"hilomap {' '.join(options)}"
    else:
        ties = "# no tie cells, constants stay on the cell pins"
    techmap = out_dir / "techmap.v"
    techmap.write_text(techmap_text(realisations, gates))
    netlist = out_dir / f"{top}.v"
    script = fill("map.ys", design=design_path.resolve(), top=top, abc=abc, buffers=buffers,
                  gates=(out_dir / "gates.json").resolve(), library=library_path.resolve(),
                  techmap=techmap.resolve(), ties=ties, netlist=netlist.resolve(),
                  json=(out_dir / f"{top}.json").resolve())
    run_yosys(script, out_dir / "map.ys", f"{library.label}: mapping {top}")

    # Check the gates before the cells
    before = cell_types(top_module(out_dir / "gates.json", top))
    needed = {kind for kind in before if kind.startswith("$") and gate_of(kind) not in gates}
    if needed:
        raise needed_gates_error(realisations, top, needed)
    used = {gate_of(kind): count for kind, count in before.items() if gate_of(kind)}

    # Check the mapped cells
    module = top_module(out_dir / f"{top}.json", top)
    cells = dict(cell_types(module))
    left = sorted(kind for kind in cells if kind.startswith("$"))
    if left:
        raise MappingError(f"{library.label}: {top} keeps Yosys cells {', '.join(left)} after mapping")
    constants = check_netlist(library, module, top)
    tie_text = "hilomap tie cells" if library.ties else "constants on cell pins"

    methods = prove(library, design_path, top, netlist, out_dir)
    return MappingResult(library_path, design_path, top, route, gate_types, used, cells,
                         constants, tie_text, netlist, "proven", methods)


def design_for(realisations, designs):
    if realisations.complete:
        name = "adder4"
    elif "NOT" in realisations.gates:
        name = "invbuf"
    elif "BUF" in realisations.gates:
        name = "buffer"
    else:
        realised = ", ".join(sorted(realisations.gates)) or "no gate"
        raise MappingError(f"{realisations.library.label}: the cells realise {realised}, "
                           "neither a complete set nor NOT or BUF, so no design can be mapped")
    return Path(designs) / f"{name}.v", name


def map_all(library_paths, out_dir, designs=DESIGNS):
    library_paths = [Path(path) for path in library_paths]
    if not library_paths:
        raise MappingError("no library given to map")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    results, lines, failures = [], [], []
    for path in library_paths:
        label = f"{path.parent.name}_{path.stem}"
        try:
            realisations = realise(read_library(path))
            design, top = design_for(realisations, designs)
            result = map_design(path, design, top, out_dir / label)
        except EclinkError as error:
            failures.append(f"{path}: {error}")
            lines.append(f"{path.name}: FAILED {str(error).splitlines()[0]}")
            continue
        results.append(result)
        lines.append(result.line())
    (out_dir / "report.txt").write_text("\n".join(lines) + "\n")
    if failures:
        raise MappingError(f"{len(failures)} of {len(lines)} libraries failed to map:\n" + "\n".join(failures))
    return results, lines
