# Progress lines of a characterisation run

import io
import os
import re
import subprocess
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

import eclink.char.flow as flow
from eclink.char.flow import LATER_PHASES, Progress
from eclink.errors import EclinkError

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "char_progress"

# Quiet spell long enough that no test sees a timed line
QUIET = 10 ** 6

# Headline, one line a later phase, a line at each tenth and the last line
MOST_LINES = 1 + len(LATER_PHASES) + 10 + 1

# Run of eclink in a child process, with the timed lines turned off
CHILD = (
    "import sys\n"
    "import eclink.char.flow as flow\n"
    "from eclink.cli import main\n"
    f"flow.PROGRESS_SECONDS = {QUIET}\n"
    "main(sys.argv[1:], prog_name='eclink')\n"
)


class Terminal(io.StringIO):
    def isatty(self):
        return True


def planned(stream, grid=20, later=(2, 3, 2)):
    progress = Progress("char", 2, stream=stream, interval=QUIET)
    for phase, jobs in zip(LATER_PHASES, later):
        progress.add(phase, jobs, 30 if phase == "receiver" else 0, 5.0 * jobs)
    progress.add("grid and check points", grid, 400, 100.0)
    return progress


def run_phases(progress, later=(2, 3, 2)):
    progress.start(1)
    for _ in range(progress.phases["grid and check points"][0]):
        progress.update(20, 5.0)
    for phase, jobs in zip(LATER_PHASES, later):
        progress.settle(phase, jobs, 30 if phase == "receiver" else 0, 5.0 * jobs)
        for _ in range(jobs):
            progress.update(10 if phase == "receiver" else 0, 5.0)
    progress.close()


# Lines of the class

def test_plain_lines_in_order():
    stream = io.StringIO()
    progress = planned(stream)
    run_phases(progress)
    lines = stream.getvalue().splitlines()
    print("\n".join(f"progress: {line}" for line in lines))
    assert lines[0] == ("char: 1 cell on 2 cores, 27 jobs and 430 points: 2 jobs of pin capacitance, 20 jobs of grid "
                        "and check points (400 points), 3 jobs of receiver (30 points), 2 jobs of leakage")
    assert len(lines) <= MOST_LINES
    places = [next(number for number, line in enumerate(lines) if line.startswith(f"char: {phase}, "))
              for phase in LATER_PHASES]
    assert places == sorted(places) and places[0] > 1
    assert re.fullmatch(r"char: 27 of 27 jobs done after [0-9.]+ min", lines[-1])
    assert "\r" not in stream.getvalue()

    # Give the time left over every phase once a job is done
    counts = [int(re.match(r"char: (\d+) of 27 jobs done", line).group(1)) for line in lines if " of 27 jobs" in line]
    assert counts == sorted(counts) and counts[-1] == 27
    assert all("min left" in line for line in lines if re.match(r"char: \d+ of 27 jobs", line) and line != lines[-1])
    assert progress.done == 27 and progress.points_done == 430


def test_failed_cells_leave_their_jobs_out():
    stream = io.StringIO()
    progress = planned(stream)
    run_phases(progress, later=(1, 1, 1))
    lines = stream.getvalue().splitlines()
    print("\n".join(f"progress: {line}" for line in lines))
    assert "char: pin capacitance, 1 job, 1 left out with failed or missed cells, 26 jobs in all" in lines
    assert "char: receiver, 1 job, 2 left out with failed or missed cells, 24 jobs in all" in lines
    assert lines[-1].startswith("char: 23 of 23 jobs done")
    assert len(lines) <= MOST_LINES


def test_refinement_pass_adds_its_jobs():
    stream = io.StringIO()
    progress = planned(stream)
    progress.start(1)
    progress.add("refine pass 2", 4, 80, 20.0)
    lines = stream.getvalue().splitlines()
    print("\n".join(f"progress: {line}" for line in lines))
    assert lines[-1] == "char: refine pass 2, 4 jobs, 80 points, 31 jobs in all"
    progress.close()


