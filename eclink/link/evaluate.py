# Current-source delay of a link

import threading
import time
from dataclasses import dataclass
from pathlib import Path

from ..char.receiver import KINDS as RECEIVER_KINDS
from ..errors import EclinkError
from ..liberty import parse_file, table_from_group
from ..outputs import quiet
from .csm import (CurrentSourceDriver, arc_setup, fit_cout, library_thresholds, nearest_loads, output_share, settled_run,
                  slowest_states, state_delays)
from .model import DRIVER_NODE, link_network
from .solver import simulate
from .waveform import END_PROGRESS

EDGES = ("rise", "fall")

# Receiver slew iteration: count limit and the relative change that ends it
RECEIVER_ITERATIONS = 6
RECEIVER_TOLERANCE = 0.01

RECEIVER_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class EvaluateError(EclinkError):
    pass


def input_pin(library, cell_name, pin_name):
    library = library if hasattr(library, "groups") else parse_file(library)
    cells = [cell for cell in library.groups("cell") if cell.name == cell_name or cell.name.endswith(f"__{cell_name}")]
    if len(cells) != 1:
        raise EvaluateError(f"receiver cell {cell_name} is not in the library")
    pin = cells[0].group("pin", pin_name)
    if pin is None:
        raise EvaluateError(f"receiver {cell_name} has no pin {pin_name}")
    if pin.attr("direction") != "input":
        raise EvaluateError(f"receiver pin {cell_name}:{pin_name} is not an input")
    return library, pin


def beyond_loads(table, slew_ns, load_pf):
    """Value of a delay or transition table at a slew and load, and the last or first load index when the load lies
    past it, else None.

    Past the load index the value is taken on the straight line through the
    two nearest loads, each interpolated at the slew, as STA extrapolates.
    The slew must lie within its index.
    """
    loads = table.index_2
    if len(loads) < 2 or loads[0] <= load_pf <= loads[-1]:
        return table.lookup(slew_ns, load_pf), None
    near, far = (loads[-1], loads[-2]) if load_pf > loads[-1] else (loads[0], loads[1])
    at_near, at_far = table.lookup(slew_ns, near), table.lookup(slew_ns, far)
    return at_near + (at_near - at_far) * (load_pf - near) / (near - far), near


def receiver_capacitance(library, cell_name, pin_name, edge):
    """Receiver pin capacitance in F for the pin's own edge, from the library."""
    _, pin = input_pin(library, cell_name, pin_name)
    text = pin.attr(f"{edge}_capacitance") or pin.attr("capacitance")
    if text is None:
        raise EvaluateError(f"receiver pin {cell_name}:{pin_name} has no capacitance")
    return float(text) * 1e-12


class Receiver:
    """Two-piece receiver capacitance of an input pin, from its receiver_capacitance group.

    The first part holds from the rail to the pin's input threshold and the
    second from there to the other rail, each against the pin's input slew
    and its own output load.
    """

    def __init__(self, library, cell_name, pin_name, hold_slew=False):
        library, pin = input_pin(library, cell_name, pin_name)
        self.name = f"{cell_name}:{pin_name}"
        self.hold_slew = hold_slew
        self.held = {}
        groups = pin.groups("receiver_capacitance")
        if len(groups) != 1:
            raise EvaluateError(f"receiver pin {self.name} has {len(groups)} receiver_capacitance groups, not one")
        self.tables = {}
        for kind in RECEIVER_KINDS:
            group = groups[0].group(kind)
            if group is None:
                raise EvaluateError(f"receiver pin {self.name} has no {kind} table")
            template = library.group("lu_table_template", group.name)
            if template is None:
                raise EvaluateError(f"receiver pin {self.name} {kind}: the library has no template {group.name}")
            variables = (template.attr("variable_1"), template.attr("variable_2"))
            if variables != RECEIVER_VARIABLES:
                raise EvaluateError(f"receiver pin {self.name} {kind}: template {group.name} is not indexed by input "
                                    "slew, then output load")
            try:
                table = table_from_group(group, library)
            except EclinkError as error:
                raise EvaluateError(f"receiver pin {self.name} {kind}: {error}") from None
            if table.dimension != 2 or min(min(row) for row in table.values) <= 0:
                raise EvaluateError(f"receiver pin {self.name} {kind}: not a table of positive capacitances")
            self.tables[kind] = table
        self.thresholds = library_thresholds(library)

    def open_load(self):
        """Output load of a receiver that drives nothing: the first index load, the smallest characterised."""
        return self.tables[RECEIVER_KINDS[0]].index_2[0]

    def part(self, number, edge, slew_ns, load_pf=None):
        """Part 1 or 2 of the pin's edge in F.

        With hold_slew, a pin slew past the table's slew index takes the
        value at the nearest end of it, and held records the slew and the end
        for the part, so that the caller can say which figure leans on it.
        """
        table = self.tables[f"receiver_capacitance{number}_{edge}"]
        load = self.open_load() if load_pf is None else load_pf
        if self.hold_slew:
            end = min(max(slew_ns, table.index_1[0]), table.index_1[-1])
            if end != slew_ns:
                self.held[(number, edge)] = (slew_ns, end)
                slew_ns = end
            else:
                self.held.pop((number, edge), None)
        try:
            return table.lookup(slew_ns, load) * 1e-12
        except EclinkError as error:
            raise EvaluateError(f"receiver pin {self.name}: {error}") from None

    def held_text(self, edge):
        """What the last lookups of an edge took past the table's slew index, or an empty string."""
        held = [self.held[(number, edge)] for number in (1, 2) if (number, edge) in self.held]
        if not held:
            return ""
        slew, end = held[0]
        return (f"receiver capacitance of {self.name} taken at the table's slew {end:g} ns, the end of its index, "
                f"for the pin slew {slew:.4g} ns")

    def swing(self, edge, slew_ns, load_pf=None):
        """Charge over the whole swing of the edge divided by the swing, in F, the second part taken to the rail."""
        share = self.thresholds.input_level(1.0, edge)
        before, after = (share, 1.0 - share) if edge == "rise" else (1.0 - share, share)
        return before * self.part(1, edge, slew_ns, load_pf) + after * self.part(2, edge, slew_ns, load_pf)


