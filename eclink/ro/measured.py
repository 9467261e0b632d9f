# Measured ring frequencies

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import EclinkError
from .predict import RingError, check_stage_count, parse_ring_link

HEADER = ["stages", "link", "frequency_hz"]


@dataclass(frozen=True)
class MeasuredRow:
    stages: int
    link: str
    frequency_hz: float
    line: int


def read_measured(path):
    """Rows of a measured-frequency CSV; lines that begin with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"measured frequencies {path} do not exist")
    rows, header = [], None
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in next(csv.reader([text]))]
        if header is None:
            if fields != HEADER:
                raise RingError(f"{path}:{number}: the header is {','.join(fields)!r}, not {','.join(HEADER)}")
            header = fields
            continue
        if len(fields) != len(HEADER) or not all(fields):
            raise RingError(f"{path}:{number}: expected {len(HEADER)} fields ({', '.join(HEADER)}), got {len(fields)}")

        # Check the stage count and the frequency
        stages, link, frequency = fields
        if not stages.isdigit():
            raise RingError(f"{path}:{number}: stage count {stages!r} is not a whole number")
        try:
            count = check_stage_count(int(stages))
        except EclinkError as error:
            raise RingError(f"{path}:{number}: {error}") from None
        try:
            value = float(frequency)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise RingError(f"{path}:{number}: frequency {frequency!r} is not a positive number of hertz")
        rows.append(MeasuredRow(count, link, value, number))
    if header is None:
        raise RingError(f"{path}:1: no header {','.join(HEADER)}")
    return rows


def matching_rows(rows, path, counts, link, tlef):
    """The measured row of each stage count whose link is the ring's link."""
    found = {}
    for row in rows:
        try:
            same = parse_ring_link(row.link, tlef).same(link)
        except EclinkError as error:
            raise RingError(f"{path}:{row.line}: {error}") from None
        if not same or row.stages not in counts:
            continue
        if row.stages in found:
            first = found[row.stages].line
            raise RingError(f"{path}:{row.line}: {row.stages} stages with this link repeat line {first}")
        found[row.stages] = row
    return found
