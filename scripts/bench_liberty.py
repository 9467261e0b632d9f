#!/usr/bin/env python3
# Liberty reader benchmark

import time

from liberty.parser import parse_liberty

from eclink.kit import Kit
from eclink.liberty import parse_text, write_text

CORNER = "tt_025C_1v80"


def timed(action):
    started = time.perf_counter()
    result = action()
    return result, time.perf_counter() - started


def main():
    path = Kit().liberty(CORNER)
    text = path.read_text()
    print(f"bench: {path.name}, {len(text) / 1e6:.1f} MB, {text.count(chr(10))} lines")

    print("bench: eclink parse")
    tree, parse_seconds = timed(lambda: parse_text(text, str(path)))
    print("bench: eclink write")
    written, write_seconds = timed(lambda: write_text(tree))
    if written != text:
        raise SystemExit("bench: eclink's written text differs from the source")
    print("bench: liberty-parser parse")
    other, other_seconds = timed(lambda: parse_liberty(text))

    cells = len(tree.groups("cell"))
    other_cells = len(other.get_groups("cell"))
    if cells != other_cells:
        raise SystemExit(f"bench: eclink reads {cells} cells, liberty-parser {other_cells}")

    rows = [
        ("cells", cells),
        ("eclink parse (s)", f"{parse_seconds:.2f}"),
        ("eclink write (s)", f"{write_seconds:.2f}"),
        ("liberty-parser parse (s)", f"{other_seconds:.2f}"),
        ("liberty-parser over eclink parse", f"{other_seconds / parse_seconds:.2f}"),
    ]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"{name:<{width}}  {value}")


if __name__ == "__main__":
    main()
