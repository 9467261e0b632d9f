# Liberty object model

from __future__ import annotations

import math
import numbers
import re
from typing import Iterable, Iterator, Sequence

from .errors import LibertyError

__all__ = [
    "Node", "Comment", "Attribute", "Group",
    "quote", "unquote", "format_number", "parse_number_list",
    "NUMERIC_COMPLEX",
]

# --------------------------------------------------------------------------
# Lexical pieces shared by the reader and the builders.

#: Attribute and group names.
NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
#: A quoted string: no raw line break inside, backslash escapes any
#: character, and backslash-newline continues the string on the next line.
STRING_RE = re.compile(r'"[^"\\\r\n]*(?:\\(?:\r?\n|[^\r\n])[^"\\\r\n]*)*"')
#: An unquoted argument of a complex attribute or group.
BARE_RE = re.compile(r"(?:[^\s,()\"\\;{}/]|/(?!\*))+")
_VCHAR = r"(?:[^;:\"\s{}/\\]|/(?!\*))"
_VUNIT = rf"(?:{STRING_RE.pattern}|{_VCHAR})+"
#: The value of a simple attribute: quoted strings and unquoted words,
#: possibly separated by blanks (expressions such as ``A & B``).
VALUE_RE = re.compile(rf"{_VUNIT}(?:[ \t]+{_VUNIT})*")
_NUM = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
#: One number.
NUMBER_RE = re.compile(_NUM)
#: An unquoted word that starts with a digit and is kept as text when it is
#: not a number (``revision : 1.0.0 ;``), as OpenSTA reads it.
DIGIT_WORD_RE = re.compile(r"[0-9][A-Za-z0-9_.\-]*")
#: A comma separated list of numbers (the inside of a ``values`` string).
NUMBER_LIST_RE = re.compile(rf"\s*{_NUM}\s*(?:,\s*{_NUM}\s*)*")
_CONTINUATION_RE = re.compile(r"\\\r?\n")

#: Complex attributes whose arguments must be lists of numbers.
NUMERIC_COMPLEX = frozenset(("values", "index_1", "index_2", "index_3"))
#: Complex attributes written without a blank before "(" in canonical form.
_TIGHT_COMPLEX = NUMERIC_COMPLEX
#: First characters that make a simple attribute's value a number.
NUMBER_START = frozenset("0123456789+-.")

INDENT = "    "


def unquote(text: str) -> str:
    """Return source text without its surrounding double quotes.

    Backslash-newline continuations inside a string are removed; other
    backslash escapes are kept as they are.  Unquoted text is returned as is.
    """
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        inner = text[1:-1]
        if "\\" in inner:
            inner = _CONTINUATION_RE.sub("", inner)
        return inner
    return text


def quote(text: str) -> str:
    """Return ``text`` as a Liberty quoted string (source text).

    Raises ValueError if the text cannot be quoted so that ``unquote`` gives
    it back (a double quote, a line break, or a trailing lone backslash).
    """
    text = str(text)
    quoted = f'"{text}"'
    if not STRING_RE.fullmatch(quoted) or unquote(quoted) != text:
        raise ValueError(f"cannot write {text!r} as a Liberty string")
    return quoted


def format_number(x) -> str:
    """Source text for a number: ints as is, floats in shortest round-trip
    form (``0.1``, ``1e-05``)."""
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise TypeError(f"not a number: {x!r}")
    if isinstance(x, numbers.Integral):
        return str(int(x))
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"cannot write non-finite number {x!r} to Liberty")
    return repr(x)


def parse_number_list(text: str) -> list[float]:
    """Parse the inside of a ``values``/``index_N`` argument (quoted or not)
    into floats.  Raises ValueError naming the first bad piece."""
    inner = unquote(text)
    if NUMBER_LIST_RE.fullmatch(inner):
        return [float(p) for p in inner.split(",")]
    for piece in inner.split(","):
        if not NUMBER_RE.fullmatch(piece.strip()):
            raise ValueError(f"bad number {piece.strip()!r}")
    raise ValueError(f"bad number list {text!r}")  # pragma: no cover


