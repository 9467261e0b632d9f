# Receiver capacitance jobs

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import EclinkError
from ..spice import DECK_DIR, fill_template, run_deck
from .arcs import Function
from .grids import own_load_index
from .jobs import (POWER_NODES, SETTLE_SHARE, edge_plan, edge_transient, format_number, job_rows, setting_values,
                   single_ramp_points, stop_condition)

KINDS = (
    "receiver_capacitance1_rise", "receiver_capacitance1_fall",
    "receiver_capacitance2_rise", "receiver_capacitance2_fall",
)

MEASURES = ("q1r", "q2r", "q1f", "q2f", "s1", "s2")


class ReceiverError(EclinkError):
    pass


def capacitance_state(arcs, pin, inputs):
    """Levels of the other inputs while a pin's capacitance is measured.

    The first side state of the pin's first combinational arc, else every
    other input low. The pin capacitance, the receiver capacitance and the
    receiver of a link deck all take this state.
    """
    states = [arc.states[0].values for arc in arcs if arc.related_pin == pin and arc.timing_type == "combinational"]
    if states:
        return dict(states[0])
    return {other: False for other in inputs if other != pin}


@dataclass
class ReceiverJob:
    cell: str
    netlist: Path
    pin: str
    output: str
    function: str
    three_state: str
    state: dict
    points: list
    ports: list
    run_dir: Path
    name: str = ""
    results: dict = field(default_factory=dict)
    # Written capacitance in pF of a three-state output, which the output load index counts
    output_pf: float = 0.0
    # The pin's receiver grid, (index_1, index_2), whose points the tables hold
    grid: tuple = None

    @property
    def cost(self):
        slews = {slew for slew, _ in self.points}
        return (len(self.points) + 10 * len(slews)) * (1 + max(slews))

    def port_nodes(self, copy):
        nodes = []
        for port in self.ports:
            if port == self.pin:
                nodes.append(f"pin{copy}")
            elif port == self.output:
                nodes.append(f"out{copy}")
            elif port in self.state:
                nodes.append("vdd" if self.state[port] else "0")
            elif port in POWER_NODES:
                nodes.append(POWER_NODES[port])
            else:
                raise ReceiverError(f"{self.cell}: port {port} has no level in the receiver deck of {self.pin}")
        return " ".join(nodes)

    def state_text(self):
        return " ".join(f"{name}={int(level)}" for name, level in self.state.items()) or "none"

    def settled_level(self, pin_high, vdd):
        """Output level once the input has settled, or None where the output floats."""
        values = dict(self.state, **{self.pin: pin_high})
        if self.three_state and Function(self.three_state).evaluate(values):
            return None
        return vdd if Function(self.function).evaluate(values) else 0.0


def receiver_deck(job, thresholds, corner, models, vdd):
    rows = job_rows(job.points)
    copies_needed = max(len(loads) for _, loads in rows)
    copies = [
        fill_template(DECK_DIR / "receiver_copy.sp", {
            "copy": copy, "ports": job.port_nodes(copy), "cell": job.cell,
        }).rstrip("\n")
        for copy in range(copies_needed)
    ]
    rise_share = thresholds.input_level(1.0, "rise")
    fall_share = thresholds.input_level(1.0, "fall")
    rise_far, fall_far = far_shares(thresholds)

    # Fill two transients a row, pin rise then pin fall, each with its charge windows
    blocks, expected = [], []
    for row, (slew, loads) in enumerate(rows):
        first, second, _ = edge_plan(thresholds, slew, max(loads))
        padded = loads + [loads[-1]] * (copies_needed - len(loads))
        for rises in (True, False):
            edge = "rise" if rises else "fall"
            ramp = thresholds.ramp_time(slew, edge)
            middle = rise_share if rises else 1.0 - fall_share
            far = rise_far if rises else 1.0 - fall_far

            # End once the slowest copy's output is near its rail; a floating output runs the whole plan
            level = job.settled_level(rises, vdd)
            condition = None if level is None else stop_condition(len(loads) - 1, level > 0, vdd)
            blocks.append(edge_transient(single_ramp_points(vdd, first, ramp, rises), padded, second, condition,
                                        job.output_pf))
            window = {"start": first, "middle": first + middle * ramp, "end": first + far * ramp}
            for copy in range(len(loads)):
                blocks.append(fill_template(DECK_DIR / f"receiver_{edge}_measures.sp", dict(
                    {key: format_number(value) for key, value in window.items()}, row=row, copy=copy,
                )).rstrip("\n"))
        for copy in range(len(loads)):
            expected += [f"r{row}_{kind}_{copy}" for kind in MEASURES]

    deck = fill_template(DECK_DIR / "receiver.sp", {
        "cell": job.cell,
        "pin": job.pin,
        "state": job.state_text(),
        **setting_values(corner, models, job.netlist, vdd),
        "copies": "\n".join(copies),
        "rows": "\n".join(blocks),
    })
    return deck, expected, rows


