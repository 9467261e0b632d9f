# Liberty files of the installed kits

from __future__ import annotations

import gzip
import os
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .errors import LibertyError
from .reader import parse_text
from .writer import write_text

READ_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "read.tcl"
SUFFIXES = (".lib", ".lib.gz")
# Folders that hold one folder per library inside a kit
CONTAINERS = ("libs.ref", "libs.tech", "libraries")
TIMEOUT_SECONDS = 600


@dataclass
class Verdict:
    state: str
    message: str = ""
    warnings: int = 0
    seconds: float = 0.0


@dataclass
class Walk:
    files: list[Path]
    notes: list[str]
    errors: list[str]


def is_liberty_name(name: str) -> bool:
    return name.endswith(SUFFIXES)


def find_liberty_files(root) -> Walk:
    """Every Liberty file name under ``root``, following links to folders."""
    root = Path(root)
    walk = Walk([], [], [])
    if not root.is_dir():
        walk.errors.append(f"{root} is not a folder")
        return walk
    walked: dict[str, str] = {}

    def failed(error: OSError) -> None:
        walk.errors.append(f"cannot list {error.filename}: {error.strerror}")

    for folder, dirs, names in os.walk(root, followlinks=True, onerror=failed):
        real = os.path.realpath(folder)
        relative = os.path.relpath(folder, root)

        # Walk a folder reached twice through a link only once
        if real in walked:
            walk.notes.append(f"{relative} is {walked[real]} again, walked once")
            dirs[:] = []
            continue
        walked[real] = relative

        # Put real folders first so that a link is the path noted
        dirs.sort(key=lambda name: (os.path.islink(os.path.join(folder, name)), name))
        for name in sorted(names):
            if is_liberty_name(name):
                walk.files.append(Path(folder) / name)
    return walk


def family_of(path, root) -> str:
    """Kit and library folder of a Liberty file, such as sky130A/sky130_fd_io."""
    parts = Path(path).relative_to(root).parts
    if len(parts) < 2:
        return "(root)"
    kit = parts[0]
    if len(parts) >= 4 and parts[1] in CONTAINERS:
        return f"{kit}/{parts[2]}"
    if len(parts) >= 3:
        return f"{kit}/{parts[1]}"
    return kit


def read_bytes(path) -> bytes:
    path = Path(path)
    if path.name.endswith(".gz"):
        with gzip.open(path, "rb") as stream:
            return stream.read()
    return path.read_bytes()


def first_difference(first: bytes, second: bytes) -> int:
    """Line (1-based) of the first byte where two texts differ."""
    # Bisect on the common prefix so that large files compare at memcmp speed
    low, high = 0, min(len(first), len(second))
    while low < high:
        middle = (low + high + 1) // 2
        if first[:middle] == second[:middle]:
            low = middle
        else:
            high = middle - 1
    return first.count(b"\n", 0, low) + 1


class _TimeOut(Exception):
    pass


def _alarm(signum, frame):
    raise _TimeOut()


def read_back(path, timeout=TIMEOUT_SECONDS) -> Verdict:
    """Read ``path`` with eclink, write it back and compare the bytes."""
    started = time.perf_counter()

    # Arm the time-out only where a signal can be taken, the main thread
    timed = threading.current_thread() is threading.main_thread()
    if timed:
        previous = signal.signal(signal.SIGALRM, _alarm)
        signal.setitimer(signal.ITIMER_REAL, timeout)
    try:
        raw = read_bytes(path)
        tree = parse_text(raw.decode("utf-8", "surrogateescape"), str(path))
        written = write_text(tree).encode("utf-8", "surrogateescape")
        if written == raw:
            verdict = Verdict("exact")
        else:
            line = first_difference(raw, written)
            verdict = Verdict("differs", f"{path}:{line}: written text differs from the file")
    except LibertyError as error:
        verdict = Verdict("refused", str(error))
    except _TimeOut:
        verdict = Verdict("failed", f"{path}: no verdict within {timeout} s")
    except Exception as error:
        verdict = Verdict("failed", f"{path}: {type(error).__name__}: {error}")
    finally:
        if timed:
            signal.setitimer(signal.ITIMER_REAL, 0)
            signal.signal(signal.SIGALRM, previous)
    verdict.seconds = time.perf_counter() - started
    return verdict


def read_with_opensta(path, timeout=TIMEOUT_SECONDS, script=READ_SCRIPT) -> Verdict:
    """OpenSTA's read_liberty on ``path``: read, refused, or failed to judge."""
    started = time.perf_counter()
    sta = shutil.which("sta")
    if sta is None:
        return Verdict("failed", "OpenSTA (sta) is not on PATH")
    if not Path(script).is_file():
        return Verdict("failed", f"OpenSTA script {script} does not exist")
    try:
        result = subprocess.run(
            [sta, "-no_init", "-no_splash", "-exit", str(script)],
            env=dict(os.environ, ECLINK_LIBERTY=str(path)), stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout,
            encoding="utf-8", errors="replace",
        )
    except subprocess.TimeoutExpired:
        return Verdict("failed", f"{path}: OpenSTA gave no verdict within {timeout} s",
                       seconds=time.perf_counter() - started)
    seconds = time.perf_counter() - started
    lines = result.stdout.splitlines()
    warnings = sum(1 for line in lines if line.startswith("Warning"))
    errors = [line.strip() for line in lines if line.startswith("Error")]
    read = any(line.startswith("eclink read ") for line in lines)

    # Require the cell count line for a read and OpenSTA's error for a refusal
    if result.returncode == 0 and read and not errors:
        return Verdict("read", "", warnings, seconds)
    if result.returncode > 0 and errors:
        return Verdict("refused", errors[0], warnings, seconds)
    tail = " | ".join(line.strip() for line in lines[-3:])
    return Verdict("failed", f"{path}: OpenSTA status {result.returncode}: {tail}", warnings, seconds)


def agree(eclink: Verdict, opensta: Verdict) -> bool:
    return ((eclink.state == "exact" and opensta.state == "read")
            or (eclink.state == "refused" and opensta.state == "refused"))