def _bad_number_offset(raw: str) -> tuple[int, str]:
    """Offset in ``raw`` (source text of one argument) of the first piece
    that is not a number, and that piece."""
    quoted = len(raw) >= 2 and raw[0] == '"' and raw[-1] == '"'
    body = raw[1:-1] if quoted else raw
    base = 1 if quoted else 0
    off = 0
    for piece in body.split(","):
        clean = _CONTINUATION_RE.sub("", piece)
        stripped = clean.strip()
        if not NUMBER_RE.fullmatch(stripped):
            lead = len(piece) - len(piece.lstrip(" \t\r\n\\"))
            return base + off + lead, stripped
        off += len(piece) + 1
    return base, body


def _check_name(name: str) -> str:
    if not isinstance(name, str) or not NAME_RE.fullmatch(name):
        raise ValueError(f"not a Liberty name: {name!r}")
    return name


def _value_text(value) -> str:
    """Source text for a simple attribute value given by the API."""
    if isinstance(value, str):
        text = value
    else:
        text = format_number(value)
    if not VALUE_RE.fullmatch(text):
        raise ValueError(f"not a valid Liberty attribute value: {text!r}")
    if text[0] in NUMBER_START and not NUMBER_RE.fullmatch(text) and not DIGIT_WORD_RE.fullmatch(text):
        raise ValueError(f"value {text!r} starts like a number but is not one")
    return text


def _arg_text(arg) -> str:
    """Source text for one complex-attribute argument given by the API.

    A str is source text (quote it with ``quote()`` when needed), a number
    is written as a number, and a sequence of numbers becomes a quoted
    comma separated list (``"1, 2, 3"``).
    """
    if isinstance(arg, str):
        text = arg
    elif isinstance(arg, numbers.Real) and not isinstance(arg, bool):
        text = format_number(arg)
    elif isinstance(arg, Iterable):
        text = '"' + ", ".join(format_number(v) for v in arg) + '"'
    else:
        raise TypeError(f"cannot use {arg!r} as a Liberty argument")
    if not (STRING_RE.fullmatch(text) or BARE_RE.fullmatch(text)):
        raise ValueError(f"not a valid Liberty argument: {text!r} "
                         "(use quote() for strings)")
    return text


# --------------------------------------------------------------------------
# Nodes


class Node:
    """Base of the items kept in a group.

    ``lead`` is the whitespace written before the node (None: canonical),
    ``line`` the 1-based source line (None for built nodes), ``filename``
    the source file name (None for built nodes).
    """

    __slots__ = ("lead", "line", "filename")

    def where(self) -> str:
        return f"{self.filename or '<built>'}:{self.line or '?'}"


class Comment(Node):
    """A ``/* ... */`` comment; ``text`` includes the delimiters."""

    __slots__ = ("text",)

    def __init__(self, text: str, lead: str | None = None,
                 line: int | None = None, filename: str | None = None):
        if not (text.startswith("/*") and text.endswith("*/")
                and len(text) >= 4 and text.find("*/", 2) == len(text) - 2):
            raise ValueError(f"not a Liberty comment: {text!r}")
        self.text = text
        self.lead = lead
        self.line = line
        self.filename = filename

    @classmethod
    def new(cls, body: str) -> "Comment":
        """A new comment ``/* body */``."""
        return cls(f"/* {body} */")

    @property
    def body(self) -> str:
        return self.text[2:-2].strip()

    def as_tuple(self):
        return ("comment", self.text)

    def __repr__(self) -> str:
        return f"Comment({self.text!r})"


