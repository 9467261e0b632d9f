# Liberty scaling

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from fractions import Fraction

from .errors import LibertyError
from .model import NUMBER_LIST_RE, NUMBER_RE, Attribute, Comment, Group, unquote
from .reader import parse_file
from .table import check_shapes
from .writer import write_file

__all__ = ["scale_file", "scale_library", "parse_factor", "round_trip_restores"]

# A value is scaled in rational arithmetic from its own decimal text. When
# the product has a finite decimal expansion it is written exactly, with the
# decimals of the source plus those that the factor adds (1.01 by 21/20 is
# 1.0605). Otherwise it is rounded to nearest with guard decimals, enough
# that the error stays below a hundredth of a unit in the last source
# decimal even after the inverse factor has amplified it.
#
# Every step is recorded in a comment of the library group, such as
# "eclink scale time 20/21, 3 more decimals", because a value alone cannot
# tell how many decimals it had before. A step whose factor brings the
# product of that unit's factors back to exactly 1 rounds each value to its
# current decimals less the decimals the history added, and removes the
# history of that unit. A file scaled by K and then by 1/K is therefore the
# source again, by value and, when the source writes its numbers without
# exponents, by text.

UNITS = ("cap", "time", "res", "leakage")
UNIT_NAMES = {"cap": "capacitance", "time": "time", "res": "resistance", "leakage": "leakage power"}

GUARD_DECIMALS = 2

# Powers of ten that guard_decimals tries before it gives up
GUARD_POWER_LIMIT = 64

ATTRIBUTE_UNITS = {
    "capacitance": "cap",
    "rise_capacitance": "cap",
    "fall_capacitance": "cap",
    "max_capacitance": "cap",
    "min_capacitance": "cap",
    "rise_capacitance_range": "cap",
    "fall_capacitance_range": "cap",
    "default_max_capacitance": "cap",
    "default_input_pin_cap": "cap",
    "default_output_pin_cap": "cap",
    "default_inout_pin_cap": "cap",
    "max_transition": "time",
    "default_max_transition": "time",
    "min_pulse_width_high": "time",
    "min_pulse_width_low": "time",
    "min_period": "time",
    "intrinsic_rise": "time",
    "intrinsic_fall": "time",
    "reference_time": "time",
    "rise_resistance": "res",
    "fall_resistance": "res",
    "pulling_resistance": "res",
    "resistance": "res",
    "cell_leakage_power": "leakage",
}

# Attributes of a unit inside a group of one kind only: the value of a leakage_power group
GROUP_ATTRIBUTE_UNITS = {("leakage_power", "value"): "leakage"}

# Table kind: unit of its values (None for the units not scaled here) and
# the kind of template that it names.
TABLE_KINDS = {
    "cell_rise": ("time", "lu_table_template"),
    "cell_fall": ("time", "lu_table_template"),
    "rise_transition": ("time", "lu_table_template"),
    "fall_transition": ("time", "lu_table_template"),
    "rise_propagation": ("time", "lu_table_template"),
    "fall_propagation": ("time", "lu_table_template"),
    "rise_constraint": ("time", "lu_table_template"),
    "fall_constraint": ("time", "lu_table_template"),
    "retaining_rise": ("time", "lu_table_template"),
    "retaining_fall": ("time", "lu_table_template"),
    "retain_rise_slew": ("time", "lu_table_template"),
    "retain_fall_slew": ("time", "lu_table_template"),
    "receiver_capacitance1_rise": ("cap", "lu_table_template"),
    "receiver_capacitance1_fall": ("cap", "lu_table_template"),
    "receiver_capacitance2_rise": ("cap", "lu_table_template"),
    "receiver_capacitance2_fall": ("cap", "lu_table_template"),
    "rise_power": (None, "power_lut_template"),
    "fall_power": (None, "power_lut_template"),
    "power": (None, "power_lut_template"),
    "vector": (None, "output_current_template"),
}

