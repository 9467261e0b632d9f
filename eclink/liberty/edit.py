# Liberty merge and subset

from __future__ import annotations

import os
import re

from ..kit import KITS
from ..outputs import check_output_file
from .errors import LibertyError
from .model import (NUMBER_LIST_RE, NUMBER_RE, Attribute, Comment, Group,
                    unquote)
from .reader import parse_file
from .table import check_shapes
from .writer import write_file, write_text

__all__ = ["merge_files", "short_name_matches", "subset_file"]

UNITS = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "capacitive_load_unit", "leakage_power_unit",
)
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINAL = (
    "delay_model", "nom_process", "nom_voltage", "nom_temperature",
    "default_operating_conditions",
)
TIMING_ATTRIBUTES = UNITS + THRESHOLDS + NOMINAL

UNIT_RE = re.compile(rf"({NUMBER_RE.pattern})\s*([A-Za-z]+)")


# --------------------------------------------------------------------------
# Reading


def read_library(path) -> Group:
    try:
        root = parse_file(path)
    except OSError as error:
        raise LibertyError(f"cannot read: {error.strerror}",
                           os.fspath(path)) from None
    if root.kind != "library":
        raise LibertyError(f"top-level group is '{root.kind}', not library",
                           root.filename, root.line)
    return root


def short_name_matches(names, short: str) -> list[str]:
    """Names that are a kit's cell prefix followed by ``short``, or that
    end in ``__`` and ``short``.

    The second form keeps the library__cell convention of libraries that
    come from no kit eclink knows.
    """
    prefixes = {settings["prefix"] for settings in KITS.values()}
    return [name for name in names
            if any(name == prefix + short for prefix in prefixes)
            or name.endswith("__" + short)]


def is_cell(item) -> bool:
    return type(item) is Group and item.kind == "cell"


def is_template(item) -> bool:
    return type(item) is Group and item.kind.endswith("_template")


def cell_blocks(root: Group) -> list[tuple[int, int, Group]]:
    """Start, end and cell of each cell in the library's items.

    A run of comments directly above a cell belongs to that cell, so it
    moves and disappears with it.
    """
    blocks = []
    start = None
    for index, item in enumerate(root.items):
        if type(item) is Comment:
            if start is None:
                start = index
            continue
        if is_cell(item):
            if item.name is None:
                raise LibertyError("cell without a name", item.filename,
                                   item.line)
            blocks.append((index if start is None else start, index + 1, item))
        start = None
    return blocks


def generator_comment(root: Group, body: str) -> None:
    """Put a one-line generator comment in place of the file's own."""
    if "*/" in body:
        raise LibertyError(f"cannot write {body!r} in a comment")
    comment = Comment.new(body)
    comment.lead = ""
    root.prologue = [comment]
    root.lead = "\n"


