# Delay and pin capacitance jobs

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import EclinkError
from ..kit import KITS, model_values
from ..spice import DECK_DIR, fill_template, run_deck

# Supply and body ports of every known kit, by the node that each is tied to
POWER_NODES = {port: node for settings in KITS.values() for port, node in settings["supplies"].items()}

# gmin of every characterisation deck, the leakage decks' and the sign-off's: its shunts would pull the
# inner nodes of a series stack below the levels that leakage sets (default 1e-12 S)
GMIN = 1e-18

# Time before the first edge, for the operating point to hold
LEAD_NS = 0.1

# Settling after an edge: output within this share of the swing from its rail
SETTLE_SHARE = 0.02

# Extra settling time a pF of load; buf_8 at 5 pF rises with a 6.6 ns transition
SETTLE_NS_PER_PF = 6.0

# Disable arcs: pull resistor to the other rail, and the share of the swing
# that the output must move from its driven level. A disabled output with only
# a capacitive load holds its level, so without the pull no measure can end.
PULL_OHMS = 10000.0

# Enable arcs: the output is held at the other rail through this resistance,
# and must be within this share of the swing of that rail when the edge begins
# (the floating output drifts about 6 mV in the 0.3 ns between release and edge)
HOLD_OHMS = 5000.0

# Time constants of the pull and the load that a disabled output gets to settle
PULL_SETTLE = 6.0
HOLD_SHARE = 0.01
DISABLE_SHARE = 0.1

# Corners of each input ramp, as PWL points
RAMP_SEGMENTS = 10
AFTER_RAMP_NS = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064)

# Largest time step of every transient
MAX_STEP = "5p"

# A transient of one edge ends once the copy with the largest load is within
# this share of the swing of its final rail, or at the end of its plan
STOP_SHARE = 0.01

# A disabled output approaches the other rail only through the pull, so its run
# ends sooner, and it must end within the second share, past its far slew threshold
DISABLE_STOP_SHARE = 0.05
DISABLE_REACH_SHARE = 0.1

MEASURES = ("d1", "d2", "t1", "t2", "s1", "s2")

# Pin capacitance is taken at this input slew (ns) with the output unloaded
PINCAP_SLEW_NS = 0.1


class JobError(EclinkError):
    pass


def format_number(value):
    return f"{value:.9g}"


@dataclass
class DelayJob:
    cell: str
    netlist: Path
    related_pin: str
    pin: str
    state: object
    points: list
    ports: list
    run_dir: Path
    name: str = ""
    mode: str = "combinational"
    results: dict = field(default_factory=dict)
    states: list = None
    # Capacitance in pF of a three-state output as its Liberty writes it, which STA adds to the net's load:
    # the capacitor beside the output is the load index less this
    output_pf: float = 0.0

    @property
    def cost(self):
        slews = {slew for slew, _ in self.points}
        return (len(self.points) + 10 * len(slews)) * max(1, self.transistors) * (1 + max(slews))

    @property
    def transistors(self):
        try:
            return sum(1 for line in Path(self.netlist).read_text().splitlines() if line[:1] in "XxMm")
        except OSError:
            return 1

    def copy_states(self, count):
        """Side state of each copy: the job's own, or one of several states a copy at one load."""
        return list(self.states) if self.states else [self.state] * count

    def port_nodes(self, slew_node, out_node, state=None):
        state = state or self.state
        nodes = []
        for port in self.ports:
            if port == self.related_pin:
                nodes.append(slew_node)
            elif port == self.pin:
                nodes.append(out_node)
            elif port in state.values:
                nodes.append("vdd" if state.values[port] else "0")
            elif port in POWER_NODES:
                nodes.append(POWER_NODES[port])
            else:
                raise JobError(f"{self.cell}: port {port} is neither an input, the output nor a supply")
        return " ".join(nodes)


