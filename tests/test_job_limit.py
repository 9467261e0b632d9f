# Job counts above the allowed cores

from pathlib import Path

import pytest
from click.testing import CliRunner

import eclink.char.flow
import eclink.extract.runner
import eclink.ro
from eclink import cores
from eclink.char.flow import CharResult
from eclink.cli import main
from eclink.cores import available_cores, lowered_jobs
from eclink.errors import EclinkError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CORNER = "tt_025C_1v80"

COMMANDS = {
    "char": ["char", "--corner", CORNER, "-o", "cells", "--cells", "clkinv_4"],
    "extract": ["extract", "clkinv_4", "-o", "nets"],
    "ro": ["ro", "--stage", "clkinv_4", "--stages", "21", "--link", "tx=met3:200u,lump=20f", "--lib", str(LIBRARY)],
}


@pytest.fixture
def given(tmp_path, monkeypatch):
    """The job count that each command hands on, with the work itself left out."""
    monkeypatch.chdir(tmp_path)
    seen = {}

    def characterise(*args, jobs=None, **options):
        seen["char"] = jobs
        return CharResult()

    def extract_cells(kit, cells, out_dir=None, jobs=None, **options):
        seen["extract"] = jobs
        return []

    def ro_command(*args, jobs=None, **options):
        seen["ro"] = jobs
        return "ro: stand-in"

    monkeypatch.setattr(eclink.char.flow, "characterise", characterise)
    monkeypatch.setattr(eclink.extract.runner, "extract_cells", extract_cells)
    monkeypatch.setattr(eclink.ro, "ro_command", ro_command)
    return seen


def run(arguments):
    print(f"jobs: eclink {' '.join(arguments)}")
    result = CliRunner().invoke(main, arguments)
    print(f"jobs: status {result.exit_code}, stderr {result.stderr.strip()!r}")
    return result


def test_lowered_count():
    count = available_cores()
    print(f"jobs: {count} allowed cores; one more is lowered, as many is kept")
    assert lowered_jobs(count + 1) == count
    assert lowered_jobs(count) == count
    assert lowered_jobs(1) == 1
    assert lowered_jobs(None) is None


@pytest.mark.parametrize("jobs", [0, -1, True, "2", 1.5])
def test_lowered_count_refuses_a_bad_count(jobs):
    print(f"jobs: {jobs!r} is no job count")
    with pytest.raises(EclinkError):
        lowered_jobs(jobs)


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_count_above_the_cores_is_lowered(given, command):
    count = available_cores()
    result = run([*COMMANDS[command], "-j", str(count + 1)])
    assert result.exit_code == 0, result.output
    assert result.stderr.splitlines() == [f"{command}: -j {count + 1} lowered to the {count} "
                                          f"{'core' if count == 1 else 'cores'} this process may use"]
    assert given[command] == count


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_count_of_the_cores_is_kept(given, command):
    count = available_cores()
    result = run([*COMMANDS[command], "-j", str(count)])
    assert result.exit_code == 0, result.output
    assert result.stderr == ""
    assert given[command] == count


def test_large_count_on_one_core(given, monkeypatch):
    print("jobs: -j 1000 with one allowed core names the core in the singular")
    monkeypatch.setattr(cores, "available_cores", lambda: 1)
    result = run([*COMMANDS["char"], "-j", "1000"])
    assert result.exit_code == 0, result.output
    assert result.stderr.splitlines() == ["char: -j 1000 lowered to the 1 core this process may use"]
    assert given["char"] == 1


def test_default_count_is_left_to_the_command(given):
    result = run(COMMANDS["char"])
    assert result.exit_code == 0 and result.stderr == ""
    assert given["char"] is None


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_zero_still_fails(given, command):
    result = run([*COMMANDS[command], "-j", "0"])
    assert result.exit_code == 1
    assert result.stderr.splitlines() == ["eclink: jobs must be at least 1, not 0"]
    assert command not in given


@pytest.mark.parametrize("jobs", ["two", "1.5", ""])
@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_garbled_count_still_fails(given, command, jobs):
    result = run([*COMMANDS[command], "-j", jobs])
    assert result.exit_code == 2
    assert "Invalid value for '-j'" in result.stderr
    assert command not in given
