# Liberty tables

from __future__ import annotations

import math
from bisect import bisect_right
from typing import Sequence

from .errors import LibertyError, TableRangeError
from .model import Attribute, Group

__all__ = ["Table", "table_from_group", "check_shape", "check_shapes"]


def _floats(seq, what: str) -> list[float]:
    out = []
    for v in seq:
        f = float(v)
        if not math.isfinite(f):
            raise LibertyError(f"{what}: non-finite value {v!r}")
        out.append(f)
    return out


class Table:
    """A scalar, one- or two-dimensional Liberty table.

    ``index_1`` and ``index_2`` are lists of floats (empty when the table
    has fewer dimensions); ``values`` is a list of rows: ``values[i][j]`` is
    the value at ``(index_1[i], index_2[j])``.  A one-dimensional table has
    one row of ``len(index_1)`` values and a scalar table ``[[v]]``.
    """

    __slots__ = ("index_1", "index_2", "values", "filename", "line", "kind")

    def __init__(self, index_1: Sequence[float],
                 index_2: Sequence[float],
                 values: Sequence[Sequence[float]], *,
                 filename: str | None = None, line: int | None = None,
                 kind: str | None = None):
        self.filename = filename
        self.line = line
        self.kind = kind
        self.index_1 = _floats(index_1, "index_1")
        self.index_2 = _floats(index_2, "index_2")
        self.values = [_floats(row, "values") for row in values]
        self._check()

    def _error(self, reason: str, cls=LibertyError) -> LibertyError:
        what = f"table '{self.kind}': " if self.kind else "table: "
        return cls(what + reason, self.filename, self.line)

    def _check(self) -> None:
        for name, idx in (("index_1", self.index_1),
                          ("index_2", self.index_2)):
            for a, b in zip(idx, idx[1:]):
                if not a < b:
                    raise self._error(f"{name} is not strictly increasing "
                                      f"({a!r} then {b!r})")
        n1, n2 = len(self.index_1), len(self.index_2)
        rows = self.values
        if n2 and not n1:
            raise self._error("index_2 without index_1")
        if not n1:
            if len(rows) != 1 or len(rows[0]) != 1:
                raise self._error("a table without index needs exactly one "
                                  "value")
        elif not n2:
            if len(rows) != 1 or len(rows[0]) != n1:
                raise self._error(f"one-dimensional table needs one row of "
                                  f"{n1} values (index_1)")
        else:
            if len(rows) != n1 or any(len(r) != n2 for r in rows):
                shape = "x".join(str(len(r)) for r in rows)
                raise self._error(f"values must be {n1} rows of {n2} "
                                  f"(index_1 x index_2), got rows of "
                                  f"{shape or 'nothing'}")

    @property
    def dimension(self) -> int:
        return 2 if self.index_2 else (1 if self.index_1 else 0)

    @staticmethod
    def _locate(idx: list[float], x: float) -> tuple[int, float]:
        """Interval ``k`` and fraction ``t`` with
        ``x == (1-t)*idx[k] + t*idx[k+1]``; ``k`` is the last index and
        ``t`` 0 for a one-point index."""
        if len(idx) == 1:
            return 0, 0.0
        k = bisect_right(idx, x) - 1
        if k >= len(idx) - 1:
            k = len(idx) - 2
        x0, x1 = idx[k], idx[k + 1]
        return k, (x - x0) / (x1 - x0)

    def _in_range(self, name: str, idx: list[float], x) -> float:
        x = float(x)
        if not (idx[0] <= x <= idx[-1]):
            raise self._error(f"{name} = {x!r} outside the index range "
                              f"[{idx[0]!r}, {idx[-1]!r}]", TableRangeError)
        return x

    def lookup(self, x1: float | None = None, x2: float | None = None) -> float:
        """Value at ``(x1, x2)``: bilinear interpolation for a 2-D table,
        linear in ``x1`` for a 1-D table, the value of a scalar table.
        Raises TableRangeError for a point outside the index range (no
        extrapolation) or a missing coordinate."""
        dim = self.dimension
        if dim == 0:
            return self.values[0][0]
        if x1 is None:
            raise self._error("lookup needs x1", TableRangeError)
        i1 = self.index_1
        x1 = self._in_range("index_1", i1, x1)
        i, t = self._locate(i1, x1)
        if dim == 1:
            row = self.values[0]
            if t == 0.0:
                return row[i]
            return (1.0 - t) * row[i] + t * row[i + 1]
        if x2 is None:
            raise self._error("lookup of a two-dimensional table needs x2",
                              TableRangeError)
        i2 = self.index_2
        x2 = self._in_range("index_2", i2, x2)
        j, u = self._locate(i2, x2)
        v = self.values
        if t == 0.0:
            r0 = v[i]
            return r0[j] if u == 0.0 else (1.0 - u) * r0[j] + u * r0[j + 1]
        r0, r1 = v[i], v[i + 1]
        if u == 0.0:
            return (1.0 - t) * r0[j] + t * r1[j]
        return ((1.0 - t) * ((1.0 - u) * r0[j] + u * r0[j + 1])
                + t * ((1.0 - u) * r1[j] + u * r1[j + 1]))

    def midpoints(self) -> list[tuple[float, ...]]:
        """Centre of every grid cell: ``(x1, x2)`` for each rectangle of a
        2-D table (row-major, index_1 outer), ``(x1,)`` for each interval of
        a 1-D table, nothing for a scalar table."""
        c1 = [(a + b) / 2 for a, b in zip(self.index_1, self.index_1[1:])]
        if not self.index_2:
            return [(x,) for x in c1]
        c2 = [(a + b) / 2 for a, b in zip(self.index_2, self.index_2[1:])]
        return [(x, y) for x in c1 for y in c2]

    def to_attributes(self) -> list[Attribute]:
        """``index_1``/``index_2``/``values`` complex attributes for this
        table, to put into a table group."""
        out = []
        if self.index_1:
            out.append(Attribute.complex("index_1", [self.index_1]))
        if self.index_2:
            out.append(Attribute.complex("index_2", [self.index_2]))
        out.append(Attribute.complex("values", self.values))
        return out

    def __eq__(self, other) -> bool:
        if not isinstance(other, Table):
            return NotImplemented
        return (self.index_1 == other.index_1 and self.index_2 == other.index_2
                and self.values == other.values)

    def __repr__(self) -> str:
        return (f"Table(index_1={self.index_1!r}, index_2={self.index_2!r}, "
                f"values={self.values!r})")