def far_shares(thresholds):
    """Shares of the swing where the second part ends: the upper slew threshold of a rise, the lower of a fall."""
    return thresholds.slew_upper_threshold_pct_rise / 100.0, thresholds.slew_lower_threshold_pct_fall / 100.0


def swings(thresholds, vdd):
    """Signed voltage of each charge window: rail to input threshold, then on to the far slew threshold."""
    rise_level = thresholds.input_level(vdd, "rise")
    fall_level = thresholds.input_level(vdd, "fall")
    rise_far, fall_far = far_shares(thresholds)
    return {
        "q1r": rise_level, "q2r": rise_far * vdd - rise_level,
        "q1f": -(vdd - fall_level), "q2f": -(fall_level - fall_far * vdd),
    }


def charge_capacitances(charges, thresholds, vdd, where):
    """Both parts of each edge in pF from the charges in coulombs.

    A rising pin must take charge and a falling one give it back, so a
    charge of the wrong sign or of zero is an error, never a capacitance.
    """
    swings_by_window = swings(thresholds, vdd)
    values = {}
    for key, kind in zip(("q1r", "q1f", "q2r", "q2f"), ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                                      "receiver_capacitance2_rise", "receiver_capacitance2_fall")):
        capacitance = charges[key] / swings_by_window[key]
        if not math.isfinite(capacitance) or capacitance <= 0:
            raise ReceiverError(f"{where}: {kind} is {capacitance * 1e12:.4g} pF, the charge has the wrong sign or is "
                                "not finite")
        values[kind] = capacitance * 1e12
    return values


def run_receiver_job(job, thresholds, corner, models, vdd):
    """Simulate every point of a job and return {(slew, load): {kind: pF}}."""
    deck, expected, rows = receiver_deck(job, thresholds, corner, models, vdd)
    measures = run_deck(deck, job.run_dir, expected=expected, name="receiver")
    after_rise, after_fall = job.settled_level(True, vdd), job.settled_level(False, vdd)
    results = {}
    for row, (slew, loads) in enumerate(rows):
        for copy, load in enumerate(loads):
            value = {kind: measures[f"r{row}_{kind}_{copy}"] for kind in MEASURES}
            where = f"{job.cell} pin {job.pin} at slew {slew:g} ns, load {load:g} pF, run {job.run_dir}"

            # Check that the output reached its rail after each edge, where it is driven
            for key, target in (("s1", after_rise), ("s2", after_fall)):
                if target is not None and abs(value[key] - target) > SETTLE_SHARE * vdd:
                    raise ReceiverError(f"{where}: output did not settle ({value[key]:.3f} V against {target} V)")
            results[(slew, load)] = charge_capacitances(value, thresholds, vdd, where)
    job.results = results
    return results


def receiver_jobs(plan, shipped, run_root, output_pf=None, points=None, label=""):
    """One job a cell input, on its committed receiver grid, else on the kit's index values of its first arc.

    A three-state output's load index counts its own written capacitance (output_pf, {(cell, pin): pF}) in place
    of the kit's. points, when given, maps (index_1, index_2) of a pin's grid to the points to simulate.
    """
    output_pf = output_pf or {}
    inputs = [name for name, info in plan.pins.items() if info["direction"] == "input"]
    jobs = []
    for pin in inputs:
        arcs = [arc for arc in plan.arcs if arc.related_pin == pin]
        if not arcs:
            raise ReceiverError(f"{plan.name} pin {pin} reaches no output, so it has no receiver load axis")
        arc = arcs[0]
        indices = shipped.arc_indices(plan.name, arc.pin, pin, arc.timing_type)
        if indices is None:
            raise ReceiverError(f"{plan.name} pin {pin}: the kit has no index values for arc {arc.key}")
        index_1, index_2 = indices
        info = plan.pins[arc.pin]
        own_pf = output_pf.get((plan.name, arc.pin), 0.0)
        if info["three_state"]:
            index_2 = own_load_index(index_2, plan.kit_index_pf.get(arc.pin, 0.0), own_pf)
        if pin in plan.receiver_grids:
            index_1, index_2 = plan.receiver_grids[pin]
        wanted = points(index_1, index_2) if points else [(slew, load) for slew in index_1 for load in index_2]
        jobs.append(ReceiverJob(
            plan.name, plan.netlist, pin, arc.pin, info["function"], info["three_state"],
            capacitance_state(plan.arcs, pin, inputs), wanted,
            plan.ports, Path(run_root) / plan.name / f"receiver_{pin}{label}", name=f"receiver_{pin}{label}",
            output_pf=own_pf, grid=(list(index_1), list(index_2)),
        ))
    return jobs


