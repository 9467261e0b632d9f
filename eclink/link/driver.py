# Driver resistance fit

import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from ..char.jobs import LEAD_NS, SETTLE_SHARE, format_number, single_ramp_points
from ..char.thresholds import NAMES, Thresholds
from ..errors import EclinkError
from ..liberty import Group, parse_file, table_from_group
from ..liberty.table import Table, check_shapes
from ..spice import fill_template, run_deck
from ..units import library_value
from .coefficients import lumped_coefficient

DECK_DIR = Path(__file__).parent / "decks"

EDGES = ("rise", "fall")
RESIDUAL_LIMIT = 0.05
WINDOW_SPAN = 3.0
WINDOW_LOADS = 3
DEFAULT_SLEW_NS = 0.1

# Grid loads within this share of a window bound count as inside it
BOUND_TOLERANCE = 1e-9

# Playback run length and time step, in units of the output time constant
SETTLE_CONSTANTS = 12
STEPS_A_CONSTANT = 200

# Timing types of driver arcs, which leaves out three-state enable and disable
DRIVER_TIMING_TYPES = (None, "combinational")


class DriverError(EclinkError):
    pass


@cache
def coefficient():
    return lumped_coefficient()


@dataclass(frozen=True)
class WindowFit:
    rdr_kohm: float
    cdr_pf: float
    residual: float
    loads: tuple

    @property
    def refused(self):
        return not self.residual <= RESIDUAL_LIMIT or self.rdr_kohm <= 0


@dataclass(frozen=True)
class DriverModel:
    rdr_kohm: float
    cdr_pf: float
    residual: float
    loads: tuple
    slews: tuple
    edge: str
    cell: str = ""
    arc: str = ""
    load_pf: float = math.nan
    slew_ns: float = math.nan
    table_ns: float = math.nan

    def delay_ns(self, load_pf):
        return coefficient() * self.rdr_kohm * (self.cdr_pf + load_pf)


# Library, cell and arc lookup

def load_library(library):
    if isinstance(library, Group):
        return library
    try:
        library = parse_file(library)
    except OSError as error:
        raise DriverError(f"{library}: cannot read the library ({error.strerror})") from None
    check_shapes(library)
    return library


def find_cell(library, name):
    from ..liberty.edit import short_name_matches

    cells = {}
    for cell in library.groups("cell"):
        if cell.name is not None:
            cells.setdefault(cell.name, cell)
    if name in cells:
        return cells[name]

    # Take a short name when exactly one cell is a kit prefix followed by it
    matches = short_name_matches(cells, name)
    if len(matches) == 1:
        return cells[matches[0]]
    if matches:
        raise DriverError(f"cell {name} is ambiguous: {', '.join(matches)}")
    raise DriverError(f"cell {name} is not in the library")


def split_arc(arc_name):
    parts = arc_name.split(":")
    if len(parts) != 2 or not all(part.strip() for part in parts):
        raise DriverError(f"arc {arc_name!r} is not of the form RELATED:PIN (A:X)")
    return parts[0].strip(), parts[1].strip()


def slowest_timing(cell, timings, arc_name):
    """One timing group for an arc that the library writes as a group for each sense, as the select of a mux.

    Each table is the slower of the two groups at each point, as the link deck takes the slowest side state.
    One group is returned as it is; two groups of one sense, or groups on other grids, are errors.
    """
    from ..char.grids import TABLES
    from ..char.writer import table_group
    from ..liberty import Attribute, Group, quote

    if len(timings) == 1:
        return timings[0]
    senses = sorted(timing.attr("timing_sense") or "" for timing in timings)
    if senses != ["negative_unate", "positive_unate"]:
        raise DriverError(f"{cell.name} arc {arc_name} has {len(timings)} combinational timing groups of senses "
                          f"{', '.join(senses)}")
    merged = Group.new("timing", [], [
        Attribute.simple("related_pin", quote(timings[0].attr("related_pin"))),
        Attribute.simple("timing_sense", quote("non_unate")),
        Attribute.simple("timing_type", quote("combinational")),
    ])
    for kind in TABLES:
        groups = [timing.group(kind) for timing in timings]
        if any(group is None for group in groups):
            raise DriverError(f"{cell.name} arc {arc_name}: a timing group has no {kind} table")
        tables = [table_from_group(group) for group in groups]
        if any((table.index_1, table.index_2) != (tables[0].index_1, tables[0].index_2) for table in tables):
            raise DriverError(f"{cell.name} arc {arc_name}: the {kind} tables of the two senses are on other grids")
        first = tables[0]
        values = {(x, y): max(table.values[i][j] for table in tables)
                  for i, x in enumerate(first.index_1) for j, y in enumerate(first.index_2)}
        merged.add(table_group(kind, first.index_1, first.index_2, values))
    return merged