_POWER_KINDS = frozenset(("rise_power", "fall_power", "power"))


def _find_template(library: Group, name: str, kind: str) -> Group | None:
    order = ["lu_table_template", "power_lut_template"]
    if kind in _POWER_KINDS:
        order.reverse()
    for tkind in order:
        t = library.group(tkind, name)
        if t is not None:
            return t
    found = [g for g in library.groups() if g.kind.endswith("_template")
             and g.name == name]
    return found[0] if len(found) == 1 else None


def _single_index(group: Group, name: str) -> list[float] | None:
    attrs = [a for a in group.attributes(name) if a.is_complex]
    if not attrs:
        return None
    if len(attrs) > 1:
        raise LibertyError(f"'{group.kind}' has {len(attrs)} '{name}' "
                           "attributes", group.filename, attrs[1].line)
    out: list[float] = []
    for row in attrs[0].numbers():
        out.extend(row)
    return out


def table_from_group(group: Group, library: Group | None = None) -> Table:
    """Table of a table group (``cell_rise``, ``rise_power``, ...).

    The group's own ``index_1``/``index_2`` are used; an index it lacks is
    taken from the template named by the group's argument, looked up in
    ``library`` (``lu_table_template`` first, ``power_lut_template`` first
    for power tables).  The template ``scalar`` has no index.
    """
    where = (group.filename, group.line)
    if group.attributes("index_3"):
        raise LibertyError(f"'{group.kind}': three-dimensional tables are "
                           "not supported", *where)
    idx1 = _single_index(group, "index_1")
    idx2 = _single_index(group, "index_2")
    template_name = group.name
    if (idx1 is None or idx2 is None) and template_name not in (None, "scalar"):
        template = None
        if library is not None:
            template = _find_template(library, template_name, group.kind)
        if template is None:
            if idx1 is None:
                raise LibertyError(
                    f"'{group.kind}' has no index_1 and template "
                    f"'{template_name}' was "
                    + ("not found in the library" if library is not None
                       else "not looked up (no library given)"), *where)
        else:
            if template.attributes("index_3"):
                raise LibertyError(f"template '{template_name}' is "
                                   "three-dimensional (not supported)", *where)
            if idx1 is None:
                idx1 = _single_index(template, "index_1")
            if idx2 is None:
                idx2 = _single_index(template, "index_2")
            if idx1 is None and idx2 is not None:
                raise LibertyError(f"template '{template_name}' has index_2 "
                                   "but no index_1", template.filename,
                                   template.line)
    values_attrs = [a for a in group.attributes("values") if a.is_complex]
    if len(values_attrs) != 1:
        raise LibertyError(f"'{group.kind}' needs one 'values' attribute, "
                           f"has {len(values_attrs)}", *where)
    rows = values_attrs[0].numbers()
    return Table(idx1 or (), idx2 or (), rows, filename=group.filename,
                 line=group.line, kind=group.kind)


# Shape check

def _argument_lines(attribute: Attribute) -> list[int | None]:
    """Source line of each argument of a parsed complex attribute."""
    args = attribute.args
    fmt = attribute._fmt
    if (attribute.line is None or fmt is None or fmt[1] is None
            or len(fmt[1]) != len(args) + 1):
        return [attribute.line] * len(args)
    s0, separators = fmt[0], fmt[1]
    line = attribute.line + s0.count("\n")
    lines = []
    for separator, arg in zip(separators, args):
        line += separator.count("\n")
        lines.append(line)
        line += arg.count("\n")
    return lines


