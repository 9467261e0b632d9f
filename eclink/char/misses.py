# Listed misses of the CI sample

import csv
import math
import re
from pathlib import Path

from ..errors import EclinkError
from .flow import MISS_FIELDS

# The figure that a pending row of a sample cell holds its worst miss to
ROW_FIGURE = re.compile(r"worst miss (\d+(?:\.\d+)?)%")


class MissError(EclinkError):
    pass


def read_report(path):
    """Rows of a miss report; a missing, empty or garbled report is an error."""
    path = Path(path)
    if not path.is_file():
        raise MissError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != MISS_FIELDS:
            raise MissError(f"{path}: the header is {reader.fieldnames}, not {list(MISS_FIELDS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                error = float(row["error_pct"])
            except (TypeError, ValueError):
                raise MissError(f"{path}:{number}: error_pct {row.get('error_pct')!r} is not a number") from None
            if not math.isfinite(error):
                raise MissError(f"{path}:{number}: error_pct {error} is not finite")
            rows.append(dict(row, error=error))
    if not rows:
        raise MissError(f"{path} lists no point")
    return rows


def worst_miss(rows):
    """The row of the largest error in either sense."""
    if not rows:
        raise MissError("no miss to pick the worst from")
    return max(rows, key=lambda row: abs(row["error"]))


def row_figure(key, reason):
    """The worst miss that a pending row allows, in %."""
    found = ROW_FIGURE.findall(reason)
    if len(found) != 1:
        raise MissError(f"pending row {key} does not give one figure as 'worst miss N%'")
    return float(found[0])


def judge(cell, report, rows):
    """Problems of one listed sample cell: its report against its pending row.

    report is the miss report's path, or None where the cell wrote its Liberty
    file; rows maps pending keys to reasons.
    """
    key = f"brief:cell:{cell}"
    if key not in rows:
        return [f"{cell} has a miss report but no pending row {key}"]
    if report is None:
        return [f"{cell} now meets the bound while its pending row {key} still stands"]
    allowed = row_figure(key, rows[key])
    worst = worst_miss(read_report(report))
    if abs(worst["error"]) > allowed:
        return [f"{cell} misses by {abs(worst['error']):.2f}% ({worst['arc']} {worst['table']} at slew "
                f"{worst['slew_ns']} ns load {worst['load_pf']} pF), past the {allowed:g}% of its pending row"]
    return []