def find_timing(cell, arc_name):
    related, pin_name = split_arc(arc_name)
    pin = cell.group("pin", pin_name)
    if pin is None or pin.attr("direction") != "output":
        raise DriverError(f"{cell.name} has no output pin {pin_name} (arc {arc_name})")
    arcs = [timing for timing in pin.groups("timing") if timing.attr("related_pin") == related]
    if not arcs:
        raise DriverError(f"{cell.name} has no arc {arc_name}")
    driven = [timing for timing in arcs if timing.attr("timing_type") in DRIVER_TIMING_TYPES]
    if not driven:
        kinds = ", ".join(sorted({timing.attr("timing_type") for timing in arcs}))
        raise DriverError(f"{cell.name} arc {arc_name} is not a driver arc ({kinds})")
    return slowest_timing(cell, driven, arc_name)


def delay_table(library, cell, timing, arc_name, edge):
    if edge not in EDGES:
        raise DriverError(f"edge {edge!r} is neither rise nor fall")
    return arc_table(library, cell, timing, arc_name, f"cell_{edge}")


def arc_table(library, cell, timing, arc_name, kind):
    """The two-dimensional table of one kind (cell_rise, fall_transition) of an arc's timing group, on the load
    beside the output (see beside_output)."""
    group = timing.group(kind)
    if group is None:
        raise DriverError(f"{cell.name} arc {arc_name} has no {kind} table")
    table = table_from_group(group, library)
    if table.dimension != 2:
        raise DriverError(f"{cell.name} arc {arc_name} {kind} is not a table of slew and load")
    own = own_capacitance(cell, split_arc(arc_name)[1])
    try:
        return beside_output(table, own)
    except DriverError as error:
        raise DriverError(f"{cell.name} arc {arc_name}: {error}") from None


def own_capacitance(cell, pin_name):
    """Written capacitance of a three-state output, which the load index of the tables into it counts; else 0."""
    pin = cell.group("pin", pin_name)
    if pin is None or not pin.attr("three_state"):
        return 0.0
    text = pin.attr("capacitance")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DriverError(f"{cell.name} three-state output {pin_name} has no written capacitance "
                          f"(capacitance {text!r})") from None
    if not value >= 0:
        raise DriverError(f"{cell.name} three-state output {pin_name} has a capacitance of {value:g}")
    return value


def beside_output(table, own):
    """A table into an output whose load index counts the output's own capacitance own, on the load beside the
    output: its index less own. OpenSTA adds the output's written capacitance to the net's load, so a model that
    reads this table at the capacitance of its link reads the written table at that load plus own."""
    if own == 0:
        return table
    loads = [round(value - own, 12) for value in table.index_2]
    if loads[0] < 0:
        raise DriverError(f"the {table.kind or 'table'} load index starts at {table.index_2[0]:g}, below the output's "
                          f"own written capacitance {own:g}, so it does not count that capacitance")
    return Table(table.index_1, loads, table.values, filename=table.filename, line=table.line, kind=table.kind)


def library_thresholds(library):
    values = {name: library.attr(name) for name in NAMES if library.attr(name) is not None}
    return Thresholds.from_attributes(values, source=library.filename or "library")


# Window and fit

def window(loads, load, where="fit"):
    """Indices of the grid loads that carry the fit at load."""
    if len(loads) < WINDOW_LOADS:
        raise DriverError(f"{where}: a load index needs {WINDOW_LOADS} values for the fit, has {len(loads)}")
    if not (load > 0 and loads[0] <= load <= loads[-1]):
        raise DriverError(f"{where}: load {load:g} pF is outside the grid [{loads[0]:g}, {loads[-1]:g}] pF")
    low = bisect_left(loads, load / WINDOW_SPAN * (1 - BOUND_TOLERANCE))
    high = bisect_right(loads, load * WINDOW_SPAN * (1 + BOUND_TOLERANCE))

    # Widen to the nearest grid load, by ratio, until the window holds three
    def distance(index):
        return abs(math.log(loads[index] / load)) if loads[index] > 0 else math.inf

    while high - low < WINDOW_LOADS:
        below = low - 1 if low > 0 else None
        above = high if high < len(loads) else None
        if above is None or (below is not None and distance(below) <= distance(above)):
            low = below
        else:
            high = above + 1
    return list(range(low, high))


