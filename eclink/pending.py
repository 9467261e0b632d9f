# Open items list

import re
from pathlib import Path

from .errors import EclinkError

# Accuracy checks may never stand on the list: they fail CI instead. An arcs item of signoff may stand
# there only where signoff's own measurement cannot serve the design ('tool:'), with an own check in its place
TOOL_PATTERNS = (re.compile(r"(^|:)arcs(:|$)"),)
ACCURACY_PATTERNS = (
    re.compile(r"(^|:)reference(:|$)"),
    re.compile(r"(^|:)arcs(:|$)"),
    re.compile(r"kit_median"),
    re.compile(r"link_points?"),
    re.compile(r"ring_period"),
    re.compile(r"timed_paths?"),
    re.compile(r"(^|:)accuracy(:|$)"),
)


class PendingError(EclinkError):
    pass


def read_rows(text, source="signoff/pending"):
    """Rows of the list as (line, key, reason); a row without a reason is an error."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{source}:{number}: row {parts[0]!r} has no reason")
        key, reason = parts
        if not re.fullmatch(r"[A-Za-z0-9_*.\-]+(:[A-Za-z0-9_*./\-]+)+", key):
            raise PendingError(f"{source}:{number}: {key!r} is not a key of the form NAME:CHECK[:ITEM]")
        rows.append((number, key, reason.strip()))
    return rows


def accuracy_rows(rows):
    def refused(key, reason):
        found = [pattern for pattern in ACCURACY_PATTERNS if pattern.search(key.lower())]
        if found and reason.startswith("tool:") and all(pattern.pattern in {tool.pattern for tool in TOOL_PATTERNS}
                                                         for pattern in found):
            return False
        return bool(found)

    return [row for row in rows if refused(row[1], row[2])]


def check_file(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} is missing")
    rows = read_rows(path.read_text(), str(path))
    found = accuracy_rows(rows)
    if found:
        listed = "; ".join(f"line {number}: {key}" for number, key, _ in found)
        raise PendingError(f"{path} lists accuracy checks, which must fail CI instead: {listed}")
    return rows
