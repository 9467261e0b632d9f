#!/usr/bin/env python3
# Link points as a reStructuredText table

import argparse
import csv
import sys
from pathlib import Path

COLUMNS = (
    ("Set", "set"), ("Point", "name"), ("Edge", "edge"), ("Driver state", "csm_state"),
    ("R wire / Rdr", "wire_r_over_rdr"), ("ngspice (ps)", "deck_ps"), ("Current source (ps)", "csm_ps"),
    ("Error", "csm_error_pct"), ("Equation (1) (ps)", "equation_ps"), ("Error", "equation_error_pct"),
    ("Class", "equation_class"),
)


def main():
    parser = argparse.ArgumentParser(description="write the link guide's table from a points CSV")
    parser.add_argument("csv", help="points CSV written by scripts/link_points.py or tests/test_link_gates.py")
    arguments = parser.parse_args()

    path = Path(arguments.csv)
    if not path.is_file():
        sys.exit(f"link table: {path} does not exist")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    missing = [key for _, key in COLUMNS if rows and key not in rows[0]]
    if not rows or missing:
        sys.exit(f"link table: {path} has no rows or lacks {', '.join(missing)}")

    # Print the list-table, one row a point and edge
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for number, (title, _) in enumerate(COLUMNS):
        lines.append(f"   {'*' if number == 0 else ' '} - {title}")
    for row in rows:
        for number, (_, key) in enumerate(COLUMNS):
            value = row[key]
            if key.endswith("_pct"):
                value = f"{value}%"
            lines.append(f"   {'*' if number == 0 else ' '} - {value.replace('_', ' ') if key == 'name' else value}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
