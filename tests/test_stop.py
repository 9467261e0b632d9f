# Stopped runs

import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from eclink import children

ROOT = Path(__file__).resolve().parents[1]
ECLINK = ROOT / ".venv" / "bin" / "eclink"
NETLISTS = ROOT / "build" / "extracted"
CORNER = "tt_025C_1v80"

# Polls of /proc for the first ngspice child, and the pause between two
POLLS = 3000
POLL_PAUSE = 0.05


@pytest.fixture
def record():
    """The child record, cleared of any stop before and after the test."""
    children.reset()
    yield children
    for child in children.live():
        children.finish(child)
    children.reset()


def reader():
    """A child that waits on its standard input, so that only a kill ends it early."""
    return [sys.executable, "-c", "import sys; sys.stdin.read()"]


def test_child_started_and_stopped(record):
    print("stop: a child on the record is killed by a stop and taken off by finish")
    child = record.start(reader(), stdin=subprocess.PIPE)
    assert child in record.live() and child.returncode is None
    record.stop(signal.SIGTERM)
    assert child.wait() == -signal.SIGKILL
    record.finish(child)
    assert child not in record.live()
    assert record.stop_signal() == signal.SIGTERM


def test_child_after_a_stop_is_refused(record):
    print("stop: no child starts once a stop is requested")
    record.stop(signal.SIGINT)
    with pytest.raises(record.Stopped) as stopped:
        record.start(reader(), stdin=subprocess.PIPE)
    assert stopped.value.signum == signal.SIGINT and str(stopped.value) == "stopped by SIGINT"
    assert not record.live()


def test_first_stop_signal_is_kept(record):
    print("stop: a second signal does not replace the first")
    record.stop(signal.SIGTERM)
    record.stop(signal.SIGINT)
    assert record.stop_signal() == signal.SIGTERM


def test_child_after_a_reset_starts(record):
    print("stop: a reset clears the stop, so a later run in the same process starts children")
    record.stop(signal.SIGTERM)
    record.reset()
    child = record.start(reader(), stdin=subprocess.PIPE)
    child.communicate(b"")
    record.finish(child)
    assert child.returncode == 0 and not record.live()


def test_handler_kills_and_raises(record):
    print("stop: SIGTERM to this process kills the live child and raises Stopped in the main thread")
    previous = record.install()
    assert previous is not None
    try:
        child = record.start(reader(), stdin=subprocess.PIPE)
        with pytest.raises(record.Stopped):
            os.kill(os.getpid(), signal.SIGTERM)
            child.wait()
        assert child.wait() == -signal.SIGKILL
        record.finish(child)
    finally:
        record.restore(previous)
    assert signal.getsignal(signal.SIGTERM) is previous[signal.SIGTERM]


def test_signal_names():
    print("stop: signal names, and a number that is no signal")
    assert children.signal_name(signal.SIGTERM) == "SIGTERM"
    assert children.signal_name(signal.SIGINT) == "SIGINT"
    assert children.signal_name(999) == "signal 999"


# Whole runs of eclink char

def ngspice_under(folder):
    """Pids of the live ngspice processes whose working folder is under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if state != "Z" and (cwd == folder or folder in cwd.parents):
            found.append(int(entry.name))
    return found


def ngspice_children(pid):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, ValueError, IndexError):
            continue
        if parent == pid:
            found.append(int(entry.name))
    return found


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_char_stops_with_its_ngspice_runs(tmp_path, signum):
    name = children.signal_name(signum)
    assert (NETLISTS / "sky130_fd_sc_hd__clkinv_4.spice").is_file(), f"no extracted clkinv_4 in {NETLISTS}"
    out = tmp_path / "cells"
    run = tmp_path.resolve() / "run"
    command = [ECLINK, "char", "--cells", "clkinv_4", "--corner", CORNER, "--netlists", NETLISTS,
               "-o", out, "--run-dir", run, "-j", "2"]
    print(f"stop: eclink char of clkinv_4, then {name} once an ngspice child runs")
    with (tmp_path / "stdout").open("w") as stdout, (tmp_path / "stderr").open("w") as stderr:
        process = subprocess.Popen([str(item) for item in command], cwd=tmp_path, stdout=stdout, stderr=stderr)
        try:
            for _ in range(POLLS):
                if ngspice_children(process.pid):
                    break
                try:
                    process.wait(POLL_PAUSE)
                except subprocess.TimeoutExpired:
                    continue
                pytest.fail(f"eclink char ended with status {process.returncode} before any ngspice child ran")
            else:
                pytest.fail(f"no ngspice child of eclink char after {POLLS} polls")
            running = ngspice_under(run)
            print(f"stop: ngspice runs {running} under {run}; sending {name}")
            assert running, f"an ngspice child runs, but none is found under {run}"
            os.kill(process.pid, signum)
            status = process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()

    errors = (tmp_path / "stderr").read_text()
    left = ngspice_under(run)
    print(f"stop: status {status}, ngspice left {left}, last error line {errors.strip().splitlines()[-1:]}")
    assert not left
    assert status == 128 + signum
    assert f"eclink: char stopped by {name}" in errors.splitlines()
    assert "Traceback" not in errors
    assert not out.exists() or not [path.name for path in out.iterdir() if ".lib" in path.name]