class Attribute(Node):
    """A simple (``name : value ;``) or complex (``name (args) ;``)
    attribute.

    ``value`` is the source text of a simple attribute's value (None for a
    complex one); ``args`` is the list of source-text arguments of a complex
    attribute (``[value]`` for a simple one).  ``text`` and ``unquoted_args``
    give the same without quotes.
    """

    __slots__ = ("name", "is_complex", "_value", "_args", "_fmt")

    def __init__(self, name: str, value: str | None, args: list | None,
                 lead: str | None = None, fmt: tuple | None = None,
                 line: int | None = None, filename: str | None = None):
        # Internal constructor: use Attribute.simple / Attribute.complex.
        self.name = name
        self.is_complex = args is not None
        self._value = value
        self._args = args
        self.lead = lead
        self._fmt = fmt
        self.line = line
        self.filename = filename

    # -- builders ---------------------------------------------------------
    @classmethod
    def simple(cls, name: str, text) -> "Attribute":
        """New ``name : text ;``.  ``text`` is source text (use ``quote()``
        for a string); an int or float is written as a number."""
        return cls(_check_name(name), _value_text(text), None)

    @classmethod
    def complex(cls, name: str, args: Sequence) -> "Attribute":
        """New ``name (args) ;``.  Each arg is source text (a str; use
        ``quote()`` for strings), a number, or a sequence of numbers which
        becomes one quoted list ``"1, 2, 3"`` (a row of ``values``)."""
        if isinstance(args, str):
            raise TypeError("args must be a sequence, not a str")
        texts = [_arg_text(a) for a in args]
        attr = cls(_check_name(name), None, texts)
        attr._check_numbers()
        return attr

    # -- access -----------------------------------------------------------
    @property
    def value(self) -> str | None:
        return self._value

    @value.setter
    def value(self, text) -> None:
        if self.is_complex:
            raise AttributeError(f"complex attribute {self.name!r} has args, "
                                 "not a value")
        self._value = _value_text(text)

    @property
    def args(self) -> list[str]:
        if self.is_complex:
            return list(self._args)
        return [self._value]

    @args.setter
    def args(self, args: Sequence) -> None:
        if not self.is_complex:
            raise AttributeError(f"simple attribute {self.name!r} has a "
                                 "value, not args")
        texts = [_arg_text(a) for a in args]
        old = self._args
        self._args = texts
        try:
            self._check_numbers()
        except ValueError:
            self._args = old
            raise
        if self._fmt is not None and len(texts) != len(old):
            self._fmt = None  # layout no longer fits: write canonically

    @property
    def text(self) -> str | None:
        """Unquoted value of a simple attribute."""
        return None if self._value is None else unquote(self._value)

    @property
    def unquoted_args(self) -> list[str]:
        return [unquote(a) for a in self.args]

    def numbers(self) -> list[list[float]]:
        """Each argument parsed as a list of numbers (for values/index)."""
        try:
            return [parse_number_list(a) for a in self.args]
        except ValueError as exc:
            raise LibertyError(f"{self.name}: {exc}", self.filename,
                               self.line) from None

    def _check_numbers(self) -> None:
        if self.name in NUMERIC_COMPLEX:
            for a in self._args:
                parse_number_list(a)

    def as_tuple(self):
        if self.is_complex:
            return ("complex", self.name, tuple(self._args))
        return ("simple", self.name, self._value)

    def __repr__(self) -> str:
        if self.is_complex:
            return f"Attribute.complex({self.name!r}, {self._args!r})"
        return f"Attribute.simple({self.name!r}, {self._value!r})"


