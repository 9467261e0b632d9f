# Own check of the tables into three-state outputs

from dataclasses import dataclass
from pathlib import Path

from ..errors import EclinkError
from ..kit import model_values
from ..liberty import parse_file, table_from_group
from ..spice import DECK_DIR, fill_template, run_deck
from .arcs import three_state_arcs
from ..bounds import TABLE
from .leakage import GMIN
from .jobs import DISABLE_SHARE, HOLD_OHMS, HOLD_SHARE, LEAD_NS, PULL_OHMS, POWER_NODES, SETTLE_SHARE, format_number

BOUND = TABLE


class CheckError(EclinkError):
    pass


@dataclass
class CheckRow:
    table: str
    slew: float
    load: float
    where: str
    table_ns: float
    ngspice_ns: float
    arc: str = ""

    @property
    def mode(self):
        return self.arc.split()[-1] if self.arc else ""

    @property
    def error_ns(self):
        return abs(self.table_ns - self.ngspice_ns)

    @property
    def allowed_ns(self):
        return BOUND.allowed(self.ngspice_ns)

    @property
    def passed(self):
        return self.error_ns <= self.allowed_ns

    def text(self):
        return (
            f"{self.arc} {self.table} {self.where} at slew {self.slew:g} ns, load {self.load:g} pF: table "
            f"{self.table_ns * 1000:.2f} ps, ngspice {self.ngspice_ns * 1000:.2f} ps, "
            f"{'pass' if self.passed else 'FAIL'} (allowed {self.allowed_ns * 1000:.2f} ps)"
        )


def worst(rows):
    """The row whose error is the largest share of its allowed error."""
    if not rows:
        raise CheckError("no disable point was checked")
    return max(rows, key=lambda row: row.error_ns / row.allowed_ns)


