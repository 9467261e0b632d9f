#!/usr/bin/env python3
# Link points as a reStructuredText CSV table

import argparse
import csv
import sys
from pathlib import Path

def error(key):
    """Error of a model's delay against the deck, in percent; an empty delay is OpenSTA's missing path."""
    def value(row):
        if not row[key]:
            return "no path"
        return f"{100 * (float(row[key]) - float(row['deck_ps'])) / float(row['deck_ps']):+.2f}%"
    return value


def field(key, suffix=""):
    return lambda row: f"{row[key]}{suffix}"


COLUMNS = (
    ("Set", field("set")), ("Point", lambda row: row["name"].replace("_", " ")), ("Edge", field("edge")),
    ("Driver state", field("csm_state")), ("R wire / Rdr", field("wire_r_over_rdr")),
    ("Shielding", field("shield")), ("ngspice (ps)", field("deck_ps")),
    ("Current source (ps)", field("csm_ps")), ("Error", field("csm_error_pct", "%")),
    ("Reduced (ps)", field("reduced_ps")), ("Error", field("reduced_error_pct", "%")),
    ("Equation (1) (ps)", field("equation_ps")), ("Error", field("equation_error_pct", "%")),
    ("OpenSTA default (ps)", field("sta_ps")), ("Error", error("sta_ps")),
    ("OpenSTA two-pole (ps)", lambda row: row["sta_two_pole_ps"] or "no path"), ("Error", error("sta_two_pole_ps")),
    ("Class", field("class")),
)
KEYS = ("set", "name", "edge", "csm_state", "wire_r_over_rdr", "shield", "deck_ps", "csm_ps", "csm_error_pct",
        "reduced_ps", "reduced_error_pct", "equation_ps", "equation_error_pct", "sta_ps", "sta_two_pole_ps", "class")


def main():
    parser = argparse.ArgumentParser(description="write the link guide's table from a points CSV")
    parser.add_argument("csv", help="points CSV written by scripts/link_points.py or tests/test_link_gates.py")
    arguments = parser.parse_args()

    path = Path(arguments.csv)
    if not path.is_file():
        sys.exit(f"link table: {path} does not exist")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    missing = [key for key in KEYS if rows and key not in rows[0]]
    if not rows or missing:
        sys.exit(f"link table: {path} has no rows or lacks {', '.join(missing)}")

    # Print the csv-table, one line a point and edge
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{title}"' for title, _ in COLUMNS), ""]
    for row in rows:
        lines.append("   " + ", ".join(f'"{value(row)}"' for _, value in COLUMNS))
    print("\n".join(lines))

if __name__ == "__main__":
    main()
