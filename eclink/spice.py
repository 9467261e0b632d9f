# ngspice runner

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from .errors import SpiceError

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# Lines that void a run even though ngspice exits 0 in batch mode
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error",
        r"\berror:",
        r"failed!?\s*$",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"singular matrix",
        r"is not a valid",
        r"could not find",
        r"unknown subckt",
        r"no such vector",
        r"gmin stepping failed",
        r"source stepping failed",
        r"iteration limit reached",
        r"fatal",
    )
]

DECK_DIR = Path(__file__).parent / "char" / "decks"


def ngspice_path():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def fill_template(template_path, values):
    """Fill a deck template; a placeholder left without a value is an error."""
    text = Path(template_path).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"{template_path}: no value for placeholder {missing}") from None


def failure_lines(text):
    found = []
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            found.append(line.strip())
    return found


def parse_measures(text):
    measures = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def run_deck(deck_text, run_dir, expected=(), name="deck"):
    """Run one deck in its own folder with one thread and return its measures.

    Every name in expected must be measured, and any error line fails the run.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice_path(), "-b", deck.name],
        cwd=run_dir,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(result.stdout)

    problems = failure_lines(result.stdout)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with status {result.returncode}")
    measures = parse_measures(result.stdout)
    missing = [key for key in expected if key.lower() not in measures]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        problems.append(f"{len(missing)} measures missing: {shown}")
    if problems:
        raise SpiceError(f"ngspice run {run_dir} failed: " + "; ".join(problems[:4]))
    return measures