class Group(Node):
    """A group ``kind (args) { items }``.

    ``kind`` is the group keyword, ``args`` the unquoted arguments,
    ``items`` the children (Group, Attribute, Comment) in order.  A root
    group read from a file also keeps the comments before it
    (``prologue``), after it (``epilogue``) and the final whitespace
    (``tail``).
    """

    __slots__ = ("kind", "_args", "items", "_fmt", "close_lead",
                 "prologue", "epilogue", "tail")

    def __init__(self, kind: str, raw_args: list[str],
                 items: list | None = None, lead: str | None = None,
                 fmt: tuple | None = None, close_lead: str | None = None,
                 line: int | None = None, filename: str | None = None):
        # Internal constructor: use Group.new.
        self.kind = kind
        self._args = raw_args
        self.items = [] if items is None else items
        self.lead = lead
        self._fmt = fmt
        self.close_lead = close_lead
        self.line = line
        self.filename = filename
        self.prologue: list[Comment] = []
        self.epilogue: list[Comment] = []
        self.tail: str | None = None

    @classmethod
    def new(cls, kind: str, args: Sequence[str] = (),
            items: Iterable[Node] = ()) -> "Group":
        """New group; ``args`` are unquoted and written quoted,
        ``kind ("a", "b") {``."""
        if isinstance(args, str):
            args = [args]
        grp = cls(_check_name(kind), [quote(a) for a in args])
        for item in items:
            grp.add(item)
        return grp

    # -- arguments --------------------------------------------------------
    @property
    def args(self) -> list[str]:
        return [unquote(a) for a in self._args]

    @args.setter
    def args(self, args: Sequence[str]) -> None:
        if isinstance(args, str):
            args = [args]
        raw = [quote(a) for a in args]
        if self._fmt is not None and len(raw) != len(self._args):
            s0, _seps, brace = self._fmt
            self._fmt = (s0, None, brace)
        self._args = raw

    @property
    def raw_args(self) -> list[str]:
        """Arguments as source text (with their quotes)."""
        return list(self._args)

    @property
    def name(self) -> str | None:
        """First argument (the cell, pin, template ... name) or None."""
        return unquote(self._args[0]) if self._args else None

    # -- queries ----------------------------------------------------------
    def groups(self, kind: str | None = None) -> list["Group"]:
        return [i for i in self.items if type(i) is Group
                and (kind is None or i.kind == kind)]

    def group(self, kind: str, name: str | None = None) -> "Group | None":
        """First child group of ``kind`` (whose first argument is ``name``
        when given), or None."""
        for i in self.items:
            if type(i) is Group and i.kind == kind:
                if name is None or (i._args and unquote(i._args[0]) == name):
                    return i
        return None

    def attributes(self, name: str | None = None) -> list[Attribute]:
        return [i for i in self.items if type(i) is Attribute
                and (name is None or i.name == name)]

    def attribute(self, name: str) -> Attribute | None:
        """First simple attribute called ``name``, or None."""
        for i in self.items:
            if type(i) is Attribute and i.name == name and not i.is_complex:
                return i
        return None

    def attr(self, name: str) -> str | None:
        """Unquoted text of the first simple attribute ``name``, or None."""
        a = self.attribute(name)
        return None if a is None else unquote(a._value)

    def complex(self, name: str) -> list[list[str]]:
        """Unquoted argument lists of the complex attributes ``name``."""
        return [[unquote(x) for x in i._args] for i in self.items
                if type(i) is Attribute and i.is_complex and i.name == name]

    def comments(self) -> list[Comment]:
        return [i for i in self.items if type(i) is Comment]

    def walk(self) -> Iterator[Node]:
        """This group and all its descendants, depth first, in order."""
        stack = [self]
        while stack:
            node = stack.pop()
            yield node
            if type(node) is Group:
                stack.extend(reversed(node.items))

    def as_tuple(self):
        """The tree without trivia, for comparing trees."""
        return ("group", self.kind, tuple(self._args),
                tuple(i.as_tuple() for i in self.items))

    # -- edits ------------------------------------------------------------
    def set_attr(self, name: str, text) -> Attribute:
        """Set the first simple attribute ``name`` to source text ``text``
        (keeping its layout), or add a new one after the last simple
        attribute (at the end if there is none).  Returns the attribute."""
        a = self.attribute(name)
        if a is not None:
            a.value = text
            return a
        a = Attribute.simple(name, text)
        last = None
        for i in self.items:
            if type(i) is Attribute and not i.is_complex:
                last = i
        self.add(a, after=last)
        return a

    def _index(self, item: Node) -> int:
        for k, i in enumerate(self.items):
            if i is item:
                return k
        raise ValueError(f"{item!r} is not an item of {self!r}")

    def remove(self, item: Node) -> None:
        """Remove ``item`` (compared by identity)."""
        del self.items[self._index(item)]

    def add(self, item: Node, after: Node | None = None,
            before: Node | None = None) -> Node:
        """Insert ``item`` after ``after`` or before ``before`` (items of
        this group), or at the end.  Returns ``item``."""
        if not isinstance(item, Node):
            raise TypeError(f"cannot add {item!r} to a group")
        if item is self:
            raise ValueError("cannot add a group to itself")
        if after is not None and before is not None:
            raise ValueError("give after or before, not both")
        if after is not None:
            pos = self._index(after) + 1
        elif before is not None:
            pos = self._index(before)
        else:
            pos = len(self.items)
        self.items.insert(pos, item)
        if self.close_lead is not None and "\n" not in self.close_lead:
            # e.g. a parsed "timing () { }": put the brace on its own line.
            self.close_lead = None
        return item

    def __repr__(self) -> str:
        args = ", ".join(self._args)
        return f"<Group {self.kind} ({args}) {len(self.items)} items>"