def _label(group: Group) -> str:
    return f"{group.kind} ({group.name})" if group.name else group.kind


def _index_sizes(group: Group, library: Group) -> tuple[list, str]:
    """Size of each index of a table and where it comes from, the group's
    own index first and that of its template otherwise, and a note when
    the template is missing."""
    label = _label(group)
    own = {}
    for attribute in group.attributes():
        if (attribute.is_complex and attribute.name.startswith("index_")
                and attribute.name[6:].isdigit()):
            own[int(attribute.name[6:])] = len(_single_index(group, attribute.name))

    # Read the template, which a table with its own indices may lack
    template = None
    if group.name not in (None, "scalar"):
        template = _find_template(library, group.name, group.kind)
        if template is None and not own:
            raise LibertyError(f"{label} names template '{group.name}', "
                               "which the library does not have",
                               group.filename, group.line)
    template_sizes = {}
    variables = 0
    if template is not None:
        for attribute in template.attributes():
            number = attribute.name.partition("_")[2]
            if not number.isdigit():
                continue
            if attribute.name.startswith("variable_") and not attribute.is_complex:
                variables = max(variables, int(number))
            elif attribute.name.startswith("index_") and attribute.is_complex:
                template_sizes[int(number)] = len(
                    _single_index(template, attribute.name))
    dimension = variables or max([*own, *template_sizes, 0])

    # Take each index from the group or its template
    sizes = []
    for number in range(1, dimension + 1):
        if number in own:
            sizes.append((own[number], f"index_{number}"))
        elif number in template_sizes:
            sizes.append((template_sizes[number],
                          f"index_{number} of template {group.name}"))
        else:
            raise LibertyError(f"{label} has no index_{number}, nor has "
                               "its template", group.filename, group.line)
    extra = [number for number in own if number > dimension]
    if extra:
        raise LibertyError(f"{label} has index_{max(extra)}, but template "
                           f"{group.name} has {dimension} variables",
                           group.filename, group.line)
    missing = group.name not in (None, "scalar") and template is None
    return sizes, (f" (template {group.name} is not in the library)"
                   if missing else "")


def check_shape(group: Group, library: Group) -> None:
    """Refuse a table whose values do not fit its indices: as many rows
    as index_1 has values and in each row as many values as index_2 has
    (one row for a table of one index, one value for a scalar table)."""
    label = _label(group)
    values = [a for a in group.attributes("values") if a.is_complex]
    if len(values) != 1:
        raise LibertyError(f"{label} needs one values attribute, has "
                           f"{len(values)}", group.filename, group.line)
    attribute = values[0]
    rows = attribute.numbers()
    sizes, note = _index_sizes(group, library)

    # Expected rows and values a row
    if not sizes:
        rows_wanted, rows_source = 1, "a scalar table has"
        width, width_source = 1, "a scalar table has"
    elif len(sizes) == 1:
        rows_wanted, rows_source = 1, "a table of one index has"
        width, width_source = sizes[0][0], f"{sizes[0][1]} has"
    else:
        rows_wanted = math.prod(size for size, _ in sizes[:-1])
        rows_source = " by ".join(source for _, source in sizes[:-1])
        rows_source += " has" if len(sizes) == 2 else " give"
        width, width_source = sizes[-1][0], f"{sizes[-1][1]} has"

    # Compare
    if len(rows) != rows_wanted:
        raise LibertyError(f"{label}: values has {len(rows)} rows, "
                           f"{rows_source} {rows_wanted}{note}",
                           attribute.filename, attribute.line)
    for number, (row, line) in enumerate(zip(rows, _argument_lines(attribute)), 1):
        if len(row) != width:
            raise LibertyError(f"{label}: values row {number} has {len(row)} "
                               f"values, {width_source} {width}{note}",
                               attribute.filename, line)


OWNER_KINDS = ("cell", "bus", "bundle", "pin")


def check_shapes(library: Group) -> None:
    """Check the shape of every table of ``library``. The error of a bad
    table ends with the cell and pin that hold it."""
    stack = [(library, ())]
    while stack:
        node, owners = stack.pop()
        if (not node.kind.endswith("_template")
                and any(a.is_complex for a in node.attributes("values"))):
            try:
                check_shape(node, library)
            except LibertyError as error:
                if not owners:
                    raise
                raise LibertyError(f"{error.reason}, in {', '.join(owners)}",
                                   error.filename, error.line) from None

        # Name each cell and pin on the way down
        if node.kind in OWNER_KINDS:
            owners = owners + (f"{node.kind} {node.name}",)
        stack.extend((child, owners) for child in reversed(node.groups()))
