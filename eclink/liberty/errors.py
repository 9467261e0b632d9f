# Liberty errors

from __future__ import annotations

from eclink.errors import EclinkError


class LibertyError(EclinkError, ValueError):
    """A Liberty file (or tree) is malformed.

    When the location is known the message starts with ``FILE:LINE:``;
    ``filename``, ``line`` and ``reason`` are also kept as attributes.
    """

    def __init__(self, reason: str, filename: str | None = None,
                 line: int | None = None):
        self.reason = reason
        self.filename = filename
        self.line = line
        if filename is not None and line is not None:
            text = f"{filename}:{line}: {reason}"
        elif filename is not None:
            text = f"{filename}: {reason}"
        else:
            text = reason
        super().__init__(text)


class TableRangeError(LibertyError):
    """A table lookup point lies outside the table's index range."""
