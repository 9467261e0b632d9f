# Result tables

import csv
from pathlib import Path


def write_table(fields, rows, path):
    """CSV file of a header and rows of text cells; returns its path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)
    return path


def format_table(fields, rows):
    """Header and rows in columns padded to their widest cell."""
    lines = [fields] + rows
    widths = [max(len(line[index]) for line in lines) for index in range(len(fields))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)
