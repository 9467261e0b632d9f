# State-dependent leakage of a cell

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import EclinkError, SpiceError
from ..spice import DECK_DIR, fill_template, run_deck
from .arcs import Function
from .jobs import GMIN, POWER_NODES, format_number, setting_values

# Absolute current tolerance of the operating points, far below the smallest leakage current; the decks'
# gmin, GMIN of jobs.py, is as far below it
ABSTOL = 1e-18

POWER_UNIT = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*([munpf]?)W\s*$")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Significant digits of a written leakage value, in the library's unit
DIGITS = 6

# A settled CMOS cell holds every node between its rails; an operating point with a node further
# out than this share of the supply is not a settled state (gmin alone can carry a node to 1e18 V)
RAIL_MARGIN = 0.05

STATE_MARK = re.compile(r"^eclink state (\d+)$")
NODE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class LeakageError(EclinkError):
    pass


def power_unit(text):
    """Watts of one leakage_power_unit ("1nW", "1pW")."""
    match = POWER_UNIT.match(str(text or "").strip('"'))
    if not match:
        raise LeakageError(f"leakage_power_unit {text!r} is not a number of W, mW, uW, nW, pW or fW")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def leakage_number(value):
    """A positive value with DIGITS significant digits and no exponent, as the kits write theirs."""
    if not (math.isfinite(value) and value > 0):
        raise LeakageError(f"leakage {value!r} is not positive")
    places = max(0, DIGITS - 1 - math.floor(math.log10(value)))
    return f"{value:.{places}f}"


def parse_when(text, inputs, cell, functions=None):
    """Input levels of a when string that names every input once: "!A&B" gives {A: False, B: True}.

    A term may also name an output of functions ({output: Liberty function}),
    as sg13g2's "A&!Y" does; its level must be the one that the function
    gives at those inputs.
    """
    functions = functions or {}
    levels, outputs = {}, {}
    for term in str(text).strip().strip('"').split("&"):
        term = term.strip()
        negated = term.startswith("!")
        name = term[1:].strip() if negated else term
        if name in functions:
            outputs[name] = not negated
            continue
        if name not in inputs:
            raise LeakageError(f"{cell}: when {text!r} names {name!r}, which is not an input ({', '.join(inputs)})")
        if name in levels:
            raise LeakageError(f"{cell}: when {text!r} names {name} twice")
        levels[name] = not negated
    missing = [name for name in inputs if name not in levels]
    if missing:
        raise LeakageError(f"{cell}: when {text!r} leaves out the input {', '.join(missing)}")
    for name, level in outputs.items():
        if Function(functions[name]).evaluate(levels) != level:
            raise LeakageError(f"{cell}: when {text!r} sets {name} {int(level)}, but its function "
                               f"{functions[name]} gives {int(not level)} there")
    return levels


def when_text(levels, inputs):
    return "&".join(("" if levels[name] else "!") + name for name in inputs)


def leakage_states(inputs, cell, kit_cell=None, functions=None):
    """(when, levels) of every input state, in the order of the kit's cell when it has leakage groups.

    Without them the states count up from all inputs low, the first input
    the most significant. The kit's states must be every state once.
    """
    if not inputs:
        raise LeakageError(f"{cell}: no inputs, so no input states")
    groups = kit_cell.groups("leakage_power") if kit_cell is not None else []
    if not groups:
        return [(when_text(dict(zip(inputs, levels)), inputs), dict(zip(inputs, levels)))
                for levels in itertools.product((False, True), repeat=len(inputs))]
    states, seen = [], set()
    for group in groups:
        text = group.attr("when")
        if text is None:
            raise LeakageError(f"{cell}: a leakage_power group of the kit has no when")
        levels = parse_when(text, inputs, cell, functions)
        key = tuple(levels[name] for name in inputs)
        if key in seen:
            raise LeakageError(f"{cell}: the kit's when {text!r} repeats a state")
        seen.add(key)
        states.append((str(text).strip().strip('"'), levels))
    if len(states) != 2 ** len(inputs):
        raise LeakageError(f"{cell}: the kit has {len(states)} leakage states, not all {2 ** len(inputs)}")
    return states


