# Second reading with liberty-parser

import math
from pathlib import Path

from .errors import LibertyError
from .reader import parse_file

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARRAYS = ("index_1", "index_2", "values")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
RECEIVER_KINDS = (
    "receiver_capacitance1_rise", "receiver_capacitance1_fall",
    "receiver_capacitance2_rise", "receiver_capacitance2_fall",
)


def _own_tables(summary, key, group, kinds):
    for kind in kinds:
        table = group.group(kind)
        if table is None:
            continue
        for name in ARRAYS:
            attributes = [item for item in table.attributes(name) if item.is_complex]
            if attributes:
                summary[key + (kind, name)] = [row for row in attributes[0].numbers()]


def _parser_tables(summary, key, group, kinds):
    for kind in kinds:
        tables = group.get_groups(kind)
        if not tables:
            continue
        present = {attribute.name for attribute in tables[0].attributes}
        for name in ARRAYS:
            if name in present:
                summary[key + (kind, name)] = [list(map(float, row)) for row in tables[0].get_array(name)]


def _own_summary(path):
    """Cells, pins, arcs and table numbers as eclink's reader sees them."""
    library = parse_file(path)
    summary = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            summary[(cell.name, pin.name, "pin")] = pin.attr("direction")
            for name in CAPACITANCES:
                text = pin.attr(name)
                if text is not None:
                    try:
                        summary[(cell.name, pin.name, name)] = float(text)
                    except ValueError:
                        raise LibertyError(f"cell {cell.name} pin {pin.name}: {name} {text!r} is not a number",
                                           str(path), pin.line) from None
            for receiver in pin.groups("receiver_capacitance"):
                _own_tables(summary, (cell.name, pin.name, "receiver"), receiver, RECEIVER_KINDS)
            for number, timing in enumerate(pin.groups("timing")):
                key = (cell.name, pin.name, number)
                summary[key + ("arc",)] = (timing.attr("related_pin"), timing.attr("timing_type"))
                _own_tables(summary, key, timing, TABLE_KINDS)
    return summary


def _text(value):
    return str(value).strip('"')


def _parser_summary(path):
    """The same, as liberty-parser sees them."""
    try:
        from liberty.parser import parse_liberty
    except ImportError as error:
        raise LibertyError(f"liberty-parser is not installed ({error})") from None
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:  # liberty-parser raises its own parse errors
        raise LibertyError(f"liberty-parser cannot read the file: {error}", str(path)) from None
    summary = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            summary[(cell_name, pin_name, "pin")] = _text(pin["direction"])
            for name in CAPACITANCES:
                if pin.get(name) is not None:
                    try:
                        summary[(cell_name, pin_name, name)] = float(pin[name])
                    except (TypeError, ValueError):
                        raise LibertyError(f"liberty-parser: cell {cell_name} pin {pin_name}: {name} "
                                           f"{pin[name]!r} is not a number", str(path)) from None
            for receiver in pin.get_groups("receiver_capacitance"):
                _parser_tables(summary, (cell_name, pin_name, "receiver"), receiver, RECEIVER_KINDS)
            for number, timing in enumerate(pin.get_groups("timing")):
                key = (cell_name, pin_name, number)
                summary[key + ("arc",)] = (_text(timing["related_pin"]), _text(timing["timing_type"]))
                _parser_tables(summary, key, timing, TABLE_KINDS)
    return summary


def _equal(first, second):
    if isinstance(first, list) and isinstance(second, list):
        if len(first) != len(second):
            return False
        return all(_equal(a, b) for a, b in zip(first, second))
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-12, abs_tol=0.0)
    return first == second


def compare_summaries(own, other):
    """Places where two readings differ, as text lines."""
    differences = []
    for key in sorted(set(own) | set(other), key=str):
        if key not in other:
            differences.append(f"{key}: only in eclink's reading")
        elif key not in own:
            differences.append(f"{key}: only in liberty-parser's reading")
        elif not _equal(own[key], other[key]):
            differences.append(f"{key}: {own[key]!r} against {other[key]!r}")
    return differences


def cross_check(path):
    """Read a Liberty file with both readers; return the counts and the differences."""
    own = _own_summary(path)
    other = _parser_summary(path)
    counts = {
        "pins": sum(1 for key in own if key[-1] == "pin"),
        "arcs": sum(1 for key in own if key[-1] == "arc"),
        "tables": sum(1 for key in own if key[-1] == "values"),
    }
    return counts, compare_summaries(own, other)
