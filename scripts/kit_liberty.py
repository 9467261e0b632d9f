#!/usr/bin/env python3
# Kit Liberty sweep

import argparse
import sys
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, as_completed
from datetime import datetime
from pathlib import Path

from eclink.cores import available_cores, jobs_argument
from eclink.kit import pdk_root
from eclink.liberty.sweep import (TIMEOUT_SECONDS, Verdict, agree, family_of, find_liberty_files,
                                  read_back, read_with_opensta)

COLUMNS = ("family", "files", "MB", "eclink exact", "eclink refused", "OpenSTA read",
           "OpenSTA refused", "OpenSTA warnings", "agree")


def judge(path, timeout):
    """Both verdicts on one file."""
    return read_back(path, timeout), read_with_opensta(path, timeout)


def table(rows):
    """An RST simple table of ``rows`` under COLUMNS."""
    cells = [[str(value) for value in row] for row in rows]
    widths = [max(len(name), *(len(row[k]) for row in cells)) for k, name in enumerate(COLUMNS)]
    rule = "  ".join("=" * width for width in widths)

    def line(values):
        first = values[0].ljust(widths[0])
        rest = [value.rjust(width) for value, width in zip(values[1:], widths[1:])]
        return "  ".join([first, *rest]).rstrip()

    body = [line(row) for row in cells]
    return "\n".join([rule, line(list(COLUMNS)), rule, *body[:-1], rule, body[-1], rule])


def main():
    parser = argparse.ArgumentParser(description="Read and write back every Liberty file of the "
                                     "installed kits with eclink, beside OpenSTA's read_liberty.")
    parser.add_argument("--root", type=Path, default=pdk_root(),
                        help="kit root (default: $PDK_ROOT, else /opt/pdk)")
    parser.add_argument("-j", "--jobs", type=jobs_argument, default=available_cores(),
                        help="files judged at once (default: the CPUs this process may use)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS,
                        help="seconds each reader may take on one file (default: %(default)s)")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.timeout <= 0:
        parser.error("--timeout must be above 0")
    started = time.perf_counter()

    # Find the files
    root = args.root
    walk = find_liberty_files(root)
    for note in walk.notes:
        print(f"kit-liberty: note: {note}")
    for error in walk.errors:
        print(f"kit-liberty: error: {error}")
    if not walk.files:
        print(f"kit-liberty: error: no Liberty file under {root}")
        return 1
    sizes = {path: path.stat().st_size for path in walk.files}
    total = len(walk.files)
    print(f"kit-liberty: {total} Liberty files, {sum(sizes.values()) / 1e6:.0f} MB under {root}; "
          f"{args.jobs} jobs; started {datetime.now():%Y-%m-%d %H:%M}")

    # Judge the largest files first so that they do not trail at the end
    verdicts = {}
    order = sorted(walk.files, key=lambda path: -sizes[path])
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(judge, path, args.timeout): path for path in order}
        for done, future in enumerate(as_completed(futures), 1):
            path = futures[future]
            try:
                eclink, opensta = future.result()
            except Exception as error:
                message = f"{path}: worker failed: {type(error).__name__}: {error}"
                eclink = opensta = Verdict("failed", message)
            verdicts[path] = (eclink, opensta)
            warned = f", OpenSTA warnings: {opensta.warnings}" if opensta.warnings else ""
            print(f"kit-liberty: [{done:>{len(str(total))}}/{total}] eclink {eclink.state:<8} "
                  f"OpenSTA {opensta.state:<8} {path.relative_to(root)} ({sizes[path] / 1e6:.1f} MB, "
                  f"{eclink.seconds:.1f} s + {opensta.seconds:.1f} s{warned})", flush=True)

    # Count by family
    counts = defaultdict(lambda: defaultdict(int))
    for path, (eclink, opensta) in verdicts.items():
        family = counts[family_of(path, root)]
        family["files"] += 1
        family["bytes"] += sizes[path]
        family[f"eclink {eclink.state}"] += 1
        family[f"OpenSTA {opensta.state}"] += 1
        family["OpenSTA warnings"] += opensta.warnings
        family["agree"] += agree(eclink, opensta)
    rows = []
    totals = defaultdict(int)
    for name in sorted(counts):
        family = counts[name]
        for key, value in family.items():
            totals[key] += value
        rows.append((name, family["files"], f"{family['bytes'] / 1e6:.1f}", *(family[column] for column in COLUMNS[3:])))
    rows.append(("total", totals["files"], f"{totals['bytes'] / 1e6:.1f}", *(totals[column] for column in COLUMNS[3:])))

    # Sort the files into disagreements and shared refusals
    disagreements = []
    refused = []
    for path in sorted(verdicts):
        eclink, opensta = verdicts[path]
        entry = (path.relative_to(root), eclink, opensta)
        if not agree(eclink, opensta):
            disagreements.append(entry)
        elif eclink.state == "refused":
            refused.append(entry)
    seconds = time.perf_counter() - started

    # Report
    print()
    print(table(rows))
    print()
    print(f"kit-liberty: {len(refused)} files refused by both readers")
    for relative, eclink, opensta in refused:
        print(f"  {relative}\n    eclink: {eclink.message}\n    OpenSTA: {opensta.message}")
    print(f"kit-liberty: {len(disagreements)} files on which eclink and OpenSTA disagree")
    for relative, eclink, opensta in disagreements:
        print(f"  {relative}\n    eclink {eclink.state}: {eclink.message or '-'}\n"
              f"    OpenSTA {opensta.state}: {opensta.message or '-'}")
    failed = bool(walk.errors or disagreements)
    print(f"kit-liberty: {total} files in {seconds:.0f} s ({seconds / 60:.1f} min) with {args.jobs} jobs; "
          f"{'FAIL' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