def setting_values(corner, models, netlist, vdd):
    """Template values that place a deck at its corner: models, netlist, temperature, supply and gmin."""
    return {
        **model_values(corner, models),
        "netlist": Path(netlist).resolve(),
        "temp": format_number(corner.temp),
        "vdd": format_number(vdd),
        "gmin": f"{GMIN:g}",
    }


def ramp_points(vdd, first, rise_time, second, fall_time, unit=1e-9):
    """PWL points of a rising then a falling straight ramp; times given in ns.

    Each ramp is cut into RAMP_SEGMENTS pieces and followed by a few close
    points, because ngspice places a time point at every PWL corner and the
    measures of a fast edge are only as good as the points along it.
    """
    points = [(0.0, 0.0)]
    for start, duration, low, high in ((first, rise_time, 0.0, vdd), (second, fall_time, vdd, 0.0)):
        for step in range(RAMP_SEGMENTS + 1):
            points.append((start + duration * step / RAMP_SEGMENTS, low + (high - low) * step / RAMP_SEGMENTS))
        for after in AFTER_RAMP_NS:
            points.append((start + duration + after, high))
    return " ".join(f"{format_number(time * unit)} {format_number(level)}" for time, level in points)


def edge_plan(thresholds, slew, load):
    """Times of the two input edges and the end of the run, in ns."""
    longest = max(thresholds.ramp_time(slew, edge) for edge in ("rise", "fall"))
    half = 2.0 + 2.0 * longest + 8.0 + SETTLE_NS_PER_PF * load
    first = LEAD_NS
    second = first + half
    stop = second + half
    return first, second, stop


