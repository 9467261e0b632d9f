#!/usr/bin/env python3
# Leakage states against the kit's, as a reStructuredText CSV table

import argparse
import math
import statistics
import sys

from eclink.char.leakage import power_unit
from eclink.char.shipped import ShippedLibrary
from eclink.errors import EclinkError
from eclink.liberty import parse_file


def states(cell):
    """{when: value} of a cell's leakage_power groups, the terms of each when sorted."""
    found = {}
    for group in cell.groups("leakage_power"):
        when = group.attr("when").strip('"')
        found["&".join(sorted(when.split("&")))] = (when, float(group.attr("value")))
    return found


def main():
    parser = argparse.ArgumentParser(description="ratio of every leakage state to the kit's same state")
    parser.add_argument("library", help="a library written by eclink")
    parser.add_argument("kit", help="the kit's Liberty file of the same corner")
    arguments = parser.parse_args()

    try:
        ours = parse_file(arguments.library)
        names = [cell.name for cell in ours.groups("cell")]
        kit = ShippedLibrary(arguments.kit, names)
        units = [power_unit(library.attr("leakage_power_unit")) for library in (ours, kit.library)]
    except (EclinkError, OSError) as error:
        sys.exit(f"leakage table: {error}")

    # Set each state beside the kit's, in watts of the kit's unit
    rows = []
    for cell in ours.groups("cell"):
        mine, theirs = states(cell), states(kit.cell(cell.name))
        if not mine:
            sys.exit(f"leakage table: {cell.name} has no leakage_power groups")
        if set(mine) != set(theirs):
            sys.exit(f"leakage table: {cell.name} states differ from the kit's")
        for key, (when, value) in mine.items():
            value *= units[0] / units[1]
            rows.append((cell.name, when, value, theirs[key][1], value / theirs[key][1]))
    ratios = [row[4] for row in rows]
    worst = max(rows, key=lambda row: abs(math.log(row[4])))

    print(".. csv-table::")
    print('   :header: "Cell", "State", "eclink", "Kit", "Ratio"')
    print()
    for cell, when, value, reference, ratio in rows:
        print(f'   "{cell}", "{when}", "{value:.6g}", "{reference:.6g}", "{ratio:.3f}"')
    print()
    print(f"{len(rows)} states in {len(names)} cells, values in {kit.library.attr('leakage_power_unit')}; "
          f"median ratio {statistics.median(ratios):.3f}, worst {worst[4]:.3f} ({worst[0]} {worst[1]}), "
          f"{sum(1 for ratio in ratios if 1 / 1.35 <= ratio <= 1.35)} within a factor of 1.35")


if __name__ == "__main__":
    main()