def test_bar_on_a_terminal_only():
    stream = Terminal()
    progress = planned(stream)
    run_phases(progress)
    text = stream.getvalue()
    print(f"progress: {len(text)} characters on the terminal, {text.count(chr(13))} carriage returns")
    assert text.startswith("char: 1 cell on 2 cores, 27 jobs")
    assert "\r" in text and "27/27" in text
    assert not re.search(r"char: \d+ of 27 jobs done", text)


def test_quiet_spell_gives_a_line():
    said = threading.Event()

    class Stream(io.StringIO):
        def write(self, text):
            if " of 27 jobs done" in text:
                said.set()
            return super().write(text)

    stream = Stream()
    progress = planned(stream)
    progress.interval = 0.05
    progress.start(1)
    try:
        assert said.wait(timeout=60), "no line after a quiet spell"
    finally:
        progress.close()
    print(f"progress: {stream.getvalue().splitlines()[1]}")
    assert "time left known after the first job" in stream.getvalue().splitlines()[1]


# Passes of the runner, with the ngspice job replaced

def test_runner_passes_count_into_one_run(tmp_path, monkeypatch):
    print("progress: two refinement passes of one arc, each delay job answered at once")

    def answered(job, *arguments):
        return {point: {"cell_rise": 0.1} for point in job.points}

    monkeypatch.setattr(flow, "run_delay_job", answered)
    state = SimpleNamespace(values={}, positive=False)
    arc = SimpleNamespace(key="A:Y", related_pin="A", pin="Y", timing_type="combinational", states=[state])
    plan = SimpleNamespace(name="cell_1", netlist=tmp_path / "cell_1.spice", ports=["A", "Y"], arcs=[arc])
    runner = flow.Runner(SimpleNamespace(thresholds=None), None, None, 1.8, 1, tmp_path)
    stream = io.StringIO()
    runner.progress = Progress("char", 1, stream=stream, interval=QUIET)
    runner.progress.add("leakage", 1, 0, 1.0)

    # Plan the first pass, then a second one with two more points
    first = [(slew, load) for slew in (0.1, 0.2) for load in (0.01, 0.02)]
    assert runner.simulate([plan], {("cell_1", "A:Y"): first}, "refine1") == {}
    assert runner.simulate([plan], {("cell_1", "A:Y"): first + [(0.3, 0.01), (0.3, 0.02)]}, "refine2") == {}
    lines = stream.getvalue().splitlines()
    print("\n".join(f"progress: {line}" for line in lines))
    first_jobs = runner.progress.phases["refine pass 1"][0]
    assert lines[0] == (f"char: 1 cell on 1 core, {first_jobs + 1} jobs and 4 points: {first_jobs} "
                        f"job{'s' if first_jobs > 1 else ''} of refine pass 1 (4 points), 1 job of leakage")
    second = [line for line in lines if line.startswith("char: refine pass 2, ")]
    assert len(second) == 1 and second[0].endswith(", 2 points, " + f"{runner.progress.total} jobs in all")
    assert runner.progress.done == runner.progress.total - 1 and runner.progress.points_done == 6
    assert len(lines) <= MOST_LINES
    runner.progress.close()


# Limits of the job count

def test_settle_up_to_the_planned_jobs():
    progress = planned(io.StringIO())
    progress.start(1)
    progress.settle("leakage", 2, 0, 10.0)
    print("progress: leakage settled at its 2 planned jobs, then at 3")
    with pytest.raises(EclinkError, match="runs 3 jobs, planned 2"):
        progress.settle("leakage", 3, 0, 15.0)


def test_no_job_past_the_planned_count():
    progress = planned(io.StringIO(), grid=1, later=(0, 0, 0))
    progress.start(1)
    progress.update(400, 100.0)
    print("progress: the one planned job finished, then one more")
    with pytest.raises(EclinkError, match="more jobs finished than the 1 planned"):
        progress.update(0, 1.0)