def load_groups(rows):
    """Rows cut at the middle of their loads: the smaller loads, then the larger.

    A transient runs until its largest load has settled, so the small loads of
    a row run in a shorter transient of their own.
    """
    loads = sorted({load for _, row_loads in rows for load in row_loads})
    if len(loads) < 2:
        return [rows]
    cut = loads[(len(loads) - 1) // 2]
    groups = [
        [(slew, [load for load in row_loads if load <= cut]) for slew, row_loads in rows],
        [(slew, [load for load in row_loads if load > cut]) for slew, row_loads in rows],
    ]
    return [[row for row in group if row[1]] for group in groups if any(row[1] for row in group)]


def job_rows(points):
    """Group the points of a job by slew: [(slew, [loads])]."""
    rows = {}
    for slew, load in points:
        rows.setdefault(slew, []).append(load)
    return [(slew, sorted(loads)) for slew, loads in sorted(rows.items())]


def stop_condition(slowest, rises, vdd, share=STOP_SHARE):
    """Template values that end a transient once the copy with the largest load is near its final rail."""
    if rises:
        return {"slowest": slowest, "compare": ">", "stop_level": format_number((1.0 - share) * vdd)}
    return {"slowest": slowest, "compare": "<", "stop_level": format_number(share * vdd)}


def load_lines(loads, output_pf=0.0):
    """The alter line of each copy's capacitor: the load index less the output's own written capacitance."""
    below = [load for load in loads if load < output_pf]
    if below:
        raise JobError(f"load index {min(below):g} pF is below the written capacitance {output_pf:g} pF of the "
                       f"three-state output, which the index counts; the grid must start at or above it")
    return "\n".join(
        f"alter cload{copy} = {format_number((load - output_pf) * 1e-12)}" for copy, load in enumerate(loads)
    )


def edge_transient(points, loads, stop_ns, condition=None, output_pf=0.0):
    """One transient of an input edge with the loads of its row; condition ends it once the largest load settles."""
    stop_line = "" if condition is None else "stop when v(out{slowest}) {compare} {stop_level}".format(**condition)
    return fill_template(DECK_DIR / "delay_edge.sp", {
        "points": points,
        "loads": load_lines(loads, output_pf),
        "stop_line": stop_line,
        "step": "10p",
        "stop": f"{format_number(stop_ns)}n",
        "max_step": MAX_STEP,
    }).rstrip("\n")


def delay_deck(job, thresholds, corner, models, vdd):
    rows = job_rows(job.points)
    if job.states and len(rows) != 1 or job.states and len(rows[0][1]) != 1:
        raise JobError(f"{job.cell}: a job of several side states takes one slew and one load")
    copies_needed = len(job.states) if job.states else max(len(loads) for _, loads in rows)
    states = job.copy_states(copies_needed)

    # Fill one copy a load column, or one a side state
    copies = [
        fill_template(DECK_DIR / "delay_copy.sp", {
            "copy": copy,
            "ports": job.port_nodes("in", f"out{copy}", states[copy]),
            "cell": job.cell,
        }).rstrip("\n")
        for copy in range(copies_needed)
    ]

    # Fill two transients a row, input rise then input fall, each with its measures
    blocks, expected = [], []
    for row, (slew, loads) in enumerate(rows):
        first, second, _ = edge_plan(thresholds, slew, max(loads))
        padded = loads + [loads[-1]] * (copies_needed - len(loads))
        for edge, input_rises in ((1, True), (2, False)):
            input_edge = "rise" if input_rises else "fall"

            # End at the largest load once it settles; copies of several states run the whole plan
            condition = None
            if not job.states:
                condition = stop_condition(len(loads) - 1, job.state.positive == input_rises, vdd)
            points = single_ramp_points(vdd, first, thresholds.ramp_time(slew, input_edge), input_rises)
            blocks.append(edge_transient(points, padded, second, condition, job.output_pf))
            for copy in range(copies_needed if job.states else len(loads)):
                output_rises = states[copy].positive == input_rises
                output_edge = "rise" if output_rises else "fall"
                low, high = thresholds.levels(vdd, output_edge)
                blocks.append(fill_template(DECK_DIR / "delay_edge_measures.sp", {
                    "row": row,
                    "edge": edge,
                    "copy": copy,
                    "input_level": format_number(thresholds.input_level(vdd, input_edge)),
                    "input_edge": input_edge,
                    "output_level": format_number(thresholds.output_level(vdd, output_edge)),
                    "output_edge": output_edge,
                    "slew_from": format_number(low if output_rises else high),
                    "slew_to": format_number(high if output_rises else low),
                }).rstrip("\n"))
        for copy in range(copies_needed if job.states else len(loads)):
            expected += [f"r{row}_{kind}_{copy}" for kind in MEASURES]

    deck = fill_template(DECK_DIR / "delay.sp", {
        "cell": job.cell,
        "arc": f"{job.related_pin}:{job.pin}",
        "state": job.state.when() or "none",
        **setting_values(corner, models, job.netlist, vdd),
        "copies": "\n".join(copies),
        "rows": "\n".join(blocks),
    })
    return deck, expected, rows


def copy_tables(value, state, thresholds, vdd, where):
    """Table values in ns of one copy's measures, after its settle and transition checks."""
    rises_first = state.positive

    # Check that each edge reached its final rail
    for key, high in (("s1", rises_first), ("s2", not rises_first)):
        target = vdd if high else 0.0
        if abs(value[key] - target) > SETTLE_SHARE * vdd:
            raise JobError(f"{where}: output did not settle ({value[key]:.3f} V against {target} V)")
    for key in ("t1", "t2"):
        if value[key] <= 0:
            raise JobError(f"{where}: transition {key} is not positive")

    first = {"cell": value["d1"], "transition": thresholds.transition(value["t1"])}
    second = {"cell": value["d2"], "transition": thresholds.transition(value["t2"])}
    rise, fall = (first, second) if rises_first else (second, first)
    return {
        "cell_rise": rise["cell"] * 1e9,
        "rise_transition": rise["transition"] * 1e9,
        "cell_fall": fall["cell"] * 1e9,
        "fall_transition": fall["transition"] * 1e9,
    }


def run_delay_job(job, thresholds, corner, models, vdd):
    """Simulate every point of a job and return {(slew, load): {table: ns}}.

    A job of several side states returns [{table: ns}] in state order instead.
    """
    if job.mode in ("enable", "disable"):
        return run_edge_job(job, thresholds, corner, models, vdd)
    deck, expected, rows = delay_deck(job, thresholds, corner, models, vdd)
    measures = run_deck(deck, job.run_dir, expected=expected, name="delay")
    if job.states:
        (slew, (load,)), = rows
        return [
            copy_tables({kind: measures[f"r0_{kind}_{copy}"] for kind in MEASURES}, state, thresholds, vdd, (
                f"{job.cell} {job.related_pin}:{job.pin} state {state.when() or 'none'} "
                f"at slew {slew:g} ns, load {load:g} pF, run {job.run_dir}"
            ))
            for copy, state in enumerate(job.states)
        ]
    results = {}
    for row, (slew, loads) in enumerate(rows):
        for copy, load in enumerate(loads):
            value = {kind: measures[f"r{row}_{kind}_{copy}"] for kind in MEASURES}
            where = (
                f"{job.cell} {job.related_pin}:{job.pin} state {job.state.when() or 'none'} "
                f"at slew {slew:g} ns, load {load:g} pF, run {job.run_dir}"
            )
            results[(slew, load)] = copy_tables(value, job.state, thresholds, vdd, where)
    job.results = results
    return results

def single_ramp_points(vdd, first, duration, rises, unit=1e-9):
    """PWL points of one straight ramp, cut as in ramp_points."""
    low, high = (0.0, vdd) if rises else (vdd, 0.0)
    points = [(0.0, low)]
    for step in range(RAMP_SEGMENTS + 1):
        points.append((first + duration * step / RAMP_SEGMENTS, low + (high - low) * step / RAMP_SEGMENTS))
    for after in AFTER_RAMP_NS:
        points.append((first + duration + after, high))
    return " ".join(f"{format_number(time * unit)} {format_number(level)}" for time, level in points)


def hold_plan(load):
    """Conductance steps of the enable hold, and the time it ends, in ns.

    The hold is switched on after the operating point and off before the
    edge, so that the nodes inside the cell keep the charge that a real
    high-impedance interval leaves them. An output held from the operating
    point instead gives an enable 4% slower on ebufn_2.
    """
    on = LEAD_NS + 0.3
    off = on + max(1.5, 10 * HOLD_OHMS * (load + 0.02) * 1e-3)
    conductance = format_number(1.0 / HOLD_OHMS)
    points = [(0.0, "0"), (on, "0"), (on + 0.03, conductance), (off, conductance), (off + 0.03, "0")]
    text = " ".join(f"{format_number(time * 1e-9)} {value}" for time, value in points)
    return text, off + 0.03 + 0.3


def reached(level, target, share, vdd):
    """True when the output's last level is within share of the swing of its target rail."""
    return abs(level - target) <= share * vdd


def edge_deck(job, thresholds, corner, models, vdd):
    """Deck of an enable or disable job: one control edge a transient."""
    rows = job_rows(job.points)
    copies_needed = max(len(loads) for _, loads in rows)
    rises = job.state.positive
    control_rises = job.state.edge_rises
    input_edge = "rise" if control_rises else "fall"
    output_edge = "rise" if rises else "fall"
    # Disable ends where the output has left its driven level, which the pull
    # moves off the rail, by a share of the swing
    output_level = thresholds.output_level(vdd, output_edge)
    measure_template = "edge_measures.sp" if job.mode == "enable" else "edge_disable_measures.sp"

    # Fill one copy a load column, with its hold or pull
    copies = []
    for copy in range(copies_needed):
        start_level = 0.0 if rises else vdd
        if job.mode == "enable":
            hold = f"bhold{copy} out{copy} 0 i=v(hold)*(v(out{copy})-({format_number(start_level)}))"
        else:
            hold = f"rpull{copy} out{copy} {'vdd' if rises else '0'} {format_number(PULL_OHMS)}"
        copies.append(fill_template(DECK_DIR / "edge_copy.sp", {
            "copy": copy,
            "ports": job.port_nodes("in", f"out{copy}"),
            "cell": job.cell,
            "hold": hold,
        }).rstrip("\n"))

    # Fill one transient a row, then its measures
    blocks, expected = [], []
    low, high = thresholds.levels(vdd, output_edge)
    share = DISABLE_STOP_SHARE if job.mode == "disable" else STOP_SHARE
    for row, (slew, loads) in enumerate(rows):
        ramp = thresholds.ramp_time(slew, input_edge)
        first, _, stop = edge_plan(thresholds, slew, max(loads))
        stop = first + (stop - first) / 2
        hold_alter = ""
        if job.mode == "enable":
            hold_points, released = hold_plan(max(loads))
            first, stop = released, stop - first + released
            hold_alter = f"alter @vhold[pwl] = [ {hold_points} ]"
        else:
            # Let the pull bring the largest load to the other rail
            stop = max(stop, first + ramp + PULL_SETTLE * PULL_OHMS * max(loads) * 1e-3)
        padded = loads + [loads[-1]] * (copies_needed - len(loads))
        blocks.append(fill_template(DECK_DIR / "edge_row.sp", {
            "points": single_ramp_points(vdd, first, ramp, control_rises),
            "hold_alter": hold_alter,
            "loads": load_lines(padded, job.output_pf),
            **stop_condition(len(loads) - 1, rises, vdd, share),
            "step": "10p",
            "stop": f"{format_number(stop)}n",
            "max_step": MAX_STEP,
        }).rstrip("\n"))
        for copy in range(len(loads)):
            blocks.append(fill_template(DECK_DIR / measure_template, {
                "row": row,
                "copy": copy,
                "input_level": format_number(thresholds.input_level(vdd, input_edge)),
                "input_edge": input_edge,
                "output_level": format_number(output_level),
                "output_edge": output_edge,
                "before": f"{format_number(first)}n",
                "offset": format_number(DISABLE_SHARE * vdd if rises else -DISABLE_SHARE * vdd),
            }).rstrip("\n"))
            if job.mode == "enable":
                blocks.append(fill_template(DECK_DIR / "edge_transition.sp", {
                    "row": row,
                    "copy": copy,
                    "slew_from": format_number(low if rises else high),
                    "slew_to": format_number(high if rises else low),
                    "output_edge": output_edge,
                }).rstrip("\n"))
            expected += [f"r{row}_d_{copy}", f"r{row}_s_{copy}"]
            if job.mode == "enable":
                expected += [f"r{row}_t_{copy}", f"r{row}_h_{copy}"]

    deck = fill_template(DECK_DIR / "edge.sp", {
        "cell": job.cell,
        "arc": f"{job.related_pin}:{job.pin}",
        "mode": job.mode,
        "state": job.state.when() or "none",
        "pull_ohms": format_number(PULL_OHMS),
        "hold_ohms": format_number(HOLD_OHMS),
        "hold_source": "vhold hold 0 pwl(0 0 1 0)" if job.mode == "enable" else "",
        **setting_values(corner, models, job.netlist, vdd),
        "copies": "\n".join(copies),
        "rows": "\n".join(blocks),
    })
    return deck, expected, rows


def run_edge_job(job, thresholds, corner, models, vdd):
    deck, expected, rows = edge_deck(job, thresholds, corner, models, vdd)
    measures = run_deck(deck, job.run_dir, expected=expected, name=job.mode)
    rises = job.state.positive
    edge = "rise" if rises else "fall"
    results = {}
    for row, (slew, loads) in enumerate(rows):
        for copy, load in enumerate(loads):
            where = (
                f"{job.cell} {job.related_pin}:{job.pin} {job.mode} state {job.state.when() or 'none'} "
                f"at slew {slew:g} ns, load {load:g} pF, run {job.run_dir}"
            )
            # Check that the enable started from the other rail
            if job.mode == "enable":
                held = measures[f"r{row}_h_{copy}"]
                start = 0.0 if rises else vdd
                if abs(held - start) > HOLD_SHARE * vdd:
                    raise JobError(f"{where}: output was at {held:.4f} V, not at {start} V, when the edge began")

            settled = measures[f"r{row}_s_{copy}"]
            target = vdd if rises else 0.0
            if not reached(settled, target, DISABLE_REACH_SHARE if job.mode == "disable" else SETTLE_SHARE, vdd):
                raise JobError(f"{where}: output did not settle ({settled:.3f} V against {target} V)")
            values = {f"cell_{edge}": measures[f"r{row}_d_{copy}"] * 1e9}

            # A disable drives no edge, so only an enable has a transition
            if job.mode == "enable":
                transition = measures[f"r{row}_t_{copy}"]
                if transition <= 0:
                    raise JobError(f"{where}: transition is not positive")
                values[f"{edge}_transition"] = thresholds.transition(transition) * 1e9
            results[(slew, load)] = values
    job.results = results
    return results


@dataclass
class PinCapJob:
    cell: str
    netlist: Path
    pins: list
    sensitizing: dict
    ports: list
    outputs: list
    run_dir: Path
    enables_off: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    name: str = ""

    @property
    def cost(self):
        return len(self.pins) * 10


def pincap_deck(job, thresholds, corner, models, vdd):
    first = LEAD_NS
    ramp_rise = thresholds.ramp_time(PINCAP_SLEW_NS, "rise")
    ramp_fall = thresholds.ramp_time(PINCAP_SLEW_NS, "fall")
    window = 3.0
    second = first + ramp_rise + window
    stop = second + ramp_fall + window
    blocks, measures, expected = [], [], []
    for index, pin in enumerate(job.pins):
        values = job.sensitizing[pin]
        nodes = []
        for port in job.ports:
            if port == pin:
                nodes.append(f"in{index}")
            elif port in job.outputs:
                nodes.append(f"out{index}_{port}")
            elif port in values:
                nodes.append("vdd" if values[port] else "0")
            elif port in POWER_NODES:
                nodes.append(POWER_NODES[port])
            else:
                raise JobError(f"{job.cell}: port {port} has no level in the pin capacitance deck")
        blocks.append(fill_template(DECK_DIR / "pincap_copy.sp", {
            "index": index,
            "ports": " ".join(nodes),
            "cell": job.cell,
            "points": ramp_points(vdd, first, ramp_rise, second, ramp_fall),
        }).rstrip("\n"))
        measures.append(fill_template(DECK_DIR / "pincap_measures.sp", {
            "index": index,
            "from_one": format_number(first),
            "to_one": format_number(second),
            "from_two": format_number(second),
            "to_two": format_number(stop),
        }).rstrip("\n"))
        expected += [f"qr_{index}", f"qf_{index}"]
    deck = fill_template(DECK_DIR / "pincap.sp", {
        "cell": job.cell,
        **setting_values(corner, models, job.netlist, vdd),
        "copies": "\n".join(blocks),
        "stop": format_number(stop),
        "measures": "\n".join(measures),
    })
    return deck, expected


def run_pincap_job(job, thresholds, corner, models, vdd):
    """Return {pin: (rise_capacitance, fall_capacitance)} in pF."""
    deck, expected = pincap_deck(job, thresholds, corner, models, vdd)
    measures = run_deck(deck, job.run_dir, expected=expected, name="pincap")
    results = {}
    for index, pin in enumerate(job.pins):
        rise = abs(measures[f"qr_{index}"]) / vdd * 1e12
        fall = abs(measures[f"qf_{index}"]) / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise JobError(f"{job.cell} pin {pin}: no charge measured, run {job.run_dir}")
        results[pin] = (rise, fall)
    job.results = results
    return results