VARIABLE_UNITS = {
    "input_net_transition": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "input_transition_time": "time",
    "input_noise_width": "time",
    "time": "time",
    "total_output_net_capacitance": "cap",
    "related_out_total_output_net_capacitance": "cap",
    "equal_or_opposite_output_net_capacitance": "cap",
    "output_net_wire_cap": "cap",
    "output_net_pin_cap": "cap",
    "related_out_output_net_wire_cap": "cap",
    "related_out_output_net_pin_cap": "cap",
    "output_net_length": None,
    "related_out_output_net_length": None,
    "input_voltage": None,
    "output_voltage": None,
    "input_noise_height": None,
}

DECIMAL = r"[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)"
FACTOR_RE = re.compile(rf"\s*({DECIMAL})\s*(?:/\s*({DECIMAL})\s*)?")
HISTORY_RE = re.compile(r"eclink scale (cap|time|res|leakage) ([0-9]+)/([0-9]+), "
                        r"([0-9]+) more decimals?")
INDEX_RE = re.compile(r"index_[0-9]+")
VARIABLE_RE = re.compile(r"variable_([0-9]+)")


@dataclass
class Step:
    unit: str
    factor: Fraction
    added: int
    comment: Comment | None = None


@dataclass
class Plan:
    unit: str
    factor: Fraction
    added: int
    restore: int | None


@dataclass
class Template:
    units: dict
    indices: set


def parse_factor(text: str, unit: str = "factor") -> Fraction:
    """Exact factor from a decimal (1.05) or a ratio of decimals (1/1.05)."""
    match = FACTOR_RE.fullmatch(text or "")
    if match is None:
        raise LibertyError(f"--{unit} {text!r} is not a decimal or a ratio "
                           "of decimals")
    numerator = Fraction(match[1])
    denominator = Fraction(match[2]) if match[2] else Fraction(1)
    if denominator == 0:
        raise LibertyError(f"--{unit} {text!r} divides by zero")
    factor = numerator / denominator
    if factor == 0:
        raise LibertyError(f"--{unit} {text!r} is zero")
    if factor < 0:
        raise LibertyError(f"--{unit} {text!r} is below zero")
    return factor


def terminates(factor: Fraction) -> bool:
    denominator = factor.denominator
    for prime in (2, 5):
        while denominator % prime == 0:
            denominator //= prime
    return denominator == 1


def added_decimals(factor: Fraction) -> int:
    """Decimals that multiplying by a terminating factor can add."""
    denominator = factor.denominator
    twos = fives = 0
    while denominator % 2 == 0:
        denominator //= 2
        twos += 1
    while denominator % 5 == 0:
        denominator //= 5
        fives += 1
    return max(twos, fives)


def guard_decimals(cumulative: Fraction) -> int:
    """Decimals past the source that keep a rounding at ``cumulative``
    below a hundredth of a unit in the last source decimal once it is
    undone."""
    if not cumulative > 0:
        raise LibertyError(f"a cumulative factor of {cumulative} is not above zero")
    power = 0
    for _ in range(GUARD_POWER_LIMIT):
        if cumulative * 10 ** power >= 1:
            return power + GUARD_DECIMALS
        power += 1
    raise LibertyError(f"a cumulative factor of {float(cumulative):g} needs more than "
                       f"{GUARD_POWER_LIMIT - 1} guard decimals")


def plan_step(unit: str, factor: Fraction, history: list[Step]) -> Plan | None:
    if factor == 1:
        return None
    before = Fraction(1)
    for step in history:
        before *= step.factor
    total = sum(step.added for step in history)
    cumulative = before * factor

    if history and cumulative == 1:
        return Plan(unit, factor, 0, total)
    if terminates(factor):
        return Plan(unit, factor, added_decimals(factor), None)
    return Plan(unit, factor, max(0, guard_decimals(cumulative) - total), None)


