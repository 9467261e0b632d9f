#!/usr/bin/env python3
# CharLib peer configuration

import argparse
import json
import re
import sys
from pathlib import Path

from eclink.char.arcs import Function, combinational_arcs, three_state_arcs
from eclink.char.shipped import ShippedLibrary
from eclink.kit import Corner, Kit

# CharLib runs only these pins; the kit's other ports are tied inside the wrapper
SUPPLY = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}
SAMPLES = {"full": None, "alternate": (0, 2, 4, 6)}


class ConfigError(Exception):
    pass


def charlib_function(text):
    """A kit function in the syntax that CharLib evaluates: every negation in parentheses."""
    spaced = re.sub(r"\s+", "", text)
    negated = re.sub(r"!([A-Za-z_]\w*)", r"(~\1)", spaced)
    if "!" in negated:
        raise ConfigError(f"function {text!r} negates a group, which CharLib cannot evaluate")
    return negated.upper()


def ramp_factor(thresholds):
    """Share of a full ramp that the kit's slew index measures."""
    shares = set()
    for edge in ("rise", "fall"):
        lower = getattr(thresholds, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(thresholds, f"slew_upper_threshold_pct_{edge}")
        shares.add(round((upper - lower) / 100 / thresholds.slew_derate_from_library, 12))
    if len(shares) != 1:
        raise ConfigError("the slew thresholds of rise and fall differ, and CharLib has one slew a point")
    return shares.pop()


def pick(values, positions):
    if positions is None:
        return list(values)
    if max(positions) >= len(values):
        raise ConfigError(f"sample positions {positions} do not fit an index of {len(values)} values")
    return [values[position] for position in positions]


def wrapper(cell, upper, ports, ties, netlist_text):
    """A subcircuit with CharLib's name that ties the body and the held pins."""
    inner = f"peer_{cell}"
    outer = [port for port in ports if port not in ties and port not in ("VPB", "VNB")]
    connections = [ties.get(port, SUPPLY.get(port, port)) for port in ports]
    body = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{inner}", netlist_text)
    body = re.sub(rf"(?im)^(\.ends)\s+{re.escape(cell)}\b", r"\1", body)
    if inner not in body:
        raise ConfigError(f"the netlist of {cell} has no subcircuit {cell}")
    return "\n".join([
        f"* CharLib wrapper, written by scripts/peer_config.py from the netlist that eclink extracted",
        f".subckt {upper} {' '.join(outer)}",
        f"Xcell {' '.join(connections)} {inner}",
        ".ends",
        "",
        body,
    ])


def cell_config(kit, shipped, cell, netlist_dir, positions, factor, out):
    """CharLib's description of one cell, and the list of what it leaves out."""
    group = shipped.cell(cell)
    ports = kit.ports(cell)
    pins = {pin.name: pin for pin in group.groups("pin")}
    inputs = [name for name, pin in pins.items() if pin.attr("direction") == "input"]
    outputs = [name for name, pin in pins.items() if pin.attr("direction") in ("output", "inout")]
    left_out = []
    ties = {}
    functions = []
    arcs = []
    grid_keys = []
    for name in outputs:
        function = pins[name].attr("function")
        three_state = pins[name].attr("three_state")
        if three_state:
            all_arcs = three_state_arcs(function, three_state, name, inputs)
            for arc in all_arcs:
                if arc.timing_type != "combinational":
                    left_out.append((cell, arc.key, arc.timing_type,
                                     "CharLib has no three-state arc kind; the enable input is held at its enabling level"))
            # Hold the enable input at the level that drives the output
            disabled = Function(three_state)
            if len(disabled.inputs) != 1:
                raise ConfigError(f"{cell} pin {name}: three_state {three_state!r} has more than one control input")
            control = disabled.inputs[0]
            ties[control] = "VPWR" if disabled.evaluate({control: False}) else "VGND"
            arcs += [arc for arc in all_arcs if arc.timing_type == "combinational"]
            grid_keys += [arc.key for arc in all_arcs]
        else:
            arcs += combinational_arcs(function, name, inputs)
            grid_keys += [arc.key for arc in arcs]
        functions.append(f"{name}={charlib_function(function)}")
    for arc in arcs:
        if len(arc.states) > 1:
            left_out.append((cell, arc.key, "side states",
                             f"CharLib keeps one of the {len(arc.states)} side states, the one of largest mean delay "
                             "over the grid; eclink keeps the slowest state at each point"))

    # Take the kit's index of the first arc, which every arc of these cells shares
    found = [shipped.arc_indices(cell, arc.pin, arc.related_pin) for arc in arcs]
    if None in found:
        raise ConfigError(f"{cell}: an arc has no table in the kit's library")
    indices = {(tuple(first), tuple(second)) for first, second in found}
    if len(indices) != 1:
        raise ConfigError(f"{cell}: the arcs do not share one kit index, and CharLib has one grid a cell")
    index_1, index_2 = (list(values) for values in indices.pop())
    slews = pick(index_1, positions)
    loads = pick(index_2, positions)

    # Write the wrapper netlist beside the configuration
    folder = out / "config" / kit.short_name(cell)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist_dir) / f"{cell}.spice"
    if not netlist.exists():
        raise ConfigError(f"{netlist} is missing; run eclink extract first")
    upper = cell.upper()
    (folder / f"{cell}.spice").write_text(wrapper(cell, upper, ports, ties, netlist.read_text()))

    description = {
        "netlist": str((folder / f"{cell}.spice").resolve()),
        "inputs": [pin for pin in inputs if pin not in ties],
        "outputs": outputs,
        "functions": functions,
        "area": float(group.attr("area") or 0),
        "slews": [round(value / factor, 9) for value in slews],
        "loads": loads,
    }
    return folder, upper, description, left_out, (slews, loads), sorted(set(grid_keys))


