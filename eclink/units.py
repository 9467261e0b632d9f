# SPICE numbers and library units

import re

from .errors import EclinkError

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$", re.IGNORECASE)


def spice_number(text, unit=""):
    """Value in SI units of a SPICE number such as 93f, 400u, 1.5meg or 0.1n.

    A trailing unit name (93fF, 400um) is allowed when it is the given unit.
    """
    match = NUMBER.match(str(text).strip())
    if not match:
        raise EclinkError(f"{text!r} is not a number with an optional SPICE suffix")
    value, suffix, rest = match.groups()
    if rest and rest.lower() != unit.lower():
        raise EclinkError(f"{text!r}: unexpected unit {rest!r}")
    return float(value) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def bare(text):
    """True for a number without a SPICE suffix or a unit, such as 100 or 1e-4."""
    match = NUMBER.match(str(text).strip())
    return bool(match) and not (match.group(2) or match.group(3))


def spice_quantity(text, unit, example):
    """A SPICE number that must carry a suffix or its unit, because a bare number has no agreed unit here.

    example shows the accepted form in the error, such as met2:100u or 50f.
    """
    if bare(text):
        raise EclinkError(f"{str(text).strip()!r} has no SPICE suffix or unit; write it as {example}")
    return spice_number(text, unit)


def library_value(text, scale, unit=""):
    """A value in library units: a plain number is taken as it is, a suffixed one is converted.

    scale is the size of the library unit in SI units (1e-12 for pF, 1e-9 for ns).
    """
    plain = str(text).strip()
    try:
        return float(plain)
    except ValueError:
        return spice_number(plain, unit) / scale
