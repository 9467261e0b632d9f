# Liberty reader

from __future__ import annotations

import os
import re

from .errors import LibertyError
from .model import (BARE_RE, DIGIT_WORD_RE, NAME_RE, NUMBER_LIST_RE,
                    NUMBER_RE, NUMERIC_COMPLEX, NUMBER_START, STRING_RE,
                    VALUE_RE, Attribute, Comment, Group, _bad_number_offset,
                    unquote)

__all__ = ["parse_text", "parse_file"]

# Whitespace between statements (comments become items of their own).
_LEAD = re.compile(r"(?:[ \t\r\n\f\v]|\\\r?\n)*")
# Whitespace and comments inside a statement.
_TRIVIA = re.compile(r"(?:[ \t\r\n\f\v]+|\\\r?\n|/\*.*?\*/)*", re.S)
_BLANKS = re.compile(r"[ \t]*")
# What may follow a statement whose ";" is left out: the end of the line,
# possibly after a one-line comment.
_LINE_END = re.compile(r"[ \t]*(?:/\*(?:[^*\n]|\*(?!/))*\*/[ \t]*)?(?:\r?\n|\Z)")
_TOKEN = re.compile(r"[^\s]{1,20}")


def parse_file(path) -> Group:
    """Read a Liberty file (bytes that are not UTF-8 survive unchanged)."""
    with open(path, encoding="utf-8", errors="surrogateescape",
              newline="") as fh:
        text = fh.read()
    return parse_text(text, filename=os.fspath(path))


def parse_text(text: str, filename: str = "<text>") -> Group:
    """Parse Liberty source text and return the root group."""
    return _Parser(text, filename).parse()