def check_points(index_1, index_2):
    """A grid point in the middle of the table, the centre of the rectangle above it, and the smallest load at the
    middle slew, where the written capacitance of the output is the largest share of the load index."""
    i, j = len(index_1) // 2, len(index_2) // 2
    if i + 1 >= len(index_1) or j + 1 >= len(index_2):
        raise CheckError("a table into a three-state output needs two values an index")
    grid = (index_1[i], index_2[j], "on the grid")
    between = ((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, "between grid points")
    smallest = (index_1[i], index_2[0], "at the smallest load")
    return [grid, between, smallest]


def port_nodes(cell, ports, pin, related, values):
    nodes = []
    for port in ports:
        if port == related:
            nodes.append("in")
        elif port == pin:
            nodes.append("out")
        elif port in values:
            nodes.append("vdd" if values[port] else "0")
        elif port in POWER_NODES:
            nodes.append(POWER_NODES[port])
        else:
            raise CheckError(f"{cell}: port {port} has no level in the three-state check")
    return " ".join(nodes)


def simulate_driven(kit, corner, thresholds, vdd, netlist, cell, ports, pin, related, state, slew, load, run_dir,
                    pin_pf, mode, input_rises):
    """Delay and transition in ns of a data arc (mode combinational) or an enable, at a load index in pF.

    An enable starts with the output held at the other rail through a switch of HOLD_OHMS, which opens 0.3 ns
    before the edge; a data arc starts at the DC operating point.
    """
    if mode == "enable":
        input_rises = state.edge_rises
        output_rises = state.positive
    else:
        output_rises = state.positive == input_rises
    input_edge = "rise" if input_rises else "fall"
    output_edge = "rise" if output_rises else "fall"
    ramp = thresholds.ramp_time(slew, input_edge)
    hold_lines, hold_text, edge = "", "The output starts at its DC operating point.", 1.0
    if mode == "enable":
        on = LEAD_NS + 0.3
        off = on + max(1.5, 10 * HOLD_OHMS * (load + 0.02) * 1e-3)
        edge = off + 0.3
        rail = "0" if output_rises else "vdd"
        hold_lines = "\n".join([
            f"vctl ctl 0 pwl(0 0 {format_number(on)}n 0 {format_number(on + 0.01)}n 1 {format_number(off)}n 1 "
            f"{format_number(off + 0.01)}n 0)",
            f"shold out {rail} ctl 0 hold",
            f".model hold sw(vt=0.5 ron={format_number(HOLD_OHMS)} roff=1e15)",
        ])
        hold_text = f"The output is held at the other rail through {HOLD_OHMS:.0f} ohm until 0.3 ns before the edge."
    low, high = thresholds.levels(vdd, output_edge)
    stop = edge + ramp + 2.0 + 10 * 10.0 * (load + 0.02) * 1e-3
    deck = fill_template(DECK_DIR / "three_state_check.sp", {
        "cell": cell, "pin": pin, "related": related, "mode": mode, "input_edge": input_edge,
        "slew": format_number(slew), "load": format_number(load), "capacitor": format_number(load - pin_pf),
        "hold_text": hold_text, "hold_lines": hold_lines,
        **model_values(corner, kit.spice_models),
        "netlist": Path(netlist).resolve(),
        "temp": format_number(corner.temp),
        "gmin": f"{GMIN:g}",
        "vdd": format_number(vdd),
        "start": format_number(0.0 if input_rises else vdd),
        "end": format_number(vdd if input_rises else 0.0),
        "edge": format_number(edge),
        "edge_end": format_number(edge + ramp),
        "ports": port_nodes(cell, ports, pin, related, state.values),
        "stop": format_number(stop),
        "input_level": format_number(thresholds.input_level(vdd, input_edge)),
        "output_level": format_number(thresholds.output_level(vdd, output_edge)),
        "output_edge": output_edge,
        "slew_from": format_number(low if output_rises else high),
        "slew_to": format_number(high if output_rises else low),
    })
    measures = run_deck(deck, run_dir, expected=["held", "delay", "transition"], name=f"{mode}_check")
    start = 0.0 if output_rises else vdd
    share = HOLD_SHARE if mode == "enable" else SETTLE_SHARE
    if abs(measures["held"] - start) > share * vdd:
        raise CheckError(f"{run_dir}: output at {measures['held']:.4f} V when the edge began, not at {start:g} V")
    return output_edge, measures["delay"] * 1e9, thresholds.transition(measures["transition"]) * 1e9


def simulate_disable(kit, corner, thresholds, vdd, netlist, cell, ports, pin, related, state, slew, load, run_dir,
                     pin_pf=0.0):
    """Disable delay in ns at a load index in pF; the capacitor beside the pin is the index less pin_pf."""
    input_edge = "rise" if state.edge_rises else "fall"
    output_edge = "rise" if state.positive else "fall"
    ramp = thresholds.ramp_time(slew, input_edge)
    edge = 1.0
    stop = edge + ramp + 2.0 + 10 * PULL_OHMS * (load + 0.02) * 1e-3
    deck = fill_template(DECK_DIR / "disable_check.sp", {
        "cell": cell,
        "pin": pin,
        "related": related,
        "input_edge": input_edge,
        "output_edge": output_edge,
        "slew": format_number(slew),
        "load": format_number(load),
        "capacitor": format_number(load - pin_pf),
        **model_values(corner, kit.spice_models),
        "netlist": Path(netlist).resolve(),
        "temp": format_number(corner.temp),
        "gmin": f"{GMIN:g}",
        "vdd": format_number(vdd),
        "start": format_number(0.0 if state.edge_rises else vdd),
        "end": format_number(vdd if state.edge_rises else 0.0),
        "edge": format_number(edge),
        "edge_end": format_number(edge + ramp),
        "ports": port_nodes(cell, ports, pin, related, state.values),
        "pull_node": "vdd" if state.positive else "0",
        "pull_ohms": format_number(PULL_OHMS),
        "stop": format_number(stop),
        "offset": format_number(DISABLE_SHARE * vdd if state.positive else -DISABLE_SHARE * vdd),
        "input_level": format_number(thresholds.input_level(vdd, input_edge)),
    })
    measures = run_deck(deck, run_dir, expected=["delay"], name="disable_check")
    return measures["delay"] * 1e9


def zero_transition(group):
    """True for a scalar transition table of one value 0."""
    items = [item for item in group.attributes("values") if item.is_complex]
    if group.name != "scalar" or len(items) != 1:
        return False
    try:
        numbers = [value for row in items[0].numbers() for value in row]
    except (ValueError, TypeError):
        return False
    return numbers == [0.0]


def check_disable(library_path, kit, corner, thresholds, netlist_dir, run_root):
    """The disable rows of check_three_state."""
    return [row for row in check_three_state(library_path, kit, corner, thresholds, netlist_dir, run_root)
            if row.mode == "disable"]


def check_three_state(library_path, kit, corner, thresholds, netlist_dir, run_root):
    """Simulate every delay and transition table into a three-state output at three points.

    Each value is the slowest side state of its edge, as in the tables. A disable drives no edge, so its
    transitions must be scalar zeros, and any other value fails.
    """
    library = parse_file(library_path)
    rows = []
    vdd = float(library.group("operating_conditions").attr("voltage"))
    for cell in library.groups("cell"):
        inputs = [pin.name for pin in cell.groups("pin") if pin.attr("direction") == "input"]
        ports = kit.ports(cell.name)
        netlist = Path(netlist_dir) / f"{cell.name}.spice"
        for pin in cell.groups("pin"):
            if not pin.attr("three_state"):
                continue
            arcs = three_state_arcs(pin.attr("function"), pin.attr("three_state"), pin.name, inputs)
            if pin.attr("capacitance") is None:
                raise CheckError(f"{library_path}: {cell.name} {pin.name} has no capacitance")
            pin_pf = float(pin.attr("capacitance"))
            for timing in pin.groups("timing"):
                related = timing.attr("related_pin")
                timing_type = timing.attr("timing_type") or "combinational"
                mode = {"combinational": "combinational", "three_state_enable": "enable",
                        "three_state_disable": "disable"}.get(timing_type)
                arc = next((a for a in arcs if a.related_pin == related and a.timing_type == timing_type), None)
                if mode is None or arc is None:
                    raise CheckError(f"{library_path}: {cell.name} {related}:{pin.name} {timing_type} is no arc of "
                                     f"its function")
                tables = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    group = timing.group(kind)
                    if group is None:
                        raise CheckError(f"{library_path}: {cell.name} {related}:{pin.name} {timing_type} has no {kind}")
                    if mode == "disable" and kind.endswith("transition"):
                        if not zero_transition(group):
                            raise CheckError(f"{library_path}: {cell.name} {related}:{pin.name} disable {kind} is "
                                             f"not a scalar 0")
                        continue
                    tables[kind] = table_from_group(group, library)
                first = tables["cell_rise"]
                where_dir = Path(run_root) / cell.name
                for slew, load, where in check_points(first.index_1, first.index_2):
                    found = {}
                    for number, state in enumerate(arc.states):
                        folder = where_dir / f"{related}_{mode}_{len(rows)}_{number}"
                        if mode == "disable":
                            edge = "rise" if state.positive else "fall"
                            delay = simulate_disable(kit, corner, thresholds, vdd, netlist, cell.name, ports, pin.name,
                                                     related, state, slew, load, folder, pin_pf)
                            found.setdefault(f"cell_{edge}", []).append(delay)
                            continue
                        edges = (None,) if mode == "enable" else (True, False)
                        for input_rises in edges:
                            suffix = "" if input_rises is None else ("_r" if input_rises else "_f")
                            edge, delay, transition = simulate_driven(
                                kit, corner, thresholds, vdd, netlist, cell.name, ports, pin.name, related, state,
                                slew, load, Path(f"{folder}{suffix}"), pin_pf, mode, input_rises)
                            found.setdefault(f"cell_{edge}", []).append(delay)
                            found.setdefault(f"{edge}_transition", []).append(transition)
                    for kind, table in tables.items():
                        if kind not in found:
                            raise CheckError(f"{cell.name} {related}:{pin.name} {timing_type}: no state gives {kind}")
                        rows.append(CheckRow(kind, slew, load, where, table.lookup(slew, load), max(found[kind]),
                                             f"{related}:{pin.name} {mode}"))
    if not rows:
        raise CheckError(f"{library_path}: no table into a three-state output")
    return rows
