# Output places on a read-only file system

import errno
import subprocess
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink.cli import main
from eclink.errors import EclinkError
from eclink.outputs import check_file, check_folder

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
CELL = ROOT / "lib" / "cells" / "sky130_fd_sc_hd__clkinv_4.lib"
NETLISTS = ROOT / "build" / "extracted"
KEPT = "kept as it is\n"


def mount(*arguments):
    """Run mount or umount; a failure ends the test with the reason, because the place is then not read-only."""
    command = [str(item) for item in arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"cannot make the read-only place: {' '.join(command)}: {error}")
    if result.returncode != 0:
        pytest.fail(f"cannot make the read-only place: {' '.join(command)} exited with status {result.returncode}: "
                    f"{result.stderr.strip()}")


@pytest.fixture
def places(tmp_path):
    """A writable folder and a read-only bind mount of it, each holding kept.lib.

    Root writes through every permission bit, so the read-only place is a file system mounted read-only,
    which refuses root too.
    """
    source = tmp_path / "source"
    source.mkdir()
    (source / "kept.lib").write_text(KEPT)
    place = tmp_path / "read_only"
    place.mkdir()
    print(f"read-only: bind mount of {source} on {place}, remounted read-only")
    mount("mount", "--bind", source, place)
    try:
        mount("mount", "-o", "remount,ro,bind", place)

        # Check that the place refuses a write before any test relies on it
        try:
            (place / "probe").write_text("written\n")
        except OSError as error:
            assert error.errno == errno.EROFS, f"{place}: {error}"
        else:
            pytest.fail(f"cannot make the read-only place: {place} took a write after the read-only remount")
        yield source, place
    finally:
        mount("umount", place)


def test_a_mount_that_cannot_be_made_fails(tmp_path):
    target = tmp_path / "target"
    target.mkdir()
    print("read-only: a bind mount of a missing folder, and a mount program that does not exist, must fail the test")
    with pytest.raises(pytest.fail.Exception, match="cannot make the read-only place: mount --bind .* exited"):
        mount("mount", "--bind", tmp_path / "missing", target)
    with pytest.raises(pytest.fail.Exception, match="cannot make the read-only place: no_such_mount"):
        mount("no_such_mount", "--bind", tmp_path, target)


def refused(check, path, what):
    with pytest.raises(EclinkError) as caught:
        check(path, what)
    print(f"read-only: {check.__name__}({path.name}) refused: {caught.value}")
    return str(caught.value)


def test_check_folder(places):
    source, place = places
    assert refused(check_folder, place, "output folder") == f"output folder {place}: {place} is not writable"
    deep = place / "cells" / "tt"
    assert refused(check_folder, deep, "output folder") == f"output folder {deep}: {place} is not writable"

    # Take the same folders on the writable side
    assert check_folder(source, "output folder") == source
    assert check_folder(source / "cells" / "tt", "output folder") == source / "cells" / "tt"


def test_check_file(places):
    source, place = places
    kept = place / "kept.lib"
    assert refused(check_file, kept, "output file") == f"output file {kept} is not writable"
    new = place / "new.lib"
    assert refused(check_file, new, "output file") == f"output file {new}: {place} is not writable"
    under = place / "cells" / "new.lib"
    assert refused(check_file, under, "output file") == f"output file {under}: {place} is not writable"
    assert kept.read_text() == KEPT

    # Take the same files on the writable side
    assert check_file(source / "kept.lib", "output file") == source / "kept.lib"
    assert check_file(source / "new.lib", "output file") == source / "new.lib"


@pytest.mark.parametrize("command, shown", [
    (["char", "--corner", "tt_025C_1v80", "-o", "{place}/cells", "--netlists", str(NETLISTS), "--cells", "clkinv_4",
      "--run-dir", "{runs}"], "output folder {place}/cells: {place} is not writable"),
    (["char", "--corner", "tt_025C_1v80", "-o", "{runs}/cells", "--netlists", str(NETLISTS), "--cells", "clkinv_4",
      "--run-dir", "{place}/char"], "run folder {place}/char: {place} is not writable"),
    (["link", "--driver", "buf_8", "--tx", "met2:400u", "--lump", "50f", "--load", "nand3_2:A", "--lib", str(LIBRARY),
      "--netlists", str(NETLISTS), "--spef", "{place}/link.spef"], "SPEF file {place}/link.spef: {place} is not writable"),
    (["ro", "--stage", "clkinv_4", "--stages", "21", "--link", "tx=met3:200u,lump=20f", "--lib", str(LIBRARY),
      "--netlists", str(NETLISTS), "--run-dir", "{place}/ro"], "run folder {place}/ro: {place} is not writable"),
])
def test_command_refuses_before_any_run(places, tmp_path, command, shown):
    _, place = places
    runs = tmp_path / "runs"
    arguments = [item.format(place=place, runs=runs) for item in command]
    print(f"read-only: eclink {' '.join(arguments)}")
    result = CliRunner().invoke(main, arguments)
    print(f"read-only: status {result.exit_code}, stderr {result.stderr.strip()!r}")
    assert result.exit_code == 1
    assert result.stderr.splitlines() == [f"eclink: {shown.format(place=place)}"]
    assert result.stdout == ""
    assert not runs.exists()
    assert sorted(path.name for path in place.iterdir()) == ["kept.lib"]


def test_merge_into_the_read_only_place(places):
    _, place = places
    out = place / "ecl_tt.lib"
    arguments = ["merge", str(CELL), "-o", str(out)]
    print(f"read-only: eclink {' '.join(arguments)}")
    result = CliRunner().invoke(main, arguments)
    print(f"read-only: status {result.exit_code}, stderr {result.stderr.strip()!r}")
    assert result.exit_code == 1
    assert result.stderr.splitlines() == [f"eclink: {out}: cannot write: Read-only file system"]
    assert not out.exists()