def write_output(root: Group, out_path) -> None:
    out_path = os.fspath(out_path)
    try:
        folder = os.path.dirname(out_path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        write_file(root, out_path)
    except OSError as error:
        raise LibertyError(f"cannot write: {error.strerror}",
                           out_path) from None


# --------------------------------------------------------------------------
# Header comparison


def normal_value(text: str, unit: bool = False):
    """Value of one argument for comparison: numbers by value, unit
    strings by value and suffix, other strings exactly."""
    text = unquote(text)
    stripped = text.strip()
    if NUMBER_RE.fullmatch(stripped):
        return float(stripped)
    if "," in stripped and NUMBER_LIST_RE.fullmatch(stripped):
        return tuple(float(part) for part in stripped.split(","))
    if unit:
        match = UNIT_RE.fullmatch(stripped)
        if match:
            return (float(match.group(1)), match.group(2))
    return text


def normal_args(attribute, unit: bool = False) -> tuple:
    return tuple(normal_value(arg, unit) for arg in attribute.args)


def normal_group(group: Group) -> tuple:
    """A group's content without layout or comments, in a fixed order."""
    entries = []
    for item in group.items:
        if type(item) is Group:
            entries.append(("group", item.kind, tuple(item.args),
                            normal_group(item)))
        elif type(item) is not Comment:
            entries.append(("attribute", item.name, normal_args(item)))
    return tuple(sorted(entries, key=repr))


def group_entries(group: Group) -> dict:
    """Items of a group by name: comparable value and source text."""
    entries: dict = {}
    for item in group.items:
        if type(item) is Group:
            key = f"{item.kind} {' '.join(item.args)}".strip()
            value = normal_group(item)
            text = "a group"
        elif type(item) is Attribute:
            key = item.name
            value = normal_args(item)
            text = " ".join(item.args)
        else:
            continue
        values, texts = entries.setdefault(key, ([], []))
        values.append(value)
        texts.append(text)
    return entries


def shown(attributes) -> str:
    if not attributes:
        return "none"
    return ", ".join(" ".join(attribute.args) for attribute in attributes)


def where(node) -> str:
    return f"{node.filename}:{node.line}"


def check_attributes(first: Group, other: Group) -> None:
    for name in TIMING_ATTRIBUTES:
        ours = first.attributes(name)
        theirs = other.attributes(name)
        unit = name in UNITS
        if ([normal_args(a, unit) for a in ours]
                != [normal_args(a, unit) for a in theirs]):
            raise LibertyError(
                f"header attribute {name} differs: "
                f"{first.filename} has {shown(ours)}, "
                f"{other.filename} has {shown(theirs)}")


def voltage_maps(root: Group) -> dict:
    maps: dict = {}
    for attribute in root.attributes("voltage_map"):
        args = attribute.args
        if not attribute.is_complex or len(args) != 2:
            raise LibertyError("voltage_map must have a name and a voltage",
                               attribute.filename, attribute.line)
        values, texts = maps.setdefault(unquote(args[0]), ([], []))
        values.append(normal_value(args[1]))
        texts.append(args[1])
    return maps


def compare_entries(label: str, first: Group, ours: dict,
                    other: Group, theirs: dict) -> None:
    """Raise naming the first entry whose values differ."""
    for key in sorted(ours.keys() | theirs.keys()):
        our_values, our_texts = ours.get(key, ([], []))
        their_values, their_texts = theirs.get(key, ([], []))
        if our_values != their_values:
            raise LibertyError(
                f"{label}{key} differs: "
                f"{first.filename} has {', '.join(our_texts) or 'none'}, "
                f"{other.filename} has {', '.join(their_texts) or 'none'}")


def check_voltage_maps(first: Group, other: Group) -> None:
    compare_entries("voltage_map ", first, voltage_maps(first),
                    other, voltage_maps(other))


def check_operating_conditions(first: Group, other: Group) -> None:
    ours = {group.name: group for group in first.groups("operating_conditions")}
    theirs = {group.name: group
              for group in other.groups("operating_conditions")}
    for name in sorted(ours.keys() | theirs.keys(), key=str):
        if name not in theirs or name not in ours:
            having, lacking = ((first, other) if name in ours
                               else (other, first))
            raise LibertyError(
                f"operating_conditions {name} is in {having.filename} "
                f"but not in {lacking.filename}")
        compare_entries(f"operating_conditions {name}: ", first,
                        group_entries(ours[name]), other,
                        group_entries(theirs[name]))


def template_shape(template: Group) -> tuple:
    """Variables and number of index values of a template."""
    variables = []
    sizes = []
    for attribute in template.attributes():
        if attribute.name.startswith("variable_"):
            variables.append((attribute.name, attribute.text))
        elif attribute.name.startswith("index_"):
            counts = tuple(len(row) for row in attribute.numbers())
            sizes.append((attribute.name, counts))
    return tuple(sorted(variables)), tuple(sorted(sizes))


def collect_templates(root: Group, known: dict) -> list[Group]:
    """Templates of ``root`` not yet in ``known``; a known name of another
    shape is an error."""
    added = []
    for template in root.items:
        if not is_template(template):
            continue
        key = (template.kind, template.name)
        shape = template_shape(template)
        if key in known:
            earlier, earlier_shape = known[key]
            if shape != earlier_shape:
                raise LibertyError(
                    f"{template.kind} {template.name} differs in its "
                    f"variables or size: {where(earlier)} and "
                    f"{where(template)}")
            continue
        known[key] = (template, shape)
        added.append(template)
    return added


# --------------------------------------------------------------------------
# Commands


def scale_history(root: Group) -> list[str]:
    return [item.body for item in root.comments() if item.body.startswith("eclink scale")]


def check_scale_history(first: Group, other: Group) -> None:
    """Refuse to merge libraries scaled differently.

    The scale history is kept once a library, so a merged library can only
    be scaled back exactly when every input carries the same history.
    """
    if scale_history(first) != scale_history(other):
        raise LibertyError(
            f"scale histories differ: {where(first)} has {scale_history(first) or 'none'}, "
            f"{where(other)} has {scale_history(other) or 'none'}")


def merge_files(paths, out_path, name=None) -> str:
    paths = list(paths)
    if not paths:
        raise LibertyError("merge needs at least one Liberty file")
    check_output_file(out_path, paths)

    # Read and check every input before writing anything
    roots = [read_library(path) for path in paths]
    for root in roots:
        check_shapes(root)
    first = roots[0]

    # Compare headers with the first file
    for other in roots[1:]:
        check_scale_history(first, other)
        check_attributes(first, other)
        check_voltage_maps(first, other)
        check_operating_conditions(first, other)

    # Gather templates
    known: dict = {}
    new_templates = []
    for root in roots:
        added = collect_templates(root, known)
        if root is not first:
            new_templates.extend(added)

    # Gather cells and reject duplicates
    cells: dict = {}
    moved = []
    for root in roots:
        for start, end, cell in cell_blocks(root):
            if cell.name in cells:
                raise LibertyError(
                    f"cell {cell.name} appears twice: "
                    f"{where(cells[cell.name])} and {where(cell)}")
            cells[cell.name] = cell
            moved.extend(root.items[start:end])

    # Rebuild the first library
    blocks = cell_blocks(first)
    header = list(first.items)
    for start, end, _cell in reversed(blocks):
        del header[start:end]
    insert_at = blocks[0][0] if blocks else len(header)
    last_template = max((index for index, item in enumerate(header[:insert_at])
                         if is_template(item)), default=None)
    template_at = insert_at if last_template is None else last_template + 1
    header[template_at:template_at] = new_templates
    insert_at += len(new_templates)
    header[insert_at:insert_at] = moved
    first.items = header

    # Rename the library
    if name is not None:
        if not name:
            raise LibertyError("the library name must not be empty")
        try:
            first.args = [name] + first.args[1:]
        except ValueError as error:
            raise LibertyError(f"bad library name: {error}") from None

    names = ", ".join(os.path.basename(os.fspath(path)) for path in paths)
    generator_comment(first, f"Merged by eclink merge from {len(paths)} "
                      f"Liberty files: {names}")
    first.epilogue = []
    write_output(first, out_path)
    return (f"merge: {len(cells)} cells from {len(paths)} files written "
            f"to {os.fspath(out_path)}")


def subset_file(path, cells, out_path=None) -> tuple[str, str]:
    if out_path is not None:
        check_output_file(out_path, [path])
    root = read_library(path)
    blocks = cell_blocks(root)
    present = [cell.name for _start, _end, cell in blocks]

    # Resolve the requested names, a short one by its kit prefix
    wanted = set()
    for requested in cells:
        requested = requested.strip()
        if not requested:
            raise LibertyError("empty cell name in the cell list")
        if requested in present:
            wanted.add(requested)
            continue
        matches = short_name_matches(present, requested)
        if len(matches) > 1:
            raise LibertyError(f"cell {requested} is ambiguous: "
                               f"{', '.join(matches)}", os.fspath(path))
        if not matches:
            raise LibertyError(f"cell {requested} is not in the library",
                               os.fspath(path))
        wanted.add(matches[0])
    if not wanted:
        raise LibertyError("no cells named for the subset")

    # Drop every other cell with its comments
    for start, end, cell in reversed(blocks):
        if cell.name not in wanted:
            del root.items[start:end]
    check_shapes(root)

    source = os.path.basename(os.fspath(path))
    generator_comment(root, f"Subset by eclink subset of {source}: "
                      f"{len(wanted)} of {len(blocks)} cells")
    text = write_text(root)
    summary = f"subset: {len(wanted)} of {len(blocks)} cells from {source}"
    if out_path is not None:
        write_output(root, out_path)
        summary += f" written to {os.fspath(out_path)}"
    return text, summary