@pytest.mark.parametrize("jobs, points, cost", [
    (-1, 0, 0.0), ("12", 0, 0.0), (3, -5, 1.0), (3, 5, -1.0), (3, 5, float("nan")),
])
def test_garbled_plan_fails(jobs, points, cost):
    print(f"progress: a phase of {jobs!r} jobs, {points!r} points, cost {cost!r}")
    progress = Progress("char", 2, stream=io.StringIO(), interval=QUIET)
    with pytest.raises(EclinkError, match="cannot plan"):
        progress.add("grid and check points", jobs, points, cost)


def test_unplanned_phase_fails():
    progress = planned(io.StringIO())
    progress.start(1)
    with pytest.raises(EclinkError, match="never planned"):
        progress.settle("power", 1, 0, 1.0)
    with pytest.raises(EclinkError, match="planned twice"):
        progress.add("leakage", 1, 0, 1.0)
    progress.close()


# Run of eclink with standard error to a pipe

def eclink(arguments, folder):
    print(f"progress: eclink {' '.join(map(str, arguments))}")
    child = subprocess.run([sys.executable, "-c", CHILD, *map(str, arguments)], cwd=folder, capture_output=True,
                           text=True, env=dict(os.environ, COLUMNS="120"))
    print(f"progress: status {child.returncode}")
    print("\n".join(f"progress: stderr {line}" for line in child.stderr.splitlines()))
    print("\n".join(f"progress: stdout {line}" for line in child.stdout.splitlines()))
    return child


def test_char_run_lines(tmp_path):
    child = eclink(["char", "--corner", "tt_025C_1v80", "--cells", "clkinv_4", "-o", tmp_path / "cells",
                    "--netlists", NETLISTS, "--grids", ROOT / "grids", "--run-dir", tmp_path / "run"], tmp_path)
    assert child.returncode == 0
    lines = [line for line in child.stderr.splitlines() if line.startswith("char:")]
    assert "\r" not in child.stderr
    assert 1 + len(LATER_PHASES) < len(lines) <= MOST_LINES

    # Name the whole run first, and repeat its job and point counts at the end
    first = re.fullmatch(r"char: 1 cell on (\d+) cores?, (\d+) jobs and (\d+) points: 1 job of pin capacitance, "
                         r"(\d+) jobs of grid and check points \((\d+) points\), 1 job of receiver \((\d+) points\), "
                         r"1 job of leakage", lines[0])
    assert first, lines[0]
    cores, jobs, points, grid_jobs, grid_points, receiver_points = map(int, first.groups())
    assert jobs == grid_jobs + 3 and points == grid_points + receiver_points
    assert re.fullmatch(rf"char: {jobs} of {jobs} jobs done after [0-9.]+ min", lines[-1])
    summary = child.stdout.splitlines()[-1]
    assert summary.startswith(f"char: 1 cells written, 0 failed, {jobs} jobs, {points} points, ")
    assert summary.endswith(f" on {cores} cores")

    # Begin each later phase in order, and give the time left before the end
    places = [lines.index(f"char: {phase}, 1 job") for phase in LATER_PHASES]
    assert places == sorted(places)
    assert any("min left" in line for line in lines[1:places[-1]])


def test_char_garbled_netlist_fails_before_any_line(tmp_path):
    child = eclink(["char", "--corner", "tt_025C_1v80", "--cells", "clkinv_4", "-o", tmp_path / "cells",
                    "--netlists", CASES / "garbled_netlists", "--run-dir", tmp_path / "run"], tmp_path)
    assert child.returncode == 1
    assert child.stderr.splitlines() == [child.stderr.splitlines()[0]]
    assert child.stderr.startswith("eclink: ") and "netlist must hold exactly one .subckt" in child.stderr
    assert not (tmp_path / "run").exists()