def fit_loads(loads, delays):
    """Rdr, Cdr and worst relative residual of delay = a Rdr (Cdr + C) by least squares in relative error."""
    if any(delay <= 0 for delay in delays):
        raise DriverError("a delay in the window is not positive")

    # Solve the weighted normal equations of p C + q
    xx = xy = yy = x1 = y1 = 0.0
    for load, delay in zip(loads, delays):
        x, y = load / delay, 1.0 / delay
        xx += x * x
        xy += x * y
        yy += y * y
        x1 += x
        y1 += y
    determinant = xx * yy - xy * xy
    if determinant <= 0:
        raise DriverError("the window loads do not fix a line")
    slope = (x1 * yy - y1 * xy) / determinant
    intercept = (xx * y1 - xy * x1) / determinant

    residual = max(abs((slope * load + intercept - delay) / delay) for load, delay in zip(loads, delays))
    rdr = slope / coefficient()
    cdr = intercept / slope if slope != 0 else math.inf
    return rdr, cdr, residual


def fit_window(table, row, load, where="fit"):
    indices = window(table.index_2, load, where)
    loads = [table.index_2[index] for index in indices]
    delays = [table.values[row][index] for index in indices]
    rdr, cdr, residual = fit_loads(loads, delays)
    return WindowFit(rdr, cdr, residual, tuple(loads))


def refusal(cell, arc_name, edge, slew, fit):
    shown = ", ".join(f"{load:g}" for load in fit.loads)
    if fit.rdr_kohm <= 0:
        reason = f"gives Rdr {fit.rdr_kohm:.4g} kohm, which is not positive"
    else:
        reason = f"leaves a worst residual of {fit.residual:.1%}, over the {RESIDUAL_LIMIT:.0%} limit"
    return DriverError(f"{cell} {arc_name} {edge} at slew {slew:g} ns: the fit over loads {shown} pF {reason}")


def slew_rows(slews, slew, where="fit"):
    """Rows around slew and their weights."""
    if not slews[0] <= slew <= slews[-1]:
        raise DriverError(f"{where}: slew {slew:g} ns is outside the grid [{slews[0]:g}, {slews[-1]:g}] ns")
    if len(slews) == 1:
        return [(0, 1.0)]
    row = min(bisect_right(slews, slew) - 1, len(slews) - 2)
    share = (slew - slews[row]) / (slews[row + 1] - slews[row])
    rows = [(row, 1.0 - share), (row + 1, share)]
    return [(index, weight) for index, weight in rows if weight > 0]


def driver_model(library, cell, arc_name, edge, load_pf, slew_ns):
    """Rdr and Cdr of one edge of an arc at a load and an input slew."""
    library = load_library(library)
    group = find_cell(library, cell)
    timing = find_timing(group, arc_name)
    table = delay_table(library, group, timing, arc_name, edge)
    slew_ns, load_pf = float(slew_ns), float(load_pf)
    where = f"{group.name} {arc_name} {edge}"

    # Fit each slew row around the slew, then blend them
    rows = slew_rows(table.index_1, slew_ns, where)
    rdr = cdr = residual = 0.0
    for row, weight in rows:
        fit = fit_window(table, row, load_pf, where)
        if fit.refused:
            raise refusal(group.name, arc_name, edge, table.index_1[row], fit)
        rdr += weight * fit.rdr_kohm
        cdr += weight * fit.cdr_pf
        residual = max(residual, fit.residual)

    return DriverModel(
        rdr_kohm=rdr, cdr_pf=cdr, residual=residual, loads=fit.loads,
        slews=tuple(table.index_1[row] for row, _ in rows), edge=edge, cell=group.name, arc=arc_name,
        load_pf=load_pf, slew_ns=slew_ns, table_ns=table.lookup(slew_ns, load_pf),
    )