def receiver_tables(job):
    """index_1, index_2 and {kind: {(slew, load): pF}} of a finished job, on the job's grid."""
    if job.grid is None:
        index_1 = sorted({slew for slew, _ in job.points})
        index_2 = sorted({load for _, load in job.points})
    else:
        index_1, index_2 = job.grid
    points = [(slew, load) for slew in index_1 for load in index_2]
    missing = [point for point in points if point not in job.results]
    if missing:
        raise ReceiverError(f"{job.cell} pin {job.pin}: no result at {len(missing)} grid points, first {missing[0]}")
    values = {kind: {point: job.results[point][kind] for point in points} for kind in KINDS}
    return index_1, index_2, values



# Second measurement by constant current

# Hold before the current starts, and its release time, in ns
CURRENT_RELEASE_NS = 0.2
CURRENT_EDGE_NS = 0.001

# Start levels may sit this share of the swing off the rail when the current starts
CURRENT_START_SHARE = 0.01


def current_drive(job, slew_ns, load_pf, swing_pf, thresholds, corner, models, vdd, run_dir):
    """Both parts of each edge in pF from a constant-current drive of the pin.

    The current is chosen so that a capacitance of swing_pf would pass the
    slew thresholds in slew_ns. A part is I t / dV over the time t that the
    pin takes from its start rail to the input threshold, or from there to
    the far slew threshold.
    """
    if not (slew_ns > 0 and swing_pf > 0 and load_pf >= 0):
        raise ReceiverError(f"constant-current drive of {job.cell} {job.pin} needs a positive slew and capacitance")
    current = thresholds.slew_span("rise") * vdd * swing_pf * 1e-12 / (slew_ns * thresholds.slew_derate_from_library * 1e-9)
    released = CURRENT_RELEASE_NS + CURRENT_EDGE_NS
    stop = released + 4 * vdd * swing_pf * 1e-12 / current * 1e9 + 1.0
    middle = {edge: thresholds.input_level(vdd, edge) for edge in ("rise", "fall")}
    rise_far, fall_far = far_shares(thresholds)
    deck = fill_template(DECK_DIR / "receiver_current.sp", {
        "cell": job.cell,
        "pin": job.pin,
        "state": job.state_text(),
        **setting_values(corner, models, job.netlist, vdd),
        "release": format_number(CURRENT_RELEASE_NS),
        "released": format_number(released),
        "current": format_number(current),
        "ports_rise": job.port_nodes("r"),
        "ports_fall": job.port_nodes("f"),
        "load": format_number(load_pf * 1e-12),
        "stop": format_number(stop),
        "middle_rise": format_number(middle["rise"]),
        "middle_fall": format_number(middle["fall"]),
        "end_rise": format_number(rise_far * vdd),
        "end_fall": format_number(fall_far * vdd),
    })
    names = ["start_rise", "start_fall", "middle_rise", "end_rise", "middle_fall", "end_fall"]
    measures = run_deck(deck, run_dir, expected=names, name="receiver_current")
    where = f"{job.cell} pin {job.pin} constant-current run {run_dir}"
    for edge, rail in (("rise", 0.0), ("fall", vdd)):
        if abs(measures[f"start_{edge}"] - rail) > CURRENT_START_SHARE * vdd:
            raise ReceiverError(f"{where}: the {edge} pin starts at {measures[f'start_{edge}']:.4f} V, not at {rail} V")
    start = released * 1e-9
    windows = swings(thresholds, vdd)
    times = {
        "receiver_capacitance1_rise": (measures["middle_rise"] - start, windows["q1r"]),
        "receiver_capacitance2_rise": (measures["end_rise"] - measures["middle_rise"], windows["q2r"]),
        "receiver_capacitance1_fall": (measures["middle_fall"] - start, -windows["q1f"]),
        "receiver_capacitance2_fall": (measures["end_fall"] - measures["middle_fall"], -windows["q2f"]),
    }
    values = {}
    for kind, (duration, swing) in times.items():
        if not duration > 0:
            raise ReceiverError(f"{where}: {kind} takes {duration:.4g} s, not a positive time")
        values[kind] = current * duration / swing * 1e12
    return values