def decimals(text: str) -> int:
    """Decimal places of a number's source text."""
    mantissa, _, exponent = text.lower().partition("e")
    fraction = mantissa.partition(".")[2]
    return max(0, len(fraction) - int(exponent or 0))


def format_decimal(value: Fraction, places: int) -> str:
    scaled = round(value * 10 ** places)
    sign = "-" if scaled < 0 else ""
    digits = str(abs(scaled)).rjust(places + 1, "0")
    if places == 0:
        return sign + digits
    return f"{sign}{digits[:-places]}.{digits[-places:]}"


def rescale_number(text: str, plan: Plan) -> str:
    places = decimals(text)
    if plan.restore is None:
        places += plan.added
    else:
        places -= plan.restore
        if places < 0:
            raise ValueError(f"{text} has fewer decimals than the scale "
                             "history added, so the file was changed after "
                             "it was scaled")
    return format_decimal(Fraction(text) * plan.factor, places)


def numbers_of(text: str) -> list[str] | None:
    """Number texts of a value or of a number list, or None."""
    inner = unquote(text)
    if not NUMBER_LIST_RE.fullmatch(inner):
        return None
    return [piece.strip() for piece in inner.split(",")]


def rescale_attribute(attr: Attribute, plan: Plan) -> int:
    """Scale every number of ``attr``; return how many there were."""
    count = 0

    def replace(match):
        nonlocal count
        count += 1
        return rescale_number(match.group(), plan)

    texts = attr.args
    for text in texts:
        numbers = numbers_of(text)
        if numbers is None:
            raise LibertyError(f"{attr.name} {text!r} is not a number",
                               attr.filename, attr.line)
        # Refuse a line continuation inside a number, which the
        # substitution below would treat as two numbers.
        if len(NUMBER_RE.findall(text)) != len(numbers):
            raise LibertyError(f"{attr.name}: a line continuation splits a "
                               "number", attr.filename, attr.line)
    try:
        scaled = [NUMBER_RE.sub(replace, text) for text in texts]
    except ValueError as error:
        raise LibertyError(f"{attr.name}: {error}", attr.filename,
                           attr.line) from None
    if attr.is_complex:
        attr.args = scaled
    else:
        attr.value = scaled[0]
    return count


def read_history(library: Group) -> list[Step]:
    steps = []
    for item in library.items:
        if type(item) is not Comment or not item.body.startswith("eclink scale"):
            continue
        match = HISTORY_RE.fullmatch(item.body)
        if match is None or int(match[2]) == 0 or int(match[3]) == 0:
            raise LibertyError(f"garbled scale history {item.text}",
                               item.filename, item.line)
        factor = Fraction(int(match[2]), int(match[3]))
        steps.append(Step(match[1], factor, int(match[4]), item))
    return steps


def history_comment(plan: Plan) -> Comment:
    factor = plan.factor
    plural = "" if plan.added == 1 else "s"
    return Comment.new(f"eclink scale {plan.unit} {factor.numerator}/"
                       f"{factor.denominator}, {plan.added} more "
                       f"decimal{plural}")


def read_templates(library: Group) -> dict:
    templates = {}
    for group in library.groups():
        if not group.kind.endswith("_template"):
            continue
        units = {}
        for attr in group.attributes():
            match = VARIABLE_RE.fullmatch(attr.name)
            if match is None or attr.is_complex:
                continue
            variable = attr.text.strip()
            if variable not in VARIABLE_UNITS:
                raise LibertyError(f"{group.kind} {group.name}: unknown "
                                   f"{attr.name} {variable!r}",
                                   attr.filename, attr.line)
            units[f"index_{match[1]}"] = VARIABLE_UNITS[variable]
        indices = {attr.name for attr in group.attributes()
                   if INDEX_RE.fullmatch(attr.name)}
        templates[(group.kind, group.name)] = Template(units, indices)
    return templates


def is_table(group: Group) -> bool:
    return any(attr.name == "values" or INDEX_RE.fullmatch(attr.name)
               for attr in group.attributes())


