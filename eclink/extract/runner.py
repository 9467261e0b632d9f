# Cell extraction with Magic

import os
import secrets
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from importlib import resources
from pathlib import Path
from string import Template

from tqdm import tqdm

from .. import children
from ..cores import job_count
from ..errors import EclinkError
from ..outputs import check_folder

HEADER = "* Extracted by eclink extract from the kit layout with Magic, C only"
LOG_TAIL = 15


class ExtractError(EclinkError):
    pass


def script_template():
    return Template(resources.files(__package__).joinpath("extract.tcl").read_text())


def log_tail(path, count=LOG_TAIL):
    if not path.exists():
        return "(no magic.log)"
    lines = path.read_text(errors="replace").splitlines()
    return "\n".join("    " + line for line in lines[-count:])


# Find the subcircuit header and its continuation lines
def subckt_header(lines, name):
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    names = [lines[index].split()[1] if len(lines[index].split()) > 1 else "" for index in starts]
    if names != [name]:
        found = ", ".join(names) if names else "none"
        raise ExtractError(f"cell {name}: netlist must hold exactly one .subckt {name} (found: {found})")

    start = starts[0]
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1

    # Check for one .ends after the header, bare or naming the cell
    closes = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not closes:
        raise ExtractError(f"cell {name}: netlist has no .ends to close .subckt {name}")
    if len(closes) > 1:
        shown = ", ".join(str(index + 1) for index in closes)
        raise ExtractError(f"cell {name}: netlist must hold exactly one .ends (found on lines {shown})")
    if closes[0] < start:
        raise ExtractError(f"cell {name}: .ends on line {closes[0] + 1} comes before .subckt {name}")
    closing = lines[closes[0]].split()[1:]
    if closing not in ([], [name]):
        raise ExtractError(f"cell {name}: .ends on line {closes[0] + 1} names {' '.join(closing)}, not {name}")

    words = lines[start].split()[2:]
    for line in lines[start + 1:end]:
        words += line[1:].split()
    return start, end, words


def check_ports(text, name, ports):
    """Return the netlist text with its .subckt ports in the kit order.

    Raises ExtractError when the netlist holds other than one .subckt of the
    cell or when its port set differs from the kit.
    """
    lines = text.splitlines()
    start, end, words = subckt_header(lines, name)
    found = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if found == list(ports):
        return text, None

    if sorted(found) != sorted(ports):
        missing = [port for port in ports if port not in found]
        extra = [port for port in found if port not in ports]
        raise ExtractError(
            f"cell {name}: extracted ports differ from the kit\n"
            f"    extracted: {' '.join(found)}\n"
            f"    kit:       {' '.join(ports)}\n"
            f"    missing: {' '.join(missing) or '-'}, extra: {' '.join(extra) or '-'}"
        )

    # Rewrite the header in the kit order
    # Ports are connected by name, so reordering the header changes nothing inside.
    header = " ".join([".subckt", name, *ports, *parameters])
    lines[start:end] = [header]
    note = f"* Ports reordered to the kit order, Magic wrote: {' '.join(found)}"
    return "\n".join(lines) + "\n", note


def write_atomic(path, text):
    """Write through a temporary file beside the path, so that a reader never sees half a netlist.

    The temporary file is opened with mode 0666 less the umask, as open() would make the file itself, because
    tempfile makes it 0600 and os.replace keeps that mode.
    """
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.parent / f".{path.name}.{secrets.token_hex(8)}"
    descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(descriptor, "w") as handle:
            handle.write(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def run_magic(kit, name, run_dir):
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    netlist = run_dir / f"{name}.spice"
    log = run_dir / "magic.log"

    # Fill the script template
    if kit.gds is not None:
        layout, kind = kit.gds.resolve(), "gds"
    else:
        layout, kind = (kit.mag_dir / f"{name}.mag").resolve(), "mag"
    script = script_template().substitute(
        tech=kit.name,
        layout=layout,
        layout_kind=kind,
        cell=name,
        run_dir=run_dir,
        out=netlist,
    )
    script_path = run_dir / "extract.tcl"
    script_path.write_text(script)

    # Run Magic in batch mode
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script_path)]
    with open(log, "w") as output:
        child = children.start(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
        try:
            status = child.wait()
        finally:
            children.finish(child)
    children.check()

    # Check the run
    if status != 0:
        raise ExtractError(
            f"cell {name}: Magic exited with status {status} in {run_dir}, "
            f"last lines of magic.log:\n{log_tail(log)}"
        )
    if not netlist.exists() or netlist.stat().st_size == 0:
        raise ExtractError(
            f"cell {name}: Magic wrote no netlist {netlist.name} in {run_dir}, "
            f"last lines of magic.log:\n{log_tail(log)}"
        )
    return netlist


def extract_cell(kit, name, out_dir, run_root):
    netlist = run_magic(kit, name, run_root / name)
    text, note = check_ports(netlist.read_text(), name, kit.ports(name))
    header = [HEADER, note] if note else [HEADER]
    path = out_dir / f"{name}.spice"
    write_atomic(path, "\n".join(header) + "\n" + text)
    return path


def extract_cells(kit, cells, out_dir="build/extracted", jobs=None, run_root="build/run/extract"):
    """Extract cells from the kit layout and return the written netlist paths."""
    jobs = job_count(jobs)
    check_folder(out_dir, "output folder")
    check_folder(run_root, "run folder")
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH, so no cell can be extracted")

    # Resolve names before any run
    names = []
    for cell in cells:
        name = kit.full_name(cell)
        kit.layout(name)
        if name not in names:
            names.append(name)

    out_dir = Path(out_dir).resolve()
    run_root = Path(run_root).resolve()
    written = {}
    failures = {}

    # Run the cells in parallel
    cells = f"{len(names)} cell" + ("s" if len(names) > 1 else "")
    runs = f"{min(jobs, len(names))} Magic run" + ("s" if min(jobs, len(names)) > 1 else "")
    print(f"extract: {cells}, {runs} at once", file=sys.stderr, flush=True)

    # Keep the bar to a terminal, because its carriage returns garble a log
    bar = tqdm(total=len(names), desc="extract", unit="cell") if sys.stderr.isatty() else None
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(extract_cell, kit, name, out_dir, run_root): name for name in names}
            for count, future in enumerate(as_completed(futures), start=1):
                name = futures[future]
                try:
                    written[name] = future.result()
                except EclinkError as error:
                    failures[name] = str(error)
                if bar is not None:
                    bar.update()
                else:
                    state = "failed" if name in failures else "written"
                    print(f"extract: {count} of {len(names)} cells done, {name} {state}", file=sys.stderr, flush=True)
    finally:
        if bar is not None:
            bar.close()

    # Report every failed cell
    if failures:
        messages = [failures[name] for name in names if name in failures]
        raise ExtractError(f"{len(failures)} of {len(names)} cells failed\n" + "\n".join(messages))
    return [written[name] for name in names]
