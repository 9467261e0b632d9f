# Liberty diff

from __future__ import annotations

import math
import os
import re
import statistics
import tempfile
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from eclink.errors import EclinkError

from .errors import LibertyError, TableRangeError
from .model import Group
from .reader import parse_file
from .scale import TABLE_KINDS
from .table import Table, _find_template, check_shapes, table_from_group

__all__ = ["diff_files", "diff_libraries", "histogram", "BIN_LABELS"]

TIMING_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# Pin groups whose own tables are compared, and the table kinds that are.
# A CCS vector has three indices, which diff does not interpolate.
ARC_KINDS = ("timing", "internal_power", "receiver_capacitance")
KNOWN_KINDS = frozenset(kind for kind in TABLE_KINDS if kind != "vector")

# A second value whose magnitude is below the floor of its kind is judged
# by the difference alone, because a relative error near zero means nothing
# (0.007 ns against -0.000385 ns would read +1918 %). Times and capacitances
# have floors in physical units; other values keep one in the file's unit.
TIME_FLOOR_PS = Fraction(2)
CAP_FLOOR_FF = Fraction(1, 10)
NEAR_ZERO = 1e-6

# A library without a unit is read in the Liberty defaults, 1 ns and 1 pF
DEFAULT_TIME_PS = Fraction(1000)
DEFAULT_CAP_FF = Fraction(1000)
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0}
TIME_UNIT_RE = re.compile(r"\s*([0-9]*\.?[0-9]+)\s*([fpnum]?)s\s*")
CAP_UNIT_RE = re.compile(r"\s*([fpnum]?)f\s*")

# Histogram bins of 2.5 % from -20 % to +20 %, plus one overflow bin each side
BIN_STEP = 0.025
BIN_LIMIT = 0.2
BIN_COUNT = round(2 * BIN_LIMIT / BIN_STEP)
BAR_WIDTH = 40

AXIS_NAMES = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
    "related_pin_transition": "related slew",
    "constrained_pin_transition": "constrained slew",
}


def _percent(value: float) -> str:
    return f"{100 * value:+.1f}%" if value else "0.0%"


def _count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _worst_text(error: float, place: tuple) -> str:
    if error == 0:
        return "worst 0.000%"
    return f"worst {100 * error:+.3f}% at {place_text(place)}"


BIN_LABELS = (
    [f"below {_percent(-BIN_LIMIT)}"]
    + [f"{_percent(-BIN_LIMIT + k * BIN_STEP)} to "
       f"{_percent(-BIN_LIMIT + (k + 1) * BIN_STEP)}" for k in range(BIN_COUNT)]
    + [f"above {_percent(BIN_LIMIT)}"]
)


def histogram(errors) -> list[int]:
    """Counts of relative errors in BIN_LABELS order.

    Bins are closed below and open above, except that exactly +20 % falls
    in the last regular bin and only what lies beyond either limit goes to
    an overflow bin.
    """
    counts = [0] * (BIN_COUNT + 2)
    for error in errors:
        if error < -BIN_LIMIT:
            counts[0] += 1
        elif error > BIN_LIMIT:
            counts[-1] += 1
        else:
            # Round before the floor so that an error given exactly on an
            # edge (7.5 % divides to 2.9999999999999996 steps) lands in the
            # bin above it.
            k = math.floor(round(error / BIN_STEP, 9)) + BIN_COUNT // 2
            counts[1 + min(max(k, 0), BIN_COUNT - 1)] += 1
    return counts


@dataclass
class Floor:
    value: float
    text: str


@dataclass
class TypeStats:
    floor: Floor = field(default_factory=lambda: Floor(NEAR_ZERO, f"{NEAR_ZERO:g}"))
    relative: list = field(default_factory=list)
    absolute: list = field(default_factory=list)
    outside: int = 0
    tables: int = 0
    interpolated: int = 0

    def add(self, first: float, second: float, place: tuple) -> None:
        if abs(second) < self.floor.value:
            self.absolute.append((first - second, place))
        else:
            self.relative.append(((first - second) / abs(second), place))