@dataclass
class LeakageJob:
    cell: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    states: list
    run_dir: Path
    results: list = field(default_factory=list)


def leakage_deck(job, corner, models, vdd):
    """Deck text and the names of its printed values, one operating point a state."""
    nodes = []
    for port in job.ports:
        if port in job.inputs:
            nodes.append(f"in_{port}")
        elif port in job.outputs:
            nodes.append(f"out_{port}")
        elif port in POWER_NODES:
            nodes.append(POWER_NODES[port])
        else:
            raise LeakageError(f"{job.cell}: port {port} has no place in the leakage deck")
    first = job.states[0][1]

    def level(value):
        return format_number(vdd if value else 0.0)

    sources = [f"v_{pin} in_{pin} 0 dc {level(first[pin])}" for pin in job.inputs]
    lines, expected, previous = [], [], first
    for index, (when, levels) in enumerate(job.states):
        lines.append(f"* state {index}: {when}")
        lines += [f"alter v_{pin} dc={level(levels[pin])}" for pin in job.inputs if levels[pin] != previous[pin]]
        lines += ["op", f"echo eclink state {index}", "print all",
                  f"let leak_{index} = -i(vsupply) * {format_number(vdd)}", f"print leak_{index}"]
        expected.append(f"leak_{index}")
        previous = levels
    deck = fill_template(DECK_DIR / "leakage.sp", {
        "cell": job.cell,
        **setting_values(corner, models, job.netlist, vdd),
        "gmin": f"{GMIN:g}",
        "abstol": f"{ABSTOL:g}",
        "sources": "\n".join(sources),
        "ports": " ".join(nodes),
        "states": "\n".join(lines),
    })
    return deck, expected


def node_levels(text, count):
    """Node voltages of each state's operating point, from the lines that follow its mark in the log."""
    levels, current = [], None
    for line in text.splitlines():
        mark = STATE_MARK.match(line.strip())
        if mark:
            if int(mark.group(1)) != len(levels):
                raise LeakageError(f"state mark {mark.group(1)} out of order")
            current = {}
            levels.append(current)
            continue
        match = NODE_LINE.match(line)
        if current is not None and match and not match.group(1).startswith("leak_"):
            current[match.group(1)] = float(match.group(2))
    if len(levels) != count or not all(levels):
        raise LeakageError(f"the node voltages of {count} states are not all in the log")
    return levels


def check_rails(job, levels, vdd):
    """Every node of every state between the rails, within RAIL_MARGIN of the supply."""
    low, high = -RAIL_MARGIN * vdd, (1.0 + RAIL_MARGIN) * vdd
    for (when, _), nodes in zip(job.states, levels):
        for name, volts in nodes.items():
            if not (math.isfinite(volts) and low <= volts <= high):
                raise LeakageError(f"{job.cell}: state {when} holds node {name} at {volts:g} V, outside the rails "
                                   f"({low:g} V to {high:g} V), so its operating point is not settled; run {job.run_dir}")


def run_leakage_job(job, corner, models, vdd):
    """[(when, watts)] of every state; a failed or non-converging operating point names the run folder."""
    deck, expected = leakage_deck(job, corner, models, vdd)
    try:
        measures = run_deck(deck, job.run_dir, expected=expected, name="leakage")
    except SpiceError as error:
        raise LeakageError(f"{job.cell}: leakage operating points failed in {job.run_dir}: {error}") from None
    try:
        levels = node_levels((Path(job.run_dir) / "leakage.log").read_text(), len(job.states))
    except (LeakageError, OSError) as error:
        raise LeakageError(f"{job.cell}: {error}, run {job.run_dir}") from None
    check_rails(job, levels, vdd)
    results = []
    for index, (when, _) in enumerate(job.states):
        watts = measures[f"leak_{index}"]
        if not (math.isfinite(watts) and watts > 0):
            raise LeakageError(f"{job.cell}: state {when} draws {watts:g} W from the supply, run {job.run_dir}")
        results.append((when, watts))
    job.results = results
    return results


def mean_leakage(values):
    """cell_leakage_power: the mean of the states, every state weighted alike."""
    values = list(values)
    if not values:
        raise LeakageError("no leakage state to take the mean of")
    return math.fsum(values) / len(values)