class DriverCache:
    """One held-output run a driver arc, state and slew, shared by every link that uses it."""

    def __init__(self, library, kit, netlist_dir="build/extracted", run_root="build/run", progress=quiet):
        self.library = library
        self.progress = progress
        self.kit = kit
        self.netlist_dir = netlist_dir
        self.run_root = Path(run_root)
        self.entries = {}
        self.choices = {}
        self.locks = {}
        self.guard = threading.Lock()
        self.held_seconds = {}
        self.state_seconds = {}

    def _lock(self, key):
        with self.guard:
            return self.locks.setdefault(key, threading.Lock())

    def setup(self, cell, arc):
        key = ("setup", cell, arc)
        with self._lock(key):
            if key not in self.entries:
                self.entries[key] = arc_setup(self.library, self.kit, cell, arc, self.netlist_dir)
        return self.entries[key]

    def get(self, cell, arc, slew_ns, state=0):
        key = (cell, arc, round(slew_ns, 9), state)
        with self._lock(key):
            if key not in self.entries:
                setup = self.setup(cell, arc).for_state(state)
                folder = self.run_root / f"link_csm_{setup.short}_{setup.related}_{setup.pin}_{slew_ns:g}_s{state}"
                shown = f", driver state {setup.state_text()}" if len(setup.states) > 1 else ""
                self.progress(f"link: held-output run of {setup.short} {arc} at {slew_ns:g} ns{shown}")
                start = time.monotonic()
                self.entries[key] = (setup, settled_run(setup, self.kit, slew_ns, folder))
                self.held_seconds[folder] = time.monotonic() - start
        return self.entries[key]

    def fit(self, link, state, edge, table, references, share):
        """Cout fit of a held-output table, shared by every solve at the same fit loads."""
        key = ("fit", link.driver, link.arc, round(link.slew_ns, 9), state, edge, tuple(sorted(references)))
        with self._lock(key):
            if key not in self.entries:
                self.entries[key] = fit_cout(table, references, share)
        return self.entries[key]

    def slowest(self, cell, arc, slew_ns, load_pf):
        """Slowest sensitising state of each edge into a lumped load, and the delays of every state."""
        key = (cell, arc, round(slew_ns, 9), round(load_pf, 6))
        with self._lock(("states",) + key):
            if key not in self.choices:
                setup = self.setup(cell, arc)
                if len(setup.states) == 1:
                    self.choices[key] = ({edge: 0 for edge in EDGES}, [], setup.states)
                else:
                    folder = self.run_root / (
                        f"link_states_{setup.short}_{setup.related}_{setup.pin}_{slew_ns:g}_{load_pf * 1e3:.4g}f"
                    )
                    self.progress(f"link: {len(setup.states)} driver state runs of {setup.short} {arc} at "
                                  f"{slew_ns:g} ns into {load_pf:.4g} pF")
                    start = time.monotonic()
                    delays = state_delays(setup, self.kit, slew_ns, load_pf, folder)
                    self.state_seconds[folder] = time.monotonic() - start
                    self.choices[key] = (slowest_states(delays), delays, setup.states)
        return self.choices[key]


@dataclass(frozen=True)
class LinkDelay:
    edge: str
    delay: float
    receiver_slew_ns: float
    state: str
    first_f: float
    second_f: float
    cout: float
    iterations: int
    solution: object = None
    held: str = ""


