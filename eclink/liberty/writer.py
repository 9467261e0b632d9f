# Liberty writer

from __future__ import annotations

import os
import tempfile

from .model import INDENT, _TIGHT_COMPLEX, Attribute, Comment, Group

__all__ = ["write_text", "write_file"]


def write_text(group: Group) -> str:
    """Liberty source text of ``group`` written as the root (with the
    comments read before and after it when it is a parsed root)."""
    out: list[str] = []
    for com in group.prologue:
        out.append(com.lead if com.lead is not None else "")
        out.append(com.text)
        if com.lead is None:
            out.append("\n")
    # A parsed root keeps the whitespace before its keyword; a group taken
    # from inside a tree (tail None) starts the text without it.
    lead = group.lead if group.tail is not None else None
    out.append(lead if lead is not None else "")
    _write_group_body(group, 0, out)
    for com in group.epilogue:
        out.append(com.lead if com.lead is not None else "\n")
        out.append(com.text)
    out.append(group.tail if group.tail is not None else "\n")
    return "".join(out)


def write_file(group: Group, path) -> None:
    """Write ``group`` to ``path`` atomically: the text goes to a temporary
    file in the same folder which is then renamed over ``path``, so a failed
    write leaves ``path`` as it was and no partial file behind."""
    text = write_text(group)
    path = os.fspath(path)
    folder = os.path.dirname(os.path.abspath(path))
    base = os.path.basename(path)
    fd, tmp = tempfile.mkstemp(prefix=f".{base}.", suffix=".tmp", dir=folder)
    try:
        with os.fdopen(fd, "w", encoding="utf-8", errors="surrogateescape",
                       newline="") as fh:
            fh.write(text)
            fh.flush()
            os.fsync(fh.fileno())
        try:
            mode = os.stat(path).st_mode & 0o7777
        except FileNotFoundError:
            umask = os.umask(0)
            os.umask(umask)
            mode = 0o666 & ~umask
        os.chmod(tmp, mode)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise


def _args_text(args: list[str], seps) -> str:
    if seps is not None and len(seps) == len(args) + 1:
        parts = [seps[0]]
        for arg, sep in zip(args, seps[1:]):
            parts.append(arg)
            parts.append(sep)
        return "".join(parts)
    return ", ".join(args)


def _write_group_body(grp: Group, depth: int, out: list[str]) -> None:
    """Write ``grp`` from its keyword to its closing brace (no lead)."""
    fmt = grp._fmt
    if fmt is None:
        out.append(f"{grp.kind} ({', '.join(grp._args)}) {{")
    else:
        s0, seps, brace = fmt
        out.append(f"{grp.kind}{s0}({_args_text(grp._args, seps)}){brace}{{")
    inner = depth + 1
    canon_lead = "\n" + INDENT * inner
    append = out.append
    for item in grp.items:
        lead = item.lead
        append(canon_lead if lead is None else lead)
        t = type(item)
        if t is Attribute:
            _write_attribute(item, inner, out)
        elif t is Group:
            _write_group_body(item, inner, out)
        elif t is Comment:
            append(item.text)
        else:
            raise TypeError(f"cannot write {item!r} in a Liberty group")
    close = grp.close_lead
    append(("\n" + INDENT * depth) if close is None else close)
    append("}")


def _write_attribute(attr: Attribute, depth: int, out: list[str]) -> None:
    fmt = attr._fmt
    if not attr.is_complex:
        if fmt is None:
            out.append(f"{attr.name} : {attr._value} ;")
        else:
            s0, s1, s2, semi = fmt
            out.append(f"{attr.name}{s0}:{s1}{attr._value}{s2}{semi}")
        return
    args = attr._args
    if fmt is not None:
        s0, seps, s_after, semi = fmt
        out.append(f"{attr.name}{s0}({_args_text(args, seps)}){s_after}{semi}")
        return
    space = "" if attr.name in _TIGHT_COMPLEX else " "
    if attr.name == "values" and len(args) > 1:
        joined = (", \\\n" + INDENT * (depth + 1)).join(args)
    else:
        joined = ", ".join(args)
    out.append(f"{attr.name}{space}({joined}) ;")