# Playback deck

def playback_rdr(model, load_pf, slew_ns, thresholds, kit, corner, run_dir):
    """Delay in ns of a straight library ramp through Rdr into Cdr plus the load."""
    if model.edge not in EDGES:
        raise DriverError(f"edge {model.edge!r} is neither rise nor fall")
    capacitance = model.cdr_pf + load_pf
    if model.rdr_kohm <= 0 or capacitance <= 0:
        raise DriverError(
            f"{model.cell} {model.arc} {model.edge}: Rdr {model.rdr_kohm:g} kohm into {capacitance:g} pF cannot be played back"
        )
    vdd = corner.vdd
    rises = model.edge == "rise"
    ramp = thresholds.ramp_time(slew_ns, model.edge)
    constant = model.rdr_kohm * capacitance
    stop = LEAD_NS + ramp + SETTLE_CONSTANTS * constant
    step = min(ramp, constant) / STEPS_A_CONSTANT

    deck = fill_template(DECK_DIR / "rdr_playback.sp", {
        "cell": model.cell,
        "arc": model.arc,
        "edge": model.edge,
        "slew": format_number(slew_ns),
        "load": format_number(load_pf),
        **kit.model_values(corner),
        "temp": format_number(corner.temp),
        "vdd": format_number(vdd),
        "points": single_ramp_points(vdd, LEAD_NS, ramp, rises),
        "rdr": format_number(model.rdr_kohm * 1e3),
        "cdr": format_number(model.cdr_pf),
        "capacitance": format_number(capacitance * 1e-12),
        "input_level": format_number(thresholds.input_level(vdd, model.edge)),
        "output_level": format_number(thresholds.output_level(vdd, model.edge)),
        "step": format_number(step * 1e-9),
        "stop": format_number(stop * 1e-9),
        "settle": format_number((stop - constant) * 1e-9),
    })
    measures = run_deck(deck, run_dir, expected=["delay", "settled"], name="rdr_playback")

    # Check that the output reached its rail
    target = vdd if rises else 0.0
    if abs(measures["settled"] - target) > SETTLE_SHARE * vdd:
        raise DriverError(f"Rdr playback in {run_dir} did not settle ({measures['settled']:.3f} V against {target} V)")
    return measures["delay"] * 1e9


# Command output

def parse_load(text):
    return None if text is None else library_value(text, 1e-12)


def parse_slew(text):
    return DEFAULT_SLEW_NS if text is None else library_value(text, 1e-9)


# Physical range of a window fit: Rdr in kohm, Cdr from zero to the largest load index of its table
RDR_LOWEST_KOHM = 0.001
RDR_HIGHEST_KOHM = 1000.0
MARKS = ("Rdr<1ohm", "Rdr>1Mohm", "Cdr<0", "Cdr>Cmax")


def fit_marks(fit, largest_load):
    """Marks of a fit outside the physical range, in the order of MARKS."""
    marks = []
    if not fit.rdr_kohm >= RDR_LOWEST_KOHM:
        marks.append("Rdr<1ohm")
    elif fit.rdr_kohm > RDR_HIGHEST_KOHM:
        marks.append("Rdr>1Mohm")
    if not fit.cdr_pf >= 0:
        marks.append("Cdr<0")
    elif fit.cdr_pf > largest_load:
        marks.append("Cdr>Cmax")
    return marks


def middle_text(table, where, edge):
    """Rdr and Cdr of an edge at the middle slew and load index, with any marks."""
    row, column = (len(table.index_1) - 1) // 2, (len(table.index_2) - 1) // 2
    fit = fit_window(table, row, table.index_2[column], where)
    notes = fit_marks(fit, table.index_2[-1]) + (["refused"] if fit.refused else [])
    return (
        f"{edge} Rdr {fit.rdr_kohm:.4g} kohm, Cdr {fit.cdr_pf:.4g} pF (slew {table.index_1[row]:g} ns, "
        f"load {table.index_2[column]:g} pF{''.join(', ' + note for note in notes)})"
    )


def beside_note(pin_name, own):
    """The line that says that the loads of a three-state output pin_name of capacitance own are those beside it,
    or None."""
    if own == 0:
        return None
    return (f"{pin_name} is a three-state output: each load here is the capacitance beside it, the load index of its "
            f"tables less its written capacitance of {own:g} pF, which OpenSTA adds to the net's load")


