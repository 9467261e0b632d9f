#!/usr/bin/env python3
# CharLib's libraries in the kit's names and slews

import argparse
import sys
from pathlib import Path

from eclink.char.arcs import combinational_arcs, three_state_arcs
from eclink.char.shipped import ShippedLibrary
from eclink.errors import EclinkError
from eclink.kit import Kit
from eclink.liberty.edit import generator_comment, is_template, read_library, write_output
from eclink.liberty.errors import LibertyError
from eclink.liberty.model import Attribute, Group, format_number
from eclink.liberty.table import table_from_group


class MapError(Exception):
    pass


def ramp_share(library):
    """Share of CharLib's full ramp between the library's slew thresholds."""
    shares = set()
    for edge in ("rise", "fall"):
        lower = library.attr(f"slew_lower_threshold_pct_{edge}")
        upper = library.attr(f"slew_upper_threshold_pct_{edge}")
        if lower is None or upper is None:
            raise MapError(f"{library.filename}: slew thresholds of {edge} are missing")
        shares.add(round((float(upper) - float(lower)) / 100, 12))
    if len(shares) != 1:
        raise MapError(f"{library.filename}: the slew thresholds of rise and fall differ")
    return shares.pop()


def scale_index_1(group, share):
    """Turn full-ramp slews into threshold slews in one table or template."""
    for attribute in group.attributes("index_1"):
        numbers = attribute.numbers()[0]
        attribute.args = [[float(format_number(round(value * share, 9))) for value in numbers]]


def senses(shipped, cell, pin):
    """Timing sense of each related pin of a kit output, from the kit's function."""
    group = shipped.cell(cell).group("pin", pin)
    if group is None or not group.attr("function"):
        raise MapError(f"kit cell {cell} has no output {pin} with a function")
    inputs = [item.name for item in shipped.cell(cell).groups("pin") if item.attr("direction") == "input"]
    if group.attr("three_state"):
        arcs = three_state_arcs(group.attr("function"), group.attr("three_state"), pin, inputs)
    else:
        arcs = combinational_arcs(group.attr("function"), pin, inputs)
    return {arc.related_pin: arc.timing_sense for arc in arcs if arc.timing_type == "combinational"}


def drop_placeholders(cell):
    """Remove the zero capacitances that CharLib writes where it measures none."""
    dropped = []
    for pin in cell.groups("pin"):
        names = ["rise_capacitance", "fall_capacitance"]
        if pin.attr("direction") != "input":
            names.append("capacitance")
        for attribute in [item for item in pin.attributes() if item.name in names and not item.is_complex]:
            if float(attribute.text) == 0:
                pin.remove(attribute)
                dropped.append(f"{pin.name}.{attribute.name}")
    return dropped


def map_library(path, kit, shipped=None):
    """One CharLib library, with kit cell names, a template a cell and threshold slews."""
    library = read_library(path)
    share = ramp_share(library)
    templates = {item.name: item for item in library.items if is_template(item)}
    cells = []
    for cell in library.groups("cell"):
        try:
            name = kit.full_name(cell.name.lower())
        except EclinkError as error:
            raise MapError(f"{path}: {error}") from None
        cell.args = [name]
        suffix = kit.short_name(name)
        drop_placeholders(cell)

        # Name each arc's sense, which CharLib does not write, from the kit's function
        if shipped is not None:
            for pin in cell.groups("pin"):
                timings = pin.groups("timing")
                known = senses(shipped, name, pin.name) if timings else {}
                for timing in timings:
                    related = timing.attr("related_pin")
                    if related not in known:
                        raise MapError(f"{path}: {name} pin {pin.name} has an arc from {related}, which the kit lacks")
                    timing.set_attr("timing_sense", known[related])
                    timing.set_attr("timing_type", "combinational")

        # Give each table the cell's own template, because CharLib reuses one name for every index
        renamed = {}
        for table in (node for node in cell.walk() if type(node) is Group and node.name in templates):
            if templates[table.name].attr("variable_1") != "input_net_transition":
                raise MapError(f"{path}: template {table.name} does not take input_net_transition first")
            new_name = f"{table.name}_{suffix}"
            if table.name not in renamed:
                template = templates[table.name]
                copy = Group.new(template.kind, [new_name])
                for attribute in template.attributes():
                    copy.add(Attribute.complex(attribute.name, attribute.numbers()) if attribute.is_complex
                             else Attribute.simple(attribute.name, attribute.value))
                scale_index_1(copy, share)
                renamed[table.name] = copy
            table.args = [new_name]
            scale_index_1(table, share)
        cells.append((cell, list(renamed.values())))
    return library, cells


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def positions(own, wanted, what):
    """Place of each wanted index value in an index that must hold it."""
    found = []
    for value in wanted:
        matches = [k for k, item in enumerate(own) if abs(item - value) <= 1e-9 * max(1.0, abs(value))]
        if not matches:
            raise MapError(f"{what}: {value:g} is not a value of its index {own}")
        found.append(matches[0])
    return found


