# Liberty cell writer

import copy

from ..liberty import Attribute, Comment, Group, quote, write_file
from .grids import TABLES
from .leakage import leakage_number, mean_leakage
from .receiver import KINDS as RECEIVER_KINDS

# Table values and capacitances are written with this many decimals (ns, pF)
DECIMALS = 6


def number(value):
    return f"{value:.{DECIMALS}f}"


def index_text(values):
    return quote(", ".join(f"{value:.10g}" for value in values))


def row_text(values):
    return quote(", ".join(number(value) for value in values))


def template_name(rows, columns):
    return f"del_1_{rows}_{columns}"


def template_group(rows, columns):
    return Group.new("lu_table_template", [template_name(rows, columns)], [
        Attribute.simple("variable_1", quote("input_net_transition")),
        Attribute.simple("variable_2", quote("total_output_net_capacitance")),
        Attribute.complex("index_1", [index_text(range(1, rows + 1))]),
        Attribute.complex("index_2", [index_text(range(1, columns + 1))]),
    ])


def table_group(kind, index_1, index_2, values):
    rows = [row_text([values[(slew, load)] for load in index_2]) for slew in index_1]
    return Group.new(kind, [template_name(len(index_1), len(index_2))], [
        Attribute.complex("index_1", [index_text(index_1)]),
        Attribute.complex("index_2", [index_text(index_2)]),
        Attribute.complex("values", rows),
    ])


def library_group(name, shipped, comment, templates):
    library = Group.new("library", [name])
    library.prologue.append(Comment.new(comment))
    for item in shipped.copied_header():
        library.add(copy.deepcopy(item))
    for rows, columns in sorted(templates):
        library.add(template_group(rows, columns))
    return library


def receiver_group(index_1, index_2, values):
    """Pin-level receiver_capacitance group: two parts an edge against input slew and the pin's own output load."""
    group = Group.new("receiver_capacitance", [])
    for kind in RECEIVER_KINDS:
        group.add(table_group(kind, index_1, index_2, values[kind]))
    return group


def leakage_groups(unit, states):
    """cell_leakage_power, the mean of the states, and one leakage_power group a state, in the library's unit."""
    values = [(when, watts / unit) for when, watts in states]
    items = [Attribute.simple("cell_leakage_power", leakage_number(mean_leakage(value for _, value in values)))]
    for when, value in values:
        items.append(Group.new("leakage_power", [], [
            Attribute.simple("value", leakage_number(value)),
            Attribute.simple("when", quote(when)),
        ]))
    return items


def cell_group(cell, area, shipped_cell, pins, arcs, tables, capacitances, comment=None, receivers=None,
               leakage=None):
    """Build one cell group.

    pins: ordered {name: {"direction": ..., "function": ..., "three_state": ...}}
    arcs: list of Arc; tables: {arc key: (index_1, index_2, [(timing_sense, {table: {(slew, load): ns}})])},
    one timing group for each sense that the arc is written as
    capacitances: {pin: (rise pF, fall pF)}
    receivers: {pin: (index_1, index_2, {receiver table: {(slew, load): pF}})}
    leakage: (watts of the library's leakage_power_unit, [(when, watts)] in the kit's order)
    """
    group = Group.new("cell", [cell])
    if comment:
        group.add(Comment.new(comment))
    group.add(Attribute.simple("area", f"{area:.6f}"))
    footprint = shipped_cell.attr("cell_footprint")
    if footprint:
        group.add(Attribute.simple("cell_footprint", quote(footprint)))
    if leakage:
        for item in leakage_groups(*leakage):
            group.add(item)
    for pg_pin in shipped_cell.groups("pg_pin"):
        group.add(Group.new("pg_pin", [pg_pin.name], [
            Attribute.simple(item.name, item.value) for item in pg_pin.attributes() if not item.is_complex
        ]))

    for name, info in pins.items():
        pin = Group.new("pin", [name])
        group.add(pin)
        if name in capacitances:
            rise, fall = capacitances[name]
            pin.add(Attribute.simple("capacitance", number((rise + fall) / 2)))
        pin.add(Attribute.simple("direction", quote(info["direction"])))
        if name in capacitances:
            pin.add(Attribute.simple("fall_capacitance", number(capacitances[name][1])))
        if info.get("function"):
            pin.add(Attribute.simple("function", quote(info["function"])))
        pin_arcs = [arc for arc in arcs if arc.pin == name]
        if pin_arcs:
            largest = max(tables[arc.key][1][-1] for arc in pin_arcs)
            pin.add(Attribute.simple("max_capacitance", f"{largest:.10g}"))

        # Limit each pin to the range that was characterised, as the kit does
        if pin_arcs:
            transitions = [
                value for arc in pin_arcs for _, values in tables[arc.key][2]
                for kind in ("rise_transition", "fall_transition") for value in values.get(kind, {}).values()
            ]
            if transitions:
                pin.add(Attribute.simple("max_transition", number(max(transitions))))
        driven_arcs = [arc for arc in arcs if arc.related_pin == name]
        if info["direction"] == "input" and driven_arcs:
            slowest = max(tables[arc.key][0][-1] for arc in driven_arcs)
            pin.add(Attribute.simple("max_transition", f"{slowest:.10g}"))
        # Name the supplies only where the kit's cell has pg_pin groups to name
        if shipped_cell.groups("pg_pin"):
            pin.add(Attribute.simple("related_ground_pin", quote(info.get("ground", "VGND"))))
            pin.add(Attribute.simple("related_power_pin", quote(info.get("power", "VPWR"))))
        if name in capacitances:
            pin.add(Attribute.simple("rise_capacitance", number(capacitances[name][0])))
        if info.get("three_state"):
            pin.add(Attribute.simple("three_state", quote(info["three_state"])))
        if receivers and name in receivers:
            pin.add(receiver_group(*receivers[name]))

        for arc in pin_arcs:
            index_1, index_2, groups = tables[arc.key]
            for sense, values in groups:
                timing = Group.new("timing", [])
                pin.add(timing)
                timing.add(Attribute.simple("related_pin", quote(arc.related_pin)))
                timing.add(Attribute.simple("timing_sense", quote(sense)))
                timing.add(Attribute.simple("timing_type", quote(arc.timing_type)))
                for kind in TABLES:
                    if kind in values:
                        timing.add(table_group(kind, index_1, index_2, values[kind]))

                # A disable drives no edge: its transitions are scalar zeros, as in the kit's library
                if arc.timing_type == "three_state_disable":
                    for edge in ("rise", "fall"):
                        if f"cell_{edge}" in values:
                            timing.add(scalar_group(f"{edge}_transition", 0.0))
    return group


def scalar_group(kind, value):
    return Group.new(kind, ["scalar"], [Attribute.complex("values", [quote(number(value))])])


def write_library(path, library):
    write_file(library, path)
    return path