def fit_table(library, cell, arc_name):
    """Headline at the middle of the table, then every slew row and every load window of both edges."""
    group = find_cell(library, cell)
    timing = find_timing(group, arc_name)
    pin_name = split_arc(arc_name)[1]
    note = beside_note(pin_name, own_capacitance(group, pin_name))
    lines = [
        "",
        f"{group.name} {arc_name}: delay = a Rdr (Cdr + C), a = {coefficient():.6f}, "
        f"windows centred on each grid load, refused over {RESIDUAL_LIMIT:.0%}",
        *([note] if note else []),
    ]
    middles = []
    refused = outside = 0
    counts = dict.fromkeys(MARKS, 0)
    largest = {}
    for edge in EDGES:
        table = delay_table(library, group, timing, arc_name, edge)
        where = f"{group.name} {arc_name} {edge}"
        largest[edge] = table.index_2[-1]
        middles.append(middle_text(table, where, edge))
        lines += [
            "",
            f"{edge} (cell_{edge}), Cmax {largest[edge]:g} pF",
            f"{'slew (ns)':>10} {'load (pF)':>11} {'window (pF)':>23} {'Rdr (kohm)':>11} {'Cdr (pF)':>10} "
            f"{'residual (%)':>13}  marks",
        ]
        for row, slew in enumerate(table.index_1):
            for load in table.index_2:
                fit = fit_window(table, row, load, where)
                span = f"{fit.loads[0]:.4g} to {fit.loads[-1]:.4g} ({len(fit.loads)})"

                # Put refused last, so that a refused row still ends with the word
                marks = fit_marks(fit, largest[edge])
                for mark in marks:
                    counts[mark] += 1
                outside += bool(marks)
                if fit.refused:
                    marks.append("refused")
                    refused += 1
                lines.append(
                    f"{slew:10.4g} {load:11.4g} {span:>23} {fit.rdr_kohm:11.4g} {fit.cdr_pf:10.4g} "
                    f"{100 * fit.residual:13.2f}{'  ' + ' '.join(marks) if marks else ''}"
                )

    # Count the marks under the table
    shown = ", ".join(f"{count} {mark}" for mark, count in counts.items())
    lines += [
        "",
        f"{refused} windows refused",
        f"{outside} fits outside the physical range ({shown}), which is Rdr from {RDR_LOWEST_KOHM:g} to "
        f"{RDR_HIGHEST_KOHM:g} kohm and Cdr from 0 to Cmax, the largest load index",
    ]
    headline = f"{group.name} {arc_name} at the middle of the table: {'; '.join(middles)}"
    return "\n".join([headline, *lines])


def point_text(library, cell, arc_name, load, slew):
    models = [driver_model(library, cell, arc_name, edge, load, slew) for edge in EDGES]
    pin_name = split_arc(arc_name)[1]
    note = beside_note(pin_name, own_capacitance(find_cell(library, cell), pin_name))
    lines = [
        f"{models[0].cell} {arc_name} at load {load:g} pF, slew {slew:g} ns: a = {coefficient():.6f}",
        *([note] if note else []),
        f"{'edge':<5} {'Rdr (kohm)':>11} {'Cdr (pF)':>10} {'residual (%)':>13} {'window (pF)':>17} "
        f"{'a Rdr (Cdr + C) (ns)':>21} {'table (ns)':>11} {'difference (%)':>15}",
    ]
    for model in models:
        term = model.delay_ns(load)
        span = f"{model.loads[0]:.4g} to {model.loads[-1]:.4g}"
        lines.append(
            f"{model.edge:<5} {model.rdr_kohm:11.4g} {model.cdr_pf:10.4g} {100 * model.residual:13.2f} {span:>17} "
            f"{term:21.5f} {model.table_ns:11.5f} {100 * (term / model.table_ns - 1):15.2f}"
        )
    return "\n".join(lines)


def driver_command(library, kit, cell, arc_name, load=None, slew=None):
    library = load_library(library)
    load_pf = parse_load(load)
    if load_pf is None:
        if slew is not None:
            raise DriverError("--slew needs --load; without --load every slew row is shown")
        return fit_table(library, cell, arc_name)
    return point_text(library, cell, arc_name, load_pf, parse_slew(slew))