def cut_to_grid(own_path, peer_path):
    """A library's combinational tables cut to the grid points of the same tables of the peer."""
    own = read_library(own_path)
    peer = read_library(peer_path)
    count = 0
    for peer_cell in peer.groups("cell"):
        cell = own.group("cell", peer_cell.name)
        if cell is None:
            raise MapError(f"{own_path}: no cell {peer_cell.name}")
        for peer_pin in peer_cell.groups("pin"):
            for peer_timing in peer_pin.groups("timing"):
                related = peer_timing.attr("related_pin")
                pin = cell.group("pin", peer_pin.name)
                timings = [timing for timing in (pin.groups("timing") if pin else [])
                           if timing.attr("related_pin") == related
                           and (timing.attr("timing_type") or "combinational") == "combinational"]
                if not timings:
                    raise MapError(f"{own_path}: {cell.name} {peer_pin.name} has no arc from {related}")
                for kind, timing in ((kind, timing) for timing in timings for kind in TABLE_KINDS):
                    peer_table = table_from_group(peer_timing.group(kind), peer)
                    group = timing.group(kind)
                    if group is None:
                        raise MapError(f"{own_path}: {cell.name} {peer_pin.name} {related} has no {kind}")
                    table = table_from_group(group, own)
                    what = f"{cell.name} {peer_pin.name} {related} {kind}"
                    rows = positions(table.index_1, peer_table.index_1, what)
                    columns = positions(table.index_2, peer_table.index_2, what)
                    for name, values in (("index_1", peer_table.index_1), ("index_2", peer_table.index_2)):
                        attributes = group.attributes(name)
                        if not attributes:
                            raise MapError(f"{own_path}: {what} takes its {name} from the template")
                        attributes[0].args = [[table.index_1[k] for k in rows] if name == "index_1"
                                              else [table.index_2[k] for k in columns]]
                    group.attributes("values")[0].args = [[table.values[i][j] for j in columns] for i in rows]
                    count += 1
    return own, count


def main():
    parser = argparse.ArgumentParser(description="map CharLib's libraries to the kit's names and slews, merged")
    parser.add_argument("libraries", nargs="+")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cut", metavar="LIBRARY",
                        help="instead: cut LIBRARY's tables to the grid points of the one mapped library given")
    parser.add_argument("-o", "--out", required=True)
    arguments = parser.parse_args()

    if arguments.cut:
        if len(arguments.libraries) != 1:
            sys.exit("peer: --cut takes one mapped peer library")
        try:
            cut, count = cut_to_grid(arguments.cut, arguments.libraries[0])
        except (MapError, LibertyError) as error:
            sys.exit(f"peer: {error}")
        generator_comment(cut, f"Generated by scripts/peer_map.py --cut: the tables of {Path(arguments.cut).name} "
                               "at the grid points of the CharLib peer run, taken from the grid without interpolation")
        write_output(cut, arguments.out)
        print(f"peer: {count} tables cut to the peer's grid points, written to {arguments.out}")
        return

    kit = Kit()
    try:
        cells = [kit.full_name(cell.name.lower()) for path in arguments.libraries
                 for cell in read_library(path).groups("cell")]
        shipped = ShippedLibrary(kit.liberty(arguments.corner), cells)
        merged = None
        names = set()
        for path in arguments.libraries:
            print(f"peer: mapping {path}")
            library, cells = map_library(path, kit, shipped)
            if merged is None:
                merged = library
                for item in [item for item in merged.items if is_template(item) or
                             (type(item) is Group and item.kind == "cell")]:
                    merged.remove(item)
                merged.args = ["charlib_tt"]
            for cell, templates in cells:
                if cell.name in names:
                    raise MapError(f"{path}: cell {cell.name} appears twice")
                names.add(cell.name)
                for template in templates:
                    merged.add(template)
                merged.add(cell)
    except (MapError, LibertyError, EclinkError) as error:
        sys.exit(f"peer: {error}")
    generator_comment(merged, "Generated by scripts/peer_map.py from the libraries of a CharLib peer run: "
                              "kit cell names, slews between the slew thresholds, arc senses from the kit's functions, "
                              "CharLib's zero placeholder capacitances left out")
    write_output(merged, arguments.out)
    print(f"peer: {len(names)} cells written to {arguments.out}")


if __name__ == "__main__":
    main()
