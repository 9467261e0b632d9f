# ngspice runner

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from . import children
from .errors import SpiceError
from .units import spice_number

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

# Line writer and interval of the report on long runs; no writer, no report
_waiting = (None, 30.0)


def set_waiting_report(writer, every=30.0):
    """Have run_once call writer with a line every `every` seconds that a run lasts; None turns it off."""
    global _waiting
    if writer is not None and not callable(writer):
        raise TypeError(f"the waiting report needs a callable writer, not {writer!r}")
    if isinstance(every, bool) or not isinstance(every, (int, float)) or not every > 0:
        raise ValueError(f"the waiting report interval must be a positive number of seconds, not {every!r}")
    _waiting = (writer, float(every))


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


# A transient that ngspice stops at its own end time
STOPPED_AT = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
TRAN_LINE = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
END_LINES = 4

# A transient with its largest time step, and the share of it that a second run takes
TRAN_STEPS = re.compile(r"^(\s*)(tran)\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
RETRY_STEP_SHARE = 0.8


def end_times(deck_text):
    """The end time of every transient of a deck, in seconds."""
    return [spice_number(match.group(1), "s") for match in TRAN_LINE.finditer(deck_text)]


def failure_lines(text, ends=()):
    """Lines that void a run.

    With the PSP models of sg13g2, ngspice 45 (and 44.2) can report a time step too
    small at the very end time of a transient, after it has stored the point at
    that time, and then ends that transient. Such a stop loses no point, so it is
    let pass when its time is one of the deck's end times; a stop at any other time
    fails the run.
    """
    found = []
    excused = -1
    lines = text.splitlines()
    for number, line in enumerate(lines):
        stopped = STOPPED_AT.search(line)
        if stopped:
            time = float(stopped.group(1))
            if any(abs(time - end) <= 1e-9 * end for end in ends):
                excused = number
                continue
        if ABORTED.search(line) and 0 <= excused and number - excused <= END_LINES:
            excused = -1
            continue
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


def smaller_steps(deck_text, share=RETRY_STEP_SHARE):
    """The deck with the largest time step of every transient cut to a share of itself."""
    def cut(match):
        step = spice_number(match.group(5), "s") * share
        return f"{match.group(1)}{match.group(2)} {match.group(3)} {match.group(4)} 0 {step:.6g}"
    return TRAN_STEPS.sub(cut, deck_text)


def wait_for(child, run_dir):
    """The output of a child, with a line to the waiting report at every interval that it runs."""
    writer, every = _waiting
    if writer is None:
        return child.communicate()[0]
    count = 0
    while True:
        try:
            return child.communicate(timeout=every)[0]
        except subprocess.TimeoutExpired:
            count += 1
            writer(f"ngspice: {run_dir} still running after {count * every:g} s")


def run_once(deck_text, run_dir, expected, name):
    """One ngspice run in its folder: its measures and the problems that void it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    child = children.start(
        [ngspice_path(), "-b", deck.name],
        cwd=run_dir,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    try:
        output = wait_for(child, run_dir)
    finally:
        children.finish(child)
    log.write_text(output)
    children.check()

    problems = failure_lines(output, end_times(deck_text))
    if child.returncode != 0:
        problems.insert(0, f"ngspice exited with status {child.returncode}")
    measures = parse_measures(output)
    missing = [key for key in expected if key.lower() not in measures]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        problems.append(f"{len(missing)} measures missing: {shown}")
    return measures, problems


def run_deck(deck_text, run_dir, expected=(), name="deck"):
    """Run one deck in its own folder with one thread and return its measures.

    Every name in expected must be measured, and any error line fails the run.
    A run that ngspice stops with a time step too small inside a transient runs
    once more in the folder retry/ with a smaller largest step, because with the
    PSP models of sg13g2 such a stop comes at a breakpoint that the steps of a long
    flat stretch miss by a rounding error, and another step length lands on it.
    """
    measures, problems = run_once(deck_text, run_dir, expected, name)
    if problems and any(STOPPED_AT.search(problem) for problem in problems):
        retry = smaller_steps(deck_text)
        if retry != deck_text:
            measures, again = run_once(retry, Path(run_dir) / "retry", expected, name)
            if not again:
                return measures
            problems = [f"first run: {problems[0]}", f"retry with a smaller step: {'; '.join(again[:3])}"]
    if problems:
        raise SpiceError(f"ngspice run {run_dir} failed: " + "; ".join(problems[:4]))
    return measures