@dataclass
class Differences:
    first: str
    second: str
    cells: int = 0
    stats: dict = field(default_factory=dict)
    only_first: dict = field(default_factory=dict)
    only_second: dict = field(default_factory=dict)
    not_compared: list = field(default_factory=list)
    outside_tables: list = field(default_factory=list)
    floors: dict = field(default_factory=dict)

    def stats_for(self, kind: str) -> TypeStats:
        if kind not in self.stats:
            floor = self.floors.get(value_class(kind))
            self.stats[kind] = TypeStats(floor) if floor else TypeStats()
        return self.stats[kind]

    def only(self, which: int, level: str, place: tuple) -> None:
        side = self.only_first if which == 0 else self.only_second
        side.setdefault(level, []).append(place)

    def ordered_types(self) -> list[str]:
        kinds = set(self.stats)
        head = [k for k in TIMING_ORDER if k in kinds]
        tail = [k for k in CAPACITANCES if k in kinds]
        middle = sorted(kinds - set(head) - set(tail))
        return head + middle + tail


def worst(entries):
    """Entry of largest magnitude; the first one wins a tie."""
    best = None
    for entry in entries:
        if best is None or abs(entry[0]) > abs(best[0]):
            best = entry
    return best


def place_text(place: tuple) -> str:
    return " / ".join(place)


def value_class(kind: str) -> str:
    if kind in CAPACITANCES:
        return "cap"
    unit = TABLE_KINDS.get(kind, (None, None))[0]
    return unit if unit in ("time", "cap") else "other"


# Loading