class _Parser:
    def __init__(self, text: str, filename: str):
        self.text = text
        self.filename = filename
        # Hint for unbalanced braces: first "}" whose column differs from
        # the column of the group it closes.
        self.hint: str | None = None

    # -- errors -------------------------------------------------------------
    def line_of(self, pos: int) -> int:
        return self.text.count("\n", 0, pos) + 1

    def error(self, pos: int, reason: str) -> LibertyError:
        return LibertyError(reason, self.filename, self.line_of(pos))

    def column(self, pos: int) -> int:
        return pos - (self.text.rfind("\n", 0, pos) + 1)

    def unexpected(self, pos: int, what: str, start: int | None = None,
                   name: str | None = None) -> LibertyError:
        """Error for something that is not ``what`` at ``pos``."""
        text = self.text
        if pos >= len(text):
            where = start if start is not None else pos
            inside = f" in '{name}'" if name else ""
            return self.error(
                where, f"truncated file: end of input{inside} "
                f"(at line {self.line_of(pos)}) where {what} was expected")
        if text.startswith("/*", pos):
            return self.error(pos, "unterminated comment")
        if text[pos] == '"':
            return self.error(pos, "unterminated string")
        tok = _TOKEN.match(text, pos).group()
        return self.error(pos, f"stray token {tok!r}: expected {what}")

    def bad_numbers(self, attr_pos: int, name: str, args, arg_pos) -> None:
        for raw, pos in zip(args, arg_pos):
            if not NUMBER_LIST_RE.fullmatch(unquote(raw)):
                off, piece = _bad_number_offset(raw)
                raise self.error(pos + off,
                                 f"bad number {piece!r} in '{name}'")

    # -- main loop ------------------------------------------------------------
    def parse(self) -> Group:
        text = self.text
        n = len(text)
        fname = self.filename
        lead_match = _LEAD.match
        trivia_match = _TRIVIA.match
        name_match = NAME_RE.match
        value_match = VALUE_RE.match
        string_match = STRING_RE.match
        bare_match = BARE_RE.match
        blanks_match = _BLANKS.match
        line_end_match = _LINE_END.match
        count = text.count
        numeric_complex = NUMERIC_COMPLEX
        number_start = NUMBER_START
        number_full = NUMBER_RE.fullmatch
        digit_word_full = DIGIT_WORD_RE.fullmatch
        numlist_full = NUMBER_LIST_RE.fullmatch

        root: Group | None = None
        prologue: list[Comment] = []
        epilogue: list[Comment] = []
        stack: list[Group] = []   # open groups
        cols: list[int] = []      # column of each open group's keyword
        items: list | None = None  # items of the innermost open group

        pos = 0
        line = 1          # line number at line_pos
        line_pos = 0

        while True:
            end = lead_match(text, pos).end()
            lead = text[pos:end]
            pos = end
            if pos >= n:
                break
            c = text[pos]

            if c == "}":
                if not stack:
                    hint = f" ({self.hint})" if self.hint else ""
                    raise self.error(pos, "stray '}' with no open group"
                                     + hint)
                grp = stack.pop()
                grp.close_lead = lead
                col = cols.pop()
                if self.hint is None and self.column(pos) != col:
                    self.hint = (f"the '}}' at line {self.line_of(pos)} is "
                                 f"indented unlike '{grp.kind}' opened at "
                                 f"line {grp.line}")
                pos += 1
                items = stack[-1].items if stack else None
                continue

            line += count("\n", line_pos, pos)
            line_pos = pos

            if c == "/" and text.startswith("/*", pos):
                end = text.find("*/", pos + 2)
                if end < 0:
                    raise self.error(pos, "unterminated comment")
                end += 2
                com = Comment.__new__(Comment)
                com.text = text[pos:end]
                com.lead = lead
                com.line = line
                com.filename = fname
                pos = end
                if items is not None:
                    items.append(com)
                elif root is None:
                    prologue.append(com)
                else:
                    epilogue.append(com)
                continue

            m = name_match(text, pos)
            if m is None:
                raise self.unexpected(pos, "an attribute or group name or '}'")
            start = pos
            name = m.group()
            pos = trivia_match(text, m.end()).end()
            s0 = text[m.end():pos]
            c = text[pos:pos + 1]

            if c == ":":
                # ---- simple attribute --------------------------------------
                if items is None:
                    raise self.error(start, f"attribute '{name}' outside of "
                                     "any group")
                vstart = trivia_match(text, pos + 1).end()
                s1 = text[pos + 1:vstart]
                m = value_match(text, vstart)
                if m is None:
                    raise self.unexpected(vstart, f"a value for '{name}'",
                                          start, name)
                value = m.group()
                vend = m.end()
                if text.startswith('"', vend):
                    raise self.error(vend, "unterminated string")
                q = blanks_match(text, vend).end()
                if text.startswith(";", q):
                    fmt = (s0, s1, text[vend:q], ";")
                    pos = q + 1
                elif line_end_match(text, vend):
                    fmt = (s0, s1, "", "")
                    pos = vend
                else:
                    raise self.unexpected(q, f"';' after the value of "
                                          f"'{name}'", start, name)
                # Keep a word such as 1.0.0 as text; a value led by a sign
                # or a point must still be a number.
                if (value[0] in number_start and not number_full(value)
                        and not digit_word_full(value)):
                    raise self.error(vstart, f"bad number {value!r} in "
                                     f"'{name}'")
                attr = Attribute.__new__(Attribute)
                attr.name = name
                attr.is_complex = False
                attr._value = value
                attr._args = None
                attr.lead = lead
                attr._fmt = fmt
                attr.line = line
                attr.filename = fname
                items.append(attr)
                continue

            if c != "(":
                raise self.unexpected(pos, f"':' or '(' after '{name}'",
                                      start, name)

            # ---- arguments of a complex attribute or group -----------------
            args: list[str] = []
            arg_pos: list[int] = []
            seps: list[str] = []
            sep_start = pos + 1
            pos = trivia_match(text, sep_start).end()
            if text.startswith(")", pos):
                seps.append(text[sep_start:pos])
            else:
                while True:
                    if text.startswith('"', pos):
                        m = string_match(text, pos)
                        if m is None:
                            raise self.error(pos, "unterminated string")
                    else:
                        m = bare_match(text, pos)
                        if m is None:
                            raise self.unexpected(
                                pos, f"an argument of '{name}'", start, name)
                    seps.append(text[sep_start:pos])
                    args.append(m.group())
                    arg_pos.append(pos)
                    sep_start = m.end()
                    pos = trivia_match(text, sep_start).end()
                    c = text[pos:pos + 1]
                    if c == ",":
                        pos = trivia_match(text, pos + 1).end()
                        continue
                    if c == ")":
                        seps.append(text[sep_start:pos])
                        break
                    raise self.unexpected(pos, f"',' or ')' in '{name}'",
                                          start, name)
            pos += 1  # past ")"
            q = trivia_match(text, pos).end()
            c = text[q:q + 1]

            if c == "{":
                # ---- group --------------------------------------------------
                if items is None and root is not None:
                    raise self.error(start, f"second top-level group "
                                     f"'{name}' (the file already has "
                                     f"'{root.kind}' at line {root.line})")
                grp = Group.__new__(Group)
                grp.kind = name
                grp._args = args
                grp.items = []
                grp.lead = lead
                grp._fmt = (s0, seps, text[pos:q])
                grp.close_lead = None
                grp.line = line
                grp.filename = fname
                grp.prologue = []
                grp.epilogue = []
                grp.tail = None
                if items is None:
                    root = grp
                else:
                    items.append(grp)
                stack.append(grp)
                cols.append(self.column(start))
                items = grp.items
                pos = q + 1
                continue

            # ---- complex attribute -----------------------------------------
            if c == ";":
                fmt = (s0, seps, text[pos:q], ";")
                pos = q + 1
            elif line_end_match(text, pos):
                fmt = (s0, seps, "", "")
            else:
                raise self.unexpected(q, f"';' or '{{' after '{name}(...)'",
                                      start, name)
            if items is None:
                raise self.error(start, f"attribute '{name}' outside of any "
                                 "group")
            if name in numeric_complex:
                for raw in args:
                    if not numlist_full(unquote(raw)):
                        self.bad_numbers(start, name, args, arg_pos)
            attr = Attribute.__new__(Attribute)
            attr.name = name
            attr.is_complex = True
            attr._value = None
            attr._args = args
            attr.lead = lead
            attr._fmt = fmt
            attr.line = line
            attr.filename = fname
            items.append(attr)

        # ---- end of input ----------------------------------------------------
        if stack:
            grp = stack[-1]
            label = f"{grp.kind} ({', '.join(grp._args)})"
            more = ""
            if len(stack) > 1:
                more = f"; {len(stack) - 1} enclosing group(s) also open"
            hint = f"; hint: {self.hint}" if self.hint else ""
            raise LibertyError(
                f"unterminated group '{label}': end of input at line "
                f"{self.line_of(n)} before its '}}'{more}{hint}",
                fname, grp.line)
        if root is None:
            raise self.error(n, "no group found (empty or truncated file)")
        root.prologue = prologue
        root.epilogue = epilogue
        root.tail = lead
        return root