def settings(kit, shipped, corner, out, cell):
    thresholds = shipped.thresholds
    return {
        "lib_name": f"charlib_{kit.short_name(cell)}",
        "simulator": "ngspice-shared",
        "multithreaded": False,
        "results_dir": str((out / "charlib" / kit.short_name(cell)).resolve()),
        "units": {"time": "ns", "voltage": "V", "current": "uA", "capacitive_load": "pF",
                  "leakage_power": "nW", "energy": "fJ"},
        "named_nodes": {"vdd": {"name": "VPWR", "voltage": shipped.vdd}, "vss": {"name": "VGND", "voltage": 0}},
        "logic_thresholds": {
            "low": thresholds.slew_lower_threshold_pct_rise / 100,
            "high": thresholds.slew_upper_threshold_pct_rise / 100,
            "low_to_high": thresholds.input_threshold_pct_rise / 100,
            "high_to_low": thresholds.input_threshold_pct_fall / 100,
        },
        "temperature": corner.temp,
        "input_threshold_pct_rise": thresholds.input_threshold_pct_rise,
        "input_threshold_pct_fall": thresholds.input_threshold_pct_fall,
        "output_threshold_pct_rise": thresholds.output_threshold_pct_rise,
        "output_threshold_pct_fall": thresholds.output_threshold_pct_fall,
        "nom_voltage": shipped.vdd,
        "nom_temperature": corner.temp,
        "cell_defaults": {"models": [f"{kit.models} {corner.process}"], "plots": "none"},
    }


def main():
    parser = argparse.ArgumentParser(description="write CharLib's configuration for the sample cells")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--sample", choices=sorted(SAMPLES), default="full",
                        help="full: the kit's index; alternate: its first, third, fifth and seventh values")
    parser.add_argument("-o", "--out", default="build/peer")
    arguments = parser.parse_args()

    kit = Kit()
    corner = Corner.parse(arguments.corner)
    names = [kit.full_name(cell) for cell in arguments.cells.split(",")]
    shipped = ShippedLibrary(kit.liberty(arguments.corner), names)
    out = Path(arguments.out)
    try:
        factor = ramp_factor(shipped.thresholds)
        left_out = []
        grids = {}
        for cell in names:
            print(f"peer: configuring {cell}")
            folder, upper, description, missing, grid, keys = cell_config(
                kit, shipped, cell, arguments.netlists, SAMPLES[arguments.sample], factor, out)
            config = {"settings": settings(kit, shipped, corner, out, cell), "cells": {upper: description}}
            (folder / "charlib.yml").write_text(
                "# Written by scripts/peer_config.py from eclink's inputs\n" + json.dumps(config, indent=2) + "\n")
            left_out += missing
            grids[cell] = {key: {"index_1": grid[0], "index_2": grid[1]} for key in keys}
    except ConfigError as error:
        sys.exit(f"peer: {error}")

    # Write the same grid points for eclink, and the list of what CharLib leaves out
    for cell, arcs in grids.items():
        path = out / "grids" / arguments.corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"generator": "scripts/peer_config.py; the kit's index at the peer sample",
                                    "cell": cell, "corner": arguments.corner, "arcs": arcs}, indent=2) + "\n")
    with open(out / "left_out.csv", "w") as handle:
        handle.write("cell,arc,kind,reason\n")
        for row in left_out:
            handle.write(",".join(f'"{value}"' if "," in value else value for value in row) + "\n")
    print(f"peer: {len(names)} cells configured in {out / 'config'}, ramp factor {factor}, "
          f"{len(left_out)} arcs or kinds left out (listed in {out / 'left_out.csv'})")


if __name__ == "__main__":
    main()