def table_places(group: Group, templates: dict, places: dict,
                 inherited: dict) -> None:
    if group.kind not in TABLE_KINDS:
        raise LibertyError(f"table {group.kind} of unknown kind, so the "
                           "unit of its values is not known",
                           group.filename, group.line)
    value_unit, template_kind = TABLE_KINDS[group.kind]
    name = group.name
    if name == "scalar":
        template = Template({}, set())
    elif (template_kind, name) in templates:
        template = templates[(template_kind, name)]
    else:
        raise LibertyError(f"{group.kind} names {template_kind} {name!r}, "
                           "which the library does not have",
                           group.filename, group.line)

    # Sort the numbers of the table by unit
    own = set()
    for attr in group.attributes():
        if attr.name == "values":
            if value_unit is not None:
                places[value_unit].append(attr)
        elif INDEX_RE.fullmatch(attr.name):
            if attr.name not in template.units:
                raise LibertyError(f"{group.kind} ({name}) has {attr.name} "
                                   "but its template has no variable for it",
                                   attr.filename, attr.line)
            own.add(attr.name)
            unit = template.units[attr.name]
            if unit is not None:
                places[unit].append(attr)

    # Note tables that read an index from the template
    for index, unit in template.units.items():
        if unit is not None and index in template.indices and index not in own:
            inherited[unit].append(f"{group.filename}:{group.line}: "
                                   f"{group.kind} ({name}) takes {index} "
                                   "from its template")


def collect(library: Group) -> tuple[dict, dict]:
    """Attributes holding values of each unit, and the tables whose index
    of a unit comes from a template (their values cannot be scaled)."""
    templates = read_templates(library)
    places = {unit: [] for unit in UNITS}
    inherited = {unit: [] for unit in UNITS}
    for node in library.walk():
        if type(node) is not Group or node.kind.endswith("_template"):
            continue
        for attr in node.attributes():
            unit = GROUP_ATTRIBUTE_UNITS.get((node.kind, attr.name), ATTRIBUTE_UNITS.get(attr.name))
            if unit is not None:
                places[unit].append(attr)
        if is_table(node):
            table_places(node, templates, places, inherited)
    return places, inherited


def scale_library(library: Group, factors: dict) -> dict:
    """Scale ``library`` in place by ``factors`` (unit to Fraction) and
    return, for each unit, the count of numbers and whether the history of
    that unit was cancelled. A unit that scales no number gets no history
    comment."""
    check_shapes(library)
    history = read_history(library)
    places, inherited = collect(library)
    results = {}
    for unit in UNITS:
        if unit not in factors:
            continue
        steps = [step for step in history if step.unit == unit]
        plan = plan_step(unit, factors[unit], steps)
        if plan is None or not (places[unit] or inherited[unit]):
            results[unit] = (0, False)
            continue
        if inherited[unit]:
            raise LibertyError(f"cannot scale {unit}: {inherited[unit][0]}")

        count = sum(rescale_attribute(attr, plan) for attr in places[unit])

        # Update the history of this unit
        if plan.restore is not None:
            for step in steps:
                library.remove(step.comment)
            history = [step for step in history if step.unit != unit]
        else:
            last = next((step.comment for step in reversed(history)), None)
            comment = history_comment(plan)
            if last is not None:
                library.add(comment, after=last)
            elif library.items:
                library.add(comment, before=library.items[0])
            else:
                library.add(comment)
            history.append(Step(unit, plan.factor, plan.added, comment))
        results[unit] = (count, plan.restore is not None)
    return results


def read_library(path) -> Group:
    try:
        return parse_file(path)
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None


