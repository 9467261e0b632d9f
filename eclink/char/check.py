# Own check of three-state disable tables

from dataclasses import dataclass
from pathlib import Path

from ..errors import EclinkError
from ..kit import model_values
from ..liberty import parse_file, table_from_group
from ..spice import DECK_DIR, fill_template, run_deck
from .arcs import three_state_arcs
from ..bounds import TABLE
from .jobs import DISABLE_SHARE, PULL_OHMS, POWER_NODES, format_number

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
            f"{self.table} {self.where} at slew {self.slew:g} ns, load {self.load:g} pF: table "
            f"{self.table_ns * 1000:.2f} ps, ngspice {self.ngspice_ns * 1000:.2f} ps, "
            f"{'pass' if self.passed else 'FAIL'} (allowed {self.allowed_ns * 1000:.2f} ps)"
        )


def worst(rows):
    """The row whose error is the largest share of its allowed error."""
    if not rows:
        raise CheckError("no disable point was checked")
    return max(rows, key=lambda row: row.error_ns / row.allowed_ns)


def check_points(index_1, index_2):
    """A grid point in the middle of the table and the centre of the rectangle above it."""
    i, j = len(index_1) // 2, len(index_2) // 2
    if i + 1 >= len(index_1) or j + 1 >= len(index_2):
        raise CheckError("a disable table needs two values an index")
    grid = (index_1[i], index_2[j], "on the grid")
    between = ((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, "between grid points")
    return [grid, between]


def simulate_disable(kit, corner, thresholds, vdd, netlist, cell, ports, pin, related, state, slew, load, run_dir):
    input_edge = "rise" if state.edge_rises else "fall"
    output_edge = "rise" if state.positive else "fall"
    nodes = []
    for port in ports:
        if port == related:
            nodes.append("in")
        elif port == pin:
            nodes.append("out")
        elif port in state.values:
            nodes.append("vdd" if state.values[port] else "0")
        elif port in POWER_NODES:
            nodes.append(POWER_NODES[port])
        else:
            raise CheckError(f"{cell}: port {port} has no level in the disable check")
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
        **model_values(corner, kit.spice_models),
        "netlist": Path(netlist).resolve(),
        "temp": format_number(corner.temp),
        "vdd": format_number(vdd),
        "start": format_number(0.0 if state.edge_rises else vdd),
        "end": format_number(vdd if state.edge_rises else 0.0),
        "edge": format_number(edge),
        "edge_end": format_number(edge + ramp),
        "ports": " ".join(nodes),
        "pull_node": "vdd" if state.positive else "0",
        "pull_ohms": format_number(PULL_OHMS),
        "stop": format_number(stop),
        "offset": format_number(DISABLE_SHARE * vdd if state.positive else -DISABLE_SHARE * vdd),
        "final": format_number(vdd if state.positive else 0.0),
        "lower_share": format_number(getattr(thresholds, f"slew_lower_threshold_pct_{output_edge}") / 100),
        "upper_share": format_number(getattr(thresholds, f"slew_upper_threshold_pct_{output_edge}") / 100),
        "input_level": format_number(thresholds.input_level(vdd, input_edge)),
    })
    measures = run_deck(deck, run_dir, expected=["delay", "transition"], name="disable_check")
    return measures["delay"] * 1e9, thresholds.transition(measures["transition"]) * 1e9


def check_disable(library_path, kit, corner, thresholds, netlist_dir, run_root):
    """Simulate every three_state_disable table of a library at two points."""
    library = parse_file(library_path)
    rows = []
    for cell in library.groups("cell"):
        inputs = [pin.name for pin in cell.groups("pin") if pin.attr("direction") == "input"]
        ports = kit.ports(cell.name)
        vdd = float(library.group("operating_conditions").attr("voltage"))
        for pin in cell.groups("pin"):
            if not pin.attr("three_state"):
                continue
            arcs = three_state_arcs(pin.attr("function"), pin.attr("three_state"), pin.name, inputs)
            for timing in pin.groups("timing"):
                if timing.attr("timing_type") != "three_state_disable":
                    continue
                related = timing.attr("related_pin")
                arc = next(a for a in arcs if a.related_pin == related and a.timing_type == "three_state_disable")
                for kind, edge in (("cell_rise", True), ("cell_fall", False)):
                    group = timing.group(kind)
                    transition_group = timing.group("rise_transition" if edge else "fall_transition")
                    if group is None or transition_group is None:
                        raise CheckError(f"{library_path}: {cell.name} {related}:{pin.name} disable has no {kind} or its transition")
                    delay_table = table_from_group(group, library)
                    transition_table = table_from_group(transition_group, library)
                    states = [state for state in arc.states if state.positive == edge]
                    for slew, load, where in check_points(delay_table.index_1, delay_table.index_2):
                        simulated = [
                            simulate_disable(
                                kit, corner, thresholds, vdd, Path(netlist_dir) / f"{cell.name}.spice", cell.name,
                                ports, pin.name, related, state, slew, load,
                                Path(run_root) / cell.name / f"{kind}_{len(rows)}_{number}",
                            )
                            for number, state in enumerate(states)
                        ]
                        delay = max(value[0] for value in simulated)
                        transition = max(value[1] for value in simulated)
                        rows.append(CheckRow(kind, slew, load, where, delay_table.lookup(slew, load), delay))
                        rows.append(CheckRow(
                            transition_group.kind, slew, load, where, transition_table.lookup(slew, load), transition
                        ))
    return rows