def receiver_slew_ns(solution, thresholds, edge):
    """Slew at the receiver pin between the slew thresholds, as a table value in ns."""
    lower, upper = (getattr(thresholds, f"slew_{side}_threshold_pct_{edge}") / 100 for side in ("lower", "upper"))
    times = dict(solution.crossings)
    return abs(times[upper] - times[lower]) / thresholds.slew_derate_from_library * 1e9


def library_driver(link, cache, edge, probe_pf):
    """Driver source of csm_link: the held-output run and Cout fit of the slowest state.

    The slowest state is found once, into the lumped load probe_pf, so that
    both edges and every pass of the receiver slew share one probe run.
    """
    setup = cache.setup(link.driver, link.arc)
    share = output_share(setup.thresholds, edge)
    delays = setup.tables[edge]

    def driver(total_pf):
        # Fit Cout at the nearest loads of the table, and say so, for a link load past its ends
        driver.past = ""
        if not delays.index_2[0] <= total_pf <= delays.index_2[-1]:
            end = delays.index_2[-1] if total_pf > delays.index_2[-1] else delays.index_2[0]
            driver.past = (f"the link load {total_pf:.4g} pF lies past the driver table's load {end:g} pF, so Cout is "
                           f"fitted at the table's nearest loads")

        # Take the held-output run of the slowest state
        states, _, _ = cache.slowest(link.driver, link.arc, link.slew_ns, probe_pf)
        state_setup, tables = cache.get(link.driver, link.arc, link.slew_ns, states[edge])

        # Fit Cout at the lumped loads around the link's whole load
        loads = nearest_loads(delays.index_2, min(max(total_pf, delays.index_2[0]), delays.index_2[-1]))
        references = {load: delays.lookup(link.slew_ns, load) for load in loads}
        fit = cache.fit(link, states[edge], edge, tables[edge], references, share)
        return state_setup, tables[edge], fit.cout

    return driver


def csm_link(link, library, cache, edge, receiver_load_pf=None, limit=RECEIVER_ITERATIONS,
             tolerance=RECEIVER_TOLERANCE, driver=None, record=False):
    """Current-source delay of the link for the receiver pin's edge, at the driver's slowest side state.

    The receiver takes its first capacitance up to its threshold and its
    second after it. Both are looked up at the slew that the receiver pin
    sees, which the solver gives, so the lookup and the solve repeat until
    that slew settles. driver(total load in pF) gives the arc setup, the
    current table and Cout; by default the library's arc through the cache.
    With record, the solution carries the receiver pin's trace to 99.9% of
    its swing.
    """
    receiver = Receiver(library, link.receiver, link.receiver_pin, hold_slew=True)
    if driver is None:
        pin_pf = sum(receiver_capacitance(library, link.receiver, link.receiver_pin, side) for side in EDGES) / 2
        driver = library_driver(link, cache, edge, (link.total_capacitance + pin_pf) * 1e12)

    slew = link.slew_ns
    for count in range(1, limit + 1):
        first = receiver.part(1, edge, slew, receiver_load_pf)
        second = receiver.part(2, edge, slew, receiver_load_pf)
        setup, table, cout = driver((link.total_capacitance + first) * 1e12)

        # Solve the link's RC network driven by the table current
        network, probe = link_network(link, first)
        source = CurrentSourceDriver({edge: table}, {edge: cout})
        levels = tuple(getattr(setup.thresholds, f"slew_{side}_threshold_pct_{edge}") / 100 for side in ("lower", "upper"))
        if record:
            levels += (END_PROGRESS if edge == "rise" else 1.0 - END_PROGRESS,)
        solution = simulate(
            network, source, edge, probe, driver_node=DRIVER_NODE,
            threshold=output_share(setup.thresholds, edge), shares=levels, switch=(probe, second - first), record=record,
        )
        following = receiver_slew_ns(solution, setup.thresholds, edge)
        if abs(following / slew - 1.0) < tolerance:
            notes = [text for text in (receiver.held_text(edge), getattr(driver, "past", "")) if text]
            return LinkDelay(edge, solution.delay, following, setup.state_text(), first, second, cout, count, solution,
                             "; ".join(notes))
        slew = following
    raise EvaluateError(
        f"{link.driver} {link.arc} into {link.receiver}:{link.receiver_pin} {edge}: the receiver slew does not settle "
        f"within {limit} iterations (last {slew:.5g} ns, then {following:.5g} ns, limit {tolerance:.0%})"
    )


def csm_delay(link, library, cache, edge, receiver_load_pf=None):
    """Input 50% to receiver pin 50% in seconds, for the receiver pin's edge."""
    return csm_link(link, library, cache, edge, receiver_load_pf).delay


def csm_delays(link, library, cache):
    return {edge: csm_delay(link, library, cache, edge) for edge in EDGES}