def _load(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError("no such Liberty file", str(path))
    try:
        root = parse_file(path)
    except OSError as error:
        raise LibertyError(f"cannot read ({error.strerror})", str(path)) from None
    if root.kind != "library":
        raise LibertyError(f"top group is '{root.kind}', not 'library'",
                           str(path), root.line)
    check_shapes(root)
    return root


def _units(library: Group) -> dict:
    units = {}
    for name in ("time_unit", "voltage_unit", "leakage_power_unit"):
        text = library.attr(name)
        if text is not None:
            units[name] = text.strip().lower()
    load = library.complex("capacitive_load_unit")
    if load:
        args = load[0]
        try:
            units["capacitive_load_unit"] = (float(args[0]), args[1].strip().lower())
        except (IndexError, ValueError):
            raise LibertyError(f"capacitive_load_unit {args!r} is not a number "
                               "and a unit", library.filename) from None
    return units


def _time_unit_ps(library: Group) -> Fraction | None:
    attribute = library.attribute("time_unit")
    if attribute is None:
        return None
    match = TIME_UNIT_RE.fullmatch(attribute.text.lower())
    if match is None:
        raise LibertyError(f"time_unit '{attribute.text}' is not a time",
                           attribute.filename, attribute.line)
    return Fraction(match[1]) * Fraction(10) ** (PREFIXES[match[2]] + 12)


def _cap_unit_ff(library: Group) -> Fraction | None:
    attributes = [a for a in library.attributes("capacitive_load_unit")
                  if a.is_complex]
    if not attributes:
        return None
    attribute = attributes[0]
    args = attribute.unquoted_args
    match = CAP_UNIT_RE.fullmatch(args[1].lower()) if len(args) == 2 else None
    try:
        number = Fraction(args[0].strip())
    except (ValueError, ZeroDivisionError):
        match = None
    if match is None:
        raise LibertyError(f"capacitive_load_unit ({', '.join(args)}) is not "
                           "a number and a capacitance unit",
                           attribute.filename, attribute.line)
    return number * Fraction(10) ** (PREFIXES[match[1]] + 15)


def floors(first: Group, second: Group) -> dict:
    """Floor of each class of value in the unit of the libraries, that of
    the second file first."""
    times = [_time_unit_ps(library) for library in (second, first)]
    caps = [_cap_unit_ff(library) for library in (second, first)]
    time_ps = next((unit for unit in times if unit is not None), DEFAULT_TIME_PS)
    cap_ff = next((unit for unit in caps if unit is not None), DEFAULT_CAP_FF)
    return {
        "time": Floor(float(TIME_FLOOR_PS / time_ps),
                      f"{float(TIME_FLOOR_PS / time_ps):g} = "
                      f"{float(TIME_FLOOR_PS):g} ps"),
        "cap": Floor(float(CAP_FLOOR_FF / cap_ff),
                     f"{float(CAP_FLOOR_FF / cap_ff):g} = "
                     f"{float(CAP_FLOOR_FF):g} fF"),
        "other": Floor(NEAR_ZERO, f"{NEAR_ZERO:g}"),
    }


def _check_units(first: Group, second: Group) -> None:
    units_first, units_second = _units(first), _units(second)
    for name in units_first.keys() & units_second.keys():
        if units_first[name] != units_second[name]:
            raise LibertyError(
                f"{name} differs ({units_first[name]} in {first.filename}, "
                f"{units_second[name]} in {second.filename}); scale one file "
                "before comparing")


def _by_name(groups: list[Group], what: str) -> dict:
    out = {}
    for group in groups:
        if group.name in out:
            raise LibertyError(f"{what} '{group.name}' appears twice",
                               group.filename, group.line)
        out[group.name] = group
    return out


def _pins(cell: Group) -> dict:
    for kind in ("bus", "bundle"):
        found = cell.group(kind)
        if found is not None:
            raise LibertyError(f"cell '{cell.name}': {kind} pins are not "
                               "supported by diff", found.filename, found.line)
    return _by_name(cell.groups("pin"), f"cell '{cell.name}': pin")


def _number(group: Group, name: str) -> float | None:
    text = group.attr(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        attribute = group.attribute(name)
        raise LibertyError(f"{name} '{text}' is not a number",
                           attribute.filename, attribute.line) from None


def _leakage(cell: Group) -> dict:
    """Leakage of each state by its when, the terms in sorted order so that
    "B&!A" and "!A&B" match, and the cell's mean under its own name."""
    states = {}
    for group in cell.groups("leakage_power"):
        when = (group.attr("when") or "").strip().strip('"')
        key = "&".join(sorted(term.strip() for term in when.split("&"))) if when else "no when"
        if key in states:
            raise LibertyError(f"cell '{cell.name}': leakage state '{when}' "
                               "appears twice", group.filename, group.line)
        value = _number(group, "value")
        if value is None:
            raise LibertyError(f"cell '{cell.name}': leakage state '{when}' "
                               "has no value", group.filename, group.line)
        states[f"leakage_power when {key}"] = value
    mean = _number(cell, "cell_leakage_power")
    if mean is not None:
        states["cell_leakage_power"] = mean
    return states


def _arc_key(group: Group) -> tuple:
    when = group.attr("when") or ""
    if group.kind == "timing":
        return ("timing", group.attr("related_pin") or "",
                group.attr("timing_type") or "combinational",
                group.attr("timing_sense") or "", when)
    if group.kind == "receiver_capacitance":
        return ("receiver_capacitance", when)
    return ("internal_power", group.attr("related_pin") or "",
            group.attr("related_pg_pin") or "", when)


def arc_name(key: tuple) -> str:
    if key[0] == "timing":
        _, related, timing_type, sense, when = key
        words = [related or "-", timing_type] + ([sense] if sense else [])
    elif key[0] == "receiver_capacitance":
        _, when = key
        words = ["receiver_capacitance"]
    else:
        _, related, pg_pin, when = key
        words = ["internal_power", related or "-"] + ([pg_pin] if pg_pin else [])
    if when:
        words.append(f"when {when}")
    return " ".join(words)


def _arcs(pin: Group, where: str) -> dict:
    out = {}
    for group in [group for kind in ARC_KINDS for group in pin.groups(kind)]:
        key = _arc_key(group)
        if key in out:
            raise LibertyError(f"{where}: arc '{arc_name(key)}' appears twice",
                               group.filename, group.line)
        out[key] = group
    return out


def _is_table(group: Group) -> bool:
    return any(a.is_complex for a in group.attributes("values"))


def _tables(arc: Group, where: str) -> dict:
    out = {}
    for group in arc.groups():
        if not _is_table(group):
            continue
        if group.kind in out:
            raise LibertyError(f"{where}: table '{group.kind}' appears twice",
                               group.filename, group.line)
        out[group.kind] = group
    return out


def _unread(group: Group, place: tuple, skip) -> dict:
    """Kind of each table below ``group`` that the walk of diff does not
    reach, by place, leaving out the children for which ``skip`` holds."""
    found = {}
    labels = {}
    for child in group.groups():
        if skip(child) or child.kind.endswith("_template"):
            continue

        # Number repeated groups, such as the vectors of a CCS table
        label = child.kind
        if child.name is not None and not _is_table(child):
            label += f" {child.name}"
        labels[label] = labels.get(label, 0) + 1
        if labels[label] > 1:
            label += f" #{labels[label]}"

        if _is_table(child):
            found[place + (label,)] = child.kind
        found.update(_unread(child, place + (label,), lambda _: False))
    return found


def _note_unread(result, place: tuple, groups: list, skip) -> None:
    """List the tables below the two groups that diff does not read as
    not compared, once for a place that both files have."""
    found = [_unread(group, place, skip) for group in groups]
    for where in list(found[0]) + [where for where in found[1] if where not in found[0]]:
        if where in found[0] and where in found[1]:
            alone = ""
        else:
            alone = f", only in {result.first if where in found[0] else result.second}"
        kind = found[0].get(where) or found[1][where]
        result.not_compared.append(
            (where, f"{kind} table outside the groups that diff reads{alone}"))


def _capacitance(pin: Group, name: str) -> float | None:
    attribute = pin.attribute(name)
    if attribute is None:
        return None
    try:
        return float(attribute.text)
    except ValueError:
        raise LibertyError(f"{name} '{attribute.text}' is not a number",
                           attribute.filename, attribute.line) from None


# Table comparison

def _axes(group: Group, library: Group) -> list:
    """Short names of the template variables (None when unknown)."""
    template = None
    if group.name not in (None, "scalar"):
        template = _find_template(library, group.name, group.kind)
    names = []
    for variable in ("variable_1", "variable_2"):
        text = template.attr(variable) if template is not None else None
        names.append(AXIS_NAMES.get(text, text) if text else None)
    return names


def _transpose(table: Table) -> Table:
    return Table(table.index_2, table.index_1,
                 [list(column) for column in zip(*table.values)],
                 filename=table.filename, line=table.line, kind=table.kind)


def _points(table: Table):
    """Grid points of a table as (coordinates, row, column)."""
    if table.dimension == 0:
        yield (), 0, 0
    elif table.dimension == 1:
        for j, x1 in enumerate(table.index_1):
            yield (x1,), 0, j
    else:
        for i, x1 in enumerate(table.index_1):
            for j, x2 in enumerate(table.index_2):
                yield (x1, x2), i, j


def _compare_tables(result: Differences, place: tuple, kind: str,
                    first: Group, second: Group,
                    libraries: tuple[Group, Group]) -> None:
    table_first = table_from_group(first, libraries[0])
    table_second = table_from_group(second, libraries[1])
    if table_first.dimension != table_second.dimension:
        result.not_compared.append(
            (place, f"dimension {table_first.dimension} against "
                    f"{table_second.dimension}"))
        return

    # Align the axes by template variable
    axes_first = _axes(first, libraries[0])
    axes_second = _axes(second, libraries[1])
    clash = [a is not None and b is not None and a != b
             for a, b in zip(axes_first, axes_second)]
    if any(clash):
        if table_first.dimension == 2 and axes_first == axes_second[::-1]:
            table_first = _transpose(table_first)
        else:
            result.not_compared.append(
                (place, f"axes ({', '.join(map(str, axes_first))}) against "
                        f"({', '.join(map(str, axes_second))})"))
            return
    labels = [axes_second[k] or axes_first[k] or f"index_{k + 1}"
              for k in range(2)]

    stats = result.stats_for(kind)
    stats.tables += 1
    same_grid = (table_first.index_1 == table_second.index_1
                 and table_first.index_2 == table_second.index_2)
    if not same_grid:
        stats.interpolated += 1
    outside = 0
    for coordinates, i, j in _points(table_second):
        if same_grid:
            value = table_first.values[i][j]
        else:
            try:
                value = table_first.lookup(*coordinates)
            except TableRangeError:
                outside += 1
                continue
        where = place + tuple(f"{label} {x:g}"
                              for label, x in zip(labels, coordinates))
        stats.add(value, table_second.values[i][j], where)
    if outside:
        stats.outside += outside
        result.outside_tables.append((place, outside))


# Library walk

def _match(result: Differences, level: str, place: tuple,
           first: dict, second: dict, name=str):
    """Common keys in the first file's order; keys in one file only are
    recorded under ``level``."""
    for key in first:
        if key not in second:
            result.only(0, level, place + (name(key),))
    for key in second:
        if key not in first:
            result.only(1, level, place + (name(key),))
    return [key for key in first if key in second]


def diff_libraries(first: Group, second: Group) -> Differences:
    bounds = floors(first, second)
    _check_units(first, second)
    result = Differences(first.filename or "<first>", second.filename or "<second>",
                         floors=bounds)
    libraries = (first, second)
    cells = [_by_name(library.groups("cell"), "cell") for library in libraries]
    _note_unread(result, (), libraries, lambda group: group.kind == "cell")

    for cell_name in _match(result, "cells", (), *cells):
        result.cells += 1
        cell_place = (cell_name,)
        pins = [_pins(cells[k][cell_name]) for k in range(2)]
        _note_unread(result, cell_place, [cells[k][cell_name] for k in range(2)],
                     lambda group: group.kind in ("pin", "leakage_power"))

        # Leakage of each state, side by side by its when
        leakages = [_leakage(cells[k][cell_name]) for k in range(2)]
        for key in _match(result, "tables", cell_place, *leakages):
            kind = "cell_leakage_power" if key == "cell_leakage_power" else "leakage_power"
            stats = result.stats_for(kind)
            stats.tables += 1
            stats.add(leakages[0][key], leakages[1][key], cell_place + (key,))

        for pin_name in _match(result, "pins", cell_place, *pins):
            pin_place = cell_place + (pin_name,)
            pin_groups = [pins[k][pin_name] for k in range(2)]
            _note_unread(result, pin_place, pin_groups, lambda group: group.kind in ARC_KINDS)

            # Pin capacitances
            for name in CAPACITANCES:
                values = [_capacitance(group, name) for group in pin_groups]
                if values[0] is not None and values[1] is not None:
                    stats = result.stats_for(name)
                    stats.tables += 1
                    stats.add(values[0], values[1], pin_place)
                elif values[0] is not None:
                    result.only(0, "tables", pin_place + (name,))
                elif values[1] is not None:
                    result.only(1, "tables", pin_place + (name,))

            # Arcs and their tables
            where = place_text(pin_place)
            arcs = [_arcs(group, where) for group in pin_groups]
            for key in _match(result, "arcs", pin_place, *arcs, name=arc_name):
                arc_place = pin_place + (arc_name(key),)
                arc_where = place_text(arc_place)
                tables = [_tables(arcs[k][key], arc_where) for k in range(2)]
                _note_unread(result, arc_place, [arcs[k][key] for k in range(2)], _is_table)
                for kind in _match(result, "tables", arc_place, *tables):
                    if kind not in KNOWN_KINDS:
                        result.not_compared.append(
                            (arc_place + (kind,), "a table kind that diff does not know"))
                        continue
                    _compare_tables(result, arc_place + (kind,), kind,
                                    tables[0][kind], tables[1][kind], libraries)
    return result


# Report

def _summary_of_type(kind: str, stats: TypeStats) -> list[str]:
    lines = [kind]
    holder = "pin" if kind in CAPACITANCES else "table"
    counts = (f"  {_count(len(stats.relative), 'point')} in "
              f"{_count(stats.tables, holder)}")
    if stats.interpolated:
        counts += f", {stats.interpolated} interpolated on the second grid"
    if stats.outside:
        counts += f", {stats.outside} outside the first range"
    lines.append(counts)
    if stats.relative:
        errors = [entry[0] for entry in stats.relative]
        error, place = worst(stats.relative)
        lines.append(f"  median {100 * statistics.median(errors):+.3f}%, "
                     f"mean {100 * statistics.fmean(errors):+.3f}%, "
                     f"{_worst_text(error, place)}")
    if stats.absolute:
        difference, place = worst(stats.absolute)
        lines.append(f"  {len(stats.absolute)} near zero (|second| below "
                     f"{stats.floor.text}), worst absolute difference "
                     f"{difference:+.3g} at {place_text(place)}")
    if stats.relative:
        counts = histogram(entry[0] for entry in stats.relative)
        width = max(len(label) for label in BIN_LABELS)
        digits = len(str(max(counts)))
        top = max(counts)
        for label, count in zip(BIN_LABELS, counts):
            bar = "#" * (math.ceil(BAR_WIDTH * count / top) if count else 0)
            lines.append(f"    {label:>{width}} {count:>{digits}} {bar}".rstrip())
    return lines


def report(result: Differences, png: str | None = None) -> str:
    lines = [f"first:  {result.first}", f"second: {result.second}"]

    # Sign convention and floors
    if result.floors:
        bounds = ", ".join(f"{result.floors[name].text} for {label}"
                           for name, label in (("time", "times"),
                                               ("cap", "capacitances"),
                                               ("other", "other values")))
        lines.append("error:  (first - second) / |second|, or first - second "
                     f"where |second| is below {bounds}")

    # Items in one file only
    for which, side in ((result.first, result.only_first),
                        (result.second, result.only_second)):
        for level in ("cells", "pins", "arcs", "tables"):
            places = side.get(level, [])
            if places:
                lines += ["", f"{level.capitalize()} only in {which} "
                              f"({len(places)})"]
                lines += [f"  {place_text(place)}" for place in places]
    if result.not_compared:
        lines += ["", f"Tables not compared ({len(result.not_compared)})"]
        lines += [f"  {place_text(place)}: {reason}"
                  for place, reason in result.not_compared]
    if result.outside_tables:
        lines += ["", "Points outside the first file's index range"]
        lines += [f"  {place_text(place)}: {count}"
                  for place, count in result.outside_tables]

    # Statistics by table type
    for kind in result.ordered_types():
        lines += [""] + _summary_of_type(kind, result.stats[kind])

    if png is not None:
        lines += ["", f"Histograms written to {png}"]

    # One-line summary
    everything = [(error, place, kind) for kind in result.ordered_types()
                  for error, place in result.stats[kind].relative]
    points = len(everything)
    near = sum(len(stats.absolute) for stats in result.stats.values())
    outside = sum(stats.outside for stats in result.stats.values())
    alone = sum(len(places) for side in (result.only_first, result.only_second)
                for places in side.values())
    text = f"diff: {_count(result.cells, 'cell')}, {_count(points, 'point')}"
    if everything:
        error, place, kind = worst(everything)
        text += f", {_worst_text(error, place)}"
        if error:
            text += f" ({kind})"
    text += (f", {near} near zero, {outside} outside, {alone} only in one "
             f"file, {len(result.not_compared)} not compared")
    lines += ["", text]
    return "\n".join(lines)


def write_histograms(result: Differences, path: Path) -> None:
    try:
        import matplotlib
    except ImportError:
        raise EclinkError("--hist needs matplotlib "
                          "(python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    kinds = result.ordered_types()
    columns = min(2, len(kinds))
    rows = math.ceil(len(kinds) / columns)
    figure = Figure(figsize=(6 * columns, 3.5 * rows), layout="constrained")
    axes = list(figure.subplots(rows, columns, squeeze=False).flat)
    positions = range(len(BIN_LABELS))
    for panel, kind in zip(axes, kinds):
        stats = result.stats[kind]
        counts = histogram(entry[0] for entry in stats.relative)
        panel.bar(positions, counts, width=0.9, color="tab:blue")
        panel.set_xticks(positions, BIN_LABELS, rotation=90, fontsize=6)
        panel.set_ylabel("points")
        panel.set_title(f"{kind} ({_count(len(stats.relative), 'point')})",
                        fontsize=9)
        panel.yaxis.get_major_locator().set_params(integer=True)
    for panel in axes[len(kinds):]:
        panel.set_visible(False)
    figure.suptitle(f"{Path(result.first).name} against "
                    f"{Path(result.second).name}, relative error", fontsize=10)

    # Write through a temporary file so that a failure keeps an older PNG
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.",
                                             suffix=".tmp", dir=path.parent)
    except OSError as error:
        raise EclinkError(f"cannot write {path}: {error.strerror}") from None
    try:
        with os.fdopen(handle, "wb") as stream:
            figure.savefig(stream, format="png", dpi=100)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except OSError as error:
        raise EclinkError(f"cannot write {path}: {error.strerror}") from None
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def check_png_path(path: Path, option: str) -> None:
    """Refuse a PNG path that cannot be right before any work is done."""
    if path.suffix.lower() != ".png":
        raise EclinkError(f"{option} {path}: the name does not end in .png")
    if os.path.isdir(path):
        raise EclinkError(f"{option} {path}: is a folder")
    for folder in path.parents:
        if os.path.lexists(folder):
            if not os.path.isdir(folder):
                raise EclinkError(f"{option} {path}: {folder} is a file, "
                                  "not a folder")
            break


def diff_files(first, second, hist: bool = False, png=None) -> str:
    # Check the PNG path when one will be written, even without the flag
    path = None
    if hist or png:
        path = Path(png) if png else (
            Path("build") / "diff" / f"{Path(first).stem}_vs_{Path(second).stem}.png")
        check_png_path(path, "--png" if png else "--hist")

    libraries = [_load(name) for name in (first, second)]
    result = diff_libraries(*libraries)

    # Refuse a comparison that compared nothing
    if not any(stats.relative or stats.absolute for stats in result.stats.values()):
        raise LibertyError(f"no table point in common between {first} and "
                           f"{second} ({result.cells} cells in common)")

    # Print the report before a PNG failure, because the command line
    # prints only the error line and the comparison would be lost.
    if path is not None:
        try:
            write_histograms(result, path)
        except EclinkError:
            print(report(result), flush=True)
            raise
    return report(result, None if path is None else str(path))