def scale_file(path, out_path, cap=None, time=None, res=None, leakage=None) -> str:
    """Scale the library at ``path`` by the factors given as text and write
    it to ``out_path``; return a one-line summary."""
    texts = {"cap": cap, "time": time, "res": res, "leakage": leakage}
    factors = {unit: parse_factor(text, unit)
               for unit, text in texts.items() if text is not None}
    if not factors:
        raise LibertyError("give a factor with --cap, --time, --res or --leakage")

    library = read_library(path)
    results = scale_library(library, factors)

    # Say what each unit did
    parts = []
    idle = []
    for unit, (count, restored) in results.items():
        factor = factors[unit]
        part = f"{unit} x {factor.numerator}/{factor.denominator}"
        if factor == 1:
            part += " leaves every value as it is"
            idle.append(f"--{unit} is 1")
        elif count == 0:
            part += (f" on no numbers (no {UNIT_NAMES[unit]} values, so no "
                     "history comment)")
            idle.append(f"no {UNIT_NAMES[unit]} values")
        else:
            part += f" on {count} numbers"
        if restored:
            part += " (history cancelled, source decimals restored)"
        parts.append(part)
    if len(idle) == len(results):
        raise LibertyError(f"nothing to scale ({', '.join(idle)}); nothing "
                           "written", os.fspath(path))

    try:
        write_file(library, out_path)
    except OSError as error:
        raise LibertyError(f"cannot write {out_path}: {error.strerror}") from None
    return f"{os.fspath(path)} -> {os.fspath(out_path)}: {', '.join(parts)}"


def round_trip_restores(source_path, scaled_back_path) -> list[str]:
    """Places where the two libraries differ by exact decimal value (an
    empty list when the scaled-back file restores the source)."""
    source = read_library(source_path)
    back = read_library(scaled_back_path)
    differences = []

    # Compare the histories
    source_steps = [(s.unit, s.factor) for s in read_history(source)]
    back_steps = [(s.unit, s.factor) for s in read_history(back)]
    if source_steps != back_steps:
        listed = ", ".join(f"{unit} {factor}" for unit, factor in back_steps)
        differences.append(f"{os.fspath(scaled_back_path)}: scale history "
                           f"[{listed}] differs from the source")

    compare_groups(source, back, differences)
    return differences


def compare_groups(first: Group, second: Group, differences: list) -> None:
    if first.kind != second.kind or first.args != second.args:
        differences.append(f"{second.where()}: {second.kind} "
                           f"({', '.join(second.args)}) in place of "
                           f"{first.kind} ({', '.join(first.args)})")
        return
    first_items = [i for i in first.items if type(i) is not Comment]
    second_items = [i for i in second.items if type(i) is not Comment]
    if len(first_items) != len(second_items):
        differences.append(f"{second.where()}: {second.kind} "
                           f"({', '.join(second.args)}) has "
                           f"{len(second_items)} items, the source "
                           f"{len(first_items)}")
    for one, other in zip(first_items, second_items):
        if type(one) is not type(other):
            differences.append(f"{other.where()}: item in place of "
                               f"{one!r}")
        elif type(one) is Group:
            compare_groups(one, other, differences)
        else:
            compare_attributes(one, other, differences)


def compare_attributes(first: Attribute, second: Attribute,
                       differences: list) -> None:
    place = f"{second.where()}: {second.name}"
    if first.name != second.name or len(first.args) != len(second.args):
        differences.append(f"{place} in place of {first.name}")
        return
    for row, (one, other) in enumerate(zip(first.args, second.args), 1):
        one_numbers = numbers_of(one)
        other_numbers = numbers_of(other)
        if one_numbers is None or other_numbers is None:
            if unquote(one) != unquote(other):
                differences.append(f"{place} {other} != {one}")
            continue
        if len(one_numbers) != len(other_numbers):
            differences.append(f"{place} argument {row} has "
                               f"{len(other_numbers)} numbers, the source "
                               f"{len(one_numbers)}")
            continue
        for column, (x, y) in enumerate(zip(one_numbers, other_numbers), 1):
            if Fraction(x) != Fraction(y):
                differences.append(f"{place} argument {row} number {column}: "
                                   f"{y} != {x}")
